#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bias_loop.py    Q1 current overshoot after the IREF step
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())
from illstep import measure  # noqa: E402

T_STEP = 20e-9


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = measure.read_wrdata(run / "bias_loop_tran.txt")
    t, current = data["time"], data["iq1"]
    before = float(np.interp(T_STEP, t, current))
    ratio = before / float(np.interp(T_STEP, t, data["iref"]))
    overshoot = measure.overshoot_pct(t, current, T_STEP)
    step_pct = (float(np.mean(current[t >= t[-1] - 10e-9])) / before - 1) * 100
    if not all(np.isfinite(value) for value in (overshoot, step_pct, ratio)):
        sys.exit("bias_loop: a figure is not finite")
    print(f"iq1_ma = {before * 1e3:.6g}")
    print(f"mirror_ratio = {ratio:.6g}")
    print(f"iq1_step_pct = {step_pct:.6g}")
    print(f"overshoot_pct = {overshoot:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"bias_loop: {error}")
