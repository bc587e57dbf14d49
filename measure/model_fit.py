"""Gain and compression parameters of the real-number model from block figures."""

import cmath
import math

import numpy as np

# Keys of the model's parameter file, in the order it is written
CORNER_KEYS = ["gm_s", "a3_per_v2", "i_sw_a", "lo_gain", "v_lo_v", "v_sw_v", "r_eff_ohm",
               "f_if_hz", "k_src", "vcm_if_v"]
IM2_KEYS = ["c0", "c_r", "c_vt", "c_beta", "c_gm", "c_prod", "c_lo", "c_lor", "c_lo_gm",
            "c_lor_gm", "c_ib", "c_ib_vt", "c_ib_beta", "c_ib_r", "c_l"]
SAMPLE_KEYS = ["dr_rel", "dvt_v", "dbeta_rel", "vos_gm_v", "voff_a_v", "voff_b_v", "vos_lo_v",
               "dr_lo_rel", "dib_rel", "dl_rel"]
# the trim: each knob's six legs and its transistor-over-model leverage
LEGS = 6
TRIM_KEYS = ([f"load_leg{leg}_rel" for leg in range(LEGS)] + [f"phase_leg{leg}" for leg in range(LEGS)]
             + ["load_scale_re", "load_scale_im", "phase_scale_re", "phase_scale_im"])
HARD_SWITCH_B1 = 4 / math.pi
# V_LO over v_sw of the sharpest pair that the fit gives
SHARPEST_RATIO = 20.0
# half the 10 kohm IF resistor, seen by each side
HALF_IF_OHM = 5e3


class FitError(ValueError):
    pass


def commutation(x):
    """Share of a square-law pair's current steered to one side less the other, x = v / v_sw."""
    x = np.asarray(x, dtype=float)
    inside = np.abs(x) <= 1
    root = np.sqrt(np.clip(2 - x**2, 0, None))
    return np.where(inside, x * root, np.sign(x))


def fundamental(ratio, points=4096):
    """First Fourier sine coefficient of commutation(ratio sin t), ratio = V_LO / v_sw."""
    if not (math.isfinite(ratio) and ratio > 0):
        raise FitError(f"V_LO over v_sw must be positive, got {ratio!r}")
    theta = (np.arange(points) + 0.5) * math.pi / points
    return float(2 / math.pi * np.sum(commutation(ratio * np.sin(theta)) * np.sin(theta))
                 * math.pi / points)


def switching_window(v_lo, b1):
    """The v_sw at which a sine LO of differential peak v_lo gives the fundamental b1."""
    if not (math.isfinite(v_lo) and v_lo > 0):
        raise FitError(f"LO amplitude must be positive, got {v_lo!r}")
    # The bracket's top overshoots 4/pi by the sum's own error, so 4/pi bounds it too.
    low, high = 1e-3, 1e4
    if not (0 < b1 < HARD_SWITCH_B1 and fundamental(low) < b1 < fundamental(high)):
        raise FitError(f"a switching fundamental of {b1:.4g} is outside what a square-law pair "
                       f"gives ({fundamental(low):.4g} to {HARD_SWITCH_B1:.4g})")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if fundamental(middle) < b1:
            low = middle
        else:
            high = middle
    return v_lo / math.sqrt(low * high)


def third_order(level_small, gm_small, level_large, gm_large):
    """a3 of i = gm v (1 - a3 v^2) from the fundamental gm at two input peaks."""
    values = (level_small, gm_small, level_large, gm_large)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise FitError(f"levels and gains must be positive, got {values}")
    if level_large <= level_small:
        raise FitError("the large level must exceed the small one")
    ratio = gm_large / gm_small
    return (1 - ratio) / (0.75 * (level_large**2 - ratio * level_small**2))


def resistance_and_pole(impedance, frequency):
    """Resistance and corner of a resistor with a capacitor across, from one complex impedance."""
    impedance = complex(impedance)
    if not cmath.isfinite(impedance):
        raise FitError(f"impedance at {frequency!r} Hz is {impedance}")
    if not (math.isfinite(frequency) and frequency > 0) or impedance == 0:
        raise FitError(f"no impedance at {frequency!r} Hz")
    admittance = 1 / impedance
    if admittance.real <= 0 or admittance.imag <= 0:
        raise FitError(f"impedance {impedance:.4g} ohm at {frequency:.4g} Hz is not a resistor "
                       "with a capacitor across")
    return 1 / admittance.real, frequency * admittance.real / admittance.imag


def corner_parameters(gm_s, z_conv_ohm, v_lo_v, lo_pin_v, z_if_ohm, f_test_hz, i_sw_a, vcm_v,
                      k_src, a3_per_v2, if_hz=5e6):
    """The model's corner keys from the block figures.

    z_conv_ohm is the quad's IF tone per RF current into its sources, and z_if_ohm the
    differential IF impedance at f_test_hz with the LO running.
    """
    positive = dict(gm_s=gm_s, z_conv_ohm=z_conv_ohm, v_lo_v=v_lo_v,
                    lo_pin_v=lo_pin_v, i_sw_a=i_sw_a, vcm_v=vcm_v, k_src=k_src)
    for name, value in positive.items():
        if not (math.isfinite(value) and value > 0):
            raise FitError(f"{name} must be positive, got {value!r}")
    if not math.isfinite(a3_per_v2):
        raise FitError(f"a3_per_v2 must be finite, got {a3_per_v2!r}")
    r_eff, f_if = resistance_and_pole(complex(z_if_ohm) / 2, f_test_hz)
    if r_eff >= HALF_IF_OHM:
        raise FitError(f"IF resistance {r_eff:.4g} ohm a side is not below half the IF resistor")
    response = 1 / math.sqrt(1 + (if_hz / f_if) ** 2)
    b1 = 2 * z_conv_ohm / (r_eff * response)

    # A quad run that converts more than a pair twenty times sharper than its LO would is
    # taken as that sharp, with the IF resistance raised to match. The 40 MHz test then
    # reads a little low, because the switches' drains load the IF less when they switch hard.
    sharpest = fundamental(SHARPEST_RATIO)
    if b1 > sharpest:
        r_eff *= b1 / sharpest
        b1 = sharpest
    return {
        "gm_s": gm_s,
        "a3_per_v2": a3_per_v2,
        "i_sw_a": i_sw_a,
        "lo_gain": v_lo_v / lo_pin_v,
        "v_lo_v": v_lo_v,
        "v_sw_v": switching_window(v_lo_v, b1),
        "r_eff_ohm": r_eff,
        "f_if_hz": f_if,
        "k_src": k_src,
        "vcm_if_v": vcm_v,
    }


def write_params(path, corner, im2=None, sample=None, trim=None, header=()):
    """Write the model's parameter file; IM2 terms and mismatch default to zero, and the trim
    to legs of nothing with unit scales, which the codes then cannot move."""
    im2 = {key: 0j for key in IM2_KEYS} | dict(im2 or {})
    sample = {key: 0.0 for key in SAMPLE_KEYS} | dict(sample or {})
    trim = {key: 0.0 for key in TRIM_KEYS} | {"load_scale_re": 1.0, "phase_scale_re": 1.0} | dict(trim or {})
    lines = [f"# {line}" for line in header]
    for key in CORNER_KEYS:
        lines.append(f"{key} {_finite(key, corner[key]):.9g}")
    for key in IM2_KEYS:
        value = complex(im2[key])
        lines.append(f"{key}_re {_finite(key, value.real):.9g}")
        lines.append(f"{key}_im {_finite(key, value.imag):.9g}")
    for key in SAMPLE_KEYS:
        lines.append(f"{key} {_finite(key, sample[key]):.9g}")
    for key in TRIM_KEYS:
        lines.append(f"{key} {_finite(key, trim[key]):.9g}")
    unknown = ((set(corner) - set(CORNER_KEYS)) | (set(im2) - set(IM2_KEYS)) | (set(sample) - set(SAMPLE_KEYS))
               | (set(trim) - set(TRIM_KEYS)))
    if unknown:
        raise FitError(f"unknown model keys {sorted(unknown)}")
    path.write_text("\n".join(lines) + "\n")


def _finite(key, value):
    value = float(value)
    if not math.isfinite(value):
        raise FitError(f"model parameter {key} is {value}")
    return value
