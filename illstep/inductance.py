# ----------------------------------------------------------------------------
# inductance.py    emitter-trace inductance from the drawn core
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

MU0 = 4e-7 * math.pi
TRACES = ("E2", "E3")
COLUMNS = ("name", "layer", "length_um", "width_um", "parallel", "feed")

# A segment fed evenly along its length, as a bus or rail that collects the
# emitters' currents, puts one third of its partial self-inductance in
# series with the whole current.
FEEDS = {"end": 1.0, "along": 1.0 / 3.0}

# The metal heights are the kit's own, from the z() entries of its KLayout
# 2.5D view of the back end.
STACK = "ihp-sg13g2/libs.tech/klayout/tech/d25/sg13g2_beol.lyd25"
DEFAULT_TRACES = "build/layout/illstep_core_traces.txt"
DEFAULT_OUT = "spice/emitter_traces.spice"


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_stack(path):
    """Thickness in um of each metal and via of the kit's 2.5D stack."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such stack file")
    found = {}
    pattern = r'^\s*z\(\s*(\w+)\s*,.*?\bheight:\s*([0-9.]+)'
    for name, height in re.findall(pattern, path.read_text(), re.M):
        found[name] = float(height)
    if not found:
        raise ValueError(f"{path}: no z() layer with a height")
    return found


def read_traces(path):
    """Segments of the emitter paths: [(name, layer, length_um, width_um, parallel, feed)]."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such trace table")
    rows = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)
            if line.strip() and not line.lstrip().startswith("#")]
    if not rows or tuple(rows[0][1]) != COLUMNS:
        raise ValueError(f"{path}: the header must be '{' '.join(COLUMNS)}'")
    segments = []
    for number, row in rows[1:]:
        if len(row) != len(COLUMNS):
            raise ValueError(f"{path}: row {number} has {len(row)} fields, not {len(COLUMNS)}")
        name, layer, length, width, parallel, feed = row
        try:
            length, width, parallel = float(length), float(width), int(parallel)
        except ValueError:
            raise ValueError(f"{path}: row {number} has an unreadable length, width or count") from None
        if not (length > 0 and width > 0 and math.isfinite(length) and math.isfinite(width)):
            raise ValueError(f"{path}: row {number} ({name}) needs a positive length and width")
        if parallel < 1:
            raise ValueError(f"{path}: row {number} ({name}) needs at least one segment in parallel")
        if feed not in FEEDS:
            raise ValueError(f"{path}: row {number} ({name}) has feed '{feed}', not one of {', '.join(FEEDS)}")
        segments.append((name, layer, length, width, parallel, feed))
    names = {segment[0] for segment in segments}
    missing = [name for name in TRACES if name not in names]
    if missing:
        raise ValueError(f"{path}: no row for {', '.join(missing)}")
    return segments


# ----------------------------------------------------------------------------
# Partial self-inductance
# ----------------------------------------------------------------------------

def bar_inductance(length, width, thickness):
    """Partial self-inductance (H) of a straight rectangular bar, sizes in m.

    L = (mu0 l / 2 pi) [ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l]
    is the straight-bar formula of F. W. Grover, "Inductance Calculations".
    It holds for l well above w + t.
    """
    if not (length > 0 and width > 0 and thickness > 0):
        raise ValueError("length, width and thickness must be positive")
    if length < 2 * (width + thickness):
        raise ValueError(f"a bar of {length * 1e6:g} um is too short for its cross-section")
    section = width + thickness
    return MU0 * length / (2 * math.pi) * (math.log(2 * length / section) + 0.5 + 0.2235 * section / length)


def segment_inductance(segment, stack):
    """Share (H) of one table row in series with its path's whole current."""
    name, layer, length, width, parallel, feed = segment
    if layer not in stack:
        raise ValueError(f"trace {name}: the stack has no layer {layer}")
    partial = bar_inductance(length * 1e-6, width * 1e-6, stack[layer] * 1e-6)
    return partial * FEEDS[feed] / parallel


def path_inductances(segments, stack):
    """{name: H}, the sum of each path's segments.

    Mutual inductance is left out. The E2 and E3 paths carry current the
    same way, so it mostly adds to what all states share, and leaving it
    out overstates the part that changes with the state.
    """
    found = {}
    for segment in segments:
        found[segment[0]] = found.get(segment[0], 0.0) + segment_inductance(segment, stack)
    return found


# ----------------------------------------------------------------------------
# SPICE include
# ----------------------------------------------------------------------------

def spice_text(segments, stack, command):
    inductances = path_inductances(segments, stack)
    lines = [
        "* " + "-" * 76,
        "* emitter_traces.spice    emitter path inductance of the drawn core",
        "* " + "-" * 76,
        "",
        "* Generated by",
        f"*   {command}",
        "* from the drawn emitter paths below. Edit the layout script, not this file.",
        "*",
        f"* {'path':<5} {'layer':<10} {'length_um':>9} {'width_um':>8} {'parallel':>8} {'feed':>6} {'L_pH':>6}",
    ]
    for segment in segments:
        name, layer, length, width, parallel, feed = segment
        share = segment_inductance(segment, stack) * 1e12
        lines.append(f"* {name:<5} {layer:<10} {length:>9.3f} {width:>8.3f} {parallel:>8d} {feed:>6} {share:>6.2f}")
    lines += [
        "",
        ".subckt illstep_traces tail e2 e3",
        f"LE2  tail  e2  {inductances['E2'] * 1e12:.3f}p",
        f"LE3  tail  e3  {inductances['E3'] * 1e12:.3f}p",
        ".ends illstep_traces",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="estimate LE2 and LE3 from the drawn emitter paths")
    parser.add_argument("traces", nargs="?", default=DEFAULT_TRACES, help="path table written by layout/illstep_core.tcl")
    parser.add_argument("--stack", help="the kit's 2.5D stack (default: under $PDK_ROOT)")
    parser.add_argument("--out", default=DEFAULT_OUT)
    args = parser.parse_args(argv)

    stack_path = args.stack
    if stack_path is None:
        if "PDK_ROOT" not in os.environ:
            print("inductance: PDK_ROOT is not set and no --stack was given", file=sys.stderr)
            return 1
        stack_path = Path(os.environ["PDK_ROOT"], STACK)
    try:
        segments = read_traces(args.traces)
        stack = read_stack(stack_path)
        inductances = path_inductances(segments, stack)
        command = "python -m illstep.inductance " + " ".join(argv if argv is not None else sys.argv[1:])
        text = spice_text(segments, stack, command.strip())
    except ValueError as error:
        print(f"inductance: {error}", file=sys.stderr)
        return 1

    Path(args.out).write_text(text)
    for name in TRACES:
        print(f"L{name} = {inductances[name] * 1e12:.2f} pH")
    return 0


if __name__ == "__main__":
    sys.exit(main())
