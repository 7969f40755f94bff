# ----------------------------------------------------------------------------
# test_inductance.py    emitter-path inductance on known traces
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from conftest import ROOT
from illstep import inductance

CASES = ROOT / "tests" / "cases"


# ----------------------------------------------------------------------------
# Closed form
# ----------------------------------------------------------------------------

def test_bar_worked_by_hand():
    # l = 100 um, w = 2 um, t = 0.49 um, so w + t = 2.49 um:
    # ln(200 / 2.49) = 4.3860, 0.2235 * 2.49 / 100 = 0.0056,
    # 2e-7 H/m * 100e-6 m * (4.3860 + 0.5 + 0.0056) = 97.83 pH
    value = inductance.bar_inductance(100e-6, 2e-6, 0.49e-6)
    assert value == pytest.approx(97.83e-12, rel=0.02)


def test_doubled_length_gives_a_little_more_than_twice():
    single = inductance.bar_inductance(100e-6, 2e-6, 0.49e-6)
    double = inductance.bar_inductance(200e-6, 2e-6, 0.49e-6)
    assert 2.0 < double / single < 2.4


def test_wider_bar_has_less_inductance():
    assert inductance.bar_inductance(20e-6, 6e-6, 2e-6) < inductance.bar_inductance(20e-6, 3e-6, 2e-6)


@pytest.mark.parametrize("length, width, thickness", [(0, 2e-6, 0.49e-6), (100e-6, -2e-6, 0.49e-6), (3e-6, 2e-6, 0.49e-6)])
def test_bar_out_of_range_fails(length, width, thickness):
    with pytest.raises(ValueError):
        inductance.bar_inductance(length, width, thickness)


# ----------------------------------------------------------------------------
# Stack and trace table
# ----------------------------------------------------------------------------

def test_kit_stack_thicknesses():
    stack = inductance.read_stack(Path(os.environ["PDK_ROOT"], inductance.STACK))
    assert stack["Metal4"] == pytest.approx(0.49)
    assert stack["TopMetal1"] == pytest.approx(2.0)


def test_known_table_end_to_end(tmp_path):
    # E2 is one 100 um bar (97.83 pH). E3 is a 200 um bar (223.28 pH) in
    # series with two 100 um bars in parallel, fed along their length, so
    # 97.83 / 3 / 2 = 16.31 pH more.
    out = tmp_path / "traces.spice"
    assert inductance.main([str(CASES / "traces_known.txt"), "--stack", str(CASES / "stack_known.lyd25"),
                            "--out", str(out)]) == 0
    text = out.read_text()
    assert "python -m illstep.inductance" in text.split(".subckt")[0]
    values = {line.split()[0]: float(line.split()[3].rstrip("p")) for line in text.splitlines()
              if line.startswith("LE")}
    assert values["LE2"] == pytest.approx(97.83, rel=0.02)
    assert values["LE3"] == pytest.approx(223.28 + 16.31, rel=0.02)
    assert ".subckt illstep_traces tail e2 e3" in text


def test_feed_along_and_parallel_shares():
    stack = inductance.read_stack(CASES / "stack_known.lyd25")
    whole = inductance.segment_inductance(("E2", "Metal4", 100.0, 2.0, 1, "end"), stack)
    shared = inductance.segment_inductance(("E2", "Metal4", 100.0, 2.0, 3, "along"), stack)
    assert shared == pytest.approx(whole / 9)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError, match="no such trace table"):
        inductance.read_traces(tmp_path / "absent.txt")


def test_garbled_table_fails():
    with pytest.raises(ValueError, match="row 4 has 5 fields"):
        inductance.read_traces(CASES / "traces_garbled.txt")


HEADER = "name layer length_um width_um parallel feed\n"


@pytest.mark.parametrize("body, message", [
    ("name layer length_um width_um\nE2 Metal4 1 2\n", "header must be"),
    (HEADER + "E2 Metal4 ten 2 1 end\nE3 Metal4 1 2 1 end\n", "unreadable length"),
    (HEADER + "E2 Metal4 -5 2 1 end\nE3 Metal4 1 2 1 end\n", "positive length"),
    (HEADER + "E2 Metal4 5 2 0 end\nE3 Metal4 5 2 1 end\n", "at least one segment"),
    (HEADER + "E2 Metal4 5 2 1 middle\nE3 Metal4 5 2 1 end\n", "feed 'middle'"),
    (HEADER + "E2 Metal4 5 2 1 end\n", "no row for E3"),
])
def test_bad_rows_fail(tmp_path, body, message):
    path = tmp_path / "traces.txt"
    path.write_text(body)
    with pytest.raises(ValueError, match=message):
        inductance.read_traces(path)


def test_unknown_layer_fails():
    segments = [("E2", "Metal9", 20.0, 3.0, 1, "end"), ("E3", "Metal4", 20.0, 3.0, 1, "end")]
    with pytest.raises(ValueError, match="no layer Metal9"):
        inductance.path_inductances(segments, inductance.read_stack(CASES / "stack_known.lyd25"))


def test_main_reports_a_bad_table(tmp_path, capsys):
    out = tmp_path / "traces.spice"
    assert inductance.main([str(CASES / "traces_garbled.txt"), "--stack", str(CASES / "stack_known.lyd25"),
                            "--out", str(out)]) == 1
    assert "row 4 has 5 fields" in capsys.readouterr().err
    assert not out.exists()
