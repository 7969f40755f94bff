# ----------------------------------------------------------------------------
# test_model.py    model of the gain states
# ----------------------------------------------------------------------------

import math
from dataclasses import replace

import numpy as np
import pytest
from conftest import ROOT

from illstep import model

CASES = ROOT / "tests" / "cases"
TINY = 1e-6
OPEN = 1e6


def device(gm, gpi=0.0, cbe=0.0, cbc=0.0, ib=0.0, ic=0.0):
    return model.Hbt(count=1, gm=gm, gpi=gpi, gmu=0.0, go=0.0, cbe=cbe, cbex=0.0, cbc=cbc, cbcx=0.0,
                     cbeo=0.0, cbco=0.0, ccs=0.0, rbx=TINY, rbi=TINY, re=TINY, ib=ib, ic=ic)


def bare(q1, q2, q3, **changes):
    """A state whose matching network is a short, an open or a plain 50 Ohm load."""
    st = model.State(code=0, dv=0.0, temp_c=27.0, q1=q1, q2=q2, q3=q3,
                     r2=TINY, r3=TINY, c2=0.0, cx=0.0, cin=1.0, cbe=0.0, cout=1.0,
                     lin=(0.0, TINY), le=(0.0, TINY), lch=(1.0, 0.0), lout=(1.0, 0.0),
                     le2=1e-18, le3=1e-18, rlf=OPEN, rc3=TINY, cvc3=0.0, wires=[])
    return replace(st, **changes)


OFF = device(0.0)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_q3_off_is_the_plain_cascode():
    # 1 V across Q1's base, its whole collector current through Q2 into 50 Ohm
    gm1, gm2, gpi2 = 0.2, 0.25, 3e-4
    st = bare(device(gm1), device(gm2, gpi=gpi2), OFF)
    s21 = model.s21(st, [1e9])[0]
    alpha = gm2 / (gm2 + gpi2)
    assert s21 == pytest.approx(-2 * 50 * gm1 * alpha, rel=1e-4)


def test_equal_admittances_halve_the_gain():
    q2 = device(0.25, gpi=3e-4, cbe=100e-15)
    plain = model.s21(bare(device(0.2), q2, OFF), [12e9])[0]
    shared = model.s21(bare(device(0.2), q2, q2), [12e9])[0]
    assert 20 * math.log10(abs(shared / plain)) == pytest.approx(-6.0206, abs=1e-3)
    assert np.angle(shared / plain) == pytest.approx(0.0, abs=1e-6)


def test_emitter_trace_turns_q2_share():
    # Q2 and Q3 as plain conductances g2 and g3, LE3 in series with Q3 alone:
    # Q2 takes g2 / (g2 + g3 / (1 + j w LE3 g3)) of the tail current.
    g2, g3, le3, f = 0.02, 0.2, 20e-12, 12e9
    st = bare(device(0.2), device(g2), device(g3), le3=le3)
    ratio = model.s21(st, [f])[0] / model.s21(bare(device(0.2), device(g2), OFF), [f])[0]
    w = 2 * math.pi * f
    expected = g2 / (g2 + g3 / (1 + 1j * w * le3 * g3))
    assert ratio == pytest.approx(expected, rel=1e-3)
    assert np.degrees(np.angle(ratio)) == pytest.approx(np.degrees(np.angle(expected)), abs=0.05)
    assert np.angle(expected) > 0.05


def test_open_base_divides_q3_by_alpha():
    # Thesis, section 2.2, equation (2.6): with the base open at RF, Q3's
    # emitter admittance is gm3·Cmu3 / (Cpi3 + Cmu3), plus the feed's 1/Rb
    # and Cx kept in here: the base node sees 1/Rb + jw(Cmu3 + Cx).
    gm2, gm3, cpi3, cmu3, cx, rb, f = 0.02, 0.2, 600e-15, 100e-15, 80e-15, 1000.0, 12e9
    q3 = device(gm3, cbe=cpi3, cbc=cmu3)
    st = bare(device(0.2), device(gm2), q3, r3=rb, cx=cx)
    ratio = model.s21(st, [f])[0] / model.s21(bare(device(0.2), device(gm2), OFF), [f])[0]
    w = 2 * math.pi * f
    y_pi, base = 1j * w * cpi3, 1 / rb + 1j * w * (cmu3 + cx)
    y3 = (gm3 + y_pi) * base / (y_pi + base)
    assert ratio == pytest.approx(gm2 / (gm2 + y3), rel=1e-3)
    # a bypassed base would take far more of the current
    assert abs(ratio) > 2 * abs(gm2 / (gm2 + gm3))


def test_reversed_sign_would_be_caught():
    # The hand answers above differ by far more than their tolerance when the
    # sign of the trace inductance or of Cmu is turned over.
    g2, g3, w, le3 = 0.02, 0.2, 2 * math.pi * 12e9, 20e-12
    right = g2 / (g2 + g3 / (1 + 1j * w * le3 * g3))
    wrong = g2 / (g2 + g3 / (1 - 1j * w * le3 * g3))
    assert abs(np.angle(right / wrong)) > 0.1
    base_right, base_wrong = 1e-3 + 1j * w * 180e-15, 1e-3 - 1j * w * 180e-15
    y_pi = 1j * w * 600e-15
    assert abs((0.2 + y_pi) * base_right / (y_pi + base_right)
               - (0.2 + y_pi) * base_wrong / (y_pi + base_wrong)) > 0.01


def test_noise_figure_of_a_lossy_input_alone():
    # With Q1 noiseless and ideal, only Lin's series loss r adds noise:
    # F = 1 + r/50 at 290 K, for a series resistor in front of an open input.
    r = 5.0
    st = bare(device(0.2), device(0.25), OFF, lin=(0.0, r), temp_c=290.0 - 273.15)
    nf, shares = model.noise_budget(st, [12e9])
    assert shares["input match"][0] == pytest.approx(r / 50, rel=1e-3)
    assert nf[0] == pytest.approx(10 * math.log10(1 + r / 50 + sum(v[0] for k, v in shares.items()
                                                                    if k != "input match")), rel=1e-6)


# ----------------------------------------------------------------------------
# Netlists and operating points
# ----------------------------------------------------------------------------

EXTRACTED = """* The cells of bench model
* illstep_core, extracted by Magic
.subckt illstep_core B1 E1 TAIL E2 E3 OUT C3 VB2 VB3 VCC GND
X0 VB3 b3 GND rppd l=7.45u w=2u
X1 VB2 b2 GND rppd l=1.4u w=2u
X2 b2 GND cap_cmim l=36u w=36u
X3 b3 GND cap_cmim l=11u w=11u
X4 C3 b3 E3 GND npn13g2 nx=1
X5 OUT b2 E2 GND npn13g2 nx=1
X6 TAIL B1 E1 GND npn13g2 nx=1
Cw0 B1 E1 8.5e-15
Cw1 E2 E3 2.3e-14
Rfloat0 net_a 0 1e15
.ends illstep_core
"""


def test_core_of_an_extraction(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    core = model.read_core(path)
    assert core.arrays == {"q1": ["X6"], "q2": ["X5"], "q3": ["X4"]}
    assert core.feeds == {"r3": "X0", "r2": "X1"}
    assert core.base_caps == {"c2": "X2", "cx": "X3"}
    assert core.wires == [("b1", "e1", 8.5e-15), ("e2", "e3", 2.3e-14)]
    assert model.netlist_label(path) == "illstep_core, extracted by Magic"


def test_schematic_names_are_made_plain():
    text = ".subckt illstep_core B1\nXQ1[7] TAIL B1 E1 GND npn13G2 Nx=1\n.ends\n.subckt other\nXQ[1] a b\n.ends\n"
    plain = model.sanitized(text)
    assert "XQ1_7 TAIL" in plain
    assert "XQ[1] a b" in plain


def test_core_without_an_array_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED.replace("X6 TAIL B1 E1 GND npn13g2 nx=1\n", ""))
    with pytest.raises(ValueError, match="no q1 instances"):
        model.read_core(path)


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(ValueError, match="no operating-point file"):
        model.read_probes(tmp_path / "op_0")


def test_garbled_operating_point_fails(tmp_path):
    path = tmp_path / "op_0"
    path.write_text("@q.xdut.xcore.x6.qnpn13g2[gm] = 2.5e-02\n@q.xdut.xcore.x6.qnpn13g2[go] = nan-ish\n")
    with pytest.raises(ValueError, match="line 2"):
        model.read_probes(path)
    path.write_text("Error: no such vector\n")
    with pytest.raises(ValueError, match="line 1"):
        model.read_probes(path)


def test_operating_point_missing_a_value_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    core = model.read_core(path)
    values = {name.lower(): 1.0 for name in model.probes(core)}
    del values["@q.xdut.xcore.x5.qnpn13g2[gm]"]
    with pytest.raises(ValueError, match=r"x5\.qnpn13g2\[gm\]"):
        model.state(0, 0.0, values, core, 27.0)


def test_arrays_add_in_parallel(tmp_path):
    values = {}
    for instance in ("XA", "XB"):
        for name in model.DEVICE_VALUES:
            values[f"@{model.hbt_path(instance)}[{name}]"] = 1.0
        card = model.hbt_model(instance)
        values.update({f"@{card}[re]": 28.0, f"@{card}[rbx]": 26.0, f"@{card}[cbeo]": 0.2e-15,
                       f"@{card}[cbco]": 0.6e-15, f"@{card}[xre]": -0.42, f"@{card}[xrb]": 0.9,
                       f"@{card}[tnom]": 27.0})
    array = model.hbt(values, ["XA", "XB"], 27.0)
    assert array.gm == 2.0
    assert array.re == pytest.approx(14.0)
    assert array.rbi == pytest.approx(0.5)
    hot = model.hbt(values, ["XA", "XB"], 85.0)
    assert hot.re == pytest.approx(14.0 * (358.15 / 300.15) ** -0.42)


# ----------------------------------------------------------------------------
# Errors across parts
# ----------------------------------------------------------------------------

def test_unit_resistor_sigma_matches_the_kit():
    # 200 draws of a w=1u l=1u unit in plain ngspice gave 1.74 % at m=1 and
    # 0.83 % at m=4 (Steering DAC and cascode-base bias, section 3)
    assert model.rppd_sigma(1, 1) == pytest.approx(0.0174, abs=0.0005)
    assert model.rppd_sigma(1, 1, 4) == pytest.approx(0.0083, abs=0.0008)
    assert model.rppd_sigma(2, 28) < model.rppd_sigma(2, 7.45) < model.rppd_sigma(1, 1)


def parts(depth=None):
    codes = 4
    depth = np.array([20.0, 10.0, 5.0, 2.5]) if depth is None else depth
    return model.Parts(vt=0.025852, dvi=np.linspace(-0.1, 0.05, codes), drop3=np.array([0, 2e-3, 5e-3, 7e-3]),
                       drop2=np.array([1e-3, 0.6e-3, 0.3e-3, 0.1e-3]), string_drop=8.8e-3 * depth,
                       depth=depth, unit_drop=8.8e-3, tail_gain=0.83, mirror_degeneration=0.196,
                       sigma={name: 0.01 for name in ("r2", "r3", "iref_unit", "iptat_unit", "mirror_in",
                                                      "mirror_out", "string_unit")},
                       counts={"q1": 8, "qr": 1, "q2": 48, "q3": 96, "vb2_follower": 96, "vb3_follower": 96,
                               "mirror_in": 16, "mirror_out": 8, "iref_units": 37, "iptat_units": 3})


def test_pair_draws_follow_the_instance_counts():
    pair, dv = model.draw(parts(), 20000, 3, ("pair",))
    expected = 0.025852 * 0.1 * math.sqrt(1 / 48 + 1 / 96)
    assert pair[:, 0].std() == pytest.approx(expected, rel=0.03)
    assert np.all(dv == 0)


def test_string_draws_grow_with_depth():
    _, dv = model.draw(parts(), 20000, 4, ("string",))
    sigma = dv.std(axis=0)
    assert sigma[0] == pytest.approx(8.8e-3 * 0.01 * math.sqrt(20), rel=0.05)
    # two whole units and half of the third: 2 + 0.5² unit variances
    assert sigma[3] == pytest.approx(8.8e-3 * 0.01 * math.sqrt(2.25), rel=0.05)
    assert sigma[0] > sigma[1] > sigma[2] > sigma[3]


def test_tail_draw_moves_only_the_deep_codes():
    pair, dv = model.draw(parts(), 20000, 5, ("tail",))
    spread = pair.std(axis=0)
    assert spread[3] > 3 * spread[0]
    assert np.all(dv == 0)


def test_shifted_law_is_the_nominal_law_at_no_shift():
    dvi = np.linspace(-0.1, 0.05, 8)
    s21 = (10 ** (-np.arange(8)[:, None] * 0.5 / 20) * np.exp(1j * 0.01 * np.arange(8)[:, None])
           * np.ones((1, 3)))
    assert np.allclose(model.shifted(s21, dvi, np.zeros(8)), s21)
    moved = model.shifted(s21, dvi, np.full(8, (dvi[1] - dvi[0]) / 2))
    assert 20 * np.log10(abs(moved[2, 0] / s21[2, 0])) == pytest.approx(-0.25, abs=0.01)
