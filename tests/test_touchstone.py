# ----------------------------------------------------------------------------
# test_touchstone.py    Touchstone conversion of stability tables
# ----------------------------------------------------------------------------

import subprocess
import sys

import numpy as np
import pytest
import skrf

from conftest import ROOT

FREQ = np.linspace(1e9, 40e9, 79)
COLUMNS = ("S_1_1", "S_2_1", "S_1_2", "S_2_2")


def known_two_port(code):
    """A two-port whose gain and delay differ from code to code."""
    phase = np.exp(-2j * np.pi * FREQ * (20e-12 + code * 1e-13))
    return {"S_1_1": 0.1 + 0.01j * code + 0 * FREQ, "S_2_1": (3.0 - 0.05 * code) * phase,
            "S_1_2": 0.02 * np.conj(phase), "S_2_2": 0.3 * phase ** 2}


def write_table(path, s):
    header = " frequency" + "".join(f" {name} {name}" for name in COLUMNS)
    rows = [f" {f:.6e}" + "".join(f" {s[name][k].real:.9e} {s[name][k].imag:.9e}" for name in COLUMNS)
            for k, f in enumerate(FREQ)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


@pytest.fixture
def run_dir(tmp_path):
    folder = tmp_path / "run_tt" / "spec" / "stability" / "tt"
    folder.mkdir(parents=True)
    for code in range(32):
        write_table(folder / f"stability_{code}", known_two_port(code))
    (folder / "cells.spice").write_text("* The cells of bench stability\n")
    return tmp_path / "run_tt"


def convert(run_dir, out_dir, corner="tt"):
    return subprocess.run([sys.executable, "-m", "illstep.touchstone", str(run_dir), str(out_dir), "--corner", corner],
                          cwd=ROOT, capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Whole set
# ----------------------------------------------------------------------------

def test_known_two_port_reads_back(run_dir, tmp_path):
    out_dir = tmp_path / "out"
    result = convert(run_dir, out_dir)
    assert result.returncode == 0, result.stderr
    assert len(list(out_dir.glob("*.s2p"))) == 32

    for code in (0, 17, 31):
        network = skrf.Network(str(out_dir / f"illstep_tt_code{code:02d}.s2p"))
        expected = known_two_port(code)
        assert np.allclose(network.f, FREQ, rtol=0, atol=1e-3)
        assert np.allclose(network.z0, 50.0)
        for (row, column), name in zip([(0, 0), (1, 0), (0, 1), (1, 1)], COLUMNS):
            assert np.allclose(network.s[:, row, column], expected[name], rtol=0, atol=1e-8)


def test_names_and_comments(run_dir, tmp_path):
    out_dir = tmp_path / "out"
    assert convert(run_dir, out_dir, corner="tt").returncode == 0
    names = sorted(path.name for path in out_dir.glob("*.s2p"))
    assert names == [f"illstep_tt_code{code:02d}.s2p" for code in range(32)]

    text = (out_dir / "illstep_tt_code05.s2p").read_text()
    comments = [line for line in text.splitlines() if line.startswith("!")]
    assert any("spice/illstep.spice" in line and "cells.spice" in line for line in comments)
    assert any("Generated" in line for line in comments)
    assert any("gain state 5" in line and "corner tt" in line for line in comments)


# ----------------------------------------------------------------------------
# Broken runs
# ----------------------------------------------------------------------------

def garble(path):
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 2)
    path.write_text("\n".join(lines) + "\n")


def drop_column(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-2]) for line in lines) + "\n")


@pytest.mark.parametrize("damage, words", [
    (lambda path: path.unlink(), "no such data file"),
    (garble, "unreadable number"),
    (drop_column, "no S_2_2 column"),
    (lambda path: path.write_text(""), "no data rows"),
])
def test_broken_table_fails(run_dir, tmp_path, damage, words):
    damage(run_dir / "spec" / "stability" / "tt" / "stability_12")
    out_dir = tmp_path / "out"
    result = convert(run_dir, out_dir)
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert "stability_12" in result.stderr and words in result.stderr
    assert not list(out_dir.glob("*.s2p"))


def test_missing_corner_fails(run_dir, tmp_path):
    result = convert(run_dir, tmp_path / "out", corner="fast_hot")
    assert result.returncode != 0
    assert "no stability run at corner fast_hot" in result.stderr
