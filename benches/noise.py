#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py    noise figure from the noise bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())
from illstep import measure  # noqa: E402


def fail(message):
    print(f"noise.py: {message}", file=sys.stderr)
    sys.exit(1)


run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))

try:
    gain = measure.read_wrdata(run_dir / "noise_gain")
    noise = measure.read_wrdata(run_dir / "noise_out")
except ValueError as error:
    fail(str(error))
if "gain" not in gain or "onoise" not in noise:
    fail("gain or output noise column missing")

for name, table in (("gain", gain), ("onoise", noise)):
    freq = np.real(table["frequency"])
    if len(freq) != 1 or abs(freq[0] - 12e9) > 1e6:
        fail(f"{name} is not a single point at 12 GHz")

try:
    nf = measure.noise_figure_db(np.real(noise["onoise"][0]), gain["gain"][0])
except ValueError as error:
    fail(str(error))
print(f"nf_db = {nf:.3f}")
