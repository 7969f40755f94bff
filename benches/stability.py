#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stability.py    Edwards-Sinsky mu over every gain code
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())
from illstep import measure  # noqa: E402

STATES = 32


def fail(message):
    print(f"stability.py: {message}", file=sys.stderr)
    sys.exit(1)


run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))

matrices = []
lowest = []
try:
    for code in range(STATES):
        table = measure.read_wrdata(run_dir / f"stability_{code}")
        for name in ("S_1_1", "S_1_2", "S_2_1", "S_2_2"):
            if name not in table:
                fail(f"stability_{code} has no {name} column")
        freq = np.real(table["frequency"])
        if freq.min() > 1.01e9 or freq.max() < 39.99e9:
            fail(f"stability_{code} does not span 1 to 40 GHz")
        s = np.empty((len(freq), 2, 2), dtype=complex)
        s[:, 0, 0], s[:, 0, 1] = table["S_1_1"], table["S_1_2"]
        s[:, 1, 0], s[:, 1, 1] = table["S_2_1"], table["S_2_2"]
        matrices.append(s)
        mu = measure.mu_factor(s)
        lowest.append((float(mu.min()), code, freq[int(np.argmin(mu))]))
    mu_min = measure.mu_min(np.array(matrices))
except ValueError as error:
    fail(str(error))

worst = min(lowest)
print(f"mu_min = {mu_min:.4f}")
print(f"mu_min_code = {worst[1]}")
print(f"mu_min_freq_ghz = {worst[2] / 1e9:.2f}")
