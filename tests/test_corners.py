# ----------------------------------------------------------------------------
# test_corners.py    corners, kit and results table
# ----------------------------------------------------------------------------

import pytest
from conftest import ROOT

from illstep import corners, results


def test_locked_corners():
    assert corners.corner("tt")["vdd"] == 2.5
    cold = corners.corner("slow_cold")
    assert (cold["process"], cold["vdd"], cold["temp"]) == ("ss", 2.375, -40)
    assert corners.corner("fast_hot")["temp"] == 85


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="unknown corner 'nocorner'"):
        corners.corner("nocorner")


def test_unknown_kit_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(corners.LIMITS.read_text().replace('kit  = "ihp-sg13g2"', 'kit  = "nokit"'))
    with pytest.raises(ValueError, match="kit 'nokit' is not supported"):
        corners.load(path)


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(ValueError, match="no such limits file"):
        corners.load(tmp_path / "absent.toml")
    path = tmp_path / "limits.toml"
    path.write_text("kit = \n")
    with pytest.raises(ValueError, match="not readable"):
        corners.load(path)


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_table_takes_the_worst_in_both_orders(tmp_path, order):
    gains = ["ref_gain,tt,9.5,dB,schematic", "ref_gain,tt,8.5,dB,schematic"]
    phases = ["rms_phase_error,tt,2.0,deg,schematic", "rms_phase_error,tt,4.0,deg,schematic"]
    lines = [gains[order[0]], gains[order[1]], phases[order[0]], phases[order[1]]]
    text = results.table(results.read_values(write_values(tmp_path / "v.csv", lines)), "tt", "run 1")
    assert "| ref_gain | at least 8 | 8.5 | dB | schematic | run 1 |" in text
    assert "| rms_phase_error | at most 5 | 4 | deg | schematic | run 1 |" in text
    assert "| noise_figure | at most 5 | not measured |" in text


def test_table_of_unknown_corner_fails(tmp_path):
    values = results.read_values(write_values(tmp_path / "v.csv", ["ref_gain,tt,9,dB,schematic"]))
    with pytest.raises(ValueError, match="unknown corner"):
        results.table(values, "nokit_corner", "run 1")


def test_garbled_values_fail(tmp_path):
    with pytest.raises(ValueError, match="no values"):
        results.read_values(tmp_path / "absent.csv")
    with pytest.raises(ValueError, match="unreadable value"):
        results.read_values(write_values(tmp_path / "v.csv", ["ref_gain,tt,high,dB,schematic"]))
    bad = tmp_path / "bad.csv"
    bad.write_text("name,value\nref_gain,9\n")
    with pytest.raises(ValueError, match="header lacks"):
        results.read_values(bad)


def test_table_puts_the_schematic_run_beside(tmp_path):
    extracted = results.read_values(write_values(tmp_path / "x.csv", ["ref_gain,tt,9.4,dB,configured"]))
    schematic = results.read_values(write_values(tmp_path / "s.csv", ["ref_gain,tt,9.6,dB,schematic"]))
    text = results.table(extracted, "tt", "run 1", schematic=schematic, schematic_run="run 2")
    assert "| ref_gain | at least 8 | 9.4 | dB | configured | run 1 | 9.6 | run 2 |" in text
    assert "| noise_figure | at most 5 | not measured | dB |  | run 1 | not run | run 2 |" in text
    with pytest.raises(ValueError, match="needs the name"):
        results.table(extracted, "tt", "run 1", schematic=schematic)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_release_view_takes_the_worst_corner(tmp_path, order):
    gains = ["ref_gain,tt,9.5,dB,configured", "ref_gain,slow_cold,8.6,dB,configured"]
    phases = ["rms_phase_error,tt,3.6,deg,configured", "rms_phase_error,fast_hot,3.7,deg,configured"]
    amplitudes = ["rms_amplitude_error_mismatch,tt sample 3,0.634,dB,configured",
                  "rms_amplitude_error_mismatch,tt sample 1,0.283,dB,configured"]
    lines = [group[index] for group in (gains, phases, amplitudes) for index in order]
    pending = tmp_path / "pending"
    pending.write_text("# open\nillstep:spec:rms_amplitude_error_mismatch  four seeds over\n")
    text = results.release(results.read_values(write_values(tmp_path / "v.csv", lines)), pending)
    assert "| ref_gain | at least 8 | 8.6 | dB | slow_cold | +0.6 | met |" in text
    assert "| rms_phase_error | at most 5 | 3.7 | deg | fast_hot | +1.3 | met |" in text
    assert ("| rms_amplitude_error_mismatch | at most 0.4 | 0.634 | dB | tt sample 3 | -0.234 | "
            "missed, pending |") in text
    assert "| noise_figure | at most 5 | not measured | dB | | | not measured |" in text


def test_kept_values_name_their_run(tmp_path):
    source = write_values(tmp_path / "v.csv", ["ref_gain,tt,9.5,dB,configured"])
    copy = tmp_path / "kept.csv"
    results.keep(source, "sign-off 1a2b3c4", copy)
    assert copy.read_text().splitlines() == ["row,where,value,unit,netlist,run",
                                             "ref_gain,tt,9.5,dB,configured,sign-off 1a2b3c4"]
    assert results.read_values(copy)[("ref_gain", "tt")] == [(9.5, "configured")]
    with pytest.raises(ValueError, match="missing"):
        results.release(results.read_values(copy), tmp_path / "absent")


def test_pending_reasons(tmp_path):
    items = results.read_pending(ROOT / "tests" / "cases" / "datasheet_pending")
    assert [item.key for item in items][0] == "make_datasheet"
    assert results.pending_reason(items, "model_agreement").startswith("the model bench is not")
    assert results.pending_reason(items, "ref_gain") is None
    assert results.pending_reason([results.Item("illstep:spec:rms_*", "open")], "rms_phase_error") == "open"
    bad = tmp_path / "pending"
    bad.write_text("illstep:spec:ref_gain\n")
    with pytest.raises(ValueError, match="line 1"):
        results.read_pending(bad)
