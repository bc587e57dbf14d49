import math
from pathlib import Path

import numpy as np
import pytest

from measure import waves
from measure.tones import ToneError, _weights, dc, tone

CASES = Path(__file__).resolve().parent / "cases"
FREQ = 2.445e9
PERIOD = 1 / FREQ


def uneven_grid(end, step, seed):
    """Random steps between 0.3 and 1.0 of step, from 0 to end."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3 * step, step, size=int(end / (0.3 * step)) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < end], end)


def check_phasor(phasor, amplitude, phase, tolerance=1e-6):
    assert abs(phasor) == pytest.approx(amplitude, rel=tolerance)
    assert math.remainder(np.angle(phasor) - phase, 2 * math.pi) == pytest.approx(0, abs=tolerance)


# amplitude and phase

def test_amplitude_and_phase_on_uneven_grid():
    time = uneven_grid(14 * PERIOD, PERIOD / 4000, seed=1)
    wave = 0.0123 * np.cos(2 * math.pi * FREQ * time + 0.7)
    check_phasor(tone(time, wave, FREQ, 1.3 * PERIOD, 11.3 * PERIOD), 0.0123, 0.7)


def test_sine_lags_cosine_by_quarter_period():
    time = uneven_grid(12 * PERIOD, PERIOD / 4000, seed=2)
    omega = 2 * math.pi * FREQ
    cosine = tone(time, np.cos(omega * time), FREQ, PERIOD, 11 * PERIOD)
    sine = tone(time, np.sin(omega * time), FREQ, PERIOD, 11 * PERIOD)
    assert np.angle(sine / cosine) == pytest.approx(-math.pi / 2, abs=1e-6)
    assert abs(sine) == pytest.approx(abs(cosine), rel=1e-6)


def test_triangle_is_exact_on_coarse_grid():
    # A triangle wave with its corners on samples is exactly piecewise linear,
    # so the extractor must match its Fourier series to rounding error.
    rng = np.random.default_rng(3)
    base = np.arange(41) / 10 * PERIOD
    extra = rng.uniform(0, 4 * PERIOD, size=60)
    time = np.unique(np.concatenate((base, extra)))
    keep = np.concatenate(([True], np.diff(time) > 1e-3 * PERIOD))
    time = time[keep]
    phase = (time / PERIOD) % 1
    wave = np.where(phase < 0.5, 1 - 4 * phase, 4 * phase - 3)
    check_phasor(tone(time, wave, FREQ, 0, 4 * PERIOD), 8 / math.pi**2, 0, tolerance=1e-12)


@pytest.mark.parametrize("x", [-1e-8j, -1e-4j, -0.3j, -0.49j, -0.51j, -2j, -30j])
def test_segment_weights(x):
    # Simpson reference on both sides of the series switch
    s = np.linspace(0, 1, 200001)
    simpson = np.ones_like(s)
    simpson[1:-1:2] = 4
    simpson[2:-1:2] = 2
    simpson /= 3 * (s.size - 1)
    low, high = _weights(np.array([x]))
    assert low[0] == pytest.approx(np.sum(simpson * (1 - s) * np.exp(x * s)), abs=1e-14)
    assert high[0] == pytest.approx(np.sum(simpson * s * np.exp(x * s)), abs=1e-14)


# leakage

def test_neighbour_tone_does_not_leak():
    window = 10 * PERIOD
    time = uneven_grid(12 * PERIOD, PERIOD / 4000, seed=4)
    neighbour = FREQ + 1 / window
    wave = (0.0123 * np.cos(2 * math.pi * FREQ * time + 0.7)
            + 0.1 * np.cos(2 * math.pi * neighbour * time - 0.2))
    check_phasor(tone(time, wave, FREQ, PERIOD, PERIOD + window), 0.0123, 0.7)


def test_offset_does_not_leak():
    time = uneven_grid(12 * PERIOD, PERIOD / 4000, seed=5)
    wave = 0.5 + 0.0123 * np.cos(2 * math.pi * FREQ * time + 0.7)
    check_phasor(tone(time, wave, FREQ, PERIOD, 11 * PERIOD), 0.0123, 0.7)


# ngspice output

def test_ngspice_sine():
    wave = waves.read(CASES / "wrdata_sine.txt", ["vin", "vout"])
    vin = tone(wave["time"], wave["vin"], 5e6, 0, 200e-9)
    vout = tone(wave["time"], wave["vout"], 5e6, 200e-9, 400e-9)
    check_phasor(vin, 0.1, -math.pi / 2, tolerance=1e-3)
    check_phasor(vout, 0.05, -math.pi / 2, tolerance=1e-3)


# mean

def test_dc_of_ramp_is_exact():
    time = uneven_grid(1e-6, 7e-9, seed=6)
    wave = 0.2 - 3e5 * time
    start, stop = 123.4e-9, 876.5e-9
    assert dc(time, wave, start, stop) == pytest.approx(0.2 - 3e5 * (start + stop) / 2, abs=1e-15)


def test_dc_ignores_whole_ripple_periods():
    time = uneven_grid(12 * PERIOD, PERIOD / 4000, seed=7)
    wave = -1.5e-3 + 0.03 * np.cos(2 * math.pi * FREQ * time + 0.4)
    assert dc(time, wave, PERIOD, 11 * PERIOD) == pytest.approx(-1.5e-3, abs=1e-9)


# refusals

def test_window_past_end_raises():
    time = uneven_grid(10 * PERIOD, PERIOD / 100, seed=8)
    wave = np.cos(2 * math.pi * FREQ * time)
    with pytest.raises(ToneError, match="not inside"):
        tone(time, wave, FREQ, 5 * PERIOD, 15 * PERIOD)
    with pytest.raises(ToneError, match="not inside"):
        dc(time, wave, 5 * PERIOD, 15 * PERIOD)


def test_window_before_start_raises():
    time = uneven_grid(10 * PERIOD, PERIOD / 100, seed=8) + PERIOD
    wave = np.cos(2 * math.pi * FREQ * time)
    with pytest.raises(ToneError, match="not inside"):
        tone(time, wave, FREQ, 0, 5 * PERIOD)


def test_partial_period_raises():
    time = uneven_grid(10 * PERIOD, PERIOD / 100, seed=9)
    wave = np.cos(2 * math.pi * FREQ * time)
    with pytest.raises(ToneError, match="whole number"):
        tone(time, wave, FREQ, 0, 5.5 * PERIOD)
    with pytest.raises(ToneError, match="whole number"):
        tone(time, wave, FREQ, 0, 5 * PERIOD * (1 + 1e-5))


def test_coarse_steps_raise():
    time = np.linspace(0, 10 * PERIOD, 71)
    wave = np.cos(2 * math.pi * FREQ * time)
    with pytest.raises(ToneError, match="too coarse"):
        tone(time, wave, FREQ, 0, 10 * PERIOD)
    finer = np.linspace(0, 10 * PERIOD, 81)
    tone(finer, np.cos(2 * math.pi * FREQ * finer), FREQ, 0, 10 * PERIOD)


def test_non_finite_data_raises():
    time = uneven_grid(10 * PERIOD, PERIOD / 100, seed=10)
    wave = np.cos(2 * math.pi * FREQ * time)
    wave[len(wave) // 2] = np.nan
    with pytest.raises(ToneError, match="non-finite"):
        tone(time, wave, FREQ, 0, 5 * PERIOD)
    with pytest.raises(ToneError, match="non-finite"):
        dc(time, wave, 0, 5 * PERIOD)


def test_window_may_end_on_last_sample():
    time = uneven_grid(10 * PERIOD, PERIOD / 100, seed=11)
    wave = np.cos(2 * math.pi * FREQ * time)
    stop = np.nextafter(time[-1], 1.0)
    tone(time, wave, FREQ, stop - 10 * PERIOD, stop)
    with pytest.raises(ToneError, match="not inside"):
        tone(time, wave, FREQ, 0.1 * PERIOD, 10.1 * PERIOD)
