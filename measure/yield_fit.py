"""IIP2 yield: mismatch sigmas from pair copies, IM2 coefficients from steps, the model Monte Carlo."""

import math
import re
from pathlib import Path

import numpy as np

from measure import figures, im2

SWITCH_PREFIXES = ("sw_lo_a", "sw_lo_b", "sw_hi_a", "sw_hi_b")
GM_PREFIXES = ("gm_a", "gm_b")
LOAD_PREFIXES = ("rl_a", "rl_b")
LO_PREFIXES = ("lo_a", "lo_b")
LO_LOAD_PREFIXES = ("rlo_a", "rlo_b")
SWITCH_LENGTH_PREFIXES = ("sl_a", "sl_b")
PAIR_SIGMA_KEYS = ("sigma_vt_pair", "sigma_beta_pair", "sigma_gm_pair", "sigma_r_pair",
                   "sigma_lo_pair", "sigma_lor_pair", "sigma_l_pair", "vov_v")
# The bias current's sigma comes from copies of the whole bias block, not from pairs.
SIGMA_KEYS = PAIR_SIGMA_KEYS + ("sigma_ib",)
COEFFICIENT_KEYS = ("c0", "c_r", "c_vt", "c_beta", "c_gm", "c_prod",
                    "c_lo", "c_lor", "c_lo_gm", "c_lor_gm", "c_ib", "c_ib_vt", "c_ib_beta", "c_ib_r", "c_l")
RECORD_COLUMNS = ["Corner", "Shift (mV)", "Answer (mV)", "Ratio"]
SAMPLES_HEADER = "iip2_dbm"

# The record prints the ratio to two decimals and the shift and answer to four digits.
RATIO_ROUNDING = 0.01


class FitError(ValueError):
    pass


class KnownAnswerError(FitError):
    pass


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise FitError(f"{name} is not finite: {number!r}")
    return number


def _phasor(value, name):
    try:
        number = complex(value)
    except (TypeError, ValueError):
        raise FitError(f"{name} is not a phasor: {value!r}") from None
    if not (math.isfinite(number.real) and math.isfinite(number.imag)):
        raise FitError(f"{name} is not finite: {number!r}")
    return number


def _size(value, name):
    number = _number(value, name)
    if number == 0:
        raise FitError(f"{name} is zero")
    return number


# Sigmas from pair copies

def _copies(values, prefix, count):
    missing = [index for index in range(1, count + 1) if f"{prefix}_{index}" not in values]
    if missing:
        shown = ", ".join(f"{prefix}_{index}" for index in missing[:5])
        more = " ..." if len(missing) > 5 else ""
        raise FitError(f"{count - len(missing)} of {count} copies of {prefix} given, "
                       f"missing {shown}{more}")
    return np.array([_number(values[f"{prefix}_{index}"], f"{prefix}_{index}")
                     for index in range(1, count + 1)])


def _check_count(values, count):
    if not (isinstance(count, int) and count >= 2):
        raise FitError(f"copy count must be an integer of at least 2, got {count!r}")
    prefixes = "|".join(SWITCH_PREFIXES + GM_PREFIXES + LOAD_PREFIXES + LO_PREFIXES
                        + LO_LOAD_PREFIXES + SWITCH_LENGTH_PREFIXES)
    extra = sorted(key for key in values
                   if (match := re.fullmatch(rf"(?:{prefixes})_(\d+)", key))
                   and not 1 <= int(match.group(1)) <= count)
    if extra:
        raise FitError(f"copies outside 1 to {count}: {', '.join(extra[:5])}")


def _relative_difference(values, prefixes, count, what="resistance"):
    """(a - b) / mean of each copy of a resistor pair, or of any positive pair."""
    load = {prefix: _copies(values, prefix, count) for prefix in prefixes}
    for prefix, resistances in load.items():
        bad = np.nonzero(resistances <= 0)[0]
        if bad.size:
            raise FitError(f"{prefix}_{bad[0] + 1} is not a positive {what}: "
                           f"{resistances[bad[0]]!r}")
    side_a, side_b = (load[prefix] for prefix in prefixes)
    return (side_a - side_b) / ((side_a + side_b) / 2)


def _overdrives(values):
    for name in ("vov_lo", "vov_hi"):
        if name not in values:
            raise FitError(f"{name} missing")
    low = _number(values["vov_lo"], "vov_lo")
    high = _number(values["vov_hi"], "vov_hi")
    if not 0 < low < high:
        raise FitError(f"overdrives must satisfy 0 < vov_lo < vov_hi, "
                       f"got vov_lo {low:.6g} V and vov_hi {high:.6g} V")
    return low, high


def pair_offsets(values, count):
    """dVT (V) and dbeta/beta of each switch copy, from its offsets at two currents.

    Voff(I) = dVT - (Vov(I) / 2) dbeta/beta, one equation at each current.
    """
    _check_count(values, count)
    low, high = _overdrives(values)
    switch = {prefix: _copies(values, prefix, count) for prefix in SWITCH_PREFIXES}
    offset_low = switch["sw_lo_a"] - switch["sw_lo_b"]
    offset_high = switch["sw_hi_a"] - switch["sw_hi_b"]

    beta = 2 * (offset_low - offset_high) / (high - low)
    vt = offset_low + low / 2 * beta
    return vt, beta


def sigmas(values, count=40):
    """Pair sigmas (sample standard deviation of the copies) and the switch overdrive."""
    vt, beta = pair_offsets(values, count)
    gm = {prefix: _copies(values, prefix, count) for prefix in GM_PREFIXES}
    lo = {prefix: _copies(values, prefix, count) for prefix in LO_PREFIXES}

    differences = {"sigma_vt_pair": vt,
                   "sigma_beta_pair": beta,
                   "sigma_gm_pair": gm["gm_a"] - gm["gm_b"],
                   "sigma_r_pair": _relative_difference(values, LOAD_PREFIXES, count),
                   "sigma_lo_pair": lo["lo_a"] - lo["lo_b"],
                   "sigma_lor_pair": _relative_difference(values, LO_LOAD_PREFIXES, count),
                   "sigma_l_pair": _relative_difference(values, SWITCH_LENGTH_PREFIXES, count, "length")}
    found = {}
    for name, difference in differences.items():
        found[name] = float(np.std(difference, ddof=1))
        if found[name] == 0:
            raise FitError(f"{name} is exactly 0: every copy has the same pair difference")
    found["vov_v"] = _overdrives(values)[1]
    return found


# Coefficients from steps

def coefficient(base, stepped, step, drive=1.0):
    """Change of a phasor per unit step, per unit drive."""
    base = _phasor(base, "base")
    stepped = _phasor(stepped, "stepped")
    return (stepped - base) / (_size(step, "step") * _size(drive, "drive"))


def product_coefficient(base, step_a, step_b, both, size_a, size_b):
    """Product term of two steps, which only the combined step shows."""
    phasors = [_phasor(value, name) for value, name in
               ((base, "base"), (step_a, "step_a"), (step_b, "step_b"), (both, "both"))]
    base, step_a, step_b, both = phasors
    return (both - step_a - step_b + base) / (_size(size_a, "size_a") * _size(size_b, "size_b"))


def even_part(pos, neg):
    return im2.even_odd(_phasor(pos, "pos"), _phasor(neg, "neg"))[0]


def odd_part(pos, neg):
    return im2.even_odd(_phasor(pos, "pos"), _phasor(neg, "neg"))[1]


# Model Monte Carlo

def draw(sigmas, count=2000, *, seed):
    """Mismatch samples under the model's keys, one independent normal draw per source."""
    missing = [key for key in SIGMA_KEYS if key not in sigmas]
    if missing:
        raise FitError(f"sigmas missing: {', '.join(missing)}")
    scale = {key: _number(sigmas[key], key) for key in SIGMA_KEYS}
    negative = [key for key in SIGMA_KEYS if scale[key] < 0]
    if negative:
        raise FitError(f"negative sigma: {', '.join(negative)}")
    if not (isinstance(count, int) and count >= 1):
        raise FitError(f"sample count must be a positive integer, got {count!r}")

    rng = np.random.default_rng(seed)
    dr_rel = rng.normal(0, scale["sigma_r_pair"], count)
    vt_a, vt_b = rng.normal(0, scale["sigma_vt_pair"], (2, count))
    beta_a, beta_b = rng.normal(0, scale["sigma_beta_pair"], (2, count))
    vos_gm = rng.normal(0, scale["sigma_gm_pair"], count)

    # The LO buffer's draws, then the bias current's and the switch lengths', come last so that
    # every earlier key keeps its values at a seed.
    vos_lo = rng.normal(0, scale["sigma_lo_pair"], count)
    dr_lo = rng.normal(0, scale["sigma_lor_pair"], count)
    dib = rng.normal(0, scale["sigma_ib"], count)
    dl_a, dl_b = rng.normal(0, scale["sigma_l_pair"], (2, count))

    half_overdrive = scale["vov_v"] / 2
    return {"dr_rel": dr_rel,
            "dvt_v": vt_a - vt_b,
            "dbeta_rel": beta_a - beta_b,
            "vos_gm_v": vos_gm,
            "voff_a_v": vt_a - half_overdrive * beta_a,
            "voff_b_v": vt_b - half_overdrive * beta_b,
            "vos_lo_v": vos_lo,
            "dr_lo_rel": dr_lo,
            "dib_rel": dib,
            "dl_rel": dl_a - dl_b}


def im2_per_a2(coefficients, samples):
    """Summed IM2 phasor (V/V^2) of each sample."""
    missing = [key for key in COEFFICIENT_KEYS if key not in coefficients]
    if missing:
        raise FitError(f"coefficients missing: {', '.join(missing)}")
    c = {key: _phasor(coefficients[key], key) for key in COEFFICIENT_KEYS}
    return (c["c0"]
            + c["c_r"] * samples["dr_rel"]
            + c["c_vt"] * samples["dvt_v"]
            + c["c_beta"] * samples["dbeta_rel"]
            + c["c_gm"] * samples["vos_gm_v"]
            + c["c_prod"] * samples["vos_gm_v"] * (samples["voff_a_v"] + samples["voff_b_v"])
            + c["c_lo"] * samples["vos_lo_v"]
            + c["c_lor"] * samples["dr_lo_rel"]
            + c["c_lo_gm"] * samples["vos_lo_v"] * samples["vos_gm_v"]
            + c["c_lor_gm"] * samples["dr_lo_rel"] * samples["vos_gm_v"]
            + samples["dib_rel"] * (c["c_ib"] + c["c_ib_vt"] * samples["dvt_v"]
                                    + c["c_ib_beta"] * samples["dbeta_rel"] + c["c_ib_r"] * samples["dr_rel"])
            + c["c_l"] * samples["dl_rel"])


def iip2_dbm(gain, im2_values):
    """IIP2 (dBm, 100 ohm differential) of each sample from the gain (V/V) and |c| (V/V^2)."""
    gain = _number(gain, "gain")
    result = []
    for index, value in enumerate(np.atleast_1d(im2_values)):
        # A 1 V tone in: the fundamental is the gain and the IM2 is |c|.
        try:
            result.append(figures.iip2_dbm(1.0, abs(_phasor(value, f"IM2 of sample {index}")), gain))
        except figures.FigureError as error:
            raise FitError(f"sample {index}: {error}") from None
    return np.array(result)


def percentile_5(values):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError("IIP2 values are not numbers") from None
    if values.ndim != 1 or values.size == 0:
        raise FitError(f"need a flat, non-empty set of IIP2 values, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{np.count_nonzero(~np.isfinite(values))} non-finite IIP2 values")
    return float(np.percentile(values, 5, method="linear"))


def yield_p5(coefficients, sigmas, gain, seed, count=2000):
    """5th percentile of the model's IIP2 (dBm) and every sample's IIP2."""
    samples = draw(sigmas, count, seed=seed)
    iip2 = iip2_dbm(gain, im2_per_a2(coefficients, samples))
    return percentile_5(iip2), iip2


# Known answer of the M3 step

def check_known_answer(shift, expected, ratio, tolerance=0.10):
    """Refuse an IF offset shift whose ratio to the hard-switching answer is not the recorded one."""
    shift = _number(shift, "shift")
    expected = _number(expected, "expected")
    ratio = _number(ratio, "ratio")
    if ratio <= 0:
        raise KnownAnswerError(f"recorded ratio must be positive, got {ratio:.4g}")
    if expected == 0:
        raise KnownAnswerError(f"hard-switching answer is 0 for a shift of {shift:.4g}, "
                               f"recorded ratio {ratio:.4g}")
    measured = shift / expected
    if abs(measured - ratio) > tolerance * ratio:
        raise KnownAnswerError(f"shift {shift:.4g} over answer {expected:.4g} is {measured:.4g}, "
                               f"recorded ratio {ratio:.4g} within {tolerance:.0%}")
    return measured


def _list_tables(text):
    """Rows of cells of every RST list-table in the text."""
    tables = []
    lines = text.splitlines()
    for start, line in enumerate(lines):
        if line.strip() != ".. list-table::":
            continue
        rows = []
        for body in lines[start + 1:]:
            if body and not body[0].isspace():
                break
            stripped = body.strip()
            if stripped.startswith("* - "):
                rows.append([stripped[4:]])
            elif stripped.startswith("- ") and rows:
                rows[-1].append(stripped[2:])
            elif stripped == "*" or stripped == "-":
                raise FitError(f"empty cell in a list-table: {body!r}")
        tables.append(rows)
    return tables


def recorded_ratios(text):
    """Ratio by corner from the offset-step record's table."""
    matching = [rows for rows in _list_tables(text)
                if rows and rows[0][:len(RECORD_COLUMNS)] == RECORD_COLUMNS]
    if len(matching) != 1:
        raise FitError(f"expected one table with columns {', '.join(RECORD_COLUMNS)}, "
                       f"found {len(matching)}")
    header, *rows = matching[0]
    if not rows:
        raise FitError("offset-step table has no rows")

    ratios = {}
    for row in rows:
        if len(row) != len(header):
            raise FitError(f"row {row} has {len(row)} cells, the header {len(header)}")
        corner = row[0]
        if not re.fullmatch(r"\w+", corner) or corner in ratios:
            raise FitError(f"bad or repeated corner {corner!r}")
        shift, answer, ratio = (_number(cell, f"{heading} at {corner}")
                                for cell, heading in zip(row[1:4], header[1:4]))
        if answer == 0 or abs(shift / answer - ratio) > RATIO_ROUNDING:
            raise FitError(f"{corner}: ratio {ratio} is not shift {shift} over answer {answer}")
        ratios[corner] = ratio
    return ratios


# Record of the model samples

def write_samples(path, iip2_array):
    try:
        values = np.asarray(iip2_array, dtype=float)
    except (TypeError, ValueError):
        raise FitError("IIP2 samples are not numbers") from None
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise FitError("IIP2 samples must be a non-empty set of finite values")
    Path(path).write_text(SAMPLES_HEADER + "\n" + "".join(f"{value:.6f}\n" for value in values))


def read_samples(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no IIP2 samples: {path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines()]

    # Leading comment lines name a generator and are skipped.
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    if not lines or lines[0] != SAMPLES_HEADER:
        raise FitError(f"{path}: first line must be {SAMPLES_HEADER!r}")
    if len(lines) < 2:
        raise FitError(f"{path}: no samples after the header")
    return np.array([_number(line, f"{path} sample {number}")
                     for number, line in enumerate(lines[1:], 1)])
