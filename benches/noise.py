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

freq = np.real(gain["frequency"])
if len(freq) != len(noise["frequency"]) or np.any(np.abs(np.real(noise["frequency"]) - freq) > 1e3):
    fail("gain and noise are not on one frequency grid")
at_12ghz = np.nonzero(np.abs(freq - 12e9) < 1e6)[0]
if len(at_12ghz) != 1:
    fail("12 GHz is not on the frequency grid")

try:
    nf = np.array([measure.noise_figure_db(np.real(density), emf_gain)
                   for density, emf_gain in zip(noise["onoise"], gain["gain"])])
except ValueError as error:
    fail(str(error))
print(f"nf_db = {nf[at_12ghz[0]]:.3f}")
print(f"nf_band_max_db = {nf.max():.3f}")

with open(run_dir / "noise_band.csv", "w") as table:
    table.write("freq_ghz,nf_db\n")
    for f, value in zip(freq, nf):
        table.write(f"{f / 1e9:.2f},{value:.4f}\n")
