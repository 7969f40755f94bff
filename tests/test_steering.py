# ----------------------------------------------------------------------------
# test_steering.py    DAC string grading on known laws
# ----------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from conftest import ROOT
from illstep import steering

VT = steering.thermal_voltage_mv(27.0)
LAW_TT = ROOT / "tests" / "cases" / "steer_law_tt.txt"
MACRO_TT = ROOT / "tests" / "cases" / "steer_macro_tt.txt"


def open_base_law(weight, dv_mv):
    """Gain of gm2 / (gm2 + weight * gm3) with gm3/gm2 = exp(dV/VT)."""
    return -20 * np.log10(1 + weight * np.exp(dv_mv / VT))


def write_law(path, dv_mv, gain_db):
    rows = "\n".join(f"{x:.3f} {y:.6f}" for x, y in zip(dv_mv, gain_db))
    path.write_text("# test law\ndv_mv gain12_db\n" + rows + "\n")
    return path


# ----------------------------------------------------------------------------
# Code to dV
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("weight", [0.05, 0.5])
def test_code_dv_follows_known_law(weight):
    dv = np.arange(-200.0, 250.0, 0.5)
    codes = steering.code_dv(dv, open_base_law(weight, dv), dv_code0_mv=-120.0)
    loss0 = -open_base_law(weight, -120.0)
    expected = VT * np.log((10 ** ((loss0 + 0.5 * np.arange(32)) / 20) - 1) / weight)
    expected[0] = -120.0
    assert codes == pytest.approx(expected, abs=0.05)


def test_code_dv_rises_with_code():
    dv = np.arange(-200.0, 250.0, 1.0)
    codes = steering.code_dv(dv, open_base_law(0.3, dv))
    assert np.all(np.diff(codes) > 0)


def test_law_too_shallow_fails():
    dv = np.arange(-200.0, 20.0, 1.0)
    with pytest.raises(ValueError, match="reaches only"):
        steering.code_dv(dv, open_base_law(0.3, dv))


def test_code0_outside_law_fails():
    dv = np.arange(-100.0, 250.0, 1.0)
    with pytest.raises(ValueError, match="outside the law"):
        steering.code_dv(dv, open_base_law(0.3, dv), dv_code0_mv=-120.0)


# ----------------------------------------------------------------------------
# Taps and segments
# ----------------------------------------------------------------------------

def test_positions_known_line():
    line = steering.Line(120.0, 20.0, 20.0)
    depth = steering.positions([100.0, 50.0, -20.0], line, hinge_code=2)
    assert depth == pytest.approx([1.0, 3.5, 7.0])


def test_positions_above_hinge_use_steep_line():
    # hinge tap at code 0, 7 units down; above it 25 mV a unit, pivoting there
    line = steering.Line(120.0, 20.0, 25.0)
    depth = steering.positions([-20.0, 5.0, 80.0], line, hinge_code=0)
    assert depth == pytest.approx([7.0, 6.0, 3.0])
    assert line.dv(depth, 7.0) == pytest.approx([-20.0, 5.0, 80.0])


def test_position_above_string_top_fails():
    with pytest.raises(ValueError, match="above the top"):
        steering.positions([130.0, 50.0, -20.0], steering.Line(120.0, 20.0, 20.0), hinge_code=2)


def test_line_rejects_falling_slopes():
    with pytest.raises(ValueError, match="rising pair"):
        steering.Line(120.0, 20.0, 19.0)


@pytest.mark.parametrize("target, elements", [(0.25, (4,)), (2.5, (1, 1, 2)), (1.0, (1,))])
def test_segment_exact(target, elements):
    assert steering.segment(target) == elements


def test_segment_close_to_target():
    for target in (0.0937, 0.41, 1.777, 3.1416):
        value = steering.segment_value(steering.segment(target))
        assert value == pytest.approx(target, abs=steering.TOLERANCE_UNITS)


def test_string_errors_do_not_accumulate():
    depth = np.linspace(9.0, 0.3, 32) + 0.0137 * np.sin(np.arange(32))
    built = steering.tap_depths(steering.string(depth))
    assert built == pytest.approx(depth, abs=steering.TOLERANCE_UNITS)


def test_string_rejects_wrong_order():
    with pytest.raises(ValueError, match="do not increase"):
        steering.string(np.linspace(0.3, 9.0, 32))


def test_fit_line_recovers_offset_and_slopes():
    depth = np.linspace(12.0, 1.0, 32)
    truth = steering.Line(95.0, 17.5, 18.7)
    dv = truth.dv(depth, depth[2])
    line = steering.fit_line(depth, dv, hinge_code=2)
    assert (line.offset, line.low, line.high) == pytest.approx((95.0, 17.5, 18.7), abs=1e-9)


def test_fit_line_needs_distinct_depths():
    with pytest.raises(ValueError, match="distinct tap depths"):
        steering.fit_line(np.ones(32), np.zeros(32))


def test_read_measured(tmp_path):
    path = tmp_path / "post.log"
    lines = [f"dv_code{code:02d}_mv = {code - 0.5 * code ** 1.1:.4f}" for code in range(32)]
    path.write_text("steps_ok = 31\n" + "\n".join(reversed(lines)) + "\n")
    values = steering.read_measured(path)
    assert values[3] == pytest.approx(3 - 0.5 * 3 ** 1.1, abs=1e-4)
    assert values[31] == pytest.approx(31 - 0.5 * 31 ** 1.1, abs=1e-4)


def test_read_measured_missing_code_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("\n".join(f"dv_code{code:02d}_mv = 1.0" for code in range(31)) + "\n")
    with pytest.raises(ValueError, match=r"no dV for codes \[31\]"):
        steering.read_measured(path)


def test_nominal_line():
    line = steering.nominal_line(27.0, hinge_ratio=0.1)
    slope = steering.MIRROR_RATIO * math.log(8) / 3 * VT
    assert line.offset == pytest.approx(VT * math.log(steering.density_ratio()))
    assert (line.low, line.high) == pytest.approx((slope, 1.1 * slope))
    assert VT == pytest.approx(25.865, abs=0.01)


# ----------------------------------------------------------------------------
# Macro correction
# ----------------------------------------------------------------------------

def test_corrected_law_passes_through_macro_points():
    dv = np.arange(-200.0, 250.0, 1.0)
    core = open_base_law(0.3, dv)
    macro_dv = np.array([-120.0, -40.0, 20.0, 60.0, 90.0])
    macro_gain = open_base_law(0.6, macro_dv) - open_base_law(0.6, -120.0)
    law = steering.corrected_law(dv, core, macro_dv, macro_gain)
    at_points = np.interp(macro_dv, dv, law)
    assert at_points - at_points[0] == pytest.approx(macro_gain, abs=1e-9)


def test_corrected_law_moves_codes_the_right_way():
    dv = np.arange(-200.0, 250.0, 1.0)
    core = open_base_law(0.3, dv)
    macro_dv = np.linspace(-120.0, 100.0, 12)
    deeper = open_base_law(0.6, macro_dv) - open_base_law(0.6, -120.0)
    plain = steering.code_dv(dv, core)
    corrected = steering.code_dv(dv, steering.corrected_law(dv, core, macro_dv, deeper))
    assert np.all(corrected[1:] < plain[1:])


def test_macro_points_round_trip(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    for code in range(32):
        loss = 10 ** (-0.5 * code / 20)
        (run / f"sparam_{code}").write_text(
            " frequency s21 s21 s11 s11\n"
            f" 1e10 {loss:.9f} 0 0.1 0\n 1.5e10 {-loss:.9f} 0 0.1 0\n")
        (run / f"dv_{code}").write_text(f" vcc dv\n 2.5 {(code - 10) * 4e-3:.6f}\n")
    dv, gain = steering.macro_points(run)
    assert dv[31] == pytest.approx(84.0)
    assert gain[31] == pytest.approx(-15.5, abs=1e-6)
    path = tmp_path / "macro.txt"
    steering.write_macro(path, dv, gain, source="test")
    again_dv, again_gain = steering.read_macro(path)
    assert again_dv == pytest.approx(dv, abs=1e-4)
    assert again_gain == pytest.approx(gain, abs=1e-5)


def test_macro_points_missing_code_fails(tmp_path):
    with pytest.raises(ValueError, match="no such data file"):
        steering.macro_points(tmp_path)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_law_fails(tmp_path):
    with pytest.raises(ValueError, match="no such law table"):
        steering.read_law(tmp_path / "absent.txt")


def test_garbled_law_fails(tmp_path):
    path = tmp_path / "law.txt"
    path.write_text("dv_mv gain12_db\n-10 0.1\n0 x\n10 -1\n")
    with pytest.raises(ValueError, match="unreadable number"):
        steering.read_law(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "law.txt"
    path.write_text("dv_mv gain12_db\n-10 0.1\n0\n10 -1\n")
    with pytest.raises(ValueError, match="do not match"):
        steering.read_law(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "law.txt"
    path.write_text("dv_mv gain10_db\n-10 0.1\n0 -0.5\n10 -1\n")
    with pytest.raises(ValueError, match="gain12_db missing"):
        steering.read_law(path)


def test_unsorted_dv_fails(tmp_path):
    path = write_law(tmp_path / "law.txt", [0.0, -10.0, 10.0], [0.0, 0.1, -1.0])
    with pytest.raises(ValueError, match="not strictly increasing"):
        steering.read_law(path)


def test_cli_reports_bad_input(tmp_path, capsys):
    assert steering.main([str(tmp_path / "absent.txt")]) == 1
    assert "no such law table" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Schematic against the committed law
# ----------------------------------------------------------------------------

def schematic_string():
    text = (ROOT / "xschem" / "illstep_dac.sch").read_text()
    found = {}
    for code, index, parallel in re.findall(r"name=RS(\d+)_(\d+) w=1e-6 l=1e-6 model=rppd \S+ \S+ b=0 m=(\d+)", text):
        found[(int(code), int(index))] = int(parallel)
    segments = {}
    for (code, index), parallel in sorted(found.items()):
        segments.setdefault(code, []).append(parallel)
    return {code: tuple(elements) for code, elements in segments.items()}


def test_schematic_holds_graded_string():
    _, segments, _ = steering.grade(LAW_TT, macro_path=MACRO_TT)
    assert schematic_string() == dict(segments)


def test_schematic_holds_ro_chain():
    text = (ROOT / "xschem" / "illstep_dac.sch").read_text()
    units = re.findall(r"name=RO_(\d+) w=1e-6 l=1e-6 model=rppd \S+ \S+ b=0 m=1\}", text)
    assert sorted(int(k) for k in units) == list(range(steering.RO_UNITS))


def test_schematic_followers_match_density_ratio():
    dac = (ROOT / "xschem" / "illstep_dac.sch").read_text()
    cbias = (ROOT / "xschem" / "illstep_cbias.sch").read_text()
    b3 = steering.FOLLOWER_B3
    b2 = steering.FOLLOWER_B2
    assert f"name=Q3F[{b3['instances'] - 1}:0] model=npn13G2 spiceprefix=X Nx={b3['nx']}" in dac
    assert f"name=Q2F[{b2['instances'] - 1}:0] model=npn13G2 spiceprefix=X Nx={b2['nx']}" in cbias


def test_write_string_round_trip(tmp_path):
    segments = [(2, (1, 4)), (1, (3,)), (0, (1, 1, 7))]
    path = tmp_path / "dac.sch"
    path.write_text("v {xschem}\nC {other} 0 0 0 0 {name=MX}\n"
                    "C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RS9_0 w=1e-6 l=1e-6 model=rppd body=GND spiceprefix=X b=0 m=2}\n"
                    "T {code 0: dV 1.00 mV} 0 0 0 0 0.2 0.2 {}\nC {tail} 0 0 0 0 {name=MY}\n")
    steering.write_string(path, segments, np.array([-30.0, -10.0, 20.0]))
    text = path.read_text()
    assert "name=RS9_0" not in text and "name=MX" in text and "name=MY" in text
    assert re.findall(r"name=RS2_1 \S+ \S+ \S+ \S+ \S+ b=0 m=(\d+)", text) == ["4"]
    assert "lab=VREF" in text and "lab=T0" in text


def test_write_string_without_block_fails(tmp_path):
    path = tmp_path / "dac.sch"
    path.write_text("v {xschem}\n")
    with pytest.raises(ValueError, match="no string block"):
        steering.write_string(path, [(0, (1,))], np.array([0.0]))
