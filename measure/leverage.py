"""IM2 leverage of trim knobs: phasors per unit step, angles between knobs, codes and full scales."""

import cmath
import math

import numpy as np

# 3.3 sigma of a normal variable leaves about one sample in a thousand outside
FULL_SCALE_SIGMAS = 3.3
# knobs closer than this to parallel cannot be solved for codes
PARALLEL_SIN = 1e-9


class LeverageError(ValueError):
    pass


def _finite(value, name):
    value = complex(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise LeverageError(f"{name} is not finite: {value}")
    return value


def _nonzero(value, name):
    value = _finite(value, name)
    if value == 0:
        raise LeverageError(f"{name} is zero, it has no direction")
    return value


def per_area(im2_vpk, rf_vpk):
    """IM2 phasor over the square of the per-tone input peak (V/V^2)."""
    rf = float(rf_vpk)
    if not (math.isfinite(rf) and rf > 0):
        raise LeverageError(f"input tone must be positive, got {rf_vpk!r}")
    return _finite(im2_vpk, "IM2") / rf**2


def leverage(base, stepped, size):
    """Change of IM2 / A^2 per unit of the step, each pair given as (IM2 phasor, input peak)."""
    size = float(size)
    if not (math.isfinite(size) and size != 0):
        raise LeverageError(f"step size must be finite and non-zero, got {size!r}")
    return (per_area(*stepped) - per_area(*base)) / size


def phase_deg(phasor):
    return math.degrees(cmath.phase(_nonzero(phasor, "phasor")))


def axis_angle_deg(first, second):
    """Angle between the axes of two knobs, 0 to 90 degrees. A knob of either sign spans its
    whole axis, so 150 degrees between the phasors is 30 degrees between the knobs."""
    first, second = _nonzero(first, "first knob"), _nonzero(second, "second knob")
    cosine = abs((first * second.conjugate()).real) / (abs(first) * abs(second))
    return math.degrees(math.acos(min(1.0, cosine)))


def _cross(a, b):
    return (a.conjugate() * b).imag


def codes(phasor, first, second):
    """Real settings (x1, x2) of two knobs that cancel a phasor: phasor + x1 first + x2 second = 0."""
    phasor = _finite(phasor, "phasor")
    first, second = _nonzero(first, "first knob"), _nonzero(second, "second knob")
    determinant = _cross(first, second)
    if abs(determinant) <= PARALLEL_SIN * abs(first) * abs(second):
        raise LeverageError("the knobs are parallel, so no pair of codes cancels the phasor")
    return _cross(second, phasor) / determinant, _cross(phasor, first) / determinant


def full_scale(phasors, first, second, sigmas=FULL_SCALE_SIGMAS):
    """Each knob's range for a set of samples: |mean| + sigmas x std (ddof 1) of the setting
    that cancels each sample's phasor."""
    phasors = list(phasors)
    if len(phasors) < 2:
        raise LeverageError(f"need at least 2 sample phasors, got {len(phasors)}")
    settings = np.array([codes(phasor, first, second) for phasor in phasors])
    means = np.mean(settings, axis=0)
    spreads = np.std(settings, axis=0, ddof=1)
    return tuple(float(abs(mean) + sigmas * spread) for mean, spread in zip(means, spreads))


def one_knob_residual(phasor, knob):
    """What one knob leaves of a phasor at its best setting: the part across its axis."""
    knob = _nonzero(knob, "knob")
    return abs(_cross(knob, _finite(phasor, "phasor"))) / abs(knob)


def smallest(entries):
    """The (label, value) entry with the smallest value, the worst when the value is an angle."""
    entries = list(entries)
    if not entries:
        raise LeverageError("no entries to choose from")
    for label, value in entries:
        if not math.isfinite(value):
            raise LeverageError(f"{label} is not finite: {value}")
    return min(entries, key=lambda entry: entry[1])


def linearity(small, large):
    """Leverage of the larger step over the smaller one's: magnitude ratio and angle (deg)."""
    small, large = _nonzero(small, "smaller step's leverage"), _nonzero(large, "larger step's leverage")
    ratio = large / small
    return abs(ratio), math.degrees(cmath.phase(ratio))


def compressed(g):
    """Relative load change of a leg of conductance g (in the load's units): g / (1 + g)."""
    if not (math.isfinite(g) and g > -1):
        raise LeverageError(f"leg conductance must exceed -1, got {g!r}")
    return g / (1 + g)


def leg_for(share):
    """The leg that gives a relative load change of share, the inverse of compressed."""
    if not (math.isfinite(share) and 0 <= share < 1):
        raise LeverageError(f"a leg cannot give a load change of {share!r}")
    return share / (1 - share)


def record_phasor(iip2_dbm, gain_db, degrees):
    """IM2 / A^2 of one seed from its IIP2, gain and IM2 phase. IIP2 = A^2 G / IM2, with IIP2 the
    peak of a tone that gives IIP2 dBm in 100 ohm, so IM2 / A^2 = G / IIP2."""
    for name, value in (("IIP2", iip2_dbm), ("gain", gain_db), ("phase", degrees)):
        if not math.isfinite(value):
            raise LeverageError(f"{name} is not finite: {value}")
    intercept = math.sqrt(2 * 100.0 * 1e-3 * 10 ** (iip2_dbm / 10))
    return 10 ** (gain_db / 20) / intercept * cmath.exp(1j * math.radians(degrees))


def seed_phasors(header, rows):
    """IM2 / A^2 by seed from the rows of a Monte Carlo record table (Seed, IIP2 (dBm), IM2 (deg),
    Gain (dB)); the matched row is left out, and a missing, repeated or garbled seed fails."""
    names = ("Seed", "IIP2 (dBm)", "IM2 (deg)", "Gain (dB)")
    missing = [name for name in names if name not in header]
    if missing:
        raise LeverageError(f"record table has no column {', '.join(missing)}")
    columns = [header.index(name) for name in names]
    found = {}
    for row in rows:
        if len(row) != len(header):
            raise LeverageError(f"row {row[:1]} has {len(row)} cells, the header {len(header)}")
        if row[0] == "matched":
            continue
        if not row[0].isdigit() or int(row[0]) in found:
            raise LeverageError(f"bad or repeated seed '{row[0]}'")
        try:
            iip2, degrees, gain = (float(row[column]) for column in columns[1:])
        except ValueError:
            raise LeverageError(f"seed {row[0]} has a garbled figure: {row}") from None
        found[int(row[0])] = {"iip2_dbm": iip2, "gain_db": gain,
                              "phasor": record_phasor(iip2, gain, degrees)}
    if len(found) < 2:
        raise LeverageError(f"record table holds {len(found)} seeds")
    return found


def nearest_seeds(iip2_by_seed, count, share=5.0):
    """numpy's percentile (linear) of the seeds' IIP2, and the count seeds nearest to it."""
    if not 1 <= count <= len(iip2_by_seed):
        raise LeverageError(f"cannot pick {count} of {len(iip2_by_seed)} seeds")
    values = np.array(list(iip2_by_seed.values()), dtype=float)
    if not np.all(np.isfinite(values)):
        raise LeverageError("a seed's IIP2 is not finite")
    point = float(np.percentile(values, share, method="linear"))
    order = sorted(iip2_by_seed, key=lambda seed: (abs(iip2_by_seed[seed] - point), seed))
    return point, order[:count]


def iip2_dbm(per_area_value, gain_db):
    """IIP2 (dBm, 100 ohm) of an IM2 / A^2 at a gain, the inverse of record_phasor."""
    magnitude = abs(_nonzero(per_area_value, "IM2 / A^2"))
    if not math.isfinite(gain_db):
        raise LeverageError(f"gain is not finite: {gain_db}")
    intercept = 10 ** (gain_db / 20) / magnitude
    return 10 * math.log10(intercept**2 / (2 * 100.0) / 1e-3)
