#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stability.py    Edwards-Sinsky mu over every gain code
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())
from illstep import measure, parallel, sweeps  # noqa: E402

STATES = 32
PARTS = 4

# Operating-point paths tried in turn on a code whose run fails, as in the
# sparam testbench
OPTIONS = ("", ".options noopiter")


def fail(message):
    print(f"stability.py: {message}", file=sys.stderr)
    sys.exit(1)


run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))

# ----------------------------------------------------------------------------
# Run the deck over the codes in parallel parts
# ----------------------------------------------------------------------------

# Every code in its own ngspice process of one thread, four at a time,
# because the whole macro's operating point dominates each code's run
if "--run" in sys.argv:
    try:
        decks = [parallel.macro_deck(Path("benches/stability.sp").read_text(), [code],
                                     os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.getcwd())
                 for code in range(STATES)]
    except (KeyError, ValueError) as error:
        fail(f"cannot build the decks: {error}")
    results = parallel.run(decks, run_dir, [r"stability_\d+"], PARTS, options=OPTIONS)
    failed = [str(folder) for folder, code, _ in results if code]
    if failed:
        fail(f"ngspice failed in {', '.join(failed)}")

# ----------------------------------------------------------------------------
# Read every code
# ----------------------------------------------------------------------------

freq = None
matrices = []
try:
    for code in range(STATES):
        table = measure.read_wrdata(run_dir / f"stability_{code}")
        for name in ("S_1_1", "S_1_2", "S_2_1", "S_2_2"):
            if name not in table:
                fail(f"stability_{code} has no {name} column")
        if freq is None:
            freq = np.real(table["frequency"])
            if freq.min() > 1.01e9 or freq.max() < 39.99e9:
                fail(f"stability_{code} does not span 1 to 40 GHz")
        elif len(table["frequency"]) != len(freq) or np.any(np.real(table["frequency"]) != freq):
            fail(f"stability_{code} has another frequency grid")
        s = np.empty((len(freq), 2, 2), dtype=complex)
        s[:, 0, 0], s[:, 0, 1] = table["S_1_1"], table["S_1_2"]
        s[:, 1, 0], s[:, 1, 1] = table["S_2_1"], table["S_2_2"]
        matrices.append(s)
    matrices = np.array(matrices)
    mu = measure.mu_factor(matrices)
    minima = sweeps.mu_minima(freq, mu, matrices[:, :, 1, 0])
except ValueError as error:
    fail(str(error))

# the row's figure over 1 to 40 GHz, then the band and the rest apart
print(f"mu_min = {measure.mu_min(matrices):.4f}")
for prefix, key in (("mu_min", "all"), ("mu_band", "band"), ("mu_outside", "outside")):
    value, at_hz, code, s21_db = minima[key]
    if key != "all":
        print(f"{prefix}_min = {value:.4f}")
    print(f"{prefix}_code = {code}")
    print(f"{prefix}_freq_ghz = {at_hz / 1e9:.2f}")
    print(f"{prefix}_s21_db = {s21_db:.2f}")
