# ----------------------------------------------------------------------------
# test_sweeps.py    records, dwell check and stability minima
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from illstep import sweeps

FREQ = np.array([1e9, 5e9, 10e9, 12e9, 15e9, 20e9, 40e9])


# ----------------------------------------------------------------------------
# Runs and records
# ----------------------------------------------------------------------------

def test_record_keeps_failures_and_order(tmp_path):
    record = tmp_path / "runs" / "sweep.txt"
    status = sweeps.main(["run", str(record), "make sweep",
                          "echo 'a tt: x=1'; echo 'Not a sign-off. Schematic of cell_a; runs in here'",
                          "echo 'b tt: ngspice failed'; exit 3"])
    text = record.read_text()
    assert status == 1
    assert text.splitlines()[0].startswith("make sweep, ")
    assert "Schematic of cell_a" in text.splitlines()[0]
    assert text.index("a tt: x=1") < text.index("b tt: ngspice failed")
    assert "FAILED (exit 3)" in text
    assert text.rstrip().endswith("1 of 2 runs passed, 1 FAILED")


def test_record_of_passing_runs():
    runs = sweeps.run_all(["echo one", "echo two"], parallel=2)
    text = sweeps.record("make sweep", runs, when="now", revision="abc123")
    assert text.splitlines()[0] == "make sweep, now, commit abc123, netlists not reported by any run"
    assert "[passed, 0 s] echo one" in text
    assert text.rstrip().endswith("2 of 2 runs passed")


def test_netlists_from_every_run():
    runs = [sweeps.Run("a", 0, 1, "Not a sign-off. Schematic of x; runs in p\n"),
            sweeps.Run("b", 0, 1, "Not a sign-off. Extracted netlists; runs in q\n"),
            sweeps.Run("c", 0, 1, "Not a sign-off. Schematic of x; runs in r\n")]
    assert sweeps.netlists(runs) == "Schematic of x; Extracted netlists"


def test_no_parallel_slot_fails():
    with pytest.raises(ValueError):
        sweeps.run_all(["true"], parallel=0)


# ----------------------------------------------------------------------------
# Figures of run folders
# ----------------------------------------------------------------------------

def write_run(folder, post, held=(), point="tt_code_31.0", log="command.log"):
    run = folder / "spec" / "compression" / point
    run.mkdir(parents=True)
    (run / log).write_text(post)
    rows = [" pin_dbm emf_v end_s periods"]
    for index, dbm in enumerate(range(-20, 5)):
        periods = 204 if index == 0 or dbm in held else 6
        rows.append(f" {dbm} {math.sqrt(0.4 * 10 ** (dbm / 10)):.6e} {index + 1}e-9 {periods}")
    (run / "compression_levels_31").write_text("\n".join(rows) + "\n")
    return folder


def test_post_figures_and_held_levels(tmp_path):
    folder = write_run(tmp_path, "ip1db_dbm = -11.800\nip1db_code31_dbm = -11.800\n", held=range(-13, -9))
    assert sweeps.post_figures(folder) == {"ip1db_dbm": -11.8, "ip1db_code31_dbm": -11.8}
    assert sweeps.held_levels(folder) == (-13, -10)
    assert sweeps.code_figure(sweeps.post_figures(folder), 31, "run") == -11.8


def test_post_figures_of_a_deck_bench(tmp_path):
    folder = write_run(tmp_path, "ip1db_code31_dbm = -11.800\n", log="post.log")
    assert sweeps.post_figures(folder) == {"ip1db_code31_dbm": -11.8}


def test_garbled_or_missing_figures_fail(tmp_path):
    with pytest.raises(ValueError, match="not a number"):
        sweeps.post_figures(write_run(tmp_path / "a", "ip1db_code31_dbm = lots\n"))
    with pytest.raises(ValueError, match="found 0"):
        sweeps.post_figures(tmp_path / "absent")
    with pytest.raises(ValueError, match="no ip1db_code00_dbm"):
        sweeps.code_figure(sweeps.post_figures(write_run(tmp_path / "b", "ip1db_code31_dbm = -11\n")), 0, "run")
    with pytest.raises(ValueError, match="no level is held"):
        sweeps.held_levels(write_run(tmp_path / "c", "x = 1\n"))


def test_two_runs_in_one_folder_fail(tmp_path):
    write_run(tmp_path, "x = 1\n", point="tt_code_0.0")
    write_run(tmp_path, "x = 1\n", point="tt_code_31.0")
    with pytest.raises(ValueError, match="found 2"):
        sweeps.post_figures(tmp_path)


# ----------------------------------------------------------------------------
# Dwell check
# ----------------------------------------------------------------------------

def test_dwell_window_about_the_point():
    assert sweeps.dwell_window(-11.8) == (-13, -10)
    assert sweeps.dwell_window(-2.53) == (-4, -1)
    assert sweeps.dwell_window(1.0) == (-1, 3)
    with pytest.raises(ValueError):
        sweeps.dwell_window(math.nan)


@pytest.mark.parametrize("sign", [1, -1])
def test_dwell_move_either_way(sign):
    move, trouble = sweeps.dwell_check(-11.8, -11.8 + sign * 0.15, -13, -10)
    assert move == pytest.approx(sign * 0.15) and trouble == ""
    move, trouble = sweeps.dwell_check(-11.8, -11.8 + sign * 0.25, -13, -10)
    assert move == pytest.approx(sign * 0.25) and "0.2 dB or more" in trouble


def test_dwell_point_outside_held_levels_fails():
    _, trouble = sweeps.dwell_check(-11.8, -13.5, -13, -10)
    assert "left the held levels" in trouble
    _, trouble = sweeps.dwell_check(-11.8, -9.5, -13, -10)
    assert "left the held levels" in trouble
    with pytest.raises(ValueError):
        sweeps.dwell_check(-11.8, math.nan, -13, -10)


# ----------------------------------------------------------------------------
# Stability minima
# ----------------------------------------------------------------------------

def test_mu_minima_known_places():
    mu = np.full((3, FREQ.size), 1.5)
    mu[2, 0] = 1.001
    mu[1, 3] = 1.2
    s21 = np.full(mu.shape, 0.5 + 0j)
    s21[1, 3] = 3.0
    found = sweeps.mu_minima(FREQ, mu, s21)
    assert found["all"] == pytest.approx((1.001, 1e9, 2, 20 * math.log10(0.5)))
    assert found["band"] == pytest.approx((1.2, 12e9, 1, 20 * math.log10(3.0)))
    assert found["outside"] == found["all"]


@pytest.mark.parametrize("order", [1, -1])
def test_mu_minima_in_both_orders(order):
    mu = np.array([[1.3, 1.1, 1.05, 1.2, 1.4, 1.02, 1.6],
                   [1.3, 1.08, 1.04, 1.3, 1.3, 1.5, 1.6]])[::order]
    found = sweeps.mu_minima(FREQ, mu, np.ones(mu.shape))
    assert found["band"][0] == pytest.approx(1.04)
    assert found["band"][2] == (1 if order == 1 else 0)
    assert found["outside"][0] == pytest.approx(1.02)
    assert found["outside"][1] == 20e9


def test_mu_minima_bad_input_fails():
    with pytest.raises(ValueError, match="states by"):
        sweeps.mu_minima(FREQ, np.ones((2, 5)), np.ones((2, 5)))
    mu = np.ones((2, FREQ.size))
    mu[0, 1] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        sweeps.mu_minima(FREQ, mu, np.ones(mu.shape))
    with pytest.raises(ValueError, match="no frequency"):
        sweeps.mu_minima(FREQ[:2], np.ones((2, 2)), np.ones((2, 2)))


def test_record_takes_every_post_figure(tmp_path):
    run = tmp_path / "out" / "spec" / "sparam" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("ref_gain_db = 9.855\n" + "".join(f"dv_code{n:02d}_mv = {n}\n" for n in range(32)))
    runs = sweeps.run_all([f"echo 'sparam tt: ref_gain_db=9.855 and 11 more' # --out {tmp_path / 'out'}"], parallel=1)
    text = sweeps.record("make sweep", runs, when="now", revision="abc123")
    assert "post of sparam tt:" in text
    assert "    ref_gain_db = 9.855" in text and "    dv_code31_mv = 31" in text
