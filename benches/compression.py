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
from illstep import measure, parallel  # noqa: E402

DECK = Path("benches/compression.sp")
FREQ = 12e9
MEASURED_PERIODS = 3
LEVEL_PERIODS = 6
R_SOURCE = 50.0
WORKERS = 3
SWEEP_PARAMETERS = ("lead_periods", "hold_periods", "hold_from", "hold_to")

# KLU first, and the default sparse solver for a code whose KLU run fails.
# Only the linear solver changes, so both read the same point.
OPTIONS = (".options klu", "")
ALTERNATIVE = "the default sparse solver"


def fail(message):
    print(f"compression.py: {message}", file=sys.stderr)
    sys.exit(1)


def codes_swept():
    """The code that a sweep set, or else the deck's own list."""
    single = os.environ.get("SIGNOFF_CODE", "")
    if single:
        try:
            code = float(single)
        except ValueError:
            fail(f"SIGNOFF_CODE is {single!r}, not a code")
        if code >= 0:
            if code != int(code) or code > 31:
                fail(f"SIGNOFF_CODE is {single}, not a code from 0 to 31")
            return [int(code)]
    match = re.search(r"^foreach code ([0-9 ]+)$", DECK.read_text(), re.MULTILINE)
    if not match or not match.group(1).split():
        fail(f"no 'foreach code' line with a list of codes in {DECK}")
    return [int(word) for word in match.group(1).split()]


def sweep_values():
    """The deck's parameters that a sweep set, as .param values."""
    values = {}
    for name in SWEEP_PARAMETERS:
        text = os.environ.get(f"SIGNOFF_{name.upper()}", "")
        if not text:
            continue
        try:
            value = float(text)
        except ValueError:
            fail(f"SIGNOFF_{name.upper()} is {text!r}, not a number")
        if value != int(value):
            fail(f"SIGNOFF_{name.upper()} is {text}, not a whole number")
        values[name] = int(value)
    return values



def run_codes(run_dir, codes):
    """Every code in its own ngspice process, WORKERS at a time."""
    try:
        template = parallel.set_params(DECK.read_text(), sweep_values())
        decks = [parallel.macro_deck(template, [code], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                     os.getcwd()) for code in codes]
    except (KeyError, ValueError) as error:
        fail(f"cannot build the decks: {error}")
    results = parallel.run(decks, run_dir, [r"compression_\d+", r"compression_levels_\d+"], WORKERS,
                           options=OPTIONS)
    failed = []
    for folder, status, used in sorted(results, key=lambda result: int(result[0].name[4:])):
        code = codes[int(folder.name[4:])]
        minutes = ((folder / "run.log").stat().st_mtime - (folder / "run.sp").stat().st_mtime) / 60
        if status:
            failed.append(f"code {code} ({parallel.failure_reason(folder)}, see {folder / 'run.log'})")
        elif used != OPTIONS[0]:
            print(f"code {code} failed with KLU and was rerun with {ALTERNATIVE}")
        print(f"code {code} ran in {minutes:.1f} min")
    if failed:
        fail(f"ngspice failed twice for {', '.join(failed)}")


def schedule(run_dir, code):
    """Input power, EMF peak, end time and length in periods of every level."""
    name = f"compression_levels_{code}"
    try:
        table = measure.read_wrdata(run_dir / name)
    except ValueError as error:
        fail(str(error))
    for column in ("pin_dbm", "emf_v", "end_s", "periods"):
        if column not in table:
            fail(f"{name} has no {column} column")
    pin_dbm, emf_v, end_s, periods = (np.real(table[column]) for column in ("pin_dbm", "emf_v", "end_s", "periods"))
    if len(pin_dbm) < 2 or np.any(np.diff(pin_dbm) <= 0) or np.any(np.diff(end_s) <= 0):
        fail(f"{name} must rise in power and time over two or more levels")
    expected = np.sqrt(8 * R_SOURCE * 1e-3 * 10 ** (pin_dbm / 10))
    if np.any(np.abs(emf_v / expected - 1) > 1e-4):
        fail(f"{name} holds an EMF that does not give its available power")
    if np.any(periods < MEASURED_PERIODS + 1):
        fail(f"every level of {name} must last more than {MEASURED_PERIODS} periods")
    return pin_dbm, emf_v, end_s, periods


run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
codes = codes_swept()
if "--run" in sys.argv:
    run_codes(run_dir, codes)

# ----------------------------------------------------------------------------
# Gain against available power, each code
# ----------------------------------------------------------------------------

results, drifts = {}, {}
for code in codes:
    pin_dbm, emf_v, end_s, periods = schedule(run_dir, code)
    try:
        table = measure.read_wrdata(run_dir / f"compression_{code}")
    except ValueError as error:
        fail(str(error))
    for name in ("time", "v(rfout)", "v(amp)"):
        if name not in table:
            fail(f"compression_{code} has no {name} column")
    t = table["time"]
    if t[-1] < end_s[-1] - 1e-12:
        fail(f"compression_{code} stops at {t[-1]:.4g} s, before the last level ends at {end_s[-1]:.4g} s")

    def gain_db(stop, level):
        start = stop - MEASURED_PERIODS / FREQ
        amp = np.interp(0.5 * (start + stop), t, table["v(amp)"])
        if abs(amp / emf_v[level] - 1) > 1e-3:
            fail(f"source level {level} is {amp:.4g} V, the schedule gives {emf_v[level]:.4g} V")
        try:
            tone = measure.tone_phasor(t, table["v(rfout)"], FREQ, start, stop)
        except ValueError as error:
            fail(f"code {code}, level {level}: {error}")
        if tone == 0:
            fail(f"code {code}, level {level}: no tone at the output")
        return 20 * np.log10(2 * abs(tone) / emf_v[level])

    gain = np.array([gain_db(end_s[level], level) for level in range(len(pin_dbm))])
    try:
        results[code] = measure.input_p1db(pin_dbm, gain)
    except ValueError as error:
        fail(f"code {code}: {error}")

    # The levels that bracket a held code's point must both be held, or the
    # point is read on a bias that still lags the drive.
    held = np.nonzero(periods[1:] > LEVEL_PERIODS)[0] + 1
    if held.size:
        first, last = pin_dbm[held[0]], pin_dbm[held[-1]]
        if not first <= np.floor(results[code]) <= np.ceil(results[code]) <= last:
            fail(f"code {code} departs at {results[code]:.2f} dBm, outside its held levels {first:g} to {last:g} dBm")

        # each held level read after its first 6 periods as well
        starts = np.concatenate(([0.0], end_s[:-1]))
        early = [gain_db(starts[level] + LEVEL_PERIODS / FREQ, level) for level in held]
        drifts[code] = float(np.max(np.abs(gain[held] - early)))

print(f"ip1db_dbm = {min(results.values()):.3f}")
for code in sorted(results):
    print(f"ip1db_code{code:02d}_dbm = {results[code]:.3f}")
for code in sorted(drifts):
    print(f"held_drift_code{code:02d}_db = {drifts[code]:.4f}")
