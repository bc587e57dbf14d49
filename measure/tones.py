"""Tone and mean extraction from piecewise-linear transient waveforms."""

import math

import numpy as np

PERIOD_TOLERANCE = 1e-6
STEPS_PER_PERIOD = 8
SERIES_LIMIT = 0.5
SERIES_TERMS = 16


class ToneError(ValueError):
    pass


def _window(t, v, start, stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ToneError(f"time and value must be 1-D of equal length >= 2, got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ToneError("waveform holds non-finite values")
    if np.any(np.diff(t) <= 0):
        raise ToneError("time does not increase")
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise ToneError(f"bad window [{start:.6g}, {stop:.6g}] s")
    # Accept a window end up to 1e-9 of the window outside the data. A stop
    # time computed as start + length can round past a run that ended there.
    slack = 1e-9 * (stop - start)
    if start < t[0] - slack or stop > t[-1] + slack:
        raise ToneError(f"window [{start:.6g}, {stop:.6g}] s is not inside the data "
                        f"[{t[0]:.6g}, {t[-1]:.6g}] s (truncated run?)")

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))

    # steps of the original data that overlap the window
    first = max(int(np.searchsorted(t, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(t, stop, side="left")), t.size - 1)
    largest = float(np.max(np.diff(t[first:last + 1])))
    return times, values, largest


def _weights(x):
    """Integrals over [0, 1] of (1 - s) e^(x s) and s e^(x s)."""
    low = np.empty_like(x)
    high = np.empty_like(x)

    # Use a short Taylor series for small |x| because the closed forms
    # cancel badly there.
    small = np.abs(x) < SERIES_LIMIT
    xs = x[small]
    term = np.ones_like(xs)
    sum_low = np.zeros_like(xs)
    sum_high = np.zeros_like(xs)
    factorial = 2.0
    for k in range(SERIES_TERMS):
        sum_low += term / factorial
        sum_high += (k + 1) * term / factorial
        term = term * xs
        factorial *= k + 3
    low[small] = sum_low
    high[small] = sum_high

    xl = x[~small]
    exponential = np.exp(xl)
    low[~small] = (exponential - 1 - xl) / xl**2
    high[~small] = (exponential * (xl - 1) + 1) / xl**2
    return low, high


def _integral(times, values, omega):
    """Exact integral of v(t) e^(-j omega t) with v linear between samples."""
    steps = np.diff(times)
    x = -1j * omega * steps
    low, high = _weights(x)
    rotation = np.exp(-1j * omega * times[:-1])
    return np.sum(steps * rotation * (values[:-1] * low + values[1:] * high))


def tone(t, v, freq, start, stop):
    """Phasor A e^(j phi) such that v ~ A cos(2 pi freq t + phi) in [start, stop]."""
    if not (math.isfinite(freq) and freq > 0):
        raise ToneError(f"bad frequency {freq!r}")
    times, values, largest = _window(t, v, start, stop)

    periods = (stop - start) * freq
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > PERIOD_TOLERANCE * whole:
        raise ToneError(f"window of {stop - start:.9g} s holds {periods:.9g} periods "
                        f"of {freq:.9g} Hz, not a whole number")
    # Allow rounding slack so that a run whose maximum step is exactly the
    # limit is accepted.
    if largest > (1 + PERIOD_TOLERANCE) / (STEPS_PER_PERIOD * freq):
        raise ToneError(f"time step {largest:.3g} s is too coarse for {freq:.6g} Hz "
                        f"(limit {1 / (STEPS_PER_PERIOD * freq):.3g} s)")

    omega = 2 * math.pi * freq
    return complex(2 * _integral(times, values, omega) / (stop - start))


def dc(t, v, start, stop):
    """Mean of v over [start, stop]."""
    times, values, _ = _window(t, v, start, stop)
    return float(np.sum(np.diff(times) * (values[:-1] + values[1:])) / 2 / (stop - start))
