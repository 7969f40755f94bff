# ----------------------------------------------------------------------------
# measure.py    figures from ngspice data
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
STATES = 32
STEP_DB = 0.5


# ----------------------------------------------------------------------------
# ngspice tables
# ----------------------------------------------------------------------------

def read_wrdata(path):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such data file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows under the header")
    header, rows = lines[0], lines[1:]
    if any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: rows do not match the {len(header)} header columns")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable number ({error})") from None

    columns, index = {}, 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1
    return columns


def _finite(name, values, shape=None):
    values = np.asarray(values)
    if values.size == 0:
        raise ValueError(f"{name} is empty")
    if shape is not None and values.shape[:len(shape)] != shape:
        raise ValueError(f"{name} has shape {values.shape}, expected {shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a NaN or infinite value")
    return values


# ----------------------------------------------------------------------------
# Gain states
# ----------------------------------------------------------------------------

def error_curves(freq_hz, s21):
    """Rms phase (deg) and amplitude (dB) error across the states, per frequency."""
    freq_hz = _finite("frequency", freq_hz)
    s21 = _finite("S21", s21, (STATES, len(freq_hz)))
    if np.any(s21 == 0):
        raise ValueError("S21 is zero in some state")

    relative = s21 / s21[0]
    phase = np.degrees(np.angle(relative))
    codes = np.arange(STATES)[:, None]
    amplitude = 20 * np.log10(np.abs(relative)) + STEP_DB * codes
    return np.sqrt(np.mean(phase ** 2, axis=0)), np.sqrt(np.mean(amplitude ** 2, axis=0))


def rms_errors(freq_hz, s21):
    """Highest rms phase and amplitude error over the band."""
    phase, amplitude = error_curves(freq_hz, s21)
    return float(phase.max()), float(amplitude.max())


def steps_ok(gain_db, low=0.25, high=0.75):
    """Code steps whose gain falls by low to high dB."""
    gain_db = _finite("gain", gain_db, (STATES,))
    fall = gain_db[:-1] - gain_db[1:]
    return int(np.count_nonzero((fall >= low) & (fall <= high)))


# ----------------------------------------------------------------------------
# Stability
# ----------------------------------------------------------------------------

def mu_factor(s):
    """Edwards-Sinsky mu of each two-port."""
    s = _finite("S-parameters", s)
    if s.shape[-2:] != (2, 2):
        raise ValueError(f"S-parameters have shape {s.shape}, expected (..., 2, 2)")
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def mu_min(s):
    return float(np.min(mu_factor(s)))


# ----------------------------------------------------------------------------
# Tones
# ----------------------------------------------------------------------------

def _waveform(t, v):
    t = _finite("time", t)
    v = _finite("waveform", v)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise ValueError("time and waveform must be equal vectors of two or more points")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def _demodulated(t, v, f_hz, points):
    """Integral of v·exp(-jwt) from the first point to each of points, v taken piecewise linear.

    The integral is exact for the simulator's linear interpolant, so no resampling
    loss biases the amplitude at a few points per period.
    """
    points = np.asarray(points, dtype=float)
    if points.min() < t[0] or points.max() > t[-1]:
        raise ValueError(f"window {points.min():.4g} to {points.max():.4g} s is outside the record")
    times = np.union1d(t, points)
    values = np.interp(times, t, v)
    omega = 2 * np.pi * f_hz
    turn = np.exp(-1j * omega * times)
    width = np.diff(times)
    slope = np.diff(values) / width
    segment = (values[:-1] * (turn[1:] - turn[:-1]) / (-1j * omega)
               + slope * (width * turn[1:] / (-1j * omega) + (turn[1:] - turn[:-1]) / omega ** 2))
    cumulative = np.concatenate(([0], np.cumsum(segment)))
    return cumulative[np.searchsorted(times, points)]


def tone_phasor(t, v, f_hz, t_start, t_stop):
    """Complex amplitude of the tone, over the whole periods that end at t_stop."""
    t, v = _waveform(t, v)
    periods = math.floor((t_stop - t_start) * f_hz + 1e-9)
    if periods < 1:
        raise ValueError("window shorter than one period")
    start = t_stop - periods / f_hz
    first, last = _demodulated(t, v, f_hz, [start, t_stop])
    return complex(2 * (last - first) * f_hz / periods)


def input_p1db(pin_dbm, gain_db, departure_db=1.0):
    """First input power where the gain departs from the small-signal gain either way."""
    pin_dbm = _finite("input power", pin_dbm)
    gain_db = _finite("gain", gain_db, pin_dbm.shape)
    if len(pin_dbm) < 2 or np.any(np.diff(pin_dbm) <= 0):
        raise ValueError("input power must rise in at least two steps")

    departure = np.abs(gain_db - gain_db[0])
    beyond = np.nonzero(departure >= departure_db)[0]
    if len(beyond) == 0:
        raise ValueError(f"gain never departs {departure_db} dB up to {pin_dbm[-1]} dBm")
    index = beyond[0]
    fraction = (departure_db - departure[index - 1]) / (departure[index] - departure[index - 1])
    return float(pin_dbm[index - 1] + fraction * (pin_dbm[index] - pin_dbm[index - 1]))


def envelope(t, v, f_hz, t_release, final, per_period=32):
    """The tone relative to final after release, over a sliding one-period window.

    Returns the window ends less t_release (s), the gain (dB) and the phase
    (deg). The one-period window nulls the 2f product of the I/Q mixing.
    """
    if final == 0 or not np.isfinite(final):
        raise ValueError("final phasor must be finite and non-zero")
    t, v = _waveform(t, v)
    period = 1 / f_hz
    periods = math.floor((t[-1] - t_release) * f_hz + 1e-9)
    if periods < 4:
        raise ValueError("record after release is shorter than four periods")

    grid = t[-1] - period * np.arange(periods * per_period, -1, -1) / per_period
    integral = _demodulated(t, v, f_hz, grid)
    ratio = 2 * (integral[per_period:] - integral[:-per_period]) * f_hz / final
    with np.errstate(divide="ignore"):
        gain = 20 * np.log10(np.abs(ratio))
    return grid[per_period:] - t_release, gain, np.degrees(np.angle(ratio))


def settle_time(t, v, f_hz, t_release, final, gain_tol_db=0.2, phase_tol_deg=2.0, per_period=32):
    """Time from release until the demodulated tone last leaves the window about final."""
    after, gain, phase = envelope(t, v, f_hz, t_release, final, per_period)
    outside = (np.abs(gain) > gain_tol_db) | (np.abs(phase) > phase_tol_deg) | ~np.isfinite(gain)
    if outside[-1]:
        raise ValueError("output has not settled by the end of the record")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(max(after[last], 0.0))


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def noise_figure_db(out_noise_amp_v2hz, gain_from_emf, r_source=50.0):
    """Noise figure for a source at 290 K, from the amplifier's own output noise."""
    noise = float(out_noise_amp_v2hz)
    gain = abs(complex(gain_from_emf))
    if not (np.isfinite(noise) and noise >= 0):
        raise ValueError(f"output noise {noise} V^2/Hz is not a density")
    if not (np.isfinite(gain) and gain > 0):
        raise ValueError("gain from the source EMF must be finite and non-zero")
    if not r_source > 0:
        raise ValueError("source resistance must be positive")
    source = 4 * BOLTZMANN * T0 * r_source * gain ** 2
    return float(10 * np.log10(1 + noise / source))


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

def overshoot_pct(t, y, t_step):
    """Overshoot of a step response, in percent of the step."""
    t = _finite("time", t)
    y = _finite("response", y, t.shape)
    before = t < t_step
    if not before.any() or t[-1] <= t_step:
        raise ValueError("record must cover both sides of the step")
    initial = y[before][-1]
    tail = t >= t[-1] - (t[-1] - t_step) / 10
    final = float(np.mean(y[tail]))
    step = final - initial
    after = y[t >= t_step]
    if abs(step) <= 1e-6 * max(abs(initial), abs(final)):
        raise ValueError("step too small to measure")
    peak = after.max() if step > 0 else after.min()
    return float(max((peak - final) / step * 100, 0.0))
