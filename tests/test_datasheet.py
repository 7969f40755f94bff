# ----------------------------------------------------------------------------
# test_datasheet.py    datasheet readers, worst corner and build
# ----------------------------------------------------------------------------

import math
import shutil

import numpy as np
import pytest

from illstep import datasheet, measure

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
MODEL = CASES / "datasheet_model"
LIMITS = ROOT / "signoff" / "illstep.limits.toml"

TONE_HZ = 12e9
T_RELEASE = 41e-9
POINTS_PER_PERIOD = 16


def limits_row(name):
    rows, _ = datasheet.read_limits(LIMITS)
    return next(row for row in rows if row["name"] == name)


# ----------------------------------------------------------------------------
# Sign-off figures and the worst corner
# ----------------------------------------------------------------------------

def test_values_fixture():
    figures, run = datasheet.read_values(CASES / "datasheet_values.csv")
    assert run == "sign-off fixture"
    found = datasheet.worst(figures, limits_row("ref_gain"))
    assert (found.where, found.value) == ("slow_cold", 8.617)
    assert datasheet.margin(found.value, limits_row("ref_gain")) == pytest.approx(0.617)
    pd = datasheet.worst(figures, limits_row("pd_current"))
    assert (pd.where, pd.corner, pd.value) == ("fast_hot temp=85", "fast_hot", 0.041256)
    assert datasheet.worst(figures, limits_row("pd_current"), "tt").value == 0.036628
    assert datasheet.worst(figures, limits_row("model_agreement")) is None
    seeds = datasheet.samples(figures, "rms_amplitude_error_mismatch")
    assert len(seeds) == 10 and seeds[3] == 0.634


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_min_row_either_order(order):
    row = {"name": "gain", "min": 8}
    figures = [datasheet.Figure("gain", "tt", 9.5, "dB", "configured"),
               datasheet.Figure("gain", "slow_cold", 8.3, "dB", "configured"),
               datasheet.Figure("gain", "fast_hot", 9.1, "dB", "configured")][::order]
    found = datasheet.worst(figures, row)
    assert found.where == "slow_cold"
    assert datasheet.margin(found.value, row) == pytest.approx(0.3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_max_row_either_order(order):
    row = {"name": "loss", "max": -10}
    figures = [datasheet.Figure("loss", "tt", -10.9, "dB", "configured"),
               datasheet.Figure("loss", "slow_cold", -12.4, "dB", "configured"),
               datasheet.Figure("loss", "fast_hot", -9.4, "dB", "configured")][::order]
    found = datasheet.worst(figures, row)
    assert found.where == "fast_hot"
    assert datasheet.margin(found.value, row) == pytest.approx(-0.6)
    assert datasheet.worst(figures, row, "tt").value == -10.9


def test_margin_of_a_two_sided_row():
    row = {"name": "window", "min": 1, "max": 3}
    assert datasheet.margin(1.2, row) == pytest.approx(0.2)
    assert datasheet.margin(2.9, row) == pytest.approx(0.1)
    with pytest.raises(ValueError, match="neither"):
        datasheet.margin(1.0, {"name": "bare"})


def test_values_missing_or_garbled(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        datasheet.read_values(tmp_path / "signoff_values.csv")
    header = "row,where,value,unit,netlist,run\n"
    bad = tmp_path / "bad.csv"
    bad.write_text(header + "ref_gain,tt,nine,dB,configured,sign-off a\n")
    with pytest.raises(ValueError, match="line 2: value is 'nine'"):
        datasheet.read_values(bad)
    bad.write_text(header + "ref_gain,tt,9.4,dB,configured\n")
    with pytest.raises(ValueError, match="number of fields"):
        datasheet.read_values(bad)
    bad.write_text(header + "ref_gain,tt,9.4,dB,configured,sign-off a\n"
                   "ref_gain,slow_cold,8.6,dB,configured,sign-off b\n")
    with pytest.raises(ValueError, match="one run"):
        datasheet.read_values(bad)
    bad.write_text("row,where,value,unit,netlist\nref_gain,tt,9.4,dB,configured\n")
    with pytest.raises(ValueError, match="header"):
        datasheet.read_values(bad)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def test_schematic_record():
    record = datasheet.read_record(CASES / "datasheet_schematic.txt")
    assert record.run == "make schematic, commit f2ee187"
    assert datasheet.record_figure(record, limits_row("ref_gain")) == (7.957, None)
    assert datasheet.record_figure(record, limits_row("pd_current")) == (0.0366166, None)
    assert datasheet.record_figure(record, limits_row("wakeup_time")) == (34.2344, None)
    value, reason = datasheet.record_figure(record, limits_row("rms_amplitude_error_mismatch"))
    assert value is None and "no mismatch seeds" in reason
    value, reason = datasheet.record_figure(record, limits_row("model_agreement"))
    assert value is None and "no model testbench" in reason


def test_compression_against_code():
    typical = datasheet.compression(datasheet.read_record(CASES / "datasheet_typical.txt"), "tt")
    extremes = datasheet.read_record(CASES / "datasheet_corners.txt")
    assert typical[0] == -3.868 and typical[30] == -9.338 and typical[31] == -8.632
    assert int(np.argmin(typical)) == 30
    assert datasheet.compression(extremes, "slow_cold")[30] == -9.327
    assert datasheet.compression(extremes, "fast_hot")[0] == -1.716
    with pytest.raises(ValueError, match="0 of the 32 codes"):
        datasheet.compression(extremes, "tt")


def test_record_missing_or_garbled(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        datasheet.read_record(tmp_path / "schematic.txt")
    text = (CASES / "datasheet_schematic.txt").read_text()
    bad = tmp_path / "bad.txt"
    bad.write_text("make schematic\n" + text)
    with pytest.raises(ValueError, match="header"):
        datasheet.read_record(bad)
    bad.write_text(text.replace("nf_db = 2.869", "nf_db = nan"))
    with pytest.raises(ValueError, match="nf_db of noise tt is not finite"):
        datasheet.read_record(bad)
    bad.write_text(text.replace("nf_db = 2.869", "nf_db = 2.8.69"))
    with pytest.raises(ValueError, match="not a number"):
        datasheet.read_record(bad)
    bad.write_text(text.replace("ref_gain_db = 7.957", "ref_gain = 7.957"))
    with pytest.raises(ValueError, match="no ref_gain_db"):
        datasheet.record_figure(datasheet.read_record(bad), limits_row("ref_gain"))


# ----------------------------------------------------------------------------
# Model outputs
# ----------------------------------------------------------------------------

def test_states_errors_at_known_points():
    states = datasheet.read_states(MODEL / "corners/spec/model/tt/states.csv")
    assert states.gain_db.shape == (32, 3)
    phase, amplitude = datasheet.phase_error(states.phase_deg), datasheet.amplitude_error(states.gain_db)
    at12, at15 = states.at(12.0), states.at(15.0)
    assert phase[31, at12] == pytest.approx(151.429 - 151.271)
    assert amplitude[31, at12] == pytest.approx(-4.1122 - 11.4530 + 15.5)
    assert phase[31, at15] == pytest.approx(95.225 - 91.536)
    assert amplitude[31, at15] == pytest.approx(-6.2409 - 9.4693 + 15.5)
    assert np.all(phase[0] == 0) and np.all(amplitude[0] == 0)


def test_errors_wrap_and_step():
    gain = np.array([[10.0], [9.5], [8.0]])
    assert datasheet.amplitude_error(gain)[:, 0] == pytest.approx([0.0, 0.0, -1.0])
    phase = np.array([[179.0], [-179.0], [170.0]])
    assert datasheet.phase_error(phase)[:, 0] == pytest.approx([0.0, 2.0, -9.0])


def test_states_garbled(tmp_path):
    lines = (MODEL / "corners/spec/model/tt/states.csv").read_text().splitlines()
    bad = tmp_path / "states.csv"
    bad.write_text("\n".join(line for line in lines if not line.startswith("17,")) + "\n")
    with pytest.raises(ValueError, match="codes must be 0 to 31"):
        datasheet.read_states(bad)
    bad.write_text("\n".join(line for line in lines if ",12.00," not in line) + "\n")
    with pytest.raises(ValueError, match="12.0 GHz"):
        datasheet.read_states(bad)
    bad.write_text("\n".join(lines).replace("11.4530", "11.45.30") + "\n")
    with pytest.raises(ValueError, match="not a number"):
        datasheet.read_states(bad)


def test_noise_and_report_tables():
    band = datasheet.read_noise_band(MODEL / "corners/spec/noise/tt/noise_band.csv")
    assert band["nf_db"][1] == 3.1501
    budget = datasheet.read_noise_budget(MODEL / "corners/spec/model/tt/noise_budget.csv")
    assert budget["Q1 base resistance"] == 0.32355
    assert 10 * math.log10(1 + sum(budget.values())) == pytest.approx(2.756, abs=0.001)
    summary = datasheet.read_summary(MODEL / "report/summary.csv")
    assert summary[("fast_hot", "model_nf_db")] == (2.703, "dB", "model")
    assert summary[("tt", "smallest_step_db")][0] == 0.4575
    dynamic = datasheet.read_dynamic_range(MODEL / "report")
    assert dynamic[("tt", 30)] == {"nf_db": 2.756, "ip1db_dbm": -9.338, "noise_floor_dbm": -74.254,
                                   "dynamic_range_db": 64.916}
    assert dynamic[("slow_cold", 30)]["ip1db_dbm"] == -9.327
    model_sigma, seed_sigma = datasheet.read_mismatch(MODEL / "report/mismatch.csv")
    assert model_sigma[31] == 1.5 and seed_sigma[0] == 3.046


def test_noise_and_report_garbled(tmp_path):
    bad = tmp_path / "table.csv"
    bad.write_text("freq_ghz,nf_db\n10,3\n12,3.2\n")
    with pytest.raises(ValueError, match="10 to 15 GHz"):
        datasheet.read_noise_band(bad)
    bad.write_text("group,noise_factor_share\nQ1,0.3\nQ1,0.1\n")
    with pytest.raises(ValueError, match="distinct"):
        datasheet.read_noise_budget(bad)
    report = tmp_path / "report"
    shutil.copytree(MODEL / "report", report)
    lines = (report / "dynamic_range_fast_hot.csv").read_text().splitlines()
    (report / "dynamic_range_fast_hot.csv").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError, match="dynamic_range_fast_hot.csv: some of the 32 codes"):
        datasheet.read_dynamic_range(report)
    (report / "dynamic_range_fast_hot.csv").write_text("\n".join(lines[:-1] + [lines[1]]) + "\n")
    with pytest.raises(ValueError, match="not a single code"):
        datasheet.read_dynamic_range(report)
    (report / "dynamic_range_slow_cold.csv").unlink()
    with pytest.raises(ValueError, match="dynamic_range_slow_cold.csv: missing"):
        datasheet.read_dynamic_range(report)
    bad.write_text("corner,figure,value,unit,source\ntt,model_nf_db,,dB,model\n")
    with pytest.raises(ValueError, match="empty field"):
        datasheet.read_summary(bad)
    bad.write_text("corner,figure,value,unit,source\ntt,model_nf_db,2.7,dB,model\ntt,model_nf_db,2.8,dB,model\n")
    with pytest.raises(ValueError, match="twice"):
        datasheet.read_summary(bad)
    bad.write_text("code,dv_sigma_model_mv,dv_sigma_seeds_mv\n" + "".join(f"{code},1,1\n" for code in range(31)))
    with pytest.raises(ValueError, match="codes must be 0 to 31"):
        datasheet.read_mismatch(bad)


# ----------------------------------------------------------------------------
# Open items and pins
# ----------------------------------------------------------------------------

def test_pins_of_fixture_and_readme(tmp_path):
    assert datasheet.read_pins(CASES / "datasheet_readme.md")[1] == (
        "G[4:0]", "digital input", "gain code, 0 is the reference (highest) state")
    pins = [pin for pin, _, _ in datasheet.read_pins(ROOT / "README.md")]
    assert {"RFIN", "RFOUT", "VCC", "GND", "PD", "G[4:0]", "IREF", "IPTAT"} <= set(pins)
    bad = tmp_path / "README.md"
    bad.write_text("# Macro\n\n## 2. Pins\n\n| Pin | Kind |\n|---|---|\n| RFIN | RF |\n\n## 3. Results\n")
    with pytest.raises(ValueError, match="columns"):
        datasheet.read_pins(bad)


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

def write_wrdata(path, t, v):
    np.savetxt(path, np.column_stack([t, v]), fmt="%.12e", header="time v(rfout)", comments="")


def tone(stop, amplitude, phase_deg):
    t = np.linspace(0, stop, int(round(stop * TONE_HZ * POINTS_PER_PERIOD)) + 1)
    return t, amplitude(t) * np.cos(2 * np.pi * TONE_HZ * t + np.radians(phase_deg(t)))


def wake_run(folder, tau=3e-9, printed_shift=0.0):
    """A wakeup run folder with a tone that rises as 1 - exp(-t/tau) after release."""
    run = folder / "spec" / "wakeup" / "tt"
    run.mkdir(parents=True)
    lines = []
    for code, offset in ((0, 10.0), (31, -10.0)):
        t_final, v_final = tone(12e-9, lambda t: np.ones_like(t), lambda t: np.zeros_like(t))
        after = lambda t: np.clip(t - T_RELEASE, 0, None)
        t_wake, v_wake = tone(141e-9, lambda t: (t > T_RELEASE) * (1 - np.exp(-after(t) / tau)),
                              lambda t: offset * np.exp(-after(t) / 5e-9))
        write_wrdata(run / f"wakeup_final{code:02d}.txt", t_final, v_final)
        write_wrdata(run / f"wakeup_wake{code:02d}.txt", t_wake, v_wake)
        final = measure.tone_phasor(t_final, v_final, TONE_HZ, 6e-9, 12e-9)
        settle = measure.settle_time(t_wake, v_wake, TONE_HZ, T_RELEASE, final) * 1e9
        lines.append(f"settle_code{code:02d}_ns = {settle + printed_shift:.4f}")
    (run / "command.log").write_text("\n".join(lines) + "\n")
    return folder


def test_wakeup_settles_as_the_testbench_reads_it(tmp_path):
    curves = datasheet.read_wakeup(wake_run(tmp_path))
    # within 0.2 dB once exp(-t/tau) < 1 - 10^(-0.2/20), plus one window
    expected = 3.0 * math.log(1 / (1 - 10 ** (-0.2 / 20))) + 1e9 / TONE_HZ
    for code in (0, 31):
        after_ns, gain, phase, settle_ns = curves[code]
        assert settle_ns == pytest.approx(expected, abs=0.1)
        assert abs(gain[-1]) < 0.01 and abs(phase[-1]) < 0.05
    assert curves[0][2][np.searchsorted(curves[0][0], 5.0)] > 0 > curves[31][2][np.searchsorted(curves[31][0], 5.0)]


def test_wakeup_missing_or_disagreeing(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        datasheet.read_wakeup(tmp_path / "none")
    with pytest.raises(ValueError, match="testbench printed"):
        datasheet.read_wakeup(wake_run(tmp_path / "shifted", printed_shift=0.5))
    run = wake_run(tmp_path / "short") / "spec" / "wakeup" / "tt"
    lines = (run / "wakeup_wake31.txt").read_text().splitlines()
    (run / "wakeup_wake31.txt").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(ValueError, match="before the run's end"):
        datasheet.read_wakeup(run.parents[2])


# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------

def write_gds(path, width_um, height_um):
    import klayout.db

    layout = klayout.db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("illstep_core")
    cell.shapes(layout.layer(8, 0)).insert(klayout.db.Box(0, 0, int(width_um * 1000), int(height_um * 1000)))
    layout.write(str(path))


def test_layout_size(tmp_path):
    write_gds(tmp_path / "core.gds", 12.5, 40.0)
    assert datasheet.layout_size(tmp_path / "core.gds") == pytest.approx((12.5, 40.0))
    with pytest.raises(ValueError, match="missing"):
        datasheet.layout_size(tmp_path / "none.gds")
    (tmp_path / "bad.gds").write_text("not a layout")
    with pytest.raises(ValueError, match="not readable"):
        datasheet.layout_size(tmp_path / "bad.gds")


# ----------------------------------------------------------------------------
# Whole datasheet
# ----------------------------------------------------------------------------

def arguments(tmp_path, **changed):
    write_gds(tmp_path / "core.gds", 138.66, 156.52)
    paths = {"values": CASES / "datasheet_values.csv", "schematic": CASES / "datasheet_schematic.txt",
             "typical": CASES / "datasheet_typical.txt", "corners": CASES / "datasheet_corners.txt",
             "model": MODEL, "model-record": CASES / "datasheet_model.txt", "wakeup": wake_run(tmp_path / "wakeup"),
             "pending": CASES / "datasheet_pending",
             "readme": ROOT / "README.md", "layout": tmp_path / "core.gds", "out": tmp_path / "doc" / "datasheet.rst"}
    paths.update(changed)
    (tmp_path / "doc").mkdir(exist_ok=True)
    return [word for name, path in paths.items() for word in (f"--{name}", str(path))]


def test_datasheet_from_fixtures(tmp_path):
    assert datasheet.main(arguments(tmp_path)) == 0
    text = (tmp_path / "doc" / "datasheet.rst").read_text()
    assert text.splitlines()[3].startswith("..  Generated by make datasheet (python -m illstep.datasheet)")
    for number, title in enumerate(["Description", "Pins", "Operating conditions", "Electrical characteristics",
                                    "Typical performance", "Noise budget and dynamic range", "Mismatch",
                                    "Wake-up", "Drawn core", "Open items"], 1):
        assert f"\n{number}. {title}\n" in text
    assert "not measured (the model bench is not in the sign-off run, so the row has no figure)" in text
    assert "not run (make schematic runs no mismatch seeds)" in text
    assert "     - -0.568 (missed)" in text       # S11 at fast_hot, -9.432 against -10
    assert "     - +0.617" in text                # reference gain at slow_cold
    assert "138.7 by 156.5 um" in text
    assert "core_layout.png" in text
    assert "(signoff sim model --corner slow_cold, commit 59eed8b-dirty)" in text
    assert "signoff sim wakeup --corner tt, commit " in text
    for name in datasheet.PLOTS.values():
        size = (tmp_path / "doc" / name).stat().st_size
        assert 0 < size < datasheet.PLOT_LIMIT_BYTES


@pytest.mark.parametrize("broken, message", [
    ("noise_band", "fast_hot/noise_band.csv: missing"),
    ("model_record", "model.txt: missing"),
    ("values", "line 3: value is 'x', not a number"),
])
def test_datasheet_fails_on_a_missing_or_garbled_input(tmp_path, capsys, broken, message):
    model = tmp_path / "model"
    shutil.copytree(MODEL, model)
    changed = {"model": model}
    if broken == "noise_band":
        (model / "corners/spec/noise/fast_hot/noise_band.csv").unlink()
    elif broken == "model_record":
        changed["model-record"] = tmp_path / "model.txt"
    else:
        lines = (CASES / "datasheet_values.csv").read_text().splitlines()
        lines[2] = lines[2].replace("3.656", "x")
        changed["values"] = tmp_path / "values.csv"
        changed["values"].write_text("\n".join(lines) + "\n")
    assert datasheet.main(arguments(tmp_path, **changed)) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "doc" / "datasheet.rst").exists()
    assert not list((tmp_path / "doc").glob("*.png"))


def test_unmeasured_row_needs_a_reason(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("make_datasheet    not built\n")
    assert datasheet.main(arguments(tmp_path, pending=pending)) == 1
    assert "model_agreement has no sign-off figure and no reason" in capsys.readouterr().err


def test_wakeup_run_named_by_its_record(tmp_path):
    words = arguments(tmp_path) + ["--wakeup-record", str(CASES / "datasheet_typical.txt")]
    assert datasheet.main(words) == 0
    text = (tmp_path / "doc" / "datasheet.rst").read_text()
    assert "2 deg window (make typical, commit f2ee187-dirty)" in " ".join(text.split())
