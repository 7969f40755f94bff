# ----------------------------------------------------------------------------
# sweeps.py    long sweeps: parallel runs, records, dwell check
# ----------------------------------------------------------------------------

import argparse
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

DWELL_LIMIT_DB = 0.2
DWELL_SPAN_DB = 2.0
BAND_HZ = (10e9, 15e9)


# ----------------------------------------------------------------------------
# Runs and records
# ----------------------------------------------------------------------------

@dataclass
class Run:
    command: str
    status: int
    seconds: float
    output: str


def run_one(command):
    start = time.monotonic()
    done = subprocess.run(["bash", "-o", "pipefail", "-c", command], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace")
    return Run(command, done.returncode, time.monotonic() - start, done.stdout)


def run_all(commands, parallel):
    """Every command, at most parallel at once, in the given order."""
    if parallel < 1:
        raise ValueError("at least one command must run at a time")
    with ThreadPoolExecutor(parallel) as pool:
        return list(pool.map(run_one, commands))


def duration(seconds):
    minutes, seconds = divmod(int(round(seconds)), 60)
    return f"{minutes} min {seconds} s" if minutes else f"{seconds} s"


def netlists(runs):
    """What signoff says it simulated, from its closing line in each run."""
    found = []
    for run in runs:
        for said in re.findall(r"^Not a sign-off\. (.*?); runs in ", run.output, re.MULTILINE):
            if said not in found:
                found.append(said)
    return "; ".join(found) if found else "netlists not reported by any run"


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 and done.stdout.strip() else "no commit"


# A deck bench's post script writes post.log and a command bench writes command.log
FIGURE_LOGS = ("post.log", "command.log")


def post_logs(command):
    """Every post script's or command's output in the signoff folders that a command names with --out.

    signoff's own summary cuts a long list of figures short, so the record
    takes them whole from here.
    """
    lines = []
    for folder in re.findall(r"--out\s+(\S+)", command):
        for log in sorted(path for name in FIGURE_LOGS for path in Path(folder).glob(f"spec/*/*/{name}")):
            lines.append(f"post of {log.parent.parent.name} {log.parent.name}:")
            lines += [f"    {line}" for line in log.read_text(errors="replace").splitlines() if line.strip()]
    return lines


def record(target, runs, when=None, revision=None):
    when = when or datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    revision = revision or commit()
    lines = [f"{target}, {when}, commit {revision}, {netlists(runs)}", ""]
    for run in runs:
        state = "passed" if run.status == 0 else f"FAILED (exit {run.status})"
        lines.append(f"[{state}, {duration(run.seconds)}] {run.command}")
        lines += [f"    {line}" for line in run.output.rstrip().splitlines()]
        lines += [f"    {line}" for line in post_logs(run.command)]
        lines.append("")
    failed = sum(run.status != 0 for run in runs)
    lines.append(f"{len(runs) - failed} of {len(runs)} runs passed" + (f", {failed} FAILED" if failed else ""))
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Figures of a signoff run folder
# ----------------------------------------------------------------------------

def run_file(folder, name, bench="compression"):
    """A file of the one run of bench in a signoff output folder."""
    found = sorted(Path(folder).glob(f"spec/{bench}/*/{name}"))
    if len(found) != 1:
        raise ValueError(f"{folder}: expected {name} of one run of {bench}, found {len(found)}")
    return found[0]


def _figure(line, figures, path, number):
    """A name = value line into figures; other lines are passed over."""
    match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
    if match:
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise ValueError(f"{path}, line {number}: {match[1]} is {match[2]!r}, not a number") from None


def log_figures(path):
    """Figures of a post script's or command's log, as name = value lines."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such log")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        _figure(line, figures, path, number)
    return figures


def post_figures(folder, bench="compression"):
    """Figures that the post script or the command printed in the one run of bench under folder."""
    found = [path for name in FIGURE_LOGS for path in Path(folder).glob(f"spec/{bench}/*/{name}")]
    if len(found) != 1:
        raise ValueError(f"{folder}: expected the figures of one run of {bench}, found {len(found)}")
    return log_figures(found[0])


def record_figures(path):
    """Figures of every 'post of BENCH WHERE:' block in a record, keyed by (bench, where)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such record")
    blocks, current = {}, None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        head = re.fullmatch(r"\s*post of (\w+) (\S+):\s*", line)
        if head:
            current = blocks.setdefault((head[1], head[2]), {})
            continue
        if current is None or not line.startswith(" " * 8):
            current = None
            continue
        _figure(line, current, path, number)
    return blocks


def compression_points(blocks, corner):
    """Input P1dB (dBm) by code at a corner, from a record's compression blocks of one code each."""
    found = {}
    for (bench, where), figures in blocks.items():
        match = re.fullmatch(rf"{corner}_code_(\d+)(?:\.0)?", where)
        if bench == "compression" and match:
            if "ip1db_dbm" not in figures:
                raise ValueError(f"compression {where} has no ip1db_dbm")
            found[int(match[1])] = figures["ip1db_dbm"]
    return found


def held_levels(folder, usual_periods=6):
    """First and last level (dBm) held longer than usual_periods in a compression run."""
    table = run_file(folder, "compression_levels_*")
    rows = [line.split() for line in table.read_text().splitlines()[1:] if line.strip()]
    try:
        levels = [(float(row[0]), float(row[3])) for row in rows]
    except (ValueError, IndexError):
        raise ValueError(f"{table}: not a table of pin_dbm, emf_v, end_s and periods") from None
    held = [dbm for dbm, periods in levels[1:] if periods > usual_periods]
    if not held:
        raise ValueError(f"{table}: no level is held longer than {usual_periods} periods")
    return round(min(held)), round(max(held))


def code_figure(figures, code, where):
    name = f"ip1db_code{code:02d}_dbm"
    if name not in figures or not math.isfinite(figures[name]):
        raise ValueError(f"{where} has no {name}")
    return figures[name]


# ----------------------------------------------------------------------------
# Dwell check
# ----------------------------------------------------------------------------

def dwell_window(p1db_dbm, span_db=DWELL_SPAN_DB):
    """First and last 1 dB level within span_db of the compression point."""
    if not math.isfinite(p1db_dbm):
        raise ValueError("the compression point is not a number")
    return math.ceil(p1db_dbm - span_db), math.floor(p1db_dbm + span_db)


def dwell_check(swept_dbm, held_dbm, hold_from, hold_to, limit_db=DWELL_LIMIT_DB):
    """(move in dB, verdict) of a compression point read with and without long levels."""
    if not all(map(math.isfinite, (swept_dbm, held_dbm))):
        raise ValueError("a compression point is not a number")
    move = held_dbm - swept_dbm
    if not hold_from <= math.floor(held_dbm) <= math.ceil(held_dbm) <= hold_to:
        return move, f"the held point {held_dbm:.3f} dBm left the held levels {hold_from} to {hold_to} dBm"
    if abs(move) >= limit_db:
        return move, f"moved {move:+.3f} dB, {limit_db} dB or more"
    return move, ""


# ----------------------------------------------------------------------------
# Stability minima
# ----------------------------------------------------------------------------

def mu_minima(freq_hz, mu, s21, band_hz=BAND_HZ):
    """Lowest mu overall, inside the band and outside it, each as (mu, freq, state, |S21| dB)."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    mu = np.asarray(mu, dtype=float)
    s21 = np.asarray(s21)
    if mu.ndim != 2 or mu.shape != s21.shape or mu.shape[1] != freq_hz.size:
        raise ValueError(f"mu {mu.shape} and S21 {s21.shape} must be states by {freq_hz.size} frequencies")
    if not (np.all(np.isfinite(mu)) and np.all(np.isfinite(s21)) and np.all(np.isfinite(freq_hz))):
        raise ValueError("mu, S21 or frequency holds a NaN or infinite value")
    inside = (freq_hz >= band_hz[0] - 1) & (freq_hz <= band_hz[1] + 1)
    found = {}
    for name, columns, where in (("all", np.ones_like(inside), "at all"), ("band", inside, "inside the band"),
                                 ("outside", ~inside, "outside the band")):
        if not columns.any():
            raise ValueError(f"no frequency {where}")
        part = np.where(columns[None, :], mu, np.inf)
        state, column = np.unravel_index(int(np.argmin(part)), part.shape)
        found[name] = (float(mu[state, column]), float(freq_hz[column]), int(state),
                       float(20 * np.log10(max(abs(s21[state, column]), 1e-300))))
    return found


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m illstep.sweeps", description="long sweeps of Illstep")
    commands = parser.add_subparsers(dest="action", required=True)
    runs = commands.add_parser("run", help="run commands side by side and record what they print")
    runs.add_argument("record", help="file to write, such as runs/typical.txt")
    runs.add_argument("target", help="name of the sweep for the header, such as 'make typical'")
    runs.add_argument("commands", nargs="+")
    runs.add_argument("--parallel", type=int, default=0, help="commands at once (default: all)")
    window = commands.add_parser("window", help="held levels about a swept compression point")
    window.add_argument("swept", help="signoff output folder of the swept run")
    window.add_argument("code", type=int)
    dwell = commands.add_parser("dwell", help="compare a swept and a held compression point")
    dwell.add_argument("swept")
    dwell.add_argument("held")
    dwell.add_argument("code", type=int)
    args = parser.parse_args(argv)

    try:
        if args.action == "run":
            done = run_all(args.commands, args.parallel or len(args.commands))
            Path(args.record).parent.mkdir(parents=True, exist_ok=True)
            Path(args.record).write_text(record(args.target, done))
            sys.stdout.write(Path(args.record).read_text())
            return int(any(run.status != 0 for run in done))
        swept = code_figure(post_figures(args.swept), args.code, args.swept)
        if args.action == "window":
            hold_from, hold_to = dwell_window(swept)
            print(f"--at hold_from={hold_from} --at hold_to={hold_to}")
            return 0
        held_figures = post_figures(args.held)
        held = code_figure(held_figures, args.code, args.held)
        hold_from, hold_to = held_levels(args.held)
        move, trouble = dwell_check(swept, held, hold_from, hold_to)
        drift = held_figures.get(f"held_drift_code{args.code:02d}_db", math.nan)
        print(f"dwell check, code {args.code}: {swept:.3f} dBm as the testbench reads it, {held:.3f} dBm with "
              f"the first level and levels {hold_from} to {hold_to} dBm held; a held level drifts by "
              f"{drift:.4f} dB at most after its first 6 periods")
        print(f"dwell_move_code{args.code:02d}_db = {move:.3f}")
        if trouble:
            print(f"dwell check, code {args.code}: FAILED, {trouble}")
            return 1
        return 0
    except ValueError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
