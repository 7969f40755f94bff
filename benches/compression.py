#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# compression.py    input 1 dB compression from the stepped tone
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())
from illstep import measure  # noqa: E402

# ----------------------------------------------------------------------------
# Tone grid, as in compression.sp
# ----------------------------------------------------------------------------

FREQ = 12e9
FIRST_DBM = -20.0
PERIODS_PER_LEVEL = 6
MEASURED_PERIODS = 3
R_SOURCE = 50.0


def fail(message):
    print(f"compression.py: {message}", file=sys.stderr)
    sys.exit(1)


def codes_swept(deck):
    match = re.search(r"^\s*set\s+codes\s*=\s*\(([^)]*)\)", deck, re.MULTILINE)
    if not match:
        fail("no 'set codes = ( ... )' line in the deck")
    return [int(word) for word in match.group(1).split()]


run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
# the run's own deck, so a sweep that rewrites its code list is read as run
deck_path = run_dir / "run.sp"
if not deck_path.is_file():
    deck_path = Path("benches/compression.sp")
deck = deck_path.read_text()
codes = codes_swept(deck)

level_time = PERIODS_PER_LEVEL / FREQ

# ----------------------------------------------------------------------------
# Gain against available power, each code
# ----------------------------------------------------------------------------

results = {}
for code in codes:
    try:
        table = measure.read_wrdata(run_dir / f"compression_{code}")
    except ValueError as error:
        fail(str(error))
    for name in ("time", "v(rfout)", "v(amp)"):
        if name not in table:
            fail(f"compression_{code} has no {name} column")
    t = table["time"]

    # the number of levels follows the record, the source check below ties
    # each level to the grid
    levels = int(round(t[-1] / level_time))
    if levels < 2 or t[-1] < levels * level_time - 1e-12:
        fail(f"compression_{code} stops at {t[-1]:.4g} s, inside a level")
    pin_dbm = FIRST_DBM + np.arange(levels)
    emf_peak = np.sqrt(8 * R_SOURCE * 1e-3 * 10 ** (pin_dbm / 10))

    gain = []
    for level in range(levels):
        # the simulator may end a hair before the last level's nominal end
        stop = min((level + 1) * level_time, t[-1])
        start = stop - MEASURED_PERIODS / FREQ
        amp = np.interp(0.5 * (start + stop), t, table["v(amp)"])
        if abs(amp / emf_peak[level] - 1) > 1e-3:
            fail(f"source level {level} is {amp:.4g} V, the grid expects {emf_peak[level]:.4g} V")
        try:
            tone = measure.tone_phasor(t, table["v(rfout)"], FREQ, start, stop)
        except ValueError as error:
            fail(f"code {code}, level {level}: {error}")
        gain.append(20 * np.log10(2 * abs(tone) / emf_peak[level]))
    try:
        results[code] = measure.input_p1db(pin_dbm, np.array(gain))
    except ValueError as error:
        fail(f"code {code}: {error}")

print(f"ip1db_dbm = {min(results.values()):.3f}")
for code in sorted(results):
    print(f"ip1db_code{code:02d}_dbm = {results[code]:.3f}")
