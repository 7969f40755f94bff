#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sparam.py    gain-state figures from the S-parameter bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())
from illstep import measure, parallel  # noqa: E402

STATES = 32
PARTS = 4

# Operating-point paths tried in turn on a code whose run fails. Both reach
# the same solution, to the same tolerances.
OPTIONS = ("", ".options noopiter")
PHASE_POINTS = [(16, 10e9), (16, 15e9), (31, 10e9), (31, 15e9)]


def fail(message):
    print(f"sparam.py: {message}", file=sys.stderr)
    sys.exit(1)


def at(freq, target):
    index = int(np.argmin(np.abs(freq - target)))
    if abs(freq[index] - target) > 1e6:
        fail(f"{target / 1e9:g} GHz is not on the frequency grid")
    return index


run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))

# ----------------------------------------------------------------------------
# Run the deck over the codes in parallel parts
# ----------------------------------------------------------------------------

# The whole macro's operating point takes 10 to 60 s a code, so every code
# runs in its own ngspice process of one thread, four at a time, which keeps
# a run under 20 minutes at fast_hot.
if "--run" in sys.argv:
    try:
        decks = [parallel.macro_deck(Path("benches/sparam.sp").read_text(), [code],
                                     os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.getcwd())
                 for code in range(STATES)]
    except (KeyError, ValueError) as error:
        fail(f"cannot build the decks: {error}")
    results = parallel.run(decks, run_dir, [r"sparam_\d+", r"dv_\d+"], PARTS, options=OPTIONS)
    failed = [str(folder) for folder, code, _ in results if code]
    if failed:
        fail(f"ngspice failed in {', '.join(failed)}")

# ----------------------------------------------------------------------------
# Read every code
# ----------------------------------------------------------------------------

s21, s11, dv = [], [], []
freq = None
try:
    for code in range(STATES):
        table = measure.read_wrdata(run_dir / f"sparam_{code}")
        for name in ("s21", "s11"):
            if name not in table:
                fail(f"sparam_{code} has no {name} column")
        if freq is None:
            freq = np.real(table["frequency"])
        elif len(table["frequency"]) != len(freq):
            fail(f"sparam_{code} has another frequency grid")
        s21.append(table["s21"])
        s11.append(table["s11"])
        op = measure.read_wrdata(run_dir / f"dv_{code}")
        if "dv" not in op:
            fail(f"dv_{code} has no dv column")
        dv.append(float(np.real(op["dv"])[0]))
except ValueError as error:
    fail(str(error))

s21 = np.array(s21)
s11 = np.array(s11)
if np.any(s21 == 0) or not np.all(np.isfinite(s21)):
    fail("S21 is zero or not finite in some state")

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

gain = 20 * np.log10(np.abs(s21))
i12 = at(freq, 12e9)
gain12 = gain[:, i12]

ref_gain = gain[0].min()
phase_error, amplitude_error = measure.rms_errors(freq, s21)
s11_db = (20 * np.log10(np.abs(s11))).max()
steps = measure.steps_ok(gain12)

print(f"ref_gain_db = {ref_gain:.3f}")
print(f"rms_phase_error_deg = {phase_error:.3f}")
print(f"rms_amplitude_error_db = {amplitude_error:.3f}")
print(f"s11_db = {s11_db:.3f}")
print(f"steps_ok = {steps}")

for code in range(STATES):
    print(f"dv_code{code:02d}_mv = {dv[code] * 1e3:.3f}")

for code, f in PHASE_POINTS:
    index = at(freq, f)
    phase = np.degrees(np.angle(s21[code, index] / s21[0, index]))
    print(f"phase{code}_{f / 1e9:.0f}ghz_deg = {phase:.3f}")

# gains at 12 GHz for the DAC grading
with open(run_dir / "gain_12ghz.csv", "w") as table:
    table.write("code,gain_db,dv_mv\n")
    for code in range(STATES):
        table.write(f"{code},{gain12[code]:.4f},{dv[code] * 1e3:.4f}\n")
