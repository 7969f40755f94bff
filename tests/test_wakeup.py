# ----------------------------------------------------------------------------
# test_wakeup.py    wake-up figures from made-up records
# ----------------------------------------------------------------------------

import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

F0 = 12e9
RELEASE = 41e-9
NETS = ["v(rfout)", "v(xdut.bq1)", "v(xdut.vref)", "v(xdut.vb2)", "v(xdut.vb3)", "v(xdut.tap)", "v(xdut.vc3)"]
FINAL = {"v(xdut.bq1)": 0.88, "v(xdut.vref)": 2.45, "v(xdut.vb2)": 1.73, "v(xdut.vb3)": 1.80,
         "v(xdut.tap)": 2.43, "v(xdut.vc3)": 2.07}


def write(path, t, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([t] + [columns[name] for name in columns])
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{x:.12e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def final_record(path):
    t = np.linspace(0, 12e-9, 12 * 12 * 40 + 1)
    columns = {"v(rfout)": 0.1 * np.cos(2 * np.pi * F0 * t)}
    columns.update({net: np.full(len(t), value) for net, value in FINAL.items()})
    write(path, t, columns)


def wake_record(path, tau, offsets, fc_end=15e-9, dv_bump=0.0):
    """Tone gain rising with tau after release; each bias node off by its offset (V) at release, decaying with 10 ns."""
    t = np.linspace(35e-9, 141e-9, 106 * 12 * 40 + 1)
    x = np.clip(t - RELEASE, 0, None)
    columns = {"v(rfout)": 0.1 * (1 - np.exp(-x / tau)) * np.cos(2 * np.pi * F0 * t)}
    for net, value in FINAL.items():
        columns[net] = value + offsets.get(net, 0.0) * np.exp(-x / 10e-9)
    bump = dv_bump * np.exp(-((t - RELEASE - 40e-9) / 3e-9) ** 2)
    columns["v(xdut.vb3)"] = columns["v(xdut.vb3)"] + bump
    columns["v(xdut.xwake.fc)"] = np.where((t > RELEASE + 1e-9) & (t < RELEASE + fc_end), 2.5, 0.0)
    write(path, t, columns)


def run(folder):
    result = subprocess.run([sys.executable, "benches/wakeup.py"], cwd=ROOT, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def make_run(folder, tau00=2e-9, tau31=8e-9, offsets31=None, dv_bump=0.0):
    for code in ("00", "31"):
        final_record(folder / f"wakeup_final{code}.txt")
    wake_record(folder / "wakeup_wake00.txt", tau00, {})
    wake_record(folder / "wakeup_wake31.txt", tau31, offsets31 or {}, dv_bump=dv_bump)


def test_departures_known_answer(tmp_path):
    # at 30 ns the offsets have decayed by exp(-3)
    make_run(tmp_path, offsets31={"v(xdut.vb3)": -0.020, "v(xdut.vb2)": 0.004, "v(xdut.vc3)": 0.1})
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    decay = np.exp(-3.0)
    assert figures["departure_code31_vb3_mv"] == pytest.approx(-20 * decay, abs=0.02)
    assert figures["departure_code31_vb2_mv"] == pytest.approx(4 * decay, abs=0.02)
    assert figures["departure_code31_dv_mv"] == pytest.approx(-24 * decay, abs=0.03)
    assert figures["departure_code31_vc3_mv"] == pytest.approx(100 * decay, abs=0.1)
    assert figures["departure_code00_tap_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["fast_charge_code31_ns"] == pytest.approx(15, abs=0.05)


def test_dv_after_fast_charge_keeps_its_sign(tmp_path):
    make_run(tmp_path, dv_bump=-0.0015)
    _, figures = run(tmp_path)
    assert figures["dv_after_fc_code31_mv"] == pytest.approx(-1.5, abs=0.05)
    make_run(tmp_path, dv_bump=0.0008)
    _, figures = run(tmp_path)
    assert figures["dv_after_fc_code31_mv"] == pytest.approx(0.8, abs=0.05)


@pytest.mark.parametrize("tau00, tau31, slower", [(2e-9, 8e-9, 31), (8e-9, 2e-9, 0)])
def test_settle_is_the_worse_code(tmp_path, tau00, tau31, slower):
    make_run(tmp_path, tau00=tau00, tau31=tau31)
    _, figures = run(tmp_path)
    assert figures["settle_ns"] == pytest.approx(figures[f"settle_code{slower:02d}_ns"])
    assert figures["settle_code00_ns"] != pytest.approx(figures["settle_code31_ns"], abs=1)


def test_missing_node_fails(tmp_path):
    make_run(tmp_path)
    path = tmp_path / "wakeup_wake31.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    drop = header.index("v(xdut.tap)")
    path.write_text("\n".join(" " + " ".join(w for k, w in enumerate(line.split()) if k != drop) for line in lines))
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "v(xdut.tap) is missing" in result.stderr


def test_missing_record_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "wakeup_final00.txt").unlink()
    result, figures = run(tmp_path)
    assert result.returncode != 0 and not figures
