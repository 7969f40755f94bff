#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wakeup.py    settling time after PD release, codes 0 and 31
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, os.getcwd())
from illstep import measure  # noqa: E402

TONE_HZ = 12e9
T_RELEASE = 41e-9
FINAL_WINDOW = (6e-9, 12e-9)


def settle_ns(run, code):
    final_run = measure.read_wrdata(run / f"wakeup_final{code:02d}.txt")
    final = measure.tone_phasor(final_run["time"], final_run["v(rfout)"], TONE_HZ, *FINAL_WINDOW)
    wake = measure.read_wrdata(run / f"wakeup_wake{code:02d}.txt")
    return measure.settle_time(wake["time"], wake["v(rfout)"], TONE_HZ, T_RELEASE, final) * 1e9


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    times = {code: settle_ns(run, code) for code in (0, 31)}
    print(f"settle_code00_ns = {times[0]:.6g}")
    print(f"settle_code31_ns = {times[31]:.6g}")
    print(f"settle_ns = {max(times.values()):.6g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"wakeup: {error}")
