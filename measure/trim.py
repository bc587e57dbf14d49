"""The model's IIP2 trim terms, the calibration samples, and the km_cal harness in Icarus."""

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import yield_fit

ROOT = Path(__file__).resolve().parent.parent
HARNESS_SOURCES = (ROOT / "rtl" / "km_cal.sv", ROOT / "tb" / "km_cal_tb.sv")
HARNESS_IMAGE = "km_cal_tb.vvp"

# Knob 2 is a capacitance beside one load: an imaginary load mismatch, -j w R C on its side.
PHASE_KEYS = ("load_im",)
TRIM_NUMBERS = ("tone_v", "load_g_lsb", "phase_lsb")
TRIM_LEGS = ("load_leg_sigmas", "phase_leg_sigmas")
TRIM_PHASORS = ("load_scale", "phase_scale")
TRIM_KEYS = TRIM_NUMBERS + TRIM_LEGS + TRIM_PHASORS + ("phase_key",)
# iip2_yield writes these beside the sigmas; they are read and not used here
MODEL_EXTRAS = ("vov_lo", "vov_hi", "lo_load_ohm", "side_a", "switch_a")
# The trim check's record gives these beside the trim figures, for the reader.
CHECK_EXTRAS = {"corner": "word", "load_ohm": 1, "load_leverage": 2, "frequency_hz": 1, "phase_unit_pf": 1}

BITS = 6
FULL_SCALE = 2**BITS - 1
SIGN = 2**BITS
VALUES = np.arange(-FULL_SCALE, FULL_SCALE + 1)
# The leg errors come from a stream of their own, so that a seed draws the same mismatch
# here as in iip2_yield.
LEG_STREAM = 1
READING_LIMIT = 2**15 - 1

STATUS_NAMES = ("ok", "range", "no-leverage", "timeout")
KINDS = {"sample": 0, "timeout": 1, "start_held": 2, "start_busy": 3, "reset_mid": 4}
MAX_MEASUREMENTS = 24

# The receiver's detector: one LSB of a reading, and its noise on each part
DETECTOR_LSB_V = 10e-9
DETECTOR_NOISE_V = 50e-9
TRIMMED_FILE = "trimmed.txt"


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Record:
    gain: float
    coefficients: dict
    sigmas: dict
    tone_v: float
    load_g_lsb: float
    load_leg_sigmas: tuple
    phase_key: str
    phase_lsb: float
    phase_leg_sigmas: tuple
    load_scale: complex
    phase_scale: complex


@dataclass(frozen=True)
class Samples:
    """Calibration samples: IM2 at code zero and each knob's leverage, in volts at the IF
    for the record's tones, and each knob's six leg weights."""
    m0: np.ndarray
    l1: np.ndarray
    l2: np.ndarray
    load_weights: np.ndarray
    phase_weights: np.ndarray
    draws: dict
    im2: np.ndarray

    def __len__(self):
        return len(self.m0)


@dataclass(frozen=True)
class Case:
    """A named harness case: how the bench runs it and what it must end with (None: the optimum)."""
    name: str
    kind: str
    status: str = None
    load: int = None
    phase: int = None


# Trim record

def _finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"{where}: {text!r} is not finite")
    return value


def _read_keys(path, shapes):
    """'key value...' lines with '#' comments, each key once, each with the number of values
    its shape gives ('word' for one word)."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"no trim record: {path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{path.name} line {number}"
        key, values = fields[0], fields[1:]
        if key not in shapes:
            raise TrimError(f"{where}: unknown key {key!r}")
        if key in found:
            raise TrimError(f"{where}: {key} is repeated")
        shape = shapes[key]
        if shape == "word":
            if len(values) != 1:
                raise TrimError(f"{where}: {key} takes one word, got {values}")
            found[key] = values[0]
        elif len(values) != shape:
            raise TrimError(f"{where}: {key} takes {shape} value{'s' if shape > 1 else ''}, got {len(values)}")
        elif shape == 1:
            found[key] = _finite(values[0], where)
        elif shape == 2:
            found[key] = complex(_finite(values[0], where), _finite(values[1], where))
        else:
            found[key] = tuple(_finite(value, where) for value in values)
    return found


TRIM_SHAPES = {"phase_key": "word", **{key: 1 for key in TRIM_NUMBERS}, **{key: BITS for key in TRIM_LEGS},
               **{key: 2 for key in TRIM_PHASORS}}


def _check_trim(found, name):
    missing = [key for key in TRIM_KEYS if key not in found]
    if missing:
        raise TrimError(f"{name}: missing {', '.join(missing)}")
    if found["phase_key"] not in PHASE_KEYS:
        raise TrimError(f"{name}: phase_key must be one of {', '.join(PHASE_KEYS)}, got {found['phase_key']!r}")
    for key in TRIM_NUMBERS:
        if not found[key] > 0:
            raise TrimError(f"{name}: {key} must be positive, got {found[key]}")
    for key in TRIM_LEGS:
        if min(found[key]) < 0:
            raise TrimError(f"{name}: {key} holds a negative sigma")
    for key in TRIM_PHASORS:
        if found[key] == 0:
            raise TrimError(f"{name}: {key} is zero")
    return {key: found[key] for key in TRIM_KEYS}


def read_record(path):
    """A whole trim record: the model's gain, coefficients and sigmas with the trim figures."""
    shapes = {"gain": 1, **TRIM_SHAPES}
    shapes.update({key: 2 for key in yield_fit.COEFFICIENT_KEYS})
    shapes.update({key: 1 for key in yield_fit.SIGMA_KEYS + MODEL_EXTRAS})
    found = _read_keys(path, shapes)
    name = Path(path).name

    missing = [key for key in shapes if key not in MODEL_EXTRAS + TRIM_KEYS and key not in found]
    if missing:
        raise TrimError(f"{name}: missing {', '.join(missing)}")
    trim_figures = _check_trim(found, name)
    negative = [key for key in yield_fit.SIGMA_KEYS if found[key] < 0]
    if negative:
        raise TrimError(f"{name}: negative sigma {', '.join(negative)}")
    return with_figures(found["gain"], {key: found[key] for key in yield_fit.COEFFICIENT_KEYS},
                        {key: found[key] for key in yield_fit.SIGMA_KEYS}, trim_figures)


def read_trim_figures(path, corner):
    """The trim figures that the trim check recorded at one corner; a record of another corner fails."""
    shapes = {**TRIM_SHAPES, **CHECK_EXTRAS}
    found = _read_keys(path, shapes)
    name = Path(path).name
    if found.get("corner") != corner:
        raise TrimError(f"{name} is the record of {found.get('corner')!r}, not of {corner}")
    return _check_trim(found, name)


def with_figures(gain, coefficients, sigmas, figures):
    """A whole record from the model's own gain, coefficients and sigmas and a corner's trim figures."""
    if not (math.isfinite(gain) and gain > 0):
        raise TrimError(f"gain must be positive, got {gain}")
    missing = [key for key in yield_fit.COEFFICIENT_KEYS if key not in coefficients]
    missing += [key for key in yield_fit.SIGMA_KEYS if key not in sigmas]
    missing += [key for key in TRIM_KEYS if key not in figures]
    if missing:
        raise TrimError(f"the record lacks {', '.join(missing)}")
    return Record(gain=float(gain), coefficients={key: complex(coefficients[key]) for key in yield_fit.COEFFICIENT_KEYS},
                  sigmas={key: float(sigmas[key]) for key in yield_fit.SIGMA_KEYS},
                  **{key: tuple(figures[key]) if key in TRIM_LEGS else figures[key] for key in TRIM_KEYS})


# Codes

def code_of(value):
    """Sign-magnitude code (bit 6 the sign) of a signed value -63 to +63."""
    value = np.asarray(value)
    if np.any(np.abs(value) > FULL_SCALE) or np.any(value != np.round(value)):
        raise TrimError(f"code values must be whole numbers within +-{FULL_SCALE}")
    value = value.astype(int)
    return np.where(value < 0, SIGN - value, value)


def value_of(code):
    code = np.asarray(code)
    if np.any((code < 0) | (code > 2 * SIGN - 1)) or np.any(code != np.round(code)):
        raise TrimError("codes must be whole numbers from 0 to 127")
    code = code.astype(int)
    magnitude = code & FULL_SCALE
    return np.where(code & SIGN, -magnitude, magnitude)


def _set_bits(code):
    """Magnitude bits of each code as a (..., 6) array of 0 and 1, and the sign bit."""
    code = np.asarray(code).astype(int)
    if np.any((code < 0) | (code > 2 * SIGN - 1)):
        raise TrimError("codes must lie from 0 to 127")
    bits = (code[..., None] >> np.arange(BITS)) & 1
    return bits, (code & SIGN) != 0


# Knob transfers

def leg_weights(unit, leg_sigmas, count, rng):
    """Each sample's six leg weights: 2^k units, leg k with its own relative sigma."""
    leg_sigmas = np.asarray(leg_sigmas, dtype=float)
    if leg_sigmas.shape != (BITS,):
        raise TrimError(f"need {BITS} leg sigmas, got shape {leg_sigmas.shape}")
    sizes = 2.0 ** np.arange(BITS)
    errors = rng.normal(0.0, 1.0, (count, BITS)) * leg_sigmas
    return unit * sizes * (1 + errors)


def load_shift(code, weights):
    """dR/R that knob 1 adds: legs of conductance g on ifp (sign 0) or ifn (sign 1)."""
    bits, negative = _set_bits(code)
    g = np.sum(bits * weights, axis=-1)
    compressed = g / (1 + g)
    return np.where(negative, compressed, -compressed)


def phase_shift(code, weights):
    """w R C that knob 2 adds: legs of capacitance on ifp (sign 0) or ifn (sign 1), each
    weight being its leg's w R C. The load mismatch it makes is -j times this."""
    bits, negative = _set_bits(code)
    total = np.sum(bits * weights, axis=-1)
    return np.where(negative, -total, total)


def gain_ratio(code, weights):
    """The load code's legs sit beside one load, so the mean load is R (1 + 1 / (1 + g)) / 2."""
    bits, _ = _set_bits(code)
    g = np.sum(bits * weights, axis=-1)
    return (1 + 1 / (1 + g)) / 2


# Calibration samples

def leverage(coefficients, draws, key):
    """dIM2/dkey of each sample (V/V^2 per unit of the key); exact, since the model is linear in each key."""
    if key not in draws:
        raise TrimError(f"the model has no key {key!r}")
    moved = dict(draws)
    moved[key] = draws[key] + 1.0
    return yield_fit.im2_per_a2(coefficients, moved) - yield_fit.im2_per_a2(coefficients, draws)


def knob_leverage(coefficients, draws, key):
    """dIM2 per unit of phase_shift for knob 2's key (V/V^2). A capacitance's w R C is a load
    mismatch of -j w R C, so its leverage is the load's turned by -90 degrees."""
    if key != "load_im":
        raise TrimError(f"knob 2 has no key {key!r}")
    return -1j * leverage(coefficients, draws, "dr_rel")


def draw_samples(record, count, seed):
    """Samples drawn as iip2_yield draws them, with each knob's leg errors from their own stream."""
    draws = yield_fit.draw(record.sigmas, count, seed=seed)
    im2 = yield_fit.im2_per_a2(record.coefficients, draws)
    tone2 = record.tone_v**2
    rng = np.random.default_rng([seed, LEG_STREAM])
    load_weights = leg_weights(record.load_g_lsb, record.load_leg_sigmas, count, rng)
    phase_weights = leg_weights(record.phase_lsb, record.phase_leg_sigmas, count, rng)
    return Samples(m0=tone2 * im2,
                   l1=tone2 * record.load_scale * leverage(record.coefficients, draws, "dr_rel"),
                   l2=tone2 * record.phase_scale * knob_leverage(record.coefficients, draws, record.phase_key),
                   load_weights=load_weights, phase_weights=phase_weights, draws=draws, im2=im2)


def residual(samples, load_codes, phase_codes):
    """IM2 phasor (V at the IF) of each sample at its codes."""
    return (samples.m0 + samples.l1 * load_shift(load_codes, samples.load_weights)
            + samples.l2 * phase_shift(phase_codes, samples.phase_weights))


def trimmed_iip2(record, samples, load_codes, residuals):
    """IIP2 (dBm) of each sample from its trimmed residual and its gain at the load code."""
    residuals = np.asarray(residuals)
    if residuals.shape != (len(samples),):
        raise TrimError(f"need one residual for each of {len(samples)} samples, got shape {residuals.shape}")
    gains = record.gain * gain_ratio(load_codes, samples.load_weights)
    per_a2 = residuals / record.tone_v**2
    return np.array([yield_fit.iip2_dbm(gain, [value])[0] for gain, value in zip(gains, per_a2)])


def readings(phasors, lsb):
    """The detector's quantised reading, rounded half away from zero as Verilog rounds a real,
    and held within 16 bits."""
    scaled = np.asarray(phasors) / lsb
    parts = [np.sign(part) * np.floor(np.abs(part) + 0.5) for part in (scaled.real, scaled.imag)]
    return [np.clip(part, -READING_LIMIT - 1, READING_LIMIT) for part in parts]


def optimum(samples, index, lsb, knob=None):
    """Clamped exhaustive optimum of one sample on the quantised reading: (load code, phase code,
    squared reading). knob 1 or 2 holds the other knob at zero."""
    codes = code_of(VALUES)
    shift1 = load_shift(codes, samples.load_weights[index])
    shift2 = phase_shift(codes, samples.phase_weights[index])
    if knob == 1:
        shift2 = np.zeros(1)
    elif knob == 2:
        shift1 = np.zeros(1)
    elif knob is not None:
        raise TrimError(f"knob must be 1, 2 or None, got {knob!r}")
    grid = samples.m0[index] + samples.l1[index] * shift1[:, None] + samples.l2[index] * shift2[None, :]
    real, imag = readings(grid, lsb)
    squared = real**2 + imag**2
    first, second = np.unravel_index(np.argmin(squared), squared.shape)
    load = codes[first] if knob != 2 else 0
    phase = codes[second] if knob != 1 else 0
    return int(load), int(phase), float(squared[first, second])


# Named cases

def _one(samples, index, m0=None, l2=None):
    """Sample index of samples, with its IM2 at code zero or its knob-2 leverage replaced."""
    pick = slice(index, index + 1)
    return Samples(m0=np.array([samples.m0[index] if m0 is None else m0]), l1=samples.l1[pick],
                   l2=np.array([samples.l2[index] if l2 is None else l2]),
                   load_weights=samples.load_weights[pick], phase_weights=samples.phase_weights[pick],
                   draws={key: value[pick] for key, value in samples.draws.items()},
                   im2=samples.im2[pick])


def _join(parts):
    return Samples(m0=np.concatenate([part.m0 for part in parts]),
                   l1=np.concatenate([part.l1 for part in parts]),
                   l2=np.concatenate([part.l2 for part in parts]),
                   load_weights=np.concatenate([part.load_weights for part in parts]),
                   phase_weights=np.concatenate([part.phase_weights for part in parts]),
                   draws={key: np.concatenate([part.draws[key] for part in parts]) for key in parts[0].draws},
                   im2=np.concatenate([part.im2 for part in parts]))


def _status(load, phase):
    return "range" if FULL_SCALE in (abs(int(value_of(load))), abs(int(value_of(phase)))) else "ok"


def named_cases(record, seed, lsb=DETECTOR_LSB_V):
    """The bench's named cases, each with its expected codes (as signed values) and status.

    All are built on one drawn sample whose knobs lie between 60 and 120 degrees apart and
    whose optimum lies inside the range. The IM2 at code zero is replaced to reach the range
    exactly, to go beyond it on one knob and on both, or to vanish, and knob 2's leverage is
    made parallel to knob 1's for the no-leverage cases.
    """
    pool = draw_samples(record, 200, seed)
    base = None
    for index in range(len(pool)):
        sine = abs(np.sin(np.angle(pool.l2[index] / pool.l1[index])))
        if sine < math.sin(math.radians(60)):
            continue
        load, phase, _ = optimum(pool, index, lsb)
        if 8 <= abs(value_of(load)) < FULL_SCALE - 8 and 8 <= abs(value_of(phase)) < FULL_SCALE - 8:
            base = index
            break
    if base is None:
        raise TrimError(f"no sample of seed {seed} suits the named cases")

    weights1 = pool.load_weights[base]
    weights2 = pool.phase_weights[base]
    l1, l2 = pool.l1[base], pool.l2[base]

    def shift1(value):
        return load_shift(code_of(value), weights1)

    def shift2(value):
        return phase_shift(code_of(value), weights2)

    # knob 2's leverage along knob 1's, scaled to a given strength at half scale
    along = l1 * abs(shift1(32)) / abs(shift2(32))
    parts, cases = [], []

    def add(name, kind, sample, knob=None, status=None, codes=True):
        load, phase, _ = optimum(sample, 0, lsb, knob)
        parts.append(sample)
        if not codes:
            cases.append(Case(name, kind, status))
            return
        cases.append(Case(name, kind, status or _status(load, phase), int(value_of(load)), int(value_of(phase))))

    add("zero_im2", "sample", _one(pool, base, m0=0j))
    add("inside", "sample", _one(pool, base))
    add("at_range", "sample", _one(pool, base, m0=-(l1 * shift1(FULL_SCALE) + l2 * shift2(-20))))
    add("beyond_load", "sample", _one(pool, base, m0=-(1.5 * l1 * shift1(FULL_SCALE) + l2 * shift2(-20))))
    add("beyond_both", "sample", _one(pool, base, m0=-2 * (l1 * shift1(-FULL_SCALE) + l2 * shift2(FULL_SCALE))))
    add("collinear_phase", "sample", _one(pool, base, l2=1.5 * along), knob=2, status="no-leverage")
    add("collinear_load", "sample", _one(pool, base, l2=-0.5 * along), knob=1, status="no-leverage")
    add("timeout", "timeout", _one(pool, base), status="timeout", codes=False)
    add("start_held", "start_held", _one(pool, base))
    add("start_busy", "start_busy", _one(pool, base))
    add("reset_mid", "reset_mid", _one(pool, base), codes=False)
    return _join(parts), cases


# Harness input and output

def write_harness_input(path, samples, cases=None):
    """One row a sample: name, kind, expected status and codes (-1 for none), then m0, L1 and
    L2 (re, im) and the twelve leg weights."""
    cases = list(cases) if cases is not None else [Case(f"s{index}", "sample") for index in range(len(samples))]
    if len(cases) != len(samples):
        raise TrimError(f"{len(cases)} cases for {len(samples)} samples")
    rows = [f"samples {len(samples)}"]
    for index, case in enumerate(cases):
        if not re.fullmatch(r"[A-Za-z]\w{0,30}", case.name):
            raise TrimError(f"case name {case.name!r} must be a word of at most 31 characters")
        if case.kind not in KINDS:
            raise TrimError(f"unknown case kind {case.kind!r}")
        status = -1 if case.status is None else STATUS_NAMES.index(case.status)
        load = -1 if case.load is None else int(code_of(case.load))
        phase = -1 if case.phase is None else int(code_of(case.phase))
        numbers = [samples.m0[index].real, samples.m0[index].imag, samples.l1[index].real,
                   samples.l1[index].imag, samples.l2[index].real, samples.l2[index].imag,
                   *samples.load_weights[index], *samples.phase_weights[index]]
        if not all(math.isfinite(number) for number in numbers):
            raise TrimError(f"sample {index} has a non-finite value")
        rows.append(" ".join([case.name, str(KINDS[case.kind]), str(status), str(load), str(phase)]
                             + [repr(float(number)) for number in numbers]))
    Path(path).write_text("\n".join(rows) + "\n")


def _tool(command, folder, what):
    try:
        return subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise TrimError(f"{command[0]} is not installed, cannot {what}") from None


def build_harness(folder, sources=HARNESS_SOURCES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / HARNESS_IMAGE
    image.unlink(missing_ok=True)
    done = _tool(["iverilog", "-g2012", "-o", image, *sources], folder, "build the km_cal harness")
    if done.returncode != 0 or not image.is_file():
        raise TrimError(f"iverilog failed on the harness (exit {done.returncode}):\n{done.stdout}{done.stderr}")
    return image


def run_harness(folder, *, lsb, noise, seed, clean=None, noisy=None, cases=None, samples=None, record=None,
                sources=HARNESS_SOURCES):
    """Build the harness in folder and run it; returns its standard output.

    clean, noisy and cases are input files checked against the optimum (noisy with detector
    noise); samples with record runs each sample once and writes codes, status, measurement
    count and noise-free residual to record.
    """
    if (record is None) != (samples is None):
        raise TrimError("a record run takes both samples and record")
    if record is not None and any(path is not None for path in (clean, noisy, cases)):
        raise TrimError("a record run takes no checked sets")
    if record is None and all(path is None for path in (clean, noisy, cases)):
        raise TrimError("nothing to run: give clean, noisy or cases, or samples with record")
    for name, value in (("lsb", lsb), ("noise", noise)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise TrimError(f"{name} must be a finite number of at least 0, got {value!r}")
    if not lsb > 0:
        raise TrimError("lsb must be positive")
    if not (isinstance(seed, int) and 0 < seed < 2**31):
        raise TrimError(f"seed must be a positive 31-bit integer, got {seed!r}")

    folder = Path(folder)
    image = build_harness(folder, sources)
    plusargs = [f"+lsb={lsb:.17g}", f"+noise={noise:.17g}", f"+seed={seed}"]
    for name, path in (("clean", clean), ("noisy", noisy), ("cases", cases), ("samples", samples),
                       ("record", record)):
        if path is not None:
            path = Path(path).resolve()
            if name != "record" and not path.is_file():
                raise TrimError(f"harness input {path} is missing")
            plusargs.append(f"+{name}={path}")
    if record is not None:
        Path(record).unlink(missing_ok=True)
    done = _tool(["vvp", "-n", image.name, *plusargs], folder, "run the km_cal harness")
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise TrimError(f"harness exited {done.returncode}:\n{output[-4000:]}")
    return output


def trimmed(record, samples, folder, seed, *, lsb=DETECTOR_LSB_V, noise=DETECTOR_NOISE_V):
    """Trim every sample with km_cal itself, in one Icarus run without the optimum.

    record is a trim record (read_record); samples is a Samples set or a count, in which case
    the samples are drawn from the record at seed as iip2_yield draws its own. The detector
    reads each phasor with noise of the given sigma on each part (seeded by seed) and
    quantises it to lsb volts. The run works in folder and leaves its table there in
    TRIMMED_FILE, which read_record_output reads with each sample's status and measurement
    count.

    Returns (codes, residuals): codes is an integer array of shape (N, 2) holding each
    sample's load and phase codes as km_cal drives them (sign-magnitude, bit 6 the sign), and
    residuals is the noise-free IM2 phasor (V at the IF, for the record's tones) at those codes.
    trimmed_iip2(record, samples, codes[:, 0], residuals) turns them into IIP2. A run with any
    failed sample (no done, a timeout, more than MAX_MEASUREMENTS readings) raises TrimError.
    """
    if isinstance(samples, (int, np.integer)) and not isinstance(samples, bool):
        samples = draw_samples(record, int(samples), seed)
    if not isinstance(samples, Samples):
        raise TrimError(f"samples must be a Samples set or a count, got {type(samples).__name__}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    inputs = folder / "trim_samples.txt"
    table = folder / TRIMMED_FILE
    write_harness_input(inputs, samples)
    output = run_harness(folder, lsb=lsb, noise=noise, seed=seed, samples=inputs, record=table)
    check = parse_check(output, {"record": len(samples)})
    if check.failures:
        raise TrimError(f"{check.failures} samples failed in km_cal:\n" + "\n".join(check.lines[:20]))
    found = read_record_output(table, len(samples))
    return np.stack([found["load"], found["phase"]], axis=1), found["residual"]


SECTION_LINE = re.compile(r"section (clean|noisy|cases|record): (\d+) samples, (\d+) failed"
                          r"(?:, (\d+\.\d+) mean and (\d+) most measurements(?:, (\d+) no-leverage, (\d+) range)?)?")
CASE_LINE = re.compile(r"case (\w+): (pass|failed), load (-?\d+) phase (-?\d+), status (ok|range|no-leverage|timeout), "
                       r"(\d+) measurements")
FAIL_LINE = re.compile(r"FAIL [^=]*")
TOTAL_LINE = re.compile(r"failures = (\d+)")


@dataclass(frozen=True)
class Section:
    samples: int
    failed: int
    mean: float = None
    most: int = None
    no_leverage: int = None
    at_range: int = None


@dataclass(frozen=True)
class CheckOutput:
    failures: int
    sections: dict
    cases: dict
    lines: list


def parse_check(output, sections, cases=()):
    """Read the harness's check output: every line must parse, each asked section must report
    its full sample count, each named case its line, and the failure count must match the
    FAIL lines. sections maps each section's name to its sample count; the result's sections
    map it to a Section and its cases map each case's name to whether it passed."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    found_sections, found_cases, fails, totals = {}, {}, 0, []
    for line in lines:
        if match := SECTION_LINE.fullmatch(line):
            name = match.group(1)
            if name in found_sections:
                raise TrimError(f"section {name} reported twice")
            numbers = match.groups()[1:]
            found_sections[name] = Section(
                int(numbers[0]), int(numbers[1]),
                *(None if value is None else (float(value) if "." in value else int(value)) for value in numbers[2:]))
        elif match := CASE_LINE.fullmatch(line):
            if match.group(1) in found_cases:
                raise TrimError(f"case {match.group(1)} reported twice")
            found_cases[match.group(1)] = match.group(2) == "pass"
        elif FAIL_LINE.fullmatch(line):
            fails += 1
        elif match := TOTAL_LINE.fullmatch(line):
            totals.append(int(match.group(1)))
        else:
            raise TrimError(f"unparsed harness line: {line!r}")
    if len(totals) != 1:
        raise TrimError(f"expected one 'failures = N' line, found {len(totals)}")
    if not TOTAL_LINE.fullmatch(lines[-1]):
        raise TrimError("the harness did not end on its failure count")
    for name, count in sections.items():
        if name not in found_sections:
            raise TrimError(f"the harness reported no {name} section")
        if found_sections[name].samples != count:
            raise TrimError(f"section {name} ran {found_sections[name].samples} of {count} samples")
    extra = set(found_sections) - set(sections)
    if extra:
        raise TrimError(f"unexpected sections {sorted(extra)}")
    if sorted(found_cases) != sorted(cases):
        raise TrimError(f"cases reported {sorted(found_cases)}, expected {sorted(cases)}")
    if totals[0] != fails:
        raise TrimError(f"failures = {totals[0]} but {fails} FAIL lines")
    return CheckOutput(failures=totals[0], sections=found_sections, cases=found_cases, lines=lines)


RECORD_HEADER = "index load phase status count residual_re residual_im"


def read_record_output(path, count):
    """Codes, status, measurement count and noise-free residual (V) of each sample of a record run."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"the harness wrote no {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != RECORD_HEADER:
        raise TrimError(f"{path.name}: first line must be {RECORD_HEADER!r}")
    rows = lines[1:]
    if len(rows) != count:
        raise TrimError(f"{path.name}: {len(rows)} rows for {count} samples")
    table = {key: [] for key in ("load", "phase", "status", "count", "residual")}
    for number, row in enumerate(rows):
        fields = row.split()
        if len(fields) != 7:
            raise TrimError(f"{path.name} row {number}: {len(fields)} fields, expected 7")
        try:
            index, load, phase, status, measured = (int(field) for field in fields[:5])
        except ValueError:
            raise TrimError(f"{path.name} row {number}: {row!r} is garbled") from None
        real = _finite(fields[5], f"{path.name} row {number}")
        imag = _finite(fields[6], f"{path.name} row {number}")
        if index != number:
            raise TrimError(f"{path.name} row {number} has index {index}")
        if not (0 <= load < 2 * SIGN and 0 <= phase < 2 * SIGN):
            raise TrimError(f"{path.name} row {number}: codes {load}, {phase} out of range")
        if not 0 <= status < len(STATUS_NAMES):
            raise TrimError(f"{path.name} row {number}: status {status} unknown")
        if not 1 <= measured <= MAX_MEASUREMENTS:
            raise TrimError(f"{path.name} row {number}: {measured} measurements")
        for key, value in (("load", load), ("phase", phase), ("status", status), ("count", measured),
                           ("residual", complex(real, imag))):
            table[key].append(value)
    return {key: np.array(values) for key, values in table.items()}
