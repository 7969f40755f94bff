# ----------------------------------------------------------------------------
# test_measure.py    measurement functions on known signals
# ----------------------------------------------------------------------------

import math
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from illstep import measure

F0 = 12e9
CODES = np.arange(32)


# ----------------------------------------------------------------------------
# wrdata tables
# ----------------------------------------------------------------------------

def test_wrdata_real_and_complex(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" frequency v(b) v(b) v(a)\n 1e9 0.5 -0.25 2\n 2e9 0.1 0.2 3\n")
    table = measure.read_wrdata(path)
    assert list(table) == ["frequency", "v(b)", "v(a)"]
    assert table["v(b)"][0] == pytest.approx(0.5 - 0.25j)
    assert table["v(a)"].tolist() == [2, 3]


@pytest.mark.parametrize("text, message", [
    (" time v(a)\n", "no data rows"),
    (" time v(a)\n 1 2\n 2 x\n", "unreadable number"),
    (" time v(a)\n 1 2\n 2 3 4\n", "do not match"),
])
def test_wrdata_garbled(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(path)


def test_wrdata_missing(tmp_path):
    with pytest.raises(ValueError, match="no such data file"):
        measure.read_wrdata(tmp_path / "absent.txt")


# ----------------------------------------------------------------------------
# Gain states
# ----------------------------------------------------------------------------

def ideal_states(freq, gain_db=12.0, step_db=0.5):
    magnitude = 10 ** ((gain_db - step_db * CODES[:, None]) / 20)
    return magnitude * np.exp(-1j * 2 * np.pi * freq[None, :] * 30e-12)


def test_ideal_states_have_no_error():
    freq = np.linspace(10e9, 15e9, 51)
    phase, amplitude = measure.rms_errors(freq, ideal_states(freq))
    assert phase == pytest.approx(0, abs=1e-9)
    assert amplitude == pytest.approx(0, abs=1e-9)


def test_known_phase_and_amplitude_error():
    freq = np.array([12e9])
    s21 = ideal_states(freq)
    s21[1:] *= np.exp(1j * np.radians(4.0)) * 10 ** (0.2 / 20)
    phase, amplitude = measure.rms_errors(freq, s21)
    assert phase == pytest.approx(4.0 * math.sqrt(31 / 32), rel=1e-6)
    assert amplitude == pytest.approx(0.2 * math.sqrt(31 / 32), rel=1e-6)


def test_double_step_and_rising_gain_are_errors():
    freq = np.array([12e9])
    doubled = measure.rms_errors(freq, ideal_states(freq, step_db=1.0))[1]
    rising = measure.rms_errors(freq, ideal_states(freq, step_db=-0.5))[1]
    assert doubled == pytest.approx(0.5 * math.sqrt(np.mean(CODES ** 2)), rel=1e-6)
    assert rising == pytest.approx(2 * doubled, rel=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_over_band_in_both_orders(order):
    freq = np.array([10e9, 15e9])
    s21 = ideal_states(freq)
    s21[31, order[0]] *= np.exp(1j * np.radians(10.0))
    s21[31, order[1]] *= np.exp(1j * np.radians(20.0))
    phase, _ = measure.rms_errors(freq, s21)
    assert phase == pytest.approx(20.0 / math.sqrt(32), rel=1e-6)


def test_phase_wraps_about_the_reference():
    freq = np.array([12e9])
    s21 = ideal_states(freq) * np.exp(1j * np.radians(179.0))
    s21[5] *= np.exp(1j * np.radians(3.0))
    phase, _ = measure.rms_errors(freq, s21)
    assert phase == pytest.approx(3.0 / math.sqrt(32), rel=1e-6)


def test_states_of_wrong_shape_fail():
    freq = np.array([12e9])
    with pytest.raises(ValueError, match="shape"):
        measure.rms_errors(freq, ideal_states(freq)[:31])
    broken = ideal_states(freq)
    broken[3, 0] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.rms_errors(freq, broken)


def test_steps_counted():
    gain = 12 - 0.5 * CODES
    assert measure.steps_ok(gain) == 31
    assert measure.steps_ok(12 - 1.0 * CODES) == 0
    assert measure.steps_ok(12 + 0.5 * CODES) == 0
    uneven = gain.copy()
    uneven[10:] -= 0.4
    assert measure.steps_ok(uneven) == 30
    with pytest.raises(ValueError, match="shape"):
        measure.steps_ok(gain[:31])


# ----------------------------------------------------------------------------
# Stability
# ----------------------------------------------------------------------------

def two_port(s11, s12, s21, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


def test_mu_of_known_two_ports():
    assert measure.mu_min(two_port(0, 1, 1, 0)) == pytest.approx(1.0)
    assert measure.mu_min(two_port(0, 0.5, 0.5, 0)) == pytest.approx(4.0)
    assert measure.mu_min(two_port(0.5, 0.1, 2, 0.5)) == pytest.approx(0.75 / 0.675)


def test_mu_uses_the_conjugate():
    s = two_port(0.5j, 0.1, 2, 0.5)
    delta = 0.5j * 0.5 - 0.2
    expected = 0.75 / (abs(0.5 - (-0.5j) * delta) + 0.2)
    assert measure.mu_min(s) == pytest.approx(expected)
    assert measure.mu_min(s) != pytest.approx(0.75 / (abs(0.5 - 0.5j * delta) + 0.2))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_mu_lowest_in_both_orders(order):
    pair = [two_port(0, 0.5, 0.5, 0), two_port(0.5, 0.1, 2, 0.5)]
    assert measure.mu_min(np.stack([pair[order[0]], pair[order[1]]])) == pytest.approx(0.75 / 0.675)


def test_mu_wrong_shape_fails():
    with pytest.raises(ValueError, match="2, 2"):
        measure.mu_min(np.zeros((3, 3), dtype=complex))


# ----------------------------------------------------------------------------
# Tones and compression
# ----------------------------------------------------------------------------

def uneven_time(stop, points=6000, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate(([0], np.cumsum(steps))) * stop / steps.sum()


def test_tone_phasor_amplitude_and_phase():
    t = uneven_time(2e-9, 20000)
    v = 0.3 * np.cos(2 * np.pi * F0 * t + np.radians(40)) + 0.05
    phasor = measure.tone_phasor(t, v, F0, 0.2e-9, 1.93e-9)
    assert abs(phasor) == pytest.approx(0.3, rel=2e-3)
    assert math.degrees(np.angle(phasor)) == pytest.approx(40, abs=0.3)


def test_tone_phasor_window_outside_fails():
    t = np.linspace(0, 1e-9, 1000)
    with pytest.raises(ValueError, match="outside"):
        measure.tone_phasor(t, np.cos(2 * np.pi * F0 * t), F0, 0.5e-9, 1.5e-9)


def test_p1db_of_a_compressing_gain():
    pin = np.arange(-40.0, -4.0, 1.0)
    gain = 10 - np.where(pin > -20, 0.25 * (pin + 20), 0)
    assert measure.input_p1db(pin, gain) == pytest.approx(-16.0)


def test_p1db_of_an_expanding_gain():
    pin = np.arange(-40.0, -4.0, 1.0)
    gain = 10 + np.where(pin > -30, 0.5 * (pin + 30), 0)
    assert measure.input_p1db(pin, gain) == pytest.approx(-28.0)


def test_p1db_never_reached_or_unsorted_fails():
    pin = np.arange(-40.0, -30.0, 1.0)
    with pytest.raises(ValueError, match="never departs"):
        measure.input_p1db(pin, np.full(len(pin), 10.0))
    with pytest.raises(ValueError, match="rise"):
        measure.input_p1db(pin[::-1], np.full(len(pin), 10.0))


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def wake_record(envelope, stop=60e-9, release=5e-9):
    t = np.linspace(0, stop, int(stop * F0 * 40))
    x = np.clip(t - release, 0, None)
    return t, np.real(envelope(x) * np.exp(2j * np.pi * F0 * t)) * (t >= release)


def final_phasor(amplitude, stop=60e-9):
    # the settled state, from its own record on the same time grid
    t, v = wake_record(lambda x: amplitude + 0 * x, stop, release=0)
    return measure.tone_phasor(t, v, F0, stop - 2e-9, stop)


def test_envelope_of_a_step_and_a_turn():
    t = np.linspace(0, 20e-9, 20 * 12 * 32 + 1)
    v = np.where(t < 10e-9, 0.5, 1.0) * np.cos(2 * np.pi * F0 * t + np.radians(np.where(t < 10e-9, 10, 0)))
    final = measure.tone_phasor(t, v, F0, 15e-9, 20e-9)
    after, gain, phase = measure.envelope(t, v, F0, 2e-9, final)
    before = after < 7.9e-9
    assert gain[before] == pytest.approx(-6.0206, abs=0.01)
    assert phase[before] == pytest.approx(10.0, abs=0.05)
    assert gain[after > 8.1e-9] == pytest.approx(0.0, abs=0.01)
    # the last window that holds part of the old level ends within a period of the step
    assert 8.0e-9 < measure.settle_time(t, v, F0, 2e-9, final) < 8.0e-9 + 1 / F0


def test_settle_rising_gain():
    tau = 5e-9
    t, v = wake_record(lambda x: 0.1 * (1 - np.exp(-x / tau)))
    expected = tau * math.log(1 / (1 - 10 ** (-0.2 / 20)))
    assert measure.settle_time(t, v, F0, 5e-9, final_phasor(0.1)) == pytest.approx(expected, abs=0.15e-9)


def test_settle_falling_gain():
    tau = 5e-9
    t, v = wake_record(lambda x: 0.1 * (1 + np.exp(-x / tau)))
    expected = tau * math.log(1 / (10 ** (0.2 / 20) - 1))
    assert measure.settle_time(t, v, F0, 5e-9, final_phasor(0.1)) == pytest.approx(expected, abs=0.15e-9)


def test_settle_phase():
    tau = 4e-9
    t, v = wake_record(lambda x: 0.1 * np.exp(1j * np.radians(-10 * np.exp(-x / tau))))
    assert measure.settle_time(t, v, F0, 5e-9, final_phasor(0.1)) == pytest.approx(tau * math.log(5), abs=0.15e-9)


def test_settle_against_a_separate_final_value():
    # a slow tail still moving at the end of the record
    tau = 200e-9
    t, v = wake_record(lambda x: 0.1 * (1 - 0.06 * np.exp(-x / tau)), stop=100e-9)
    with pytest.raises(ValueError, match="not settled"):
        measure.settle_time(t, v, F0, 5e-9, final_phasor(0.1, stop=100e-9))


def test_settle_bad_final_fails():
    t, v = wake_record(lambda x: 0.1 + 0 * x)
    with pytest.raises(ValueError, match="non-zero"):
        measure.settle_time(t, v, F0, 5e-9, 0)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_noise_figure_of_a_hot_attenuator():
    # matched pad of loss L at T: F = 1 + (L - 1) T / 290
    loss, temp, r = 2.0, 358.15, 50.0
    gain_from_emf = 0.5 / math.sqrt(loss)
    excess = (loss - 1) * temp / measure.T0
    noise = excess * 4 * measure.BOLTZMANN * measure.T0 * r * gain_from_emf ** 2
    expected = 10 * math.log10(1 + (loss - 1) * temp / 290)
    assert measure.noise_figure_db(noise, gain_from_emf, r) == pytest.approx(expected, abs=1e-6)
    assert measure.noise_figure_db(2 * noise, gain_from_emf, r) > expected + 1


def test_noise_figure_of_a_pad_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = ROOT / "tests/cases/attenuator_noise.sp"
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    noise = measure.read_wrdata(tmp_path / "attenuator_noise.txt")["onoise_v2"][0]
    gain = measure.read_wrdata(tmp_path / "attenuator_gain.txt")["v(out)"][0]
    loss = 1 / abs(2 * gain) ** 2
    expected = 10 * math.log10(1 + (loss - 1) * 358.15 / 290)
    assert measure.noise_figure_db(noise, gain) == pytest.approx(expected, abs=0.02)


def test_noise_figure_bad_input_fails():
    with pytest.raises(ValueError, match="density"):
        measure.noise_figure_db(-1e-18, 1.0)
    with pytest.raises(ValueError, match="non-zero"):
        measure.noise_figure_db(1e-18, 0)


# ----------------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_overshoot_of_second_order_step(sign):
    zeta, omega = 0.5, 2 * np.pi * 50e6
    t = np.linspace(0, 400e-9, 20001)
    x = np.clip(t - 20e-9, 0, None)
    root = math.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * omega * x) * (np.cos(omega * root * x) + zeta / root * np.sin(omega * root * x))
    y = 7e-3 + sign * 0.7e-3 * response
    expected = 100 * math.exp(-zeta * math.pi / root)
    assert measure.overshoot_pct(t, y, 20e-9) == pytest.approx(expected, abs=0.1)


def test_overshoot_without_step_fails():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(ValueError, match="too small"):
        measure.overshoot_pct(t, np.full(100, 7e-3), 0.5e-6)
    with pytest.raises(ValueError, match="both sides"):
        measure.overshoot_pct(t, np.full(100, 7e-3), 2e-6)
