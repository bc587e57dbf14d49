"""The trim model check: each knob's step on transistors against the model's, and the fitted scales."""

import cmath
import math
from dataclasses import dataclass

import numpy as np

from measure import trim

# name: (load code, phase code), signed
STEPS = {
    "base": (0, 0),
    "load_p32": (32, 0), "load_m32": (-32, 0), "load_p63": (63, 0), "load_m63": (-63, 0),
    "phase_p32": (0, 32), "phase_m32": (0, -32), "phase_p63": (0, 63), "phase_m63": (0, -63),
    "both_p63": (63, 63), "both_m63": (-63, -63),
}
FIT_STEPS = {"load": ("load_p63", "load_m63"), "phase": ("phase_p63", "phase_m63")}

# A step is within the aim when the model misses it by no more than 1 dB's worth of its size,
# which holds its magnitude within 1 dB and its angle within 7 degrees.
AIM_DB = 1.0
AIM_ERROR = 10 ** (AIM_DB / 20) - 1


class CheckError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    load: int
    phase: int
    measured: complex
    model: complex
    ratio_db: float
    angle_deg: float
    error: float

    @property
    def met(self):
        return self.error <= AIM_ERROR


@dataclass(frozen=True)
class Result:
    load_scale: complex
    phase_scale: complex
    rows: list

    @property
    def missed(self):
        return [row for row in self.rows if not row.met]


def _phasor(value, name):
    try:
        value = complex(value)
    except (TypeError, ValueError):
        raise CheckError(f"{name} is not a phasor: {value!r}") from None
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise CheckError(f"{name} is not finite: {value!r}")
    return value


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise CheckError(f"{name} is not a number: {value!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise CheckError(f"{name} must be positive, got {value!r}")
    return value


def binary_weights(unit):
    return unit * 2.0 ** np.arange(trim.BITS)


def phase_lsb(frequency_hz, load_ohm, unit_farad):
    """w R C of knob 2's least leg beside a load of load_ohm."""
    return 2 * math.pi * _positive(frequency_hz, "frequency") * _positive(load_ohm, "load") * _positive(unit_farad, "unit")


def leg_sigmas(unit_sigma, units):
    """Relative sigma of each leg from its unit's and its count of units (series or parallel alike)."""
    units = np.asarray(units, dtype=float)
    if units.shape != (trim.BITS,) or np.any(units < 1):
        raise CheckError(f"need {trim.BITS} unit counts of at least 1, got {units}")
    if not (math.isfinite(unit_sigma) and unit_sigma >= 0):
        raise CheckError(f"unit sigma must be finite and not negative, got {unit_sigma!r}")
    return tuple(float(value) for value in unit_sigma / np.sqrt(units))


def model_steps(load_leverage, area, load_lsb, phase_lsb_value):
    """Each step's IM2 change in the model as (knob 1's part, knob 2's part), before the scales.

    load_leverage is the IM2 per unit dR/R of one load (V/V^2) and area the tones' square at
    the pins (V^2). Knob 1 is dR/R = -g / (1 + g) on ifp for a positive code, and knob 2 is
    the load mismatch -j w R C on ifp for a positive code.
    """
    leverage = _phasor(load_leverage, "load leverage")
    if leverage == 0:
        raise CheckError("load leverage is zero")
    scale = _positive(area, "tone area") * leverage
    load_weights = binary_weights(_positive(load_lsb, "load LSB"))
    phase_weights = binary_weights(_positive(phase_lsb_value, "phase LSB"))
    steps = {}
    for name, (load, phase) in STEPS.items():
        first = scale * float(trim.load_shift(trim.code_of(load), load_weights))
        second = -1j * scale * float(trim.phase_shift(trim.code_of(phase), phase_weights))
        steps[name] = (complex(first), complex(second))
    return steps


def fit_scale(measured, model):
    """Least-squares complex scale s that takes the model's steps onto the measured ones."""
    if len(measured) != len(model) or not measured:
        raise CheckError(f"need as many measured steps as model steps, got {len(measured)} and {len(model)}")
    measured = np.array([_phasor(value, "measured step") for value in measured])
    model = np.array([_phasor(value, "model step") for value in model])
    power = float(np.sum(np.abs(model) ** 2))
    if power == 0:
        raise CheckError("the model's steps are all zero")
    return complex(np.sum(np.conj(model) * measured) / power)


def compare(measured, predicted):
    """Predicted over measured, in dB and degrees, and the miss as a share of the measured step."""
    measured = _phasor(measured, "measured step")
    predicted = _phasor(predicted, "predicted step")
    if measured == 0:
        raise CheckError("the measured step is zero")
    ratio = predicted / measured
    if ratio == 0:
        raise CheckError("the predicted step is zero")
    return 20 * math.log10(abs(ratio)), math.degrees(cmath.phase(ratio)), abs(predicted - measured) / abs(measured)


def check(im2, load_leverage, area, load_lsb, phase_lsb_value):
    """Fit each knob's scale on its two full-scale steps, then compare every step.

    im2 maps each name of STEPS to the pair's IM2 phasor (V); a step is its IM2 less the base's.
    """
    missing = [name for name in STEPS if name not in im2]
    if missing:
        raise CheckError(f"no IM2 for {', '.join(missing)}")
    base = _phasor(im2["base"], "base IM2")
    measured = {name: _phasor(im2[name], f"IM2 of {name}") - base for name in STEPS if name != "base"}
    model = model_steps(load_leverage, area, load_lsb, phase_lsb_value)
    scales = {}
    for knob, names in FIT_STEPS.items():
        part = 0 if knob == "load" else 1
        scales[knob] = fit_scale([measured[name] for name in names], [model[name][part] for name in names])

    rows = []
    for name, step in measured.items():
        predicted = scales["load"] * model[name][0] + scales["phase"] * model[name][1]
        ratio_db, angle_deg, error = compare(step, predicted)
        load, phase = STEPS[name]
        rows.append(Row(name, load, phase, step, predicted, ratio_db, angle_deg, error))
    return Result(scales["load"], scales["phase"], rows)


def worst(rows):
    """The row whose model misses its step by the largest share."""
    if not rows:
        raise CheckError("no steps to judge")
    return max(rows, key=lambda row: row.error)
