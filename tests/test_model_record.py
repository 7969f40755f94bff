# ----------------------------------------------------------------------------
# test_model_record.py    make model's readers and figures
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from illstep import model_record, sweeps

RECORD = """make corners, 2026-12-21 11:25 UTC, commit f2ee187, Configured netlists

[passed, 1 min 2 s] signoff sim signoff/illstep.toml compression --corner tt
    post of compression tt_code_0.0:
        code 0 ran in 24.8 min
        ip1db_dbm = -3.868
    post of compression tt_code_31.0:
        ip1db_dbm = -8.632
    post of sparam tt_sample_1:
        rms_amplitude_error_db = 0.283
        dv_code00_mv = -138.548
    post of sparam tt_sample_2:
        rms_amplitude_error_db = 0.634
        dv_code00_mv = -130.8
    post of sparam slow_cold:
        rms_amplitude_error_db = 0.308

1 of 1 runs passed
"""


def test_record_blocks(tmp_path):
    path = tmp_path / "corners.txt"
    path.write_text(RECORD)
    blocks = sweeps.record_figures(path)
    assert blocks[("compression", "tt_code_0.0")] == {"ip1db_dbm": -3.868}
    assert model_record.compression([path], "tt") == {0: -3.868, 31: -8.632}
    assert model_record.compression([path], "fast_hot") == {}
    found = model_record.seeds(path)
    assert [figures["rms_amplitude_error_db"] for figures in found] == [0.283, 0.634]


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "corners.txt"
    path.write_text(RECORD.replace("-8.632", "-8.6.32"))
    with pytest.raises(ValueError, match="not a number"):
        sweeps.record_figures(path)
    with pytest.raises(ValueError, match="no such record"):
        sweeps.record_figures(tmp_path / "missing.txt")


def test_record_without_seeds_fails(tmp_path):
    path = tmp_path / "typical.txt"
    path.write_text(RECORD.replace("tt_sample", "slow_cold_sample"))
    with pytest.raises(ValueError, match="no mismatch samples"):
        model_record.seeds(path)


@pytest.mark.parametrize("steps, where", [([[0.5, 0.3], [0.4, 0.6]], (0, 1)),
                                          ([[0.4, 0.6], [0.5, 0.3]], (1, 1))])
def test_smallest_step_either_order(steps, where):
    gain = np.vstack([np.zeros(2), -np.cumsum(steps, axis=0)])
    step, code, index = model_record.monotonic(gain)
    assert step == pytest.approx(0.3)
    assert (code, index) == where


def test_step_that_rises_is_negative():
    gain = np.array([[0.0], [-0.5], [-0.4], [-1.0]])
    step, code, _ = model_record.monotonic(gain)
    assert step == pytest.approx(-0.1)
    assert code == 1


def test_dynamic_range_over_the_band():
    floor, span = model_record.dynamic_range(3.0, -8.0)
    assert floor == pytest.approx(-174 + 3 + 10 * math.log10(5e9))
    assert span == pytest.approx(-8.0 - floor)
