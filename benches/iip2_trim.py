"""km_cal's codes for each extracted Monte Carlo seed, checked with polarity pairs on transistors (make iip2-trim)."""

import argparse
import hashlib
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import iip2_mc  # noqa: E402
from doc.plots import PlotError, list_table as table_rows  # noqa: E402
from iip2_mc import Corner, Result, commit, corner_words, list_table, paragraph  # noqa: E402
from measure import trim  # noqa: E402
from measure.leverage import LeverageError  # noqa: E402
from trim_leverage import record_commit, record_table  # noqa: E402
from trimmed_pair import FULL_SCALE, RESULTS  # noqa: E402

CONFIG = "signoff/kokanee.toml"
BENCH = "trimmed_pair"
RECORD = ROOT / "doc/iip2_mc.rst"
DOC = ROOT / "doc/iip2_trim.rst"
RUNS = ROOT / "build/iip2_trim"
STORE = RUNS / "store"
FULL_SAMPLES = 20
CORNERS = ["ss_cold", "ss_hot"]
SWING_FROM, SWING_TO = "ss_cold", "ss_hot"
AIM_DBM = 65.0
HARNESS_SEED = 1
KNOBS = ("both", "load")
# Without knob 2, its leverage is put along knob 1's at a tenth of the strength, so that
# km_cal ends on no-leverage and trims with knob 1 alone.
ONE_KNOB_SHARE = 0.1
# A record's full scales against the drawn DAC's. Knob 2's unit is read at the corner's cap
# case (about 10 % over nominal at wcs), so this only tells one DAC design from another.
FULL_SCALE_TOLERANCE = 0.15
# what a stored pair depends on, besides its seed, corner, netlist and codes
INPUTS = ["build/km_bias.spice", "build/merged/km_gm.spice", "build/merged/km_quad.spice",
          "build/merged/km_lobuf.spice", "build/wired/km_trim_zero.spice", "build/wired/km_trim_full.spice",
          "spice/km_mixer.spice", "benches/command.py",
          "benches/iip2_pair.sp", "benches/trim_codes.inc", "benches/trimmed_pair.py"]


class CheckError(ValueError):
    pass


def trim_record_path(corner):
    return ROOT / "model" / f"trim_check_{corner}.txt"


def drawn_full_scales():
    """Knob 1's full scale (share of the load's conductance) and knob 2's (pF) as km_trim draws them."""
    spec = importlib.util.spec_from_file_location("km_trim_cell", ROOT / "cells" / "km_trim.py")
    cell = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cell)
    return cell.FULL_SCALE, cell.FULL_SCALE_PF


def corner_record(path, corner, full_scales=None):
    """A trim record from the trim check's figures at one corner. The load leverage that the
    check fitted its scales to stands in for the model's c_r, and nothing else of the model is
    needed on the mismatch-free sample. A record taken on a DAC of other full scales than the
    drawn one fails."""
    figures = trim.read_trim_figures(path, corner)
    found = trim._read_keys(path, {**trim.TRIM_SHAPES, **trim.CHECK_EXTRAS})
    if "load_leverage" not in found or found["load_leverage"] == 0:
        raise CheckError(f"{Path(path).name} gives no load leverage")
    if "phase_unit_pf" not in found:
        raise CheckError(f"{Path(path).name} gives no unit of knob 2")
    load_full, phase_full = full_scales or drawn_full_scales()
    recorded = (trim.FULL_SCALE * figures["load_g_lsb"], trim.FULL_SCALE * found["phase_unit_pf"])
    if abs(recorded[0] / load_full - 1) > FULL_SCALE_TOLERANCE or abs(recorded[1] / phase_full - 1) > FULL_SCALE_TOLERANCE:
        raise CheckError(f"{Path(path).name} was taken on a DAC of {100 * recorded[0]:.1f} % and {recorded[1]:.2f} pF, "
                         f"but km_trim draws {100 * load_full:.1f} % and {phase_full:.2f} pF")
    coefficients = {key: 0j for key in trim.yield_fit.COEFFICIENT_KEYS} | {"c_r": found["load_leverage"]}
    sigmas = {key: 0.0 for key in trim.yield_fit.SIGMA_KEYS}
    return trim.with_figures(1.0, coefficients, sigmas, figures)


# the Monte Carlo record's seeds

@dataclass(frozen=True)
class Seed:
    number: int
    iip2_dbm: float
    gain_db: float
    phasor: complex
    rf_v: float

    def figures(self):
        """The record's figures in iip2_mc's names."""
        return {"iip2_dbm": self.iip2_dbm, "im2_uv": 1e6 * abs(self.phasor) * self.rf_v**2,
                "im2_deg": math.degrees(np.angle(self.phasor)), "gain_db": self.gain_db,
                "rf_mv": 1e3 * self.rf_v}


def record_column(text, corner, name):
    """One column of the record's extracted table at corner, by seed."""
    heading = f"Seeds at {corner}, extracted"
    match = re.search(rf"^{re.escape(heading)}\n-+\n(.*?)(?=^\S[^\n]*\n[-=]+\n|\Z)", text, re.M | re.S)
    if not match:
        raise CheckError(f"the Monte Carlo record has no table '{heading}'")
    try:
        header, *rows = table_rows(match.group(1), heading)
    except PlotError as error:
        raise CheckError(str(error)) from None
    if name not in header:
        raise CheckError(f"'{heading}' has no column '{name}'")
    column = header.index(name)
    found = {}
    for row in rows:
        if row[0] == "matched":
            continue
        try:
            found[int(row[0])] = float(row[column])
        except (ValueError, IndexError):
            raise CheckError(f"'{heading}': seed {row[0]} has a garbled {name}") from None
    return found


def record_seeds(text, corner, count):
    """Seeds 1 to count of the record's extracted table at corner. IM2 / A^2 comes from IIP2, gain
    and phase, and the tone A from that and the IM2 column."""
    try:
        phasors = record_table(text, corner)
    except LeverageError as error:
        raise CheckError(str(error)) from None
    im2_uv = record_column(text, corner, "IM2 (uV)")
    missing = [seed for seed in range(1, count + 1) if seed not in phasors or seed not in im2_uv]
    if missing:
        raise CheckError(f"the record has no seed {', '.join(map(str, missing))} at {corner}")
    seeds = []
    for number in range(1, count + 1):
        entry = phasors[number]
        if not im2_uv[number] > 0:
            raise CheckError(f"seed {number} at {corner} has an IM2 of {im2_uv[number]} uV")
        rf_v = math.sqrt(1e-6 * im2_uv[number] / abs(entry["phasor"]))
        seeds.append(Seed(number, entry["iip2_dbm"], entry["gain_db"], entry["phasor"], rf_v))
    return seeds


# calibration samples

def calibration_samples(record, seeds, knobs="both"):
    """One km_cal sample a seed: its recorded IM2 at the calibration tones, and each knob's
    leverage at the corner, the model's on the mismatch-free sample times the record's scale,
    with legs of their drawn weights."""
    if knobs not in KNOBS:
        raise CheckError(f"knobs must be one of {', '.join(KNOBS)}, got {knobs!r}")
    count = len(seeds)
    if count == 0:
        raise CheckError("no seeds to trim")
    tone2 = record.tone_v**2
    zero = {key: np.zeros(count) for key in trim.yield_fit.draw(record.sigmas, 1, seed=0)}
    l1 = tone2 * record.load_scale * trim.leverage(record.coefficients, zero, "dr_rel")
    l2 = tone2 * record.phase_scale * trim.knob_leverage(record.coefficients, zero, record.phase_key)
    weights = 2.0 ** np.arange(trim.BITS)
    load_weights = np.tile(record.load_g_lsb * weights, (count, 1))
    phase_weights = np.tile(record.phase_lsb * weights, (count, 1))
    if knobs == "load":
        full_load = abs(trim.load_shift(trim.code_of(FULL_SCALE), load_weights[0]))
        full_phase = abs(trim.phase_shift(trim.code_of(FULL_SCALE), phase_weights[0]))
        l2 = l1 * ONE_KNOB_SHARE * full_load / full_phase
    phasors = np.array([seed.phasor for seed in seeds])
    return trim.Samples(m0=tone2 * phasors, l1=l1, l2=l2, load_weights=load_weights,
                        phase_weights=phase_weights, draws=zero, im2=phasors)


def predicted(samples, loads, phases):
    """Noise-free IM2 (V at the IF, calibration tones) of each sample at signed code values."""
    return trim.residual(samples, trim.code_of(np.asarray(loads)), trim.code_of(np.asarray(phases)))


def at_pair_tones(record, seeds, phasors):
    """Phasors at the calibration tones scaled to each seed's own tones in the record."""
    return np.array([value * (seed.rf_v / record.tone_v) ** 2 for seed, value in zip(seeds, phasors)])


@dataclass
class Calibration:
    corner: str
    record: object
    samples: object
    seeds: list
    loads: np.ndarray
    phases: np.ndarray
    status: list
    counts: np.ndarray
    residual: np.ndarray


def calibrate(corner, seeds, record, knobs, folder):
    """km_cal in Icarus on each seed's sample; residuals are scaled to the seed's own tones."""
    samples = calibration_samples(record, seeds, knobs)
    codes, residuals = trim.trimmed(record, samples, folder, HARNESS_SEED)
    table = trim.read_record_output(Path(folder) / trim.TRIMMED_FILE, len(samples))
    loads, phases = (np.asarray(trim.value_of(codes[:, column])) for column in (0, 1))
    status = [trim.STATUS_NAMES[index] for index in table["status"]]
    return Calibration(corner, record, samples, seeds, loads, phases, status, table["count"],
                       at_pair_tones(record, seeds, residuals))


# each seed's own leverage

HALF_SCALE = 32
LEVERAGE_PAIRS = [{"name": "zero", "load": 0, "phase": 0}, {"name": "load_half", "load": HALF_SCALE, "phase": 0},
                  {"name": "phase_half", "load": 0, "phase": HALF_SCALE}]


def seed_samples(record, seeds, measured):
    """km_cal samples from each seed's own pairs at code zero and at half scale of each knob,
    the three readings that km_cal takes first on a chip, scaled to the calibration tones.
    measured holds, for each seed, its LEVERAGE_PAIRS by name."""
    count = len(seeds)
    weights = 2.0 ** np.arange(trim.BITS)
    load_weights = np.tile(record.load_g_lsb * weights, (count, 1))
    phase_weights = np.tile(record.phase_lsb * weights, (count, 1))
    half = trim.code_of(HALF_SCALE)
    load_unit = float(trim.load_shift(half, load_weights[0]))
    phase_unit = float(trim.phase_shift(half, phase_weights[0]))
    m0, l1, l2 = [], [], []
    for entry in measured:
        if entry is None:
            raise CheckError("a seed's leverage pairs failed")
        missing = [pair["name"] for pair in LEVERAGE_PAIRS if pair["name"] not in entry]
        if missing:
            raise CheckError(f"a seed has no {', '.join(missing)} pair")
        phasors = {name: complex(*entry[name]["im2"]) * (record.tone_v / entry[name]["rf_vpk"]) ** 2
                   for name in ("zero", "load_half", "phase_half")}
        m0.append(phasors["zero"])
        l1.append((phasors["load_half"] - phasors["zero"]) / load_unit)
        l2.append((phasors["phase_half"] - phasors["zero"]) / phase_unit)
    zero = {key: np.zeros(count) for key in trim.yield_fit.draw(record.sigmas, 1, seed=0)}
    m0 = np.array(m0)
    return trim.Samples(m0=m0, l1=np.array(l1), l2=np.array(l2), load_weights=load_weights,
                        phase_weights=phase_weights, draws=zero, im2=m0 / record.tone_v**2)


def per_lsb_uv(record, seed, leverage, lsb):
    """A leverage per unit of its knob as uV per LSB at the seed's own tones, and its angle."""
    value = leverage * lsb * (seed.rf_v / record.tone_v) ** 2
    return f"{1e6 * abs(value):.3f} at {math.degrees(np.angle(value)):+.0f}"


# plans

def planned_pairs(roles):
    """Pairs of one seed from roles {role: (load, phase)}, equal codes simulated once. Returns the
    pairs and, for each role, the name of the pair that holds it."""
    pairs, names = [], {}
    for role, (load, phase) in roles.items():
        same = [pair["name"] for pair in pairs if (pair["load"], pair["phase"]) == (load, phase)]
        if same:
            names[role] = same[0]
        else:
            pairs.append({"name": role, "load": int(load), "phase": int(phase)})
            names[role] = role
    return pairs, names


@dataclass
class Part:
    """One signoff sim: a corner on one netlist, with the pairs planned for each seed."""
    name: str
    corner: str
    netlist: str
    plans: list
    names: list
    measured: list = field(default_factory=list)
    draws: list = field(default_factory=list)
    reasons: list = field(default_factory=list)
    cpu_s: float = 0.0


# finished runs

def inputs_digest(root=ROOT, paths=INPUTS):
    digest = hashlib.sha256()
    for name in paths:
        path = Path(root) / name
        if not path.is_file():
            raise CheckError(f"{name} is missing: run make netlists layout extract")
        digest.update(name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def store_path(store, netlist, corner, seed):
    return Path(store) / f"{netlist}_{corner}_seed{seed}.json"


def stored(store, netlist, corner, seed, pairs, digest):
    """Measured pairs and draws of an earlier run with the same inputs, or None."""
    path = store_path(store, netlist, corner, seed)
    if not path.is_file():
        return None
    data = json.loads(path.read_text())
    if data.get("digest") != digest:
        return None
    found = data.get("pairs", {})
    measured = {}
    for pair in pairs:
        match = [entry for entry in found.values() if (entry.get("load"), entry.get("phase")) == (pair["load"], pair["phase"])]
        if not match:
            return None
        measured[pair["name"]] = match[0]
    return measured, data["draws"], 0.0


def keep(store, netlist, corner, seed, measured, draws, cpu_s, digest):
    path = store_path(store, netlist, corner, seed)
    path.parent.mkdir(parents=True, exist_ok=True)
    old = json.loads(path.read_text()) if path.is_file() else {}
    pairs = old.get("pairs", {}) if old.get("digest") == digest else {}
    for entry in measured.values():
        pairs[f"{entry['load']}_{entry['phase']}"] = entry
    cpu = (old.get("cpu_s", 0.0) if old.get("digest") == digest else 0.0) + cpu_s
    path.write_text(json.dumps({"digest": digest, "draws": draws, "pairs": pairs, "cpu_s": cpu}, indent=1))


# simulation

def simulate(corner, samples, jobs, out, plan_path, log):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", str(samples),
               "-j", str(jobs), "--out", str(out)]
    print("$ " + " ".join(command), flush=True)
    started = time.time()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"TRIMMED_PAIR_PLAN": str(plan_path)})
    print(done.stdout + done.stderr, end="", flush=True)
    if done.returncode:
        log.append(f"signoff sim {BENCH} at {corner} exited {done.returncode}")
    return started


def failure_reason(folder):
    for name in ("command.log", "run.log"):
        path = Path(folder) / name
        if path.is_file():
            lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
            if lines:
                return f"{name}: {lines[-1]}"
    return "the run left no log"


def read_run(folder, started, seed, netlist, pairs):
    """The measured pairs of one run, checked against what was planned: (pairs, draws, CPU s)."""
    path = Path(folder) / RESULTS
    if not path.is_file():
        raise CheckError(f"no {RESULTS} ({failure_reason(folder)})")
    if path.stat().st_mtime < started:
        raise CheckError(f"{RESULTS} is older than this run")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CheckError(f"{RESULTS} is garbled: {error}") from None
    if data.get("seed") != seed or data.get("netlist") != netlist:
        raise CheckError(f"{RESULTS} holds seed {data.get('seed')} on the {data.get('netlist')} netlist, "
                         f"planned seed {seed} on the {netlist}")
    found = data.get("pairs", {})
    planned = sorted(pair["name"] for pair in pairs)
    if sorted(found) != planned:
        raise CheckError(f"{RESULTS} holds pairs {sorted(found)}, planned {planned}")
    for pair in pairs:
        entry = found[pair["name"]]
        if (entry.get("load"), entry.get("phase")) != (pair["load"], pair["phase"]):
            raise CheckError(f"pair {pair['name']} ran at codes {entry.get('load')}, {entry.get('phase')}, "
                             f"planned {pair['load']}, {pair['phase']}")
        try:
            numbers = [float(value) for value in list(entry["im2"]) + list(entry["odd"])
                       + [entry["iip2_dbm"], entry["gain_db"], entry["rf_vpk"], entry["offset_v"]]]
        except (KeyError, TypeError, ValueError):
            raise CheckError(f"pair {pair['name']} is incomplete in {RESULTS}") from None
        if len(numbers) != 8 or not all(math.isfinite(number) for number in numbers):
            raise CheckError(f"pair {pair['name']} has a missing or non-finite figure")
    draws = data.get("draws")
    if not isinstance(draws, dict) or not draws or not all(
            isinstance(value, (int, float)) and math.isfinite(value) for value in draws.values()):
        raise CheckError(f"{RESULTS} holds no mismatch draws")
    try:
        cpu_s = float(data["cpu_s"])
    except (KeyError, TypeError, ValueError):
        raise CheckError(f"{RESULTS} gives no CPU time") from None
    return {pair["name"]: found[pair["name"]] for pair in pairs}, draws, cpu_s


def run_part(part, jobs, log, digest, store=STORE):
    """Simulate every seed of part whose pairs are not stored from an earlier run."""
    results = [stored(store, part.netlist, part.corner, seed, pairs, digest) for seed, pairs in part.plans]
    missing = [index for index, found in enumerate(results) if found is None]
    # signoff runs two samples at least
    if len(missing) == 1:
        missing.append(next(index for index in range(len(part.plans)) if index != missing[0]))
    if missing:
        plan_path = RUNS / f"{part.name}.plan.json"
        plan = {"netlist": part.netlist,
                "runs": {part.corner: [{"seed": part.plans[index][0], "pairs": part.plans[index][1]}
                                       for index in missing]}}
        plan_path.parent.mkdir(parents=True, exist_ok=True)
        plan_path.write_text(json.dumps(plan, indent=1))
        out = RUNS / "sim" / part.name
        started = simulate(part.corner, len(missing), jobs, out, plan_path, log)
        for sample, index in enumerate(missing, 1):
            seed, pairs = part.plans[index]
            folder = out / "spec" / BENCH / f"{part.corner}_sample_{sample}"
            try:
                results[index] = read_run(folder, started, seed, part.netlist, pairs)
            except CheckError as error:
                results[index] = error
                continue
            keep(store, part.netlist, part.corner, seed, *results[index], digest)
            part.cpu_s += results[index][2]
    for (seed, _), found in zip(part.plans, results):
        if isinstance(found, CheckError):
            part.measured.append(None)
            part.draws.append(None)
            part.reasons.append(str(found))
            log.append(f"{part.name}, seed {seed}: {found}")
        else:
            part.measured.append(found[0])
            part.draws.append(found[1])
            part.reasons.append("")


# results

def pair_figures(entry):
    """A measured pair in iip2_mc's names."""
    phasor = complex(*entry["im2"])
    return {"iip2_dbm": entry["iip2_dbm"], "im2_uv": 1e6 * abs(phasor),
            "im2_deg": math.degrees(np.angle(phasor)), "odd_uv": 1e6 * abs(complex(*entry["odd"])),
            "gain_db": entry["gain_db"], "rf_mv": 1e3 * entry["rf_vpk"], "offset_mv": 1e3 * entry["offset_v"]}


def role_result(part, index, role):
    """The pair that holds role for the index-th seed of part, as an iip2_mc Result."""
    seed = str(part.plans[index][0])
    if part.measured[index] is None:
        return Result(seed, reason=part.reasons[index])
    return Result(seed, pair_figures(part.measured[index][part.names[index][role]]))


def summary(name, netlist, results):
    corner = Corner(name, netlist, results, Result("matched"), problems=[])
    iip2_mc.estimate(corner)
    return corner


def draws_agree(first, second):
    if first is None or second is None or sorted(first) != sorted(second):
        return False
    return all(abs(first[key] - second[key]) <= 1e-9 * max(abs(first[key]), 1e-12) for key in first)


def stored_cpu(store, digest):
    """CPU minutes of every stored session on these inputs, and the pairs they hold."""
    minutes, pairs = 0.0, 0
    for path in Path(store).glob("*.json"):
        data = json.loads(path.read_text())
        if data.get("digest") == digest:
            minutes += data.get("cpu_s", 0.0) / 60
            pairs += len(data.get("pairs", {}))
    return minutes, pairs


# tables

def fmt(value, digits=2):
    return "failed" if value is None else f"{value:.{digits}f}"


def figure(result, name, digits=2):
    return f"failed: {result.reason}" if result.figures is None else f"{result.figures[name]:.{digits}f}"


def estimate_row(label, corner, codes, untrimmed):
    both = None if corner.percentile is None else min(corner.percentile, corner.half_normal)
    return [label, corner.name, codes, f"{iip2_mc.measured_count(corner)} of {len(corner.seeds)}",
            fmt(untrimmed.percentile), fmt(untrimmed.half_normal), fmt(corner.percentile),
            fmt(corner.half_normal), "met" if both is not None and both >= AIM_DBM else "missed"]


ESTIMATE_HEADINGS = ["Run", "Corner", "Codes", "Seeds measured", "Untrimmed 5th percentile (dBm)",
                     "Untrimmed half-normal (dBm)", "Trimmed 5th percentile (dBm)",
                     "Trimmed half-normal (dBm)", f"Aim +{AIM_DBM:.0f} dBm"]


def seed_headings(zero):
    return (["Seed", "Untrimmed (dBm)"] + (["Code zero (dBm)"] if zero else [])
            + ["Load code", "Phase code", "Status", "Measurements", "Predicted residual (uV)",
               "Measured residual (uV)", "Trimmed IIP2 (dBm)"])


def seed_rows(calibration, part, zero=False):
    rows = []
    for index, seed in enumerate(calibration.seeds):
        trimmed = role_result(part, index, "trimmed")
        row = [str(seed.number), f"{seed.iip2_dbm:.2f}"]
        if zero:
            row.append(figure(role_result(part, index, "zero"), "iip2_dbm"))
        row += [str(calibration.loads[index]), str(calibration.phases[index]), calibration.status[index],
                str(calibration.counts[index]), f"{1e6 * abs(calibration.residual[index]):.3f}",
                figure(trimmed, "im2_uv", 3), figure(trimmed, "iip2_dbm")]
        rows.append(row)
    return rows


SWING_HEADINGS = ["Seed", f"Untrimmed at {SWING_TO} (dBm)", f"{SWING_FROM} load code", f"{SWING_FROM} phase code",
                  "Predicted residual (uV)", "Measured residual (uV)", "IIP2 (dBm)"]


def swing_rows(cold, hot, part):
    residual = at_pair_tones(hot.record, hot.seeds, predicted(hot.samples, cold.loads, cold.phases))
    rows = []
    for index, seed in enumerate(hot.seeds):
        result = role_result(part, index, "swing")
        rows.append([str(seed.number), f"{seed.iip2_dbm:.2f}", str(cold.loads[index]), str(cold.phases[index]),
                     f"{1e6 * abs(residual[index]):.3f}", figure(result, "im2_uv", 3), figure(result, "iip2_dbm")])
    return rows


OWN_HEADINGS = ["Seed", "Untrimmed (dBm)", "Code zero (dBm)", "Knob 1, corner (uV/LSB, deg)",
                "Knob 2, corner (uV/LSB, deg)", "Knob 1, own (uV/LSB, deg)", "Knob 2, own (uV/LSB, deg)",
                "Load code", "Phase code", "Status", "Predicted residual (uV)", "Measured residual (uV)",
                "Trimmed IIP2 (dBm)"]


def movement(calibration, part):
    """Median over the trimmed seeds of the IM2 change that the pair measured over the change
    that the sample predicted, as (magnitude ratio, angle in degrees, seeds), or None."""
    ratios = []
    for index, seed in enumerate(calibration.seeds):
        if part.measured[index] is None or (calibration.loads[index], calibration.phases[index]) == (0, 0):
            continue
        entry = part.measured[index][part.names[index]["trimmed"]]
        start = seed.phasor * seed.rf_v**2
        measured = complex(*entry["im2"]) * (seed.rf_v / entry["rf_vpk"]) ** 2 - start
        predicted_change = calibration.residual[index] - start
        if predicted_change != 0:
            ratios.append(measured / predicted_change)
    if not ratios:
        return None
    ratios = np.array(ratios)
    return float(np.median(np.abs(ratios))), float(np.median(np.degrees(np.abs(np.angle(ratios))))), len(ratios)


def movement_words(corner, found):
    if found is None:
        return ""
    ratio, angle, count = found
    return (f"At {corner} the pairs moved the IM2 by a median of {ratio:.2f} times the change that the "
            f"sample predicted, {angle:.0f} degrees away from it in the median, over the {count} seeds "
            "that left code zero.")


REORDER_HEADINGS = ["Seed", "Extracted (dBm)", "Reordered (dBm)", "IM2 difference (uV)", "Same draws"]


def reorder_rows(calibration, extracted, reordered):
    rows = []
    for index, seed in enumerate(calibration.seeds[:len(reordered.plans)]):
        first = role_result(extracted, index, "trimmed")
        second = role_result(reordered, index, "trimmed")
        difference = None
        if first.figures is not None and second.figures is not None:
            phasors = [complex(*part.measured[index][part.names[index]["trimmed"]]["im2"])
                       for part in (extracted, reordered)]
            difference = 1e6 * abs(phasors[1] - phasors[0])
        rows.append([str(seed.number), figure(first, "iip2_dbm"), figure(second, "iip2_dbm"),
                     fmt(difference, 3), "yes" if draws_agree(extracted.draws[index], reordered.draws[index]) else "no"])
    return rows


def print_table(title, headings, rows):
    print(f"\n{title}")
    lines = [headings] + rows
    widths = [max(len(str(line[column])) for line in lines) for column in range(len(headings))]
    for line in lines:
        print("  ".join(str(cell).rjust(width) for cell, width in zip(line, widths)))


# document

def write_doc(context):
    title = "Trimmed IIP2 on the transistors"
    lines = [".. Generated by benches/iip2_trim.py and by `make iip2-trim`, do not edit.", "",
             title, "=" * len(title), ""]
    records = ", ".join(f"{path.relative_to(ROOT)} at {corner}" for corner, path in context["records"].items())
    lines += paragraph(
        f"This record checks the IIP2 trim on transistors. It was written at commit {context['commit']} "
        "from pairs that are kept while the netlists, the trim DAC and the pair deck stay as they are "
        "(build/iip2_trim/store). Each of "
        f"seeds 1 to {context['samples']} of the extracted Monte Carlo record (doc/iip2_mc.rst, "
        f"made at commit {context['record_commit']}) is trimmed by km_cal itself, running in Icarus "
        "against the detector model with its quantisation and seeded noise. km_cal works on a "
        "calibration sample made from that seed's recorded IM2 phasor and the corner's knob leverage. "
        "One RF polarity pair of the iip2_pair deck at the found codes, on the same seed, then gives "
        "the trimmed IIP2. The pairs simulate the netlist of the sign-off rows (signoff/kokanee.toml): "
        "km_gm, km_quad and km_lobuf extracted from their layouts (capacitance only, fingers merged), "
        "km_bias and km_trim as schematics with their estimated wire loads, km_trim being the whole "
        "DAC (km_trim_full) so that the codes act.")
    lines += paragraph(
        "The sample's IM2 at code zero is the seed's recorded IM2 / A^2 times the square of the trim "
        f"record's calibration tone at the RF pins ({context['tones']}), about four times the IM2 "
        "that the Monte Carlo record read with its 18.8 mV tones. "
        "Each knob's leverage is the model's on the mismatch-free sample times the trim record's "
        f"scale for that knob ({records}), and its legs have their drawn weights, so the low bits "
        "follow the model. A seed that needs no trim keeps code zero and still gets its pair. "
        "Residuals are IM2 magnitudes at the seed's own 18.8 mV tones, predicted by its sample at "
        f"the found codes and measured by the pair. The codes found at {SWING_FROM} are also applied "
        f"at {SWING_TO} on the same seeds, which shows what the trim keeps over the temperature swing "
        "without a new calibration.")

    lines += ["Estimates", "---------", ""]
    lines += paragraph(
        "The estimates are those of the Monte Carlo record: numpy's 5th percentile of the seeds' "
        "IIP2, and the IIP2 at 1.96 times the rms IM2 (half-normal). The untrimmed figures are the "
        "record's on the same seeds, so they differ from its 40-seed figures. The aim is "
        f"+{AIM_DBM:.0f} dBm by both estimates at both slow corners.")
    lines += list_table(ESTIMATE_HEADINGS, context["estimates"]) + [""]
    lines += paragraph(" ".join([context["verdict"]] + [words for words in context["movement"] if words]))

    for corner, rows in context["seed_tables"].items():
        heading = f"Seeds at {corner}"
        lines += [heading, "-" * len(heading), ""]
        lines += paragraph(f"Extracted core, {corner_words(corner)}.")
        lines += list_table(seed_headings(context["zero"]), rows) + [""]

    heading = f"{SWING_FROM} codes at {SWING_TO}"
    lines += [heading, "-" * len(heading), ""]
    if "swing" in context:
        lines += paragraph(f"Each {SWING_TO} seed at the codes that km_cal found for the same seed at "
                           f"{SWING_FROM}. The predicted residual uses the {SWING_TO} sample.")
        lines += list_table(SWING_HEADINGS, context["swing"]) + [""]
    else:
        lines += paragraph(f"Not run: this campaign did not include both {SWING_FROM} and {SWING_TO}.")

    heading = "A second netlist"
    lines += [heading, "-" * len(heading), ""]
    if "reorder" in context:
        lines += paragraph(
            f"The {SWING_FROM} pairs of seeds 1 to {context['reorder_count']} at the found codes were repeated "
            "on the same circuit written another way. In every cell the plain capacitors and resistors (the extracted and estimated wiring) "
            "follow the device instances in reverse order, and every internal net is renamed, so ngspice "
            "numbers and orders its matrix differently. The instances keep their order, so each seed "
            "draws the same mismatch, which the last column checks on the threshold shifts of M1, M3 "
            "and M7.")
        lines += list_table(REORDER_HEADINGS, context["reorder"]) + [""]
    else:
        lines += paragraph(f"Not run: the {SWING_FROM} pairs were not repeated on a second netlist, "
                           "because the campaign's CPU budget did not allow it.")

    if "own" in context:
        heading = "Each seed's own leverage"
        lines += [heading, "-" * len(heading), ""]
        lines += paragraph(
            f"On a chip km_cal measures the IM2 at code zero and at half scale of each knob (+{HALF_SCALE}) "
            "before it searches. Those three pairs were run on the first seeds at "
            f"{SWING_FROM}, and km_cal searched again on a sample made from them alone, scaled to the "
            "calibration tones, and one pair at its codes gives the IIP2. The leverage columns give "
            "each knob's IM2 change per LSB at the seed's own tones, from the corner's trim record and "
            "from the seed's own pairs.")
        lines += list_table(OWN_HEADINGS, context["own"]) + [""]

    lines += ["Runs", "----", ""]
    lines += paragraph(context["runs_words"])
    for problem in context["log"]:
        lines += [f"- {problem}"]
    DOC.write_text("\n".join(lines).rstrip() + "\n")
    print(f"\nwrote {DOC}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=FULL_SAMPLES, help="seeds 1 to N")
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    parser.add_argument("--knobs", default="both", choices=KNOBS)
    parser.add_argument("--zero", action="store_true", help="a pair at code zero on every seed as well")
    parser.add_argument("--no-swing", action="store_true", help=f"leave out the {SWING_FROM} codes at {SWING_TO}")
    parser.add_argument("--reorder-samples", type=int, help="seeds 1 to N on the reordered netlist "
                        "(default: every seed, 0 leaves it out)")
    parser.add_argument("--seed-leverage", type=int, default=0, help=f"seeds 1 to N at {SWING_FROM} trimmed "
                        "again on their own leverage, measured at half scale of each knob (0 or 2 to --samples)")
    parser.add_argument("--record", action="store_true", help="write the record document")
    parser.add_argument("--jobs", type=int, default=3, help="signoff sim -j")
    args = parser.parse_args()
    if args.samples < 2 or args.jobs < 1:
        parser.error("samples must be at least 2 and jobs at least 1")
    reorder = args.samples if args.reorder_samples is None else args.reorder_samples
    if reorder == 1 or not 0 <= reorder <= args.samples:
        parser.error("the reordered netlist takes 0, or 2 to --samples seeds")
    if args.seed_leverage == 1 or not 0 <= args.seed_leverage <= args.samples:
        parser.error("--seed-leverage takes 0, or 2 to --samples seeds")

    log = []
    text = RECORD.read_text()
    digest = inputs_digest()
    calibrations, records = {}, {}
    for corner in args.corners:
        records[corner] = trim_record_path(corner)
        calibrations[corner] = calibrate(corner, record_seeds(text, corner, args.samples),
                                         corner_record(records[corner], corner), args.knobs, RUNS / f"cal_{corner}")

    # the pairs of each seed
    swing = not args.no_swing and SWING_FROM in calibrations and SWING_TO in calibrations
    parts = {}
    for corner, calibration in calibrations.items():
        plans, names = [], []
        for index, seed in enumerate(calibration.seeds):
            roles = {"trimmed": (calibration.loads[index], calibration.phases[index])}
            if corner == SWING_TO and swing:
                roles["swing"] = (calibrations[SWING_FROM].loads[index], calibrations[SWING_FROM].phases[index])
            if args.zero:
                roles["zero"] = (0, 0)
            pairs, held = planned_pairs(roles)
            plans.append((seed.number, pairs))
            names.append(held)
        parts[corner] = Part(corner, corner, "extracted", plans, names)
    if SWING_FROM in calibrations and reorder:
        plans = [(seed, [dict(pairs[0])]) for seed, pairs in parts[SWING_FROM].plans[:reorder]]
        parts["reordered"] = Part("reordered", SWING_FROM, "reordered", plans,
                                  [{"trimmed": pairs[0]["name"]} for _, pairs in plans])

    for part in parts.values():
        run_part(part, args.jobs, log, digest)

    # each seed's own leverage, then km_cal on it and a pair at its codes
    if args.seed_leverage and SWING_FROM in calibrations:
        cold = calibrations[SWING_FROM]
        count = args.seed_leverage
        steps = Part("leverage", SWING_FROM, "extracted", [(seed.number, [dict(pair) for pair in LEVERAGE_PAIRS])
                                                             for seed in cold.seeds[:count]],
                     [{pair["name"]: pair["name"] for pair in LEVERAGE_PAIRS}] * count)
        run_part(steps, args.jobs, log, digest)
        parts["leverage"] = steps
        if all(entry is not None for entry in steps.measured):
            own = seed_samples(cold.record, cold.seeds[:count], steps.measured)
            codes, residuals = trim.trimmed(cold.record, own, RUNS / "cal_own", HARNESS_SEED)
            table = trim.read_record_output(RUNS / "cal_own" / trim.TRIMMED_FILE, count)
            loads, phases = (np.asarray(trim.value_of(codes[:, column])) for column in (0, 1))
            again = Part("own", SWING_FROM, "extracted",
                         [(seed.number, [{"name": "own", "load": int(load), "phase": int(phase)}])
                          for seed, load, phase in zip(cold.seeds, loads, phases)],
                         [{"own": "own"}] * count)
            run_part(again, args.jobs, log, digest)
            parts["own"] = again
            context_own = {"samples": own, "loads": loads, "phases": phases, "table": table,
                           "residual": at_pair_tones(cold.record, cold.seeds[:count], residuals)}
        else:
            context_own = None

    # estimates and tables
    estimates, context = [], {"log": log, "zero": args.zero, "seed_tables": {}, "movement": []}
    for corner, calibration in calibrations.items():
        part = parts[corner]
        untrimmed = summary(corner, "record", [Result(str(seed.number), seed.figures()) for seed in calibration.seeds])
        count = range(len(calibration.seeds))
        trimmed = summary(corner, "extracted", [role_result(part, index, "trimmed") for index in count])
        estimates.append(estimate_row(f"trimmed at {corner}", trimmed, f"found at {corner}", untrimmed))
        context["seed_tables"][corner] = seed_rows(calibration, part, args.zero)
        context["movement"].append(movement_words(corner, movement(calibration, part)))
        print(context["movement"][-1])
        print_table(f"{corner}, extracted, codes found at {corner}", seed_headings(args.zero),
                    context["seed_tables"][corner])
        if corner == SWING_TO and swing:
            swung = summary(corner, "extracted", [role_result(part, index, "swing") for index in count])
            estimates.append(estimate_row("temperature swing", swung, f"found at {SWING_FROM}", untrimmed))
            context["swing"] = swing_rows(calibrations[SWING_FROM], calibration, part)
            print_table(f"{SWING_TO} at the {SWING_FROM} codes", SWING_HEADINGS, context["swing"])
        if corner == SWING_FROM and "reordered" in parts:
            again = summary(corner, "reordered", [role_result(parts["reordered"], index, "trimmed")
                                                  for index in range(reorder)])
            same = summary(corner, "extracted", [role_result(part, index, "trimmed") for index in range(reorder)])
            before = summary(corner, "record", [Result(str(seed.number), seed.figures())
                                                for seed in calibration.seeds[:reorder]])
            if reorder < len(calibration.seeds):
                estimates.append(estimate_row(f"trimmed at {corner}, seeds 1 to {reorder}", same,
                                              f"found at {corner}", before))
            estimates.append(estimate_row("reordered netlist", again, f"found at {corner}", before))
            context["reorder"] = reorder_rows(calibration, part, parts["reordered"])
            print_table(f"{corner}, reordered netlist", REORDER_HEADINGS, context["reorder"])
            unequal = [row[0] for row in context["reorder"] if row[-1] != "yes"]
            if unequal:
                log.append(f"the reordered netlist drew other mismatch on seeds {', '.join(unequal)}")
    if "leverage" in parts:
        cold = calibrations[SWING_FROM]
        rows = []
        for index, seed in enumerate(cold.seeds[:args.seed_leverage]):
            zero = role_result(parts["leverage"], index, "zero")
            row = [str(seed.number), f"{seed.iip2_dbm:.2f}", figure(zero, "iip2_dbm"),
                   per_lsb_uv(cold.record, seed, cold.samples.l1[index], cold.record.load_g_lsb),
                   per_lsb_uv(cold.record, seed, cold.samples.l2[index], cold.record.phase_lsb)]
            if context_own is None:
                row += ["failed"] * 8
            else:
                own, result = context_own["samples"], role_result(parts["own"], index, "own")
                row += [per_lsb_uv(cold.record, seed, own.l1[index], cold.record.load_g_lsb),
                        per_lsb_uv(cold.record, seed, own.l2[index], cold.record.phase_lsb),
                        str(context_own["loads"][index]), str(context_own["phases"][index]),
                        trim.STATUS_NAMES[context_own["table"]["status"][index]],
                        f"{1e6 * abs(context_own['residual'][index]):.3f}", figure(result, "im2_uv", 3),
                        figure(result, "iip2_dbm")]
            rows.append(row)
        context["own"] = rows
        print_table(f"{SWING_FROM}, each seed's own leverage", OWN_HEADINGS, rows)
        if context_own is not None:
            own_corner = summary(SWING_FROM, "extracted", [role_result(parts["own"], index, "own")
                                                           for index in range(args.seed_leverage)])
            before = summary(SWING_FROM, "record", [Result(str(seed.number), seed.figures())
                                                    for seed in cold.seeds[:args.seed_leverage]])
            estimates.append(estimate_row(f"own leverage, seeds 1 to {args.seed_leverage}", own_corner,
                                          "found on each seed's own leverage", before))
    print_table("Estimates", ESTIMATE_HEADINGS, estimates)

    this_run = sum(part.cpu_s for part in parts.values()) / 60
    campaign, stored_pairs = stored_cpu(STORE, digest)
    print(f"\nCPU time of the pairs' sessions: {this_run:.1f} minutes in this call, "
          f"{campaign:.1f} minutes for the {stored_pairs} stored pairs on these inputs")
    for problem in log:
        print(f"FAIL {problem}")

    if args.record:
        missed = [row[0] for row in estimates if row[-1] != "met"]
        pairs = sum(len(pairs) for part in parts.values() for _, pairs in part.plans)
        full = FULL_SAMPLES * (len(CORNERS) + 2)
        held = [f"seeds 1 to {args.samples} at {' and '.join(calibrations)}"]
        if reorder:
            held.append(f"seeds 1 to {reorder} on the reordered netlist")
        if args.seed_leverage:
            held.append(f"seeds 1 to {args.seed_leverage} on their own leverage")
        scope_held = " It covers " + ", ".join(held[:-1]) + (" and " if len(held) > 1 else "") + held[-1] + "."
        scope = (f" The full plan, seeds 1 to {FULL_SAMPLES} at both slow corners with the swing and "
                 f"the second netlist, is {full} pairs, about {full * campaign / stored_pairs:.0f} CPU minutes "
                 f"at this campaign's {campaign / stored_pairs:.1f} minutes a pair."
                 if stored_pairs and pairs < full else "")
        context |= {"reorder_count": reorder,
                    "tones": ", ".join(f"{1e3 * calibration.record.tone_v:.1f} mV at {corner}"
                                       for corner, calibration in calibrations.items()),
                    "estimates": estimates, "records": records, "samples": args.samples,
                    "commit": commit(), "record_commit": record_commit(text),
                    "verdict": ("Every run meets the aim by both estimates." if not missed else
                                "No run meets the aim by both estimates." if len(missed) == len(estimates) else
                                f"{len(estimates) - len(missed)} of the {len(estimates)} runs "
                                f"{'meets' if len(estimates) - len(missed) == 1 else 'meet'} the aim by both "
                                "estimates, as the last column shows."),
                    "runs_words": (f"The record holds {pairs} polarity pairs, simulated {args.jobs} at a time "
                                   f"with one ngspice thread each, in {campaign:.1f} CPU minutes of ngspice "
                                   "sessions." + scope_held + scope + (" Every run finished." if not log else " These runs failed:"))}
        write_doc(context)
    if log:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"iip2_trim: {error}", file=sys.stderr)
        sys.exit(1)
