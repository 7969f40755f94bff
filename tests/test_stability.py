# ----------------------------------------------------------------------------
# test_stability.py    stability post script on known two-ports
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

FREQ = np.linspace(1e9, 40e9, 79)


def write_run(folder, s22_of_code, s21=0.5, grid=FREQ, columns=("S_1_1", "S_2_1", "S_1_2", "S_2_2")):
    """Matched input and no reverse gain, so mu is 1/|S22| at every point."""
    for code in range(32):
        s = {"S_1_1": np.zeros(grid.size), "S_2_1": np.full(grid.size, s21, dtype=complex),
             "S_1_2": np.zeros(grid.size), "S_2_2": s22_of_code(code)}
        header = " frequency" + "".join(f" {name} {name}" for name in columns)
        rows = [f" {f:.6e}" + "".join(f" {complex(s[name][k]).real:.9e} {complex(s[name][k]).imag:.9e}"
                                      for name in columns) for k, f in enumerate(grid)]
        (folder / f"stability_{code}").write_text(header + "\n" + "\n".join(rows) + "\n")


def run(folder):
    result = subprocess.run([sys.executable, "benches/stability.py"], cwd=ROOT, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(folder), "PATH": os.environ["PATH"]})
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()}, result.stderr


def reflection(worst_code, low, band):
    """|S22| of 0.5 everywhere but a low-band peak in one code and a band peak in the next."""
    def s22(code):
        values = np.full(FREQ.size, 0.5 + 0j)
        if code == worst_code:
            values[0] = low
        if code == (worst_code + 1) % 32:
            values[22] = band
        return values
    return s22


@pytest.mark.parametrize("worst_code", [4, 30])
def test_minima_inside_and_outside_the_band(tmp_path, worst_code):
    write_run(tmp_path, reflection(worst_code, low=0.999, band=0.8))
    code, figures, message = run(tmp_path)
    assert code == 0, message
    assert figures["mu_min"] == pytest.approx(1 / 0.999, abs=1e-4)
    assert figures["mu_min_code"] == worst_code and figures["mu_min_freq_ghz"] == pytest.approx(1.0)
    assert figures["mu_outside_min"] == pytest.approx(1 / 0.999, abs=1e-4)
    assert figures["mu_band_min"] == pytest.approx(1.25, abs=1e-4)
    assert figures["mu_band_code"] == (worst_code + 1) % 32
    assert figures["mu_band_freq_ghz"] == pytest.approx(12.0)
    assert figures["mu_band_s21_db"] == pytest.approx(20 * np.log10(0.5), abs=0.01)


def test_band_minimum_can_set_the_row(tmp_path):
    write_run(tmp_path, reflection(7, low=0.9, band=0.99))
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["mu_min"] == pytest.approx(figures["mu_band_min"])
    assert figures["mu_min_freq_ghz"] == pytest.approx(12.0)
    assert figures["mu_outside_min"] == pytest.approx(1 / 0.9, abs=1e-4)


def test_missing_column_fails(tmp_path):
    write_run(tmp_path, reflection(4, 0.999, 0.8), columns=("S_1_1", "S_2_1", "S_2_2", "S_2_2"))
    code, _, message = run(tmp_path)
    assert code != 0 and "has no S_1_2 column" in message


def test_short_sweep_and_missing_code_fail(tmp_path):
    write_run(tmp_path, lambda code: np.full(40, 0.5 + 0j), grid=FREQ[:40])
    code, _, message = run(tmp_path)
    assert code != 0 and "does not span 1 to 40 GHz" in message
    write_run(tmp_path, reflection(4, 0.999, 0.8))
    (tmp_path / "stability_17").unlink()
    code, _, message = run(tmp_path)
    assert code != 0 and "stability_17: no such data file" in message
