#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wakeup.py    settling and bias departures after PD release
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())
from illstep import measure, parallel  # noqa: E402

DECK = Path("benches/wakeup.sp")
TABLES = (r"wakeup_final\d\d\.txt", r"wakeup_wake\d\d\.txt")

TONE_HZ = 12e9
T_RELEASE = 41e-9
FINAL_WINDOW = (6e-9, 12e-9)

# last time point of each run in the deck
STOP = {"final": 12e-9, "wake": 141e-9}

# Bias nodes are averaged over whole tone periods, because BQ1 and VC3
# carry the tone.
NODES = {"bq1": "xdut.bq1", "vref": "xdut.vref", "vb2b": "xdut.vb2b", "vb2": "xdut.vb2",
         "vb3": "xdut.vb3", "tap": "xdut.tap", "vc3": "xdut.vc3"}
DEPARTURE_AT = 30e-9
AVERAGE_PERIODS = 12
FC_THRESHOLD = 1.2

# MSB's turn-off level on its gate ramp moves with VB2B and the PMOS threshold
# over the corners, so the hold is taken as over once RAMP3 has reached 90 %
# of its final level, where MSB is off at every corner.
HOLD_FRACTION = 0.9


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def deck_codes():
    """The codes of the deck's foreach line, each either 0 or 31."""
    match = re.search(r"^foreach code ([0-9 ]+)$", DECK.read_text(), re.MULTILINE)
    if not match or not match.group(1).split():
        raise ValueError(f"no 'foreach code' line with a list of codes in {DECK}")
    codes = [int(word) for word in match.group(1).split()]
    if any(code not in (0, 31) for code in codes):
        raise ValueError(f"{DECK} lists codes {codes}, but its gate pins take only codes 0 and 31")
    return codes



def run_codes(run_dir, codes):
    """Every code in its own ngspice process, all at once."""
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise ValueError(f"cannot build the decks: {error.args[0]} is not set") from None
    template = DECK.read_text()
    decks = [parallel.macro_deck(template, [code], header, netlist, os.getcwd()) for code in codes]
    results = parallel.run(decks, run_dir, TABLES, len(codes))

    failed = []
    for folder, status, _ in sorted(results, key=lambda result: int(result[0].name[4:])):
        code = codes[int(folder.name[4:])]
        minutes = ((folder / "run.log").stat().st_mtime - (folder / "run.sp").stat().st_mtime) / 60
        print(f"code {code} ran in {minutes:.1f} min")
        if status:
            failed.append(f"code {code} ({parallel.failure_reason(folder)}, see {folder / 'run.log'})")
    if failed:
        raise ValueError(f"ngspice failed for {', '.join(failed)}")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def table(run, kind, code):
    name = f"wakeup_{kind}{code:02d}.txt"
    data = measure.read_wrdata(run / name)
    if "time" not in data:
        raise ValueError(f"{name} has no time column")
    if data["time"][-1] < STOP[kind] - 1e-12:
        raise ValueError(f"{name} stops at {data['time'][-1]:.4g} s, before the run's end at {STOP[kind]:.4g} s")
    return data


def column(data, net):
    key = f"v({net})"
    if key not in data:
        raise ValueError(f"{key} is missing from the wake-up record")
    return np.asarray(data[key], dtype=float)


def window_mean(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise ValueError(f"no samples between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def finals(final_run):
    t = final_run["time"]
    return {name: window_mean(t, column(final_run, net), *FINAL_WINDOW) for name, net in NODES.items()}


def departures_mv(wake, final, at):
    """Each bias node and dV less its final value at `at` after release, in mV."""
    half = AVERAGE_PERIODS / TONE_HZ / 2
    start, stop = T_RELEASE + at - half, T_RELEASE + at + half
    t = wake["time"]
    values = {name: window_mean(t, column(wake, net), start, stop) for name, net in NODES.items()}
    result = {name: (values[name] - final[name]) * 1e3 for name in NODES}
    result["dv"] = result["vb3"] - result["vb2"]
    return result


def fast_charge_end(wake):
    """First fall of FC through the threshold after release, in seconds."""
    t, fc = wake["time"], column(wake, "xdut.xwake.fc")
    high = np.nonzero((t > T_RELEASE) & (fc > FC_THRESHOLD))[0]
    if len(high) == 0:
        raise ValueError("FC never rises after release")
    after = np.nonzero((t > t[high[0]]) & (fc < FC_THRESHOLD))[0]
    if len(after) == 0:
        raise ValueError("FC does not end within the record")
    return float(t[after[0]])


def hold_end(wake, t_fc_end):
    """First rise of the VB2B hold switch's gate through 90 % of its final level after FC, in seconds."""
    t, ramp = wake["time"], column(wake, "xdut.xwake.ramp3")
    level = HOLD_FRACTION * ramp[-1]
    after = np.nonzero((t > t_fc_end) & (ramp > level))[0]
    if ramp[-1] < 1.0 or len(after) == 0:
        raise ValueError("the VB2B hold does not end within the record")
    return float(t[after[0]])


def dv_after_fast_charge_mv(wake, final, t_end):
    """dV's departure at t_end, and its largest departure from then on, in mV."""
    t = wake["time"]
    dv = column(wake, "xdut.vb3") - column(wake, "xdut.vb2") - (final["vb3"] - final["vb2"])
    period = 1 / TONE_HZ
    starts = np.arange(t_end, t[-1] - period, period / 4)
    if len(starts) == 0:
        raise ValueError("FC ends too close to the end of the record")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(t) * (dv[1:] + dv[:-1]) / 2)))
    means = (np.interp(starts + period, t, integral) - np.interp(starts, t, integral)) / period
    worst = means[np.argmax(np.abs(means))]
    return float(means[0] * 1e3), float(worst * 1e3)


def settle_ns(wake, final_run):
    final = measure.tone_phasor(final_run["time"], final_run["v(rfout)"], TONE_HZ, *FINAL_WINDOW)
    return measure.settle_time(wake["time"], wake["v(rfout)"], TONE_HZ, T_RELEASE, final) * 1e9


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    codes = deck_codes()
    if "--run" in sys.argv:
        run_codes(run, codes)

    figures = {}
    times = {}
    for code in codes:
        final_run, wake = table(run, "final", code), table(run, "wake", code)
        final = finals(final_run)
        times[code] = settle_ns(wake, final_run)
        figures[f"settle_code{code:02d}_ns"] = times[code]
        for name, value in departures_mv(wake, final, DEPARTURE_AT).items():
            figures[f"departure_code{code:02d}_{name}_mv"] = value
        t_end = fast_charge_end(wake)
        at_end, worst = dv_after_fast_charge_mv(wake, final, t_end)
        figures[f"fast_charge_code{code:02d}_ns"] = (t_end - T_RELEASE) * 1e9
        figures[f"dv_fc_end_code{code:02d}_mv"] = at_end
        figures[f"dv_after_fc_code{code:02d}_mv"] = worst
        t_hold = hold_end(wake, t_end)
        at_hold, worst = dv_after_fast_charge_mv(wake, final, t_hold)
        figures[f"hold_end_code{code:02d}_ns"] = (t_hold - T_RELEASE) * 1e9
        figures[f"dv_hold_end_code{code:02d}_mv"] = at_hold
        figures[f"dv_after_hold_code{code:02d}_mv"] = worst
    figures["settle_ns"] = max(times.values())

    for name, value in figures.items():
        if not np.isfinite(value):
            sys.exit(f"wakeup: {name} is not finite")
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"wakeup: {error}")
