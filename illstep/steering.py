# ----------------------------------------------------------------------------
# steering.py    gain-code taps of the steering DAC string
# ----------------------------------------------------------------------------

import argparse
import functools
import itertools
import math
import re
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CODES = 32
STEP_DB = 0.5

# DAC design values; the schematic must agree with these
FOLLOWER_B2 = {"instances": 96, "nx": 1, "current": 400e-6}
FOLLOWER_B3 = {"instances": 96, "nx": 10, "current": 200e-6}
MIRROR_RATIO = 0.5
IPTAT_UNITS = 3
DV_CODE0_MV = -138.0

# The beta replica QB draws its base current from the tap of HINGE_CODE, and
# the VB2 follower's own base current flows through RO_UNITS units between
# VREF and its base. Taps above the hinge then lie on a steeper line that
# pivots at the hinge tap (see Line).
HINGE_CODE = 2
RO_UNITS = 88

# Line of the built string, fitted to the dV of every code in the whole
# macro at tt (sparam testbench). Follower base currents, the wake cell's
# sense shifter drawing its base current through the selected tap, the
# IPTAT pin's 1 MOhm and the VBE of unlike follower devices move it off
# VT ln N and off IPTAT times one unit.
CALIBRATED = (83.8496, 8.8175, 9.3132)
NOMINAL_HINGE_RATIO = 0.067
MAX_PARALLEL = 32
TOLERANCE_UNITS = 0.002


# ----------------------------------------------------------------------------
# Design constants
# ----------------------------------------------------------------------------

def thermal_voltage_mv(temp_c=27.0):
    return 1e3 * BOLTZMANN * (temp_c + 273.15) / CHARGE


def density_ratio():
    """Current density of the VB2 follower over that of the VB3 follower."""
    b2 = FOLLOWER_B2["current"] / (FOLLOWER_B2["instances"] * FOLLOWER_B2["nx"])
    b3 = FOLLOWER_B3["current"] / (FOLLOWER_B3["instances"] * FOLLOWER_B3["nx"])
    return b2 / b3


class Line:
    """dV of a tap d unit segments below VREF.

    Below the hinge tap the string carries the mirror current alone, so
    dV = offset - slope_low d. Above it the replica's base current adds to
    the string current and the same current lowers VB2 through RO, so the
    line is steeper and pivots at the hinge depth.
    """

    def __init__(self, offset_mv, slope_low_mv, slope_high_mv):
        if slope_low_mv <= 0 or slope_high_mv < slope_low_mv:
            raise ValueError(f"string slopes {slope_low_mv:.4f} and {slope_high_mv:.4f} mV "
                             "per unit are not a rising pair")
        self.offset = float(offset_mv)
        self.low = float(slope_low_mv)
        self.high = float(slope_high_mv)

    def depth_of(self, dv_mv, hinge_depth):
        dv_mv = np.asarray(dv_mv, dtype=float)
        below = (self.offset - dv_mv) / self.low
        above = (self.offset + (self.high - self.low) * hinge_depth - dv_mv) / self.high
        return np.where(below >= hinge_depth, below, above)

    def dv(self, depth, hinge_depth):
        depth = np.asarray(depth, dtype=float)
        return self.offset - self.low * depth + (self.high - self.low) * np.maximum(0.0, hinge_depth - depth)


def nominal_line(temp_c=27.0, hinge_ratio=0.0):
    """Line from VT ln N, the mirrored IPTAT over one unit and hinge_ratio = I_h / I_string."""
    vt = thermal_voltage_mv(temp_c)
    offset = vt * math.log(density_ratio())
    slope = MIRROR_RATIO * math.log(8.0) / IPTAT_UNITS * vt
    return Line(offset, slope, slope * (1.0 + hinge_ratio))


# ----------------------------------------------------------------------------
# Law table
# ----------------------------------------------------------------------------

def read_law(path, column="gain12_db"):
    """dV (mV) and gain (dB) columns of a table written by benches/steer_law.py."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such law table")
    rows = [line.split() for line in path.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")]
    if len(rows) < 3:
        raise ValueError(f"{path}: law table has no data rows")
    header, body = rows[0], rows[1:]
    for name in ("dv_mv", column):
        if name not in header:
            raise ValueError(f"{path}: column {name} missing from the header")
    if any(len(row) != len(header) for row in body):
        raise ValueError(f"{path}: rows do not match the {len(header)} header columns")
    try:
        table = np.array([[float(word) for word in row] for row in body])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable number ({error})") from None
    dv = table[:, header.index("dv_mv")]
    gain = table[:, header.index(column)]
    if not (np.all(np.isfinite(dv)) and np.all(np.isfinite(gain))):
        raise ValueError(f"{path}: NaN or infinite value in the law")
    if np.any(np.diff(dv) <= 0):
        raise ValueError(f"{path}: dV column is not strictly increasing")
    return dv, gain


# ----------------------------------------------------------------------------
# Code to dV
# ----------------------------------------------------------------------------

def code_dv(dv_mv, gain_db, dv_code0_mv=DV_CODE0_MV, codes=CODES, step_db=STEP_DB):
    """dV of every code so that each code is step_db below the one before."""
    dv_mv = np.asarray(dv_mv, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if not dv_mv[0] <= dv_code0_mv <= dv_mv[-1]:
        raise ValueError(f"code 0 at {dv_code0_mv} mV lies outside the law "
                         f"({dv_mv[0]} to {dv_mv[-1]} mV)")

    # gain must fall with dV from code 0 to the deepest code
    start = np.searchsorted(dv_mv, dv_code0_mv, side="right")
    gain0 = float(np.interp(dv_code0_mv, dv_mv, gain_db))
    targets = gain0 - step_db * np.arange(codes)
    if targets[-1] < gain_db[start:].min():
        raise ValueError(f"the law reaches only {gain0 - gain_db[start:].min():.2f} dB "
                         f"below code 0, code {codes - 1} needs {step_db * (codes - 1):.2f} dB")
    tail_dv = np.concatenate([[dv_code0_mv], dv_mv[start:]])
    tail_gain = np.concatenate([[gain0], gain_db[start:]])
    end = np.argmax(tail_gain <= targets[-1]) + 1
    tail_dv, tail_gain = tail_dv[:end + 1], tail_gain[:end + 1]
    if np.any(np.diff(tail_gain) >= 0):
        raise ValueError("gain does not fall monotonically with dV over the code range")
    return np.interp(-targets, -tail_gain, tail_dv)


def positions(dv_codes_mv, line, hinge_code=HINGE_CODE):
    """Tap depth below VREF in unit segments for each code."""
    dv_codes_mv = np.asarray(dv_codes_mv, dtype=float)
    hinge_depth = (line.offset - dv_codes_mv[hinge_code]) / line.low
    depth = line.depth_of(dv_codes_mv, hinge_depth)
    if np.any(depth < 0):
        worst = int(np.argmin(depth))
        raise ValueError(f"code {worst} needs dV above the top of the string "
                         f"({dv_codes_mv[worst]:.2f} mV against {line.dv(0.0, hinge_depth):.2f} mV)")
    return depth


# ----------------------------------------------------------------------------
# Segments in unit resistors
# ----------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def _fractions(max_parallel):
    values = {(): 0.0}
    for size in (1, 2, 3):
        for combo in itertools.combinations_with_replacement(range(2, max_parallel + 1), size):
            values[combo] = sum(1.0 / p for p in combo)
    return values


def segment(target_units, max_parallel=MAX_PARALLEL):
    """Closest series chain to target_units: whole units plus up to three parallel groups.

    Returns a tuple of parallel counts, one per series element (1 is a single unit).
    """
    if target_units < 0:
        raise ValueError(f"negative segment of {target_units:.4f} units")
    best = None
    for whole in {math.floor(target_units), math.floor(target_units) - 1}:
        if whole < 0:
            continue
        for combo, value in _fractions(max_parallel).items():
            total = whole + value
            key = (max(abs(total - target_units), TOLERANCE_UNITS), whole + sum(combo))
            if best is None or key < best[0]:
                best = (key, (1,) * whole + combo)
    return best[1]


def segment_value(elements):
    return sum(1.0 / p for p in elements)


def string(depth_units, max_parallel=MAX_PARALLEL):
    """Segments from VREF down, code 31 first; each absorbs the error above it."""
    if np.any(np.diff(depth_units) >= 0):
        raise ValueError("tap depths do not increase from the last code to code 0")
    built, placed = [], 0.0
    for code in range(len(depth_units) - 1, -1, -1):
        elements = segment(depth_units[code] - placed, max_parallel)
        if not elements:
            raise ValueError(f"tap {code} falls on the tap above it")
        placed += segment_value(elements)
        built.append((code, elements))
    return built


def tap_depths(segments):
    """Depth of every tap in units, indexed by code."""
    depths, placed = {}, 0.0
    for code, elements in segments:
        placed += segment_value(elements)
        depths[code] = placed
    return np.array([depths[c] for c in range(len(depths))])


# ----------------------------------------------------------------------------
# Calibration from the whole macro
# ----------------------------------------------------------------------------

def read_measured(path, codes=CODES):
    """dV of every code from lines 'dv_codeNN_mv = value' (sparam testbench output)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file of measured dV")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*dv_code(\d+)_mv\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise ValueError(f"{path}: unreadable value in '{line.strip()}'") from None
    missing = [code for code in range(codes) if code not in found]
    if missing:
        raise ValueError(f"{path}: no dV for codes {missing}")
    return np.array([found[code] for code in range(codes)])


def fit_line(depth_units, dv_mv, hinge_code=HINGE_CODE):
    """Least-squares Line through the measured dV of every code against the built depths."""
    depth = np.asarray(depth_units, dtype=float)
    dv = np.asarray(dv_mv, dtype=float)
    if depth.size < 3 or np.unique(depth).size < 3:
        raise ValueError("need three or more distinct tap depths to fit the string line")
    hinge_depth = depth[hinge_code]
    matrix = np.vstack([np.ones_like(depth), -depth, np.maximum(0.0, hinge_depth - depth)]).T
    (offset, slope, kink), *_ = np.linalg.lstsq(matrix, dv, rcond=None)
    return Line(offset, slope, slope + kink)


# ----------------------------------------------------------------------------
# Macro correction of the law
# ----------------------------------------------------------------------------

def macro_points(run_dir, codes=CODES):
    """dV (mV) and gain (dB, code 0 at zero) of every code from a sparam run.

    Each code's gain against code 0 moves over the band, most at 10 GHz. Its
    point is the middle of that range, so that the grading balances the band
    edges and the highest rms error over the band is the least.
    """
    from illstep import measure

    run_dir = Path(run_dir)
    dv, response = [], []
    for code in range(codes):
        table = measure.read_wrdata(run_dir / f"sparam_{code}")
        operating = measure.read_wrdata(run_dir / f"dv_{code}")
        if "s21" not in table or "dv" not in operating:
            raise ValueError(f"{run_dir}: code {code} lacks s21 or dv")
        s21 = np.asarray(table["s21"])
        if np.any(s21 == 0) or not np.all(np.isfinite(s21)):
            raise ValueError(f"{run_dir}: S21 of code {code} is zero or not finite")
        if response and s21.size != response[0].size:
            raise ValueError(f"{run_dir}: code {code} has another frequency grid")
        response.append(20 * np.log10(np.abs(s21)))
        dv.append(1e3 * float(np.real(operating["dv"])[0]))
    relative = np.array(response) - response[0]
    gain = 0.5 * (relative.max(axis=1) + relative.min(axis=1))
    return np.array(dv), gain


def read_macro(path):
    """dV and gain columns written by write_macro."""
    return read_law(path, column="gain_db")


def write_macro(path, dv_mv, gain_db, source):
    lines = [f"# macro law points, generated by illstep/steering.py --write-macro from {source}",
             "# gain is the middle of the range over 10 to 15 GHz against code 0, in dB",
             "code dv_mv gain_db"]
    lines += [f"{code} {dv:.4f} {gain:.5f}" for code, (dv, gain) in enumerate(zip(dv_mv, gain_db))]
    Path(path).write_text("\n".join(lines) + "\n")


def corrected_law(dv_mv, gain_db, macro_dv_mv, macro_gain_db):
    """Core law moved onto the macro's points; between them the shape stays the core's."""
    macro_dv_mv = np.asarray(macro_dv_mv, dtype=float)
    if np.any(np.diff(macro_dv_mv) <= 0):
        raise ValueError("macro dV does not rise with the code")
    correction = np.asarray(macro_gain_db, dtype=float) - np.interp(macro_dv_mv, dv_mv, gain_db)
    return np.asarray(gain_db, dtype=float) + np.interp(dv_mv, macro_dv_mv, correction)


# ----------------------------------------------------------------------------
# Whole flow
# ----------------------------------------------------------------------------

def calibrated_line():
    if CALIBRATED is None:
        return nominal_line(hinge_ratio=NOMINAL_HINGE_RATIO)
    return Line(*CALIBRATED)


def grade(law_path, dv_code0_mv=DV_CODE0_MV, line=None, macro_path=None):
    dv, gain = read_law(law_path)
    if macro_path is not None:
        gain = corrected_law(dv, gain, *read_macro(macro_path))
    line = calibrated_line() if line is None else line
    dv_codes = code_dv(dv, gain, dv_code0_mv)
    segments = string(positions(dv_codes, line))
    depths = tap_depths(segments)
    built_dv = line.dv(depths, depths[HINGE_CODE])
    return dv_codes, segments, built_dv


# ----------------------------------------------------------------------------
# String in the DAC schematic
# ----------------------------------------------------------------------------

STRING_X, STRING_Y, PITCH_X, PITCH_Y = 1200, -200, 160, 100


def string_schematic(segments, dv_codes):
    """xschem lines of the graded string, VREF down to T0.

    A group of p parallel units is one rppd instance with m = p. The kit's
    r3_cmc model scales the mismatch of such an instance by 1/sqrt(m), as p
    separate units would average, so the separate drawing costs simulation
    time and changes no statistic.
    """
    lines, pin = [], 0
    above = "VREF"
    for row, (code, elements) in enumerate(segments):
        y = STRING_Y + PITCH_Y * row
        for index, parallel in enumerate(elements):
            x = STRING_X + PITCH_X * index
            below = f"T{code}" if index == len(elements) - 1 else f"S{code}_{index}"
            lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name=RS{code}_{index} w=1e-6 l=1e-6 "
                         f"model=rppd body=GND spiceprefix=X b=0 m={parallel}}}")
            lines.append(f"C {{lab_pin.sym}} {x} {y - 30} 0 1 {{name=ls{pin} sig_type=std_logic lab={above}}}")
            lines.append(f"C {{lab_pin.sym}} {x} {y + 30} 0 1 {{name=ls{pin + 1} sig_type=std_logic lab={below}}}")
            pin += 2
            above = below
        x = STRING_X + PITCH_X * len(elements)
        lines.append(f"T {{code {code}: dV {dv_codes[code]:.2f} mV}} {x} {y - 20} 0 0 0.2 0.2 {{}}")
    return lines


RO_X, RO_Y, RO_ROW = 9000, -200, 18


def ro_schematic(units=RO_UNITS):
    """xschem lines of RO, units in series from VREF to the VB2 follower's base VB2B."""
    lines = []
    for k in range(units):
        above = "VREF" if k == 0 else f"RO{k}"
        below = "VB2B" if k == units - 1 else f"RO{k + 1}"
        x, y = RO_X + PITCH_X * (k % RO_ROW), RO_Y + PITCH_Y * (k // RO_ROW)
        lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name=RO_{k} w=1e-6 l=1e-6 "
                     f"model=rppd body=GND spiceprefix=X b=0 m=1}}")
        lines.append(f"C {{lab_pin.sym}} {x} {y - 30} 0 1 {{name=lo{2 * k} sig_type=std_logic lab={above}}}")
        lines.append(f"C {{lab_pin.sym}} {x} {y + 30} 0 1 {{name=lo{2 * k + 1} sig_type=std_logic lab={below}}}")
    return lines


def write_ro(schematic, units=RO_UNITS):
    """Replace the RO chain of the DAC schematic."""
    path = Path(schematic)
    text = path.read_text().splitlines()
    kept, skip = [], 0
    for line in text:
        if skip:
            skip -= 1
            continue
        if "name=RO_" in line:
            skip = 2
            continue
        kept.append(line)
    path.write_text("\n".join(kept + ro_schematic(units)) + "\n")


def write_string(schematic, segments, dv_codes):
    """Replace the string block of the DAC schematic, from its first RS element to code 0's note."""
    path = Path(schematic)
    text = path.read_text().splitlines()
    first = next((k for k, line in enumerate(text) if "name=RS" in line), None)
    last = next((k for k, line in enumerate(text) if line.startswith("T {code 0: dV")), None)
    if first is None or last is None or last < first:
        raise ValueError(f"{path}: no string block from an RS element to the code 0 note")
    path.write_text("\n".join(text[:first] + string_schematic(segments, dv_codes) + text[last + 1:]) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="grade the steering DAC string from a law table")
    parser.add_argument("law", help="table written by benches/steer_law.py")
    parser.add_argument("--code0-mv", type=float, default=DV_CODE0_MV)
    parser.add_argument("--line", type=float, nargs=3, metavar=("OFFSET", "LOW", "HIGH"),
                        help="string line in mV and mV per unit below and above the hinge")
    parser.add_argument("--nominal", action="store_true",
                        help="use VT ln N, the mirrored IPTAT over one unit and the nominal hinge")
    parser.add_argument("--macro", help="macro law points that correct the core's law")
    parser.add_argument("--write-macro", nargs=2, metavar=("RUN_DIR", "OUT"),
                        help="write the macro law points of a sparam run and stop")
    parser.add_argument("--measured", help="sparam post output to fit the line from, "
                        "against the taps that the measured circuit was built with")
    parser.add_argument("--schematic", help="write the graded string into this DAC schematic")
    args = parser.parse_args(argv)
    line = None
    if args.nominal:
        line = nominal_line(hinge_ratio=NOMINAL_HINGE_RATIO)
    elif args.line:
        line = Line(*args.line)
    try:
        if args.write_macro:
            run_dir, out = args.write_macro
            write_macro(out, *macro_points(run_dir), source=run_dir)
            return 0
        if args.measured:
            _, built_segments, _ = grade(args.law, args.code0_mv, line, args.macro)
            line = fit_line(tap_depths(built_segments), read_measured(args.measured))
            print(f"fitted_line_mv = {line.offset:.4f} {line.low:.4f} {line.high:.4f}")
        dv_codes, segments, built = grade(args.law, args.code0_mv, line, args.macro)
        if args.schematic:
            write_string(args.schematic, segments, dv_codes)
            write_ro(args.schematic)
    except ValueError as error:
        print(f"steering: {error}", file=sys.stderr)
        return 1

    line = calibrated_line() if line is None else line
    depths = tap_depths(segments)
    print(f"density_ratio = {density_ratio():.4f}")
    print(f"line_mv = {line.offset:.4f} {line.low:.4f} {line.high:.4f}")
    print(f"hinge_depth_units = {depths[HINGE_CODE]:.4f}")
    print("code  dv_target_mv  dv_built_mv  segment_above_tap")
    for code, elements in segments:
        parts = " + ".join("1" if p == 1 else f"1/{p}" for p in elements) or "0"
        print(f"{code:4d}  {dv_codes[code]:12.3f}  {built[code]:11.3f}  {parts}")
    print(f"unit_segments = {sum(sum(elements) for _, elements in segments)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
