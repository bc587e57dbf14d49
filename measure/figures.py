"""Gain, compression and intercept figures from measured tones."""

import math

import numpy as np

LOAD_OHM = 100.0


class FigureError(ValueError):
    pass


def gain_db(vin_phasor, vout_phasor):
    magnitude_in = abs(vin_phasor)
    magnitude_out = abs(vout_phasor)
    if not (math.isfinite(magnitude_in) and math.isfinite(magnitude_out)):
        raise FigureError("non-finite tone amplitude")
    if magnitude_in == 0:
        raise FigureError("input tone is zero, gain undefined")
    if magnitude_out == 0:
        raise FigureError("output tone is exactly zero (output not connected?)")
    return 20 * math.log10(magnitude_out / magnitude_in)


def input_1db(amplitudes, gains_db):
    """Input amplitude (mV) where the gain has dropped 1 dB below its small-signal value."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.shape != gains.shape:
        raise FigureError("amplitudes and gains must be two lists of equal length")
    if amplitudes.size < 2:
        raise FigureError(f"need at least 2 points, got {amplitudes.size}")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(gains))):
        raise FigureError("non-finite amplitude or gain")
    if np.any(amplitudes <= 0):
        raise FigureError(f"amplitudes must be positive, got {amplitudes.tolist()}")

    order = np.argsort(amplitudes)
    amplitudes = amplitudes[order]
    gains = gains[order]
    if np.any(np.diff(amplitudes) == 0):
        raise FigureError(f"repeated amplitude in {amplitudes.tolist()} mV")

    # first drop of 1 dB below the smallest-amplitude gain
    target = gains[0] - 1
    below = np.nonzero(gains <= target)[0]
    if below.size == 0:
        lowest = int(np.argmin(gains))
        raise FigureError(f"gain never falls 1 dB below {gains[0]:.4g} dB up to "
                          f"{amplitudes[-1]:.4g} mV; lowest is {gains[lowest]:.4g} dB "
                          f"at {amplitudes[lowest]:.4g} mV")
    index = below[0]

    # interpolate gain against amplitude in dB
    level = 20 * np.log10(amplitudes[index - 1:index + 1])
    gain_before, gain_after = gains[index - 1], gains[index]
    fraction = (gain_before - target) / (gain_before - gain_after)
    return float(10 ** ((level[0] + fraction * (level[1] - level[0])) / 20))


def dbm_100(vpk):
    """Power of a sine of vpk volts peak into 100 ohm, in dBm."""
    if not (math.isfinite(vpk) and vpk > 0):
        raise FigureError(f"amplitude must be positive, got {vpk!r}")
    return 10 * math.log10(vpk**2 / (2 * LOAD_OHM) / 1e-3)


def iip2_dbm(a_in_vpk, a_im2_out_vpk, a_fund_out_vpk):
    """Input IP2 (dBm, 100 ohm) from two equal tones, their IM2 and one fundamental at the output."""
    for name, value in (("input", a_in_vpk), ("IM2", a_im2_out_vpk),
                        ("fundamental", a_fund_out_vpk)):
        if not (math.isfinite(value) and value > 0):
            raise FigureError(f"{name} amplitude must be positive, got {value!r}")
    return dbm_100(a_in_vpk * a_fund_out_vpk / a_im2_out_vpk)
