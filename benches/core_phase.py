#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# core_phase.py    deepest-state phase of the core alone
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())
from illstep import measure  # noqa: E402

BAND_HZ = (10e9, 15e9)
SPOT_HZ = 12e9
DEPTH_DB = 15.5
DEPTH_TOLERANCE_DB = 0.05


def fail(message):
    print(f"core_phase.py: {message}", file=sys.stderr)
    sys.exit(1)


run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))

try:
    reference = measure.read_wrdata(run_dir / "core_phase_ref")
    deep = measure.read_wrdata(run_dir / "core_phase_deep")
    operating = measure.read_wrdata(run_dir / "core_phase_op")
except ValueError as error:
    fail(str(error))
for name, table, columns in (("reference", reference, ("frequency", "s21")),
                             ("deep", deep, ("frequency", "s21")),
                             ("operating point", operating, ("ic_q1", "dv"))):
    missing = [column for column in columns if column not in table]
    if missing:
        fail(f"{name} table lacks {', '.join(missing)}")

freq = np.real(reference["frequency"])
if not np.array_equal(freq, np.real(deep["frequency"])):
    fail("the two states were swept over different frequencies")
if freq[0] > BAND_HZ[0] or freq[-1] < BAND_HZ[1] or not np.any(np.isclose(freq, SPOT_HZ)):
    fail("the sweep does not cover 10 to 15 GHz with a point at 12 GHz")
ratio = deep["s21"] / reference["s21"]
if not np.all(np.isfinite(ratio)) or np.any(ratio == 0):
    fail("S21 holds a zero, NaN or infinite value")

phase = np.degrees(np.angle(ratio))
drop = -20 * np.log10(np.abs(ratio))
spot = int(np.argmin(np.abs(freq - SPOT_HZ)))
if abs(drop[spot] - DEPTH_DB) > DEPTH_TOLERANCE_DB:
    fail(f"the deep state lies {drop[spot]:.3f} dB below the reference at 12 GHz, not {DEPTH_DB} dB")

print(f"deep_phase_deg = {np.max(np.abs(phase)):.4f}")
print(f"deep_phase_12ghz_deg = {phase[spot]:.4f}")
print(f"deep_drop_12ghz_db = {drop[spot]:.4f}")
print(f"ref_gain_12ghz_db = {20 * np.log10(np.abs(reference['s21'][spot])):.4f}")
print(f"ic_q1_ma = {1000 * np.real(operating['ic_q1'][0]):.4f}")
print(f"dv_deep_mv = {1000 * np.real(operating['dv'][0]):.3f}")
