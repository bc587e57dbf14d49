"""Second-order intermodulation from an RF polarity pair, and its Monte Carlo statistics."""

import cmath
import re
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import figures, tones, waves

# A reversed run's input tones must cancel the drawn run's to 0.1 % of their size.
REVERSAL_TOLERANCE = 1e-3
# Window limits and run ends may differ by this share of the window.
TIME_TOLERANCE = 1e-9
# 95 % two-sided point of a normal variable, so the 95th percentile of a half-normal
HALF_NORMAL_95 = 1.96


class PairError(ValueError):
    pass


@dataclass(frozen=True)
class Run:
    """One run of the pair: its waveforms (time, vrf, vif) and how it is measured."""
    wave: dict
    tones: tuple
    lo: float
    start: float
    window: float


@dataclass(frozen=True)
class Pair:
    im2: complex
    odd: complex
    iip2_dbm: float
    gain_db: float
    rf_vpk: float
    offset_v: float


def read_pair(drawn_path, reversed_path):
    """Read the two wrdata files of a pair; a missing one is a missing partner run."""
    paths = {"drawn": Path(drawn_path), "reversed": Path(reversed_path)}
    for polarity, path in paths.items():
        if not path.is_file():
            raise PairError(f"no {polarity}-polarity run: {path} is missing, "
                            f"so the pair has no partner")
    return [waves.read(path, ["vrf", "vif"]) for path in paths.values()]


def _check_run(name, run):
    if run is None:
        raise PairError(f"no {name}-polarity run, so the pair has no partner")
    f1, f2 = run.tones
    if not (f1 > 0 and f2 > 0 and run.lo > 0 and run.window > 0):
        raise PairError(f"{name} run: tones, LO and window must be positive")
    if f1 == f2:
        raise PairError(f"{name} run: the two tones are equal ({f1:.9g} Hz), no IM2")
    if run.lo in (f1, f2):
        raise PairError(f"{name} run: a tone sits on the LO, no IF fundamental")

    time = run.wave["time"]
    slack = TIME_TOLERANCE * run.window
    stop = run.start + run.window
    if run.start < time[0] - slack or stop > time[-1] + slack:
        raise PairError(f"{name} run is truncated: window [{run.start:.6g}, {stop:.6g}] s "
                        f"is not inside its data [{time[0]:.6g}, {time[-1]:.6g}] s")


def _check_match(drawn, reversed_):
    slack = TIME_TOLERANCE * drawn.window
    if (abs(drawn.start - reversed_.start) > slack
            or abs(drawn.window - reversed_.window) > slack):
        raise PairError(f"time windows differ: drawn {drawn.start:.6g} s + {drawn.window:.6g} s, "
                        f"reversed {reversed_.start:.6g} s + {reversed_.window:.6g} s")
    if tuple(drawn.tones) != tuple(reversed_.tones) or drawn.lo != reversed_.lo:
        raise PairError(f"tone frequencies differ: drawn {drawn.tones} with LO {drawn.lo:.9g}, "
                        f"reversed {reversed_.tones} with LO {reversed_.lo:.9g} Hz")

    # Sample counts may differ because the time step is adaptive, the spans may not.
    drawn_time = drawn.wave["time"]
    reversed_time = reversed_.wave["time"]
    if (abs(drawn_time[0] - reversed_time[0]) > slack
            or abs(drawn_time[-1] - reversed_time[-1]) > slack):
        raise PairError(f"run lengths differ: drawn [{drawn_time[0]:.6g}, {drawn_time[-1]:.6g}] s, "
                        f"reversed [{reversed_time[0]:.6g}, {reversed_time[-1]:.6g}] s")


def _tone(run, signal, freq):
    stop = run.start + run.window
    return tones.tone(run.wave["time"], run.wave[signal], freq, run.start, stop)


def even_odd(drawn, reversed_):
    """Even and odd parts of a phasor over an RF polarity pair."""
    return (drawn + reversed_) / 2, (drawn - reversed_) / 2


def checked_pair(drawn, reversed_):
    """Refuse a pair that is truncated, mismatched or missing a partner."""
    _check_run("drawn", drawn)
    _check_run("reversed", reversed_)
    _check_match(drawn, reversed_)


def input_amplitudes(drawn, reversed_):
    """Per-tone input peaks of the drawn run, once the reversed run is shown to be its negative."""
    inputs = []
    for freq in drawn.tones:
        tone_drawn = _tone(drawn, "vrf", freq)
        tone_reversed = _tone(reversed_, "vrf", freq)
        if abs(tone_drawn) == 0:
            raise PairError(f"no input tone at {freq:.9g} Hz in the drawn run")
        if abs(tone_drawn + tone_reversed) > REVERSAL_TOLERANCE * abs(tone_drawn):
            raise PairError(f"RF tones are not reversed: at {freq:.9g} Hz the drawn run reads "
                            f"{_polar(tone_drawn)} and the reversed run {_polar(tone_reversed)}, "
                            f"which must be its negative within {REVERSAL_TOLERANCE:.1%}")
        inputs.append(abs(tone_drawn))
    return inputs


def measure_pair(drawn, reversed_):
    """Even and odd IM2 phasors, IIP2, gain, input tone and IF offset of a polarity pair."""
    checked_pair(drawn, reversed_)
    inputs = input_amplitudes(drawn, reversed_)

    # IF fundamentals of the drawn run
    fundamentals = [abs(_tone(drawn, "vif", abs(freq - drawn.lo))) for freq in drawn.tones]

    # IM2: even part of the pair, the odd part is settling leakage
    im2_freq = abs(drawn.tones[1] - drawn.tones[0])
    even, odd = even_odd(_tone(drawn, "vif", im2_freq), _tone(reversed_, "vif", im2_freq))

    rf_vpk = float(np.mean(inputs))
    fundamental = float(np.mean(fundamentals))
    stop = drawn.start + drawn.window
    offset = np.mean([tones.dc(run.wave["time"], run.wave["vif"], run.start, stop)
                      for run in (drawn, reversed_)])
    if abs(even) == 0:
        raise PairError("even IM2 is exactly zero, IIP2 undefined")
    return Pair(im2=complex(even), odd=complex(odd),
                iip2_dbm=figures.iip2_dbm(rf_vpk, abs(even), fundamental),
                gain_db=figures.gain_db(rf_vpk, fundamental),
                rf_vpk=rf_vpk, offset_v=float(offset))


def _polar(phasor):
    return f"{1e3 * abs(phasor):.4g} mV at {math.degrees(cmath.phase(phasor)):.1f} deg"


# Monte Carlo statistics. A failed sample is given as None, so that it is
# counted and never silently dropped.

def _measured(values, what):
    values = list(values)
    if not values:
        raise PairError(f"no samples of {what}")
    kept = [float(value) for value in values if value is not None]
    if not kept:
        raise PairError(f"every one of the {len(values)} samples of {what} failed")
    if not all(math.isfinite(value) for value in kept):
        raise PairError(f"non-finite {what} in {kept}")
    return np.array(kept)


def percentile(values, share=5.0):
    """Empirical percentile of the measured samples (numpy, linear interpolation)."""
    return float(np.percentile(_measured(values, "IIP2"), share, method="linear"))


def half_normal_iip2(im2_vpk, rf_vpk, fundamental_vpk):
    """IIP2 (dBm) at an IM2 of 1.96 times the rms IM2 magnitude, with the mean tones.

    Each list holds one entry a sample, None for a failed one, and the three must
    agree on which samples failed.
    """
    lists = [list(im2_vpk), list(rf_vpk), list(fundamental_vpk)]
    if len({len(values) for values in lists}) != 1:
        raise PairError(f"IM2, input and fundamental lists differ in length: "
                        f"{[len(values) for values in lists]}")
    if len({tuple(value is None for value in values) for values in lists}) != 1:
        raise PairError("IM2, input and fundamental lists disagree on which samples failed")
    im2 = _measured(lists[0], "IM2")
    rms = float(np.sqrt(np.mean(im2**2)))
    return figures.iip2_dbm(float(np.mean(_measured(lists[1], "input tone"))),
                            HALF_NORMAL_95 * rms,
                            float(np.mean(_measured(lists[2], "IF fundamental"))))


def record_estimates(text, names, netlist="schematic"):
    """5th percentile, half-normal and matched IIP2 (dBm) by corner on one netlist from the
    Monte Carlo record's estimate table, None where a cell reads 'failed'."""
    found = {}
    for name in names:
        rows = re.findall(rf"^\s*\* - {name}\n\s*- {netlist}\n\s*- .*\n\s*- .*\n"
                          rf"\s*- (\S+)\n\s*- (\S+)\n\s*- (\S+)\n", text, re.M)
        if len(rows) != 1:
            raise ValueError(f"expected one estimate row for {name} on the {netlist}, found {len(rows)}")
        try:
            found[name] = tuple(None if cell == "failed" else float(cell) for cell in rows[0])
        except ValueError:
            raise ValueError(f"unreadable estimate for {name} on the {netlist}: {rows[0]}") from None
    return found
