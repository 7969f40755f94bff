# ----------------------------------------------------------------------------
# test_core_phase.py    deepest-state phase post script on known tables
# ----------------------------------------------------------------------------

import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

FREQ = np.linspace(10e9, 15e9, 11)
DEEP = 10 ** (-15.5 / 20)


def write_run(folder, phase_deg, depth=DEEP, reference=None):
    reference = np.full(FREQ.size, 4.0 + 3.0j) if reference is None else reference
    deep = reference * depth * np.exp(1j * np.radians(phase_deg))
    for name, values in (("core_phase_ref", reference), ("core_phase_deep", deep)):
        rows = [f" {f:.10e} {v.real:.10e} {v.imag:.10e}" for f, v in zip(FREQ, values)]
        (folder / name).write_text(" frequency s21 s21\n" + "\n".join(rows) + "\n")
    (folder / "core_phase_op").write_text(" vcc ic_q1 dv\n 2.5 7.0e-3 7.6e-2\n")


def run(folder):
    result = subprocess.run([sys.executable, "benches/core_phase.py"], cwd=ROOT, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()}, result.stderr


def test_known_phase_and_depth(tmp_path):
    phase = np.zeros(FREQ.size)
    phase[4] = 3.0
    write_run(tmp_path, phase)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["deep_phase_deg"] == pytest.approx(3.0, abs=1e-3)
    assert figures["deep_phase_12ghz_deg"] == pytest.approx(3.0, abs=1e-3)
    assert figures["deep_drop_12ghz_db"] == pytest.approx(15.5, abs=1e-3)
    assert figures["ref_gain_12ghz_db"] == pytest.approx(20 * np.log10(5.0), abs=1e-3)
    assert figures["ic_q1_ma"] == pytest.approx(7.0)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("sign", [1, -1])
def test_worst_over_band_in_both_orders(tmp_path, order, sign):
    phase = sign * np.linspace(-4.5, 2.0, FREQ.size)[::order]
    write_run(tmp_path, phase)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["deep_phase_deg"] == pytest.approx(4.5, abs=1e-3)


def test_state_not_at_its_depth_fails(tmp_path):
    write_run(tmp_path, np.zeros(FREQ.size), depth=10 ** (-14.0 / 20))
    code, _, message = run(tmp_path)
    assert code != 0 and "not 15.5 dB" in message


def test_missing_table_fails(tmp_path):
    write_run(tmp_path, np.zeros(FREQ.size))
    (tmp_path / "core_phase_deep").unlink()
    code, _, message = run(tmp_path)
    assert code != 0 and "no such data file" in message


def test_zero_gain_fails(tmp_path):
    write_run(tmp_path, np.zeros(FREQ.size), reference=np.zeros(FREQ.size, dtype=complex))
    code, _, message = run(tmp_path)
    assert code != 0 and "zero, NaN or infinite" in message
