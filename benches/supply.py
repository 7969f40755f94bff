#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# supply.py    supply figures and HBT stress from the supply bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())
from illstep import measure  # noqa: E402

# ----------------------------------------------------------------------------
# Windows of the record, in seconds
# ----------------------------------------------------------------------------

CODE00 = (40e-9, 60e-9)
CODE31 = (100e-9, 120e-9)
PD_ASSERTED = 120e-9
POWERED_DOWN = (400e-9, 500e-9)

# HBT groups as (collector, base, emitter) terminal nets; "0" is ground
GROUPS = {
    "q1":            [("xdut.tail", "xdut.b1", "xdut.e1")],
    "q2":            [("xdut.out", "xdut.xcore.b2", "xdut.e2")],
    "q3":            [("xdut.vc3", "xdut.xcore.b3", "xdut.e3")],
    "follower2":     [("vcc", "xdut.vb2b", "xdut.vb2")],
    "follower3":     [("vcc", "xdut.tap", "xdut.vb3")],
    "bias_replica":  [("xdut.xbias.cr", "xdut.xbias.br", "0")],
    "bias_cascode":  [("xdut.xbias.d", "xdut.vb2", "xdut.xbias.cr")],
    "bias_helper":   [("xdut.xbias.hc", "xdut.xbias.d", "xdut.xbias.h")],
    "wake_diode":    [("xdut.xwake.a1", "xdut.xwake.a1", "xdut.xwake.ae")],
    "hinge_replica": [("vcc", "xdut.xdac.t2", "xdut.qbe")],
    "wake_sense":    [("vcc", "xdut.sense", "xdut.xwake.sense_low")],
    "wake_hold":     [("vcc", "xdut.xwake.hold", "xdut.xwake.hold_low")],
    "wake_floor":    [("vcc", "xdut.xwake.floor", "xdut.xwake.sense_low")],
}


def window_mean(t, y, window):
    inside = (t >= window[0]) & (t <= window[1])
    if inside.sum() < 2:
        raise ValueError(f"no samples between {window[0]:.3g} and {window[1]:.3g} s")
    return float(np.trapezoid(y[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def voltage(data, net):
    if net == "0":
        return np.zeros_like(data["time"])
    key = f"v({net})"
    if key not in data:
        raise ValueError(f"{key} is missing from the supply record")
    return data[key]


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = measure.read_wrdata(run / "supply_tran.txt")
    t = data["time"]
    current = data["isupply"]
    vdd = window_mean(t, data["v(vcc)"], CODE00)

    active = max(window_mean(t, current, CODE00), window_mean(t, current, CODE31))
    powered_down = window_mean(t, current, POWERED_DOWN)

    after = t >= PD_ASSERTED
    reverse = []
    vce_max = {}
    for group, devices in GROUPS.items():
        peaks = []
        for collector, base, emitter in devices:
            vc, vb, ve = (voltage(data, net) for net in (collector, base, emitter))
            peaks.append(float(np.max(vc - ve)))
            reverse.append(float(np.max(ve[after] - vb[after])))
        vce_max[group] = max(peaks)

    figures = {"active_mw": active * vdd * 1e3,
               "pd_ua": powered_down * 1e6,
               "vbe_reverse_max_v": max(reverse)}
    figures.update({f"vce_max_{group}_v": value for group, value in vce_max.items()})
    for name, value in figures.items():
        if not np.isfinite(value):
            sys.exit(f"supply: {name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"supply: {error}")
