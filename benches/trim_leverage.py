"""IM2 leverage of the trim's knob candidates on the extracted core (make trim-leverage)."""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from doc.plots import list_table  # noqa: E402
from iip2_mc import commit  # noqa: E402
from measure import leverage as lev  # noqa: E402
from measure.leverage import LeverageError  # noqa: E402

CONFIG = "signoff/kokanee.toml"
LIMITS = ROOT / "signoff/kokanee.limits.toml"
RECORD = ROOT / "doc/iip2_mc.rst"
DOC = ROOT / "doc/trim.rst"
RUNS = ROOT / "build/trim_leverage"
CORNERS = ["tt", "ss_cold", "ss_hot"]
SLOW = ["ss_cold", "ss_hot"]
SEEDS_PER_CORNER = 4

# 20 mV a side per tone at the sources, about 38 mV per tone at the pins
TONE = 0.02
SECOND_TONE = {"f5": 2.465e9, "f10": 2.470e9}
FREQUENCY_WORDS = {"f5": "5 MHz", "f10": "10 MHz"}

# Knob 1 as a share g of the ifp load's conductance. The null leg (g = 1e-6) moves the IM2 by
# a thousandth of a microvolt, so what it reads is the solver's floor.
KNOB1 = {"leg2": {"g": 0.02}, "leg5": {"g": 0.05}}
NULL = {"g": 1e-6}


@dataclass(frozen=True)
class Candidate:
    key: str
    name: str
    keys: tuple
    size: float
    unit: str
    scale: float
    limit: float

    def step(self, size=None):
        return {key: self.size if size is None else size for key in self.keys}


# Each candidate's main step stands well above the floor, and half of it checks linearity. The
# limit bounds the full-scale run: a range beyond it is not simulated.
CANDIDATES = [
    Candidate("a", "capacitor from ifp to vss", ("cknob",), 2e-12, "pF", 1e12, 50e-12),
    Candidate("b", "common mode of the M3/M4 pair's gates", ("step3", "step4"), 20e-3, "mV", 1e3, 0.3),
    Candidate("c", "offset at M1's gate", ("stepgm",), 20e-3, "mV", 1e3, 0.3),
    Candidate("d", "offset of gp against gn (M3 and M6)", ("step3", "step6"), 20e-3, "mV", 1e3, 0.3),
]
BY_KEY = {candidate.key: candidate for candidate in CANDIDATES}
# knob 1 is stated per percent of load change, g / (1 + g)
KNOB1_SCALE = 100.0
LEG_LIMIT = 1.0
LEAST_ANGLE_DEG = 60.0
FLOOR_RATIO = 5.0


# plan

def knob_steps(null=True, knob1_pair=True, halves=False):
    steps = {"base": {}} | ({"null": dict(NULL)} if null else {})
    steps |= KNOB1 if knob1_pair else {"leg5": KNOB1["leg5"]}
    steps |= {candidate.key: candidate.step() for candidate in CANDIDATES}
    if halves:
        steps |= {f"{candidate.key}_half": candidate.step(candidate.size / 2) for candidate in CANDIDATES}
    return steps


def condition(name, steps, tone=TONE):
    return {"name": name, "second": SECOND_TONE[name], "tone": tone, "steps": steps}


def build_plan(seeds):
    """Every run by corner and sample. The mismatch-free mixer carries the linearity steps and
    the floor at both frequencies; each seed carries the floor at 5 MHz only."""
    runs = {}
    for corner in CORNERS:
        runs[f"{corner}/matched"] = [condition("f5", knob_steps(halves=True)),
                                     condition("f10", knob_steps(knob1_pair=False))]
    for corner, chosen in seeds.items():
        for seed in chosen:
            runs[f"{corner}/seed{seed}"] = [condition("f5", knob_steps(knob1_pair=False)),
                                            condition("f10", knob_steps(null=False, knob1_pair=False))]
    return {"tone": TONE, "seeds": seeds, "runs": runs}


def full_scale_plan(ranges):
    """One pair a knob at its full scale, at every corner with mismatch off."""
    steps = {"base": {}}
    skipped = {}
    share = ranges.get("knob1")
    if share is None or share >= LEG_LIMIT:
        skipped["knob1"] = "no finite range" if share is None else f"range g = {share:.2f}"
    else:
        steps["knob1"] = {"g": share}
    for candidate in CANDIDATES:
        value = ranges.get(candidate.key)
        if value is None or value > candidate.limit:
            skipped[candidate.key] = ("no finite range" if value is None else
                                      f"range {value * candidate.scale:.3g} {candidate.unit}")
        else:
            steps[candidate.key] = candidate.step(value)
    runs = {f"{corner}/matched": [condition("f5", steps)] for corner in CORNERS}
    return {"tone": TONE, "seeds": {}, "runs": runs}, skipped


# simulation

def simulate(corners, samples, out, plan_path, results, jobs, log):
    command = ["signoff", "sim", CONFIG, "trim_pairs", "--corner", ",".join(corners),
               "--samples", str(samples), "-j", str(jobs), "--out", str(out)]
    print("$ " + " ".join(command), flush=True)
    env = os.environ | {"TRIM_PLAN": str(plan_path), "TRIM_RESULTS": str(results)}
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)
    print(done.stdout + done.stderr, end="", flush=True)
    if done.returncode:
        log.append(f"``{' '.join(command[:-2])}`` exited {done.returncode}")
    return " ".join(command)


def readback(corner, samples, out, jobs, log):
    """The Monte Carlo deck's draws of M1, M3 and M7 at seeds 1 to samples."""
    command = ["signoff", "sim", CONFIG, "iip2_readback", "--corner", corner, "--samples",
               str(samples), "-j", str(jobs), "--out", str(out)]
    print("$ " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        log.append(f"iip2_readback at {corner} exited {done.returncode}")
    draws = {}
    for seed in range(1, samples + 1):
        path = out / "spec" / "iip2_readback" / f"{corner}_sample_{seed}" / "run.log"
        if not path.is_file():
            continue
        text = path.read_text(errors="replace")
        found = dict(re.findall(r"^(m[137]_delvto) = (\S+)$", text, re.M))
        if len(found) == 3:
            draws[seed] = {name: float(value) for name, value in found.items()}
    return draws


# the Monte Carlo record

def record_table(text, corner, netlist="extracted"):
    heading = f"Seeds at {corner}, {netlist}"
    match = re.search(rf"^{re.escape(heading)}\n-+\n(.*?)(?=^\S[^\n]*\n[-=]+\n|\Z)", text, re.M | re.S)
    if not match:
        raise LeverageError(f"the Monte Carlo record has no table '{heading}'")
    header, *rows = list_table(match.group(1), heading)
    return lev.seed_phasors(header, rows)


def record_matched(text, corner, netlist="extracted"):
    """IM2 / A^2 of the record's mismatch-free run at a corner."""
    heading = f"Seeds at {corner}, {netlist}"
    match = re.search(rf"^{re.escape(heading)}\n-+\n(.*?)(?=^\S[^\n]*\n[-=]+\n|\Z)", text, re.M | re.S)
    if not match:
        raise LeverageError(f"the Monte Carlo record has no table '{heading}'")
    header, *rows = list_table(match.group(1), heading)
    found = [row for row in rows if row[:1] == ["matched"]]
    if len(found) != 1:
        raise LeverageError(f"'{heading}' holds {len(found)} matched rows")
    try:
        values = {name: float(found[0][header.index(name)]) for name in ("IIP2 (dBm)", "IM2 (deg)", "Gain (dB)")}
    except ValueError as error:
        raise LeverageError(f"'{heading}': the matched row is garbled ({error})") from None
    return lev.record_phasor(values["IIP2 (dBm)"], values["Gain (dB)"], values["IM2 (deg)"])


def record_commit(text):
    found = re.search(r"at commit\s+(\w+)", text)
    return found[1] if found else "unknown"


# leverage of each step

@dataclass
class Lever:
    knob: str
    corner: str
    label: str
    frequency: str
    per_unit: complex
    tone_vpk: float
    size: float
    change_uv: float
    floor_uv: float
    offset_mv: float
    gain_db: float
    angle: float = None


def scale_of(knob):
    return KNOB1_SCALE if knob.startswith("1") else BY_KEY[knob.split("_")[0]].scale


def unit_of(knob):
    return "%" if knob.startswith("1") else BY_KEY[knob.split("_")[0]].unit


def display(lever):
    """Leverage per display unit (per percent, pF or mV) as V/V^2 and as uV at the run's tones."""
    per = lever.per_unit / scale_of(lever.knob)
    return per, 1e6 * abs(per) * lever.tone_vpk**2


def area(pair):
    return lev.per_area(complex(*pair["im2"]), pair["rf_vpk"])


def step_size(knob, pair, candidate=None):
    """The step in SI units: knob 1 as its load change g / (1 + g)."""
    if candidate is None:
        return lev.compressed(pair["g"])
    return candidate.size / 2 if knob.endswith("_half") else candidate.size


def run_levers(corner, label, frequency, pairs, sizes=None):
    """Every step of one run against its base. sizes overrides the planned candidate steps."""
    base = pairs["base"]
    tone = base["rf_vpk"]
    floor = None
    if "null" in pairs:
        floor = 1e6 * abs(area(pairs["null"]) - area(base)) * tone**2
    found = {}
    for name, pair in pairs.items():
        if name in ("base", "null"):
            continue
        if name.startswith("leg") or name == "knob1":
            knob = "1" if name in ("leg5", "knob1") else "1_" + name
            size = lev.compressed(pair["g"])
        else:
            knob = name
            candidate = BY_KEY[name.split("_")[0]]
            size = (sizes or {}).get(name) or step_size(name, pair, candidate)
        change = area(pair) - area(base)
        found[knob] = Lever(knob, corner, label, frequency, change / size, tone, size,
                            1e6 * abs(change) * tone**2, floor,
                            1e3 * (pair["offset_v"] - base["offset_v"]), pair["gain_db"] - base["gain_db"])
    if "1" in found:
        for knob, lever in found.items():
            if not knob.startswith("1") and lever.per_unit != 0:
                lever.angle = lev.axis_angle_deg(lever.per_unit, found["1"].per_unit)
    return found


def load_results(folder):
    found = {}
    for path in sorted(Path(folder).glob("*.json")):
        data = json.loads(path.read_text())
        found[(data["corner"], data["label"])] = data
    return found


def collect(plan, results, failures, sizes=None):
    """Levers by (corner, label, frequency) and base IM2 / A^2 by (corner, label) and frequency,
    with every planned run that gave none listed."""
    levers, bases = {}, {}
    for key, conditions in plan["runs"].items():
        corner, label = key.split("/")
        data = results.get((corner, label))
        if data is None:
            failures.append(f"{corner}, {label}: no result, the run did not finish")
            continue
        for planned in conditions:
            entry = data["conditions"].get(planned["name"])
            if entry is None:
                failures.append(f"{corner}, {label}, {planned['name']}: not run")
            elif entry.get("error"):
                failures.append(f"{corner}, {label}, {planned['name']}: {entry['error']}")
            elif set(entry["pairs"]) != set(planned["steps"]):
                failures.append(f"{corner}, {label}, {planned['name']}: steps differ from the plan")
            else:
                try:
                    levers[(corner, label, planned["name"])] = run_levers(corner, label, planned["name"],
                                                                          entry["pairs"], sizes)
                    bases.setdefault((corner, label), {})[planned["name"]] = area(entry["pairs"]["base"])
                except LeverageError as error:
                    failures.append(f"{corner}, {label}, {planned['name']}: {error}")
    return levers, bases


def cpu_minutes(results):
    return sum(data.get("op_cpu_s", 0) + sum(entry.get("cpu_s", 0) for entry in data["conditions"].values())
               for data in results.values()) / 60


# judging the candidates

def judged_runs(levers, knob, frequencies=("f5", "f10")):
    return [lever for (corner, label, frequency), found in levers.items()
            if frequency in frequencies and knob in found for lever in [found[knob]]]


def worst_angle(levers, knob, frequency):
    entries = [(f"{lever.corner}, {lever.label}", lever.angle) for lever in judged_runs(levers, knob, (frequency,))
               if lever.angle is not None]
    return lev.smallest(entries) if entries else (None, None)


def below_floor(levers, knob):
    """Runs where the step's change is under FLOOR_RATIO times the floor of its own run."""
    return [lever for lever in judged_runs(levers, knob)
            if lever.floor_uv is not None and lever.change_uv < FLOOR_RATIO * lever.floor_uv]


@dataclass
class Range:
    corner: str
    candidate: str
    angle: float
    knob1_share: float
    value: float
    seeds_knob1: tuple = None
    seeds_value: tuple = None
    note: str = ""


def ranges(record, levers, seeds):
    """Each knob's full scale from the record's seeds with the matched leverage, and the spread
    when each judged seed's own leverage is used instead."""
    found = []
    for corner in SLOW:
        phasors = [entry["phasor"] for entry in record[corner].values()]
        matched = levers.get((corner, "matched", "f5"), {})
        for candidate in CANDIDATES:
            if "1" not in matched or candidate.key not in matched:
                found.append(Range(corner, candidate.key, None, None, None, note="matched run missing"))
                continue
            first, second = matched["1"].per_unit, matched[candidate.key].per_unit
            try:
                share, value = lev.full_scale(phasors, first, second)
            except LeverageError as error:
                found.append(Range(corner, candidate.key, matched[candidate.key].angle, None, None, note=str(error)))
                continue
            spread_share, spread_value = [], []
            for seed in seeds[corner]:
                own = levers.get((corner, f"seed{seed}", "f5"), {})
                if "1" in own and candidate.key in own:
                    try:
                        pair = lev.full_scale(phasors, own["1"].per_unit, own[candidate.key].per_unit)
                    except LeverageError:
                        pair = (math.inf, math.inf)
                    spread_share.append(pair[0])
                    spread_value.append(pair[1])
            found.append(Range(corner, candidate.key, matched[candidate.key].angle, share, value,
                               (min(spread_share), max(spread_share)) if spread_share else None,
                               (min(spread_value), max(spread_value)) if spread_value else None))
    return found


def one_knob(record, levers):
    """5th percentile of the record's seeds with knob 1 alone at its best setting, by corner."""
    found = {}
    for corner in SLOW:
        matched = levers.get((corner, "matched", "f5"), {})
        if "1" not in matched:
            continue
        values = []
        for entry in record[corner].values():
            residual = lev.one_knob_residual(entry["phasor"], matched["1"].per_unit)
            values.append(lev.iip2_dbm(residual, entry["gain_db"]) if residual > 0 else math.inf)
        found[corner] = float(np.percentile(values, 5.0, method="linear"))
    return found


def transfer(levers, bases, seeds):
    """IM2 at 10 MHz of each judged seed, untrimmed and with the codes that cancel its 5 MHz IM2
    (a linear prediction from the steps, not a run)."""
    rows = []
    for corner in SLOW:
        for seed in seeds[corner]:
            label = f"seed{seed}"
            low, high = levers.get((corner, label, "f5")), levers.get((corner, label, "f10"))
            own = bases.get((corner, label), {})
            if not low or not high or "f5" not in own or "f10" not in own:
                continue
            for candidate in CANDIDATES:
                if candidate.key not in low or candidate.key not in high or "1" not in low or "1" not in high:
                    continue
                try:
                    x1, x2 = lev.codes(own["f5"], low["1"].per_unit, low[candidate.key].per_unit)
                except LeverageError:
                    continue
                left = own["f10"] + x1 * high["1"].per_unit + x2 * high[candidate.key].per_unit
                tone = high["1"].tone_vpk
                rows.append((corner, seed, candidate.key, 1e6 * abs(own["f10"]) * tone**2,
                             1e6 * abs(left) * tone**2, x1, x2))
    return rows



def base_gains(results):
    """Gain of each matched base pair at 5 MHz, by corner."""
    found = {}
    for (corner, label), data in results.items():
        entry = data["conditions"].get("f5", {})
        if label == "matched" and not entry.get("error") and "base" in entry.get("pairs", {}):
            found[corner] = entry["pairs"]["base"]["gain_db"]
    return found


def verdicts(levers, full_scale_levers, full_scale_gains, limits):
    """Why each candidate fails as knob 2; an empty list is a candidate that qualifies."""
    found = {}
    for candidate in CANDIDATES:
        reasons = []
        for frequency in ("f5", "f10"):
            where, angle = worst_angle(levers, candidate.key, frequency)
            if angle is None:
                reasons.append(f"no angle was measured at {FREQUENCY_WORDS[frequency]}")
            elif angle < LEAST_ANGLE_DEG:
                reasons.append(f"it lies {angle:.0f} degrees from knob 1 ({where}, {FREQUENCY_WORDS[frequency]})")
        low = below_floor(levers, candidate.key)
        if low:
            reasons.append(f"its step moves the IM2 by less than {FLOOR_RATIO:g} times the floor in "
                           f"{len(low)} runs")
        for corner in CORNERS:
            lever = full_scale_levers.get((corner, "matched", "f5"), {}).get(candidate.key)
            if lever is None:
                reasons.append(f"its full scale was not simulated at {corner}")
                continue
            gain = full_scale_gains[corner] + lever.gain_db
            least = limits["conv_gain_tt"] if corner == "tt" else limits["conv_gain"]
            if gain < least:
                reasons.append(f"its full scale leaves {gain:.2f} dB of gain at {corner}, under {least:g} dB")
        found[candidate.key] = reasons
    return found


def least_angle(levers, key):
    """Smallest angle to knob 1 at either frequency, -1 where none was measured."""
    angles = [worst_angle(levers, key, frequency)[1] for frequency in ("f5", "f10")]
    angles = [angle for angle in angles if angle is not None]
    return min(angles) if angles else -1.0


def choose(levers, found_verdicts):
    """The qualifying candidate that lies furthest from knob 1 at its worst, or None."""
    qualified = [key for key, reasons in found_verdicts.items() if not reasons]
    return max(qualified, key=lambda key: least_angle(levers, key)) if qualified else None


def gain_limits():
    with open(LIMITS, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    return {"conv_gain_tt": rows["conv_gain_tt"]["min"], "conv_gain": rows["conv_gain"]["min"]}


def check_draws(results, reference, seeds, failures):
    """Each seeded run must carry the Monte Carlo deck's draws of that seed."""
    for corner in SLOW:
        for seed in seeds[corner]:
            data = results.get((corner, f"seed{seed}"))
            if data is None:
                continue
            expected = reference.get(corner, {}).get(seed)
            if expected is None:
                failures.append(f"{corner}, seed {seed}: the Monte Carlo deck's draws were not read back")
            elif any(not math.isclose(data["draws"].get(name, math.nan), value, rel_tol=1e-6, abs_tol=1e-12)
                     for name, value in expected.items()):
                failures.append(f"{corner}, seed {seed}: the draws differ from the Monte Carlo deck's, "
                                f"so the run is not that seed")


# document

def write_table(headings, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for line in [headings] + rows:
        lines.append(f"   * - {line[0]}")
        lines.extend(f"     - {cell}".rstrip() for cell in line[1:])
    return lines + [""]


def paragraph(text):
    return textwrap.fill(text, width=95).splitlines() + [""]


def heading(text, mark="-"):
    return [text, mark * len(text), ""]


def knob_words(knob):
    if knob == "1":
        return "knob 1"
    if knob.startswith("1_"):
        return f"knob 1, {knob[len('1_leg'):]} % leg"
    return f"({knob.split('_')[0]})" + (", half step" if knob.endswith("_half") else "")


def number(value, digits=3):
    if value is None:
        return ""
    if isinstance(value, float) and not math.isfinite(value):
        return "unbounded"
    return f"{value:.{digits}g}"


def lever_row(lever, with_sample=False):
    per, microvolts = display(lever)
    floor = "" if not lever.floor_uv else f"{lever.change_uv / lever.floor_uv:.0f}"
    cells = [knob_words(lever.knob), lever.corner] + ([lever.label.replace("seed", "")] if with_sample else [])
    return cells + [FREQUENCY_WORDS[lever.frequency], f"{microvolts:.2f}", f"{abs(per):.3g}",
                    f"{lev.phase_deg(per):.0f}", "" if lever.angle is None else f"{lever.angle:.0f}", floor]


LEVER_HEADINGS = ["Knob", "Corner", "IM2 at", "uV per unit", "V/V^2 per unit", "Phase (deg)",
                  "Angle to knob 1 (deg)", "Change over floor"]


@dataclass
class Campaign:
    plan: dict
    seeds: dict
    percentiles: dict
    record: dict
    record_commit: str
    recorded: dict
    levers: dict
    bases: dict
    ranges: list
    one_knob: dict
    transfer: list
    full_scale_plan: dict
    full_scale_skipped: dict
    full_scale_levers: dict
    full_scale_gains: dict
    verdicts: dict
    choice: str
    commands: list
    cpu_runs: float
    cpu_full_scale: float
    cpu_total: float
    failures: list = field(default_factory=list)


def choice_text(campaign):
    lines = heading("Knob 2")
    if campaign.choice:
        candidate = BY_KEY[campaign.choice]
        angles = [worst_angle(campaign.levers, candidate.key, frequency) for frequency in ("f5", "f10")]
        others = [f"({key}) because {campaign.verdicts[key][0]}" for key in BY_KEY
                  if key != candidate.key and campaign.verdicts[key]]
        lines += paragraph(
            f"Knob 2 is candidate ({candidate.key}), the {candidate.name}. It lies at least "
            f"{angles[0][1]:.0f} degrees from knob 1 at 5 MHz ({angles[0][0]}) and "
            f"{angles[1][1]:.0f} degrees at 10 MHz ({angles[1][0]}), over every corner and every "
            f"seed judged, and its full scale leaves the gain rows met at every corner. "
            + ("The others fail: " + "; ".join(others) + "." if others else ""))
    else:
        reasons = [f"({key}) {'; '.join(campaign.verdicts[key])}" for key in BY_KEY]
        lines += paragraph("No candidate qualifies as knob 2, so the trim has one knob. "
                           + " ".join(f"Candidate {reason}." for reason in reasons))
        if campaign.one_knob:
            words = ", ".join(f"{value:+.1f} dBm at {corner}" for corner, value in campaign.one_knob.items())
            lines += paragraph(f"Knob 1 alone, at its best setting for each seed of the Monte Carlo "
                               f"record, leaves a 5th percentile of {words}.")
    return lines


def write_doc(campaign):
    title = "IIP2 trim: leverage of the knobs"
    lines = [".. Generated by benches/trim_leverage.py and by `make trim-leverage`, do not edit.", "",
             title, "=" * len(title), ""]
    lines += paragraph(
        "The IM2 at the IF is a phasor, and one real knob cancels only its projection on its own axis, "
        "so the trim needs two knobs whose leverage points in different directions. Knob 1 is a "
        "conductance leg from vdd onto ifp, stated here as its load change g / (1 + g) in percent of "
        "the ifp load. Four candidates for knob 2 were stepped: (a) a capacitor from ifp to vss, "
        "(b) a DC step in series with both gates of the M3/M4 pair, which moves that pair's common "
        "mode against the other's, (c) a DC step in series with M1's gate, and (d) a DC step in "
        "series with the gates of M3 and M6, the offset between gp and gn that every switch sees. "
        "Knob 1 and candidate (a) are a resistor and a capacitor at the testbench's top level, and the "
        "gate steps are bench-only sources in the cell netlists (benches/im2_variant.py).")
    lines += paragraph(
        f"Every figure comes from the netlist that the sign-off rows simulate ({CONFIG}, with km_gm, "
        f"km_quad and km_lobuf extracted), in the trim_pairs command bench at commit {commit()}. "
        "Each step is an RF polarity pair whose even part is the IM2, compared with the base pair of "
        "the same run, so that both are solved on the same netlist. Two tones of 20 mV a side at the "
        "sources give about 38 mV per tone at the RF pins, twice the Monte Carlo record's level and "
        "well under compression. The IM2 lies at 5 MHz with tones at 2.460 and 2.465 GHz and at "
        "10 MHz with 2.460 and 2.470 GHz, the LO at 2.44 GHz. Leverage is the change of IM2 / A^2 "
        "(A the per-tone peak at the pins) per unit of the step, where the unit is 1 % of load "
        "change for knob 1, 1 pF for (a) and 1 mV for (b) to (d). The microvolt column is that "
        "leverage at the run's own tones. A knob of either sign spans its whole axis, so the angle "
        "between two knobs lies between 0 and 90 degrees.")
    seeds_words = "; ".join(f"{corner}: seeds {', '.join(str(seed) for seed in campaign.seeds[corner])} "
                            f"around {campaign.percentiles[corner]:+.2f} dBm" for corner in SLOW)
    lines += paragraph(
        "The mismatch-free mixer was run at tt, ss_cold and ss_hot. The seeded runs carry the draw of "
        "the IIP2 Monte Carlo record's extracted seeds nearest that record's 5th percentile "
        f"(record at commit {campaign.record_commit}; {seeds_words}), read back and compared with the "
        "record's own deck, with and without each step.")

    lines += choice_text(campaign)

    lines += heading("Leverage with mismatch off")
    rows = [lever_row(found[knob]) for corner in CORNERS for frequency in ("f5", "f10")
            for found in [campaign.levers.get((corner, "matched", frequency), {})]
            for knob in ["1"] + list(BY_KEY) if knob in found]
    lines += write_table(LEVER_HEADINGS, rows)

    lines += heading("Worst angle to knob 1")
    lines += paragraph(
        f"Knob 2 must lie at least {LEAST_ANGLE_DEG:.0f} degrees from knob 1 (1 / sin theta of 1.15 "
        "at most) in every run judged: the mismatch-free mixer at the three corners and each seed at "
        "the slow corners, at both IM2 frequencies. The spread column gives the seeds' leverage "
        "magnitude at 5 MHz against the mismatch-free one at the same corner.")
    rows = []
    for candidate in CANDIDATES:
        cells = [f"({candidate.key}) {candidate.name}"]
        for frequency in ("f5", "f10"):
            where, angle = worst_angle(campaign.levers, candidate.key, frequency)
            cells.append("" if angle is None else f"{angle:.0f} ({where})")
        ratios = []
        for corner in SLOW:
            matched = campaign.levers.get((corner, "matched", "f5"), {}).get(candidate.key)
            for seed in campaign.seeds[corner]:
                own = campaign.levers.get((corner, f"seed{seed}", "f5"), {}).get(candidate.key)
                if matched and own and matched.per_unit != 0:
                    ratios.append(abs(own.per_unit) / abs(matched.per_unit))
        cells.append(f"{min(ratios):.2f} to {max(ratios):.2f}" if ratios else "")
        cells.append("qualifies" if not campaign.verdicts[candidate.key] else "fails")
        rows.append(cells)
    lines += write_table(["Candidate", "Worst angle at 5 MHz (deg)", "Worst angle at 10 MHz (deg)",
                          "Seeds over mismatch-free", "Verdict"], rows)

    lines += heading("Full scale")
    lines += paragraph(
        "Each knob's full scale comes from the 40 extracted seeds of the Monte Carlo record at each "
        "slow corner (IM2 at 5 MHz, 18.8 mV tones, taken as IM2 / A^2). For every seed the two "
        "settings that cancel its IM2 are solved, which is its IM2 along the direction each knob must "
        "supply divided by sin theta, and the full scale is the mean's magnitude plus 3.3 sigma of "
        "those settings. The mismatch-free leverage gives the main figure. The range beside it uses "
        "each judged seed's own leverage instead. Knob 1 is given as the leg's conductance g in "
        "percent of the load's, so that a load change s needs g = s / (1 - s).")
    rows = []
    for entry in campaign.ranges:
        candidate = BY_KEY[entry.candidate]
        if entry.value is None:
            rows.append([entry.corner, f"({entry.candidate})", number(entry.angle), "", "", entry.note])
            continue
        knob1 = 100 * lev.leg_for(entry.knob1_share) if entry.knob1_share < 1 else math.inf
        spread = ""
        if entry.seeds_value:
            low_share, high_share = entry.seeds_knob1
            spread = (f"knob 1 {100 * low_share:.3g} to {100 * high_share:.3g} % load change, "
                      f"({entry.candidate}) {entry.seeds_value[0] * candidate.scale:.3g} to "
                      f"{entry.seeds_value[1] * candidate.scale:.3g} {candidate.unit}")
        rows.append([entry.corner, f"({entry.candidate})", f"{entry.angle:.0f}", number(knob1),
                     f"{entry.value * candidate.scale:.3g} {candidate.unit}", spread])
    lines += write_table(["Corner", "Knob 2", "Angle, mismatch-free (deg)", "Knob 1 full scale (g, %)",
                          "Knob 2 full scale", "With the judged seeds' own leverage"], rows)
    if campaign.one_knob:
        rows = []
        for corner in SLOW:
            untrimmed = float(np.percentile([entry["iip2_dbm"] for entry in campaign.record[corner].values()],
                                            5.0, method="linear"))
            rows.append([corner, f"{untrimmed:+.2f}", f"{campaign.one_knob[corner]:+.2f}"
                         if corner in campaign.one_knob else "not computed"])
        lines += paragraph("With knob 1 alone, each seed keeps the part of its IM2 across knob 1's "
                           "axis. The record's 5th percentile becomes:")
        lines += write_table(["Corner", "Untrimmed (dBm)", "Knob 1 alone (dBm)"], rows)

    lines += heading("Cost of a full-scale code")
    lines += paragraph(
        "One pair with each knob at its full scale (the largest of the two slow corners, knob 1 with "
        "the knob 2 it is paired with) was run at every corner with mismatch off, and is compared "
        "with the base pair of the same run. The gain is that of the two IF tones (20 and 25 MHz), "
        "and the offset is the DC of the IF over the window. The last column compares the IM2 change "
        "with the one that the small step predicts.")
    rows = []
    for knob in ["knob1"] + list(BY_KEY):
        if knob in campaign.full_scale_skipped:
            rows.append([knob_words("1" if knob == "knob1" else knob), "", "",
                         f"not run: {campaign.full_scale_skipped[knob]}", "", ""])
            continue
        step = campaign.full_scale_plan["runs"]["tt/matched"][0]["steps"].get(knob)
        if step is None:
            continue
        size = (f"g = {100 * step['g']:.3g} %" if knob == "knob1" else
                f"{next(iter(step.values())) * BY_KEY[knob].scale:.3g} {BY_KEY[knob].unit}")
        for corner in CORNERS:
            found = campaign.full_scale_levers.get((corner, "matched", "f5"), {})
            lever = found.get("1" if knob == "knob1" else knob)
            small = campaign.levers.get((corner, "matched", "f5"), {}).get("1" if knob == "knob1" else knob)
            if lever is None:
                rows.append([knob_words("1" if knob == "knob1" else knob), size, corner, "failed", "", ""])
                continue
            compare = ""
            if small is not None and small.per_unit != 0:
                ratio, turn = lev.linearity(small.per_unit, lever.per_unit)
                compare = f"{ratio:.2f}, {turn:+.0f} deg"
            gain = campaign.full_scale_gains.get(corner)
            rows.append([knob_words("1" if knob == "knob1" else knob), size, corner,
                         f"{lever.offset_mv:+.2f}", f"{lever.gain_db:+.3f}"
                         + ("" if gain is None else f" (to {gain + lever.gain_db:.2f})"), compare])
    lines += write_table(["Knob", "Full scale", "Corner", "IF offset change (mV)", "Gain change (dB)",
                          "Leverage at full scale over the step's"], rows)

    lines += heading("Trim at 10 MHz")
    lines += paragraph(
        "The calibration measures at one tone spacing. For each judged seed the codes that cancel "
        "its 5 MHz IM2 are applied to its 10 MHz IM2, by the leverage measured at both frequencies. "
        "This is a linear prediction from the step pairs, not a run.")
    rows = [[corner, str(seed), f"({key})", f"{before:.2f}", f"{after:.2f}"]
            for corner, seed, key, before, after, _, _ in campaign.transfer]
    lines += write_table(["Corner", "Seed", "Knob 2", "IM2 at 10 MHz, untrimmed (uV)",
                          "With the 5 MHz codes (uV)"], rows)

    lines += heading("Floor, linearity and tone level")
    floors = [lever.floor_uv for found in campaign.levers.values() for lever in found.values()
              if lever.floor_uv]
    if floors:
        lines += paragraph(
            f"The floor of a run is what a leg of g = 1e-6 reads, a step that moves the IM2 by about "
            f"a thousandth of a microvolt, so the rest is the solver. Over the runs it lies between "
            f"{min(floors):.2f} and {max(floors):.2f} uV (median {float(np.median(floors)):.2f} uV) "
            "at 38 mV tones. The change-over-floor columns compare each step with its own run's floor.")
    rows = []
    for (corner, label, frequency), found in sorted(campaign.levers.items()):
        if frequency != "f5":
            continue
        pairs = [("1_leg2", "1")] + [(f"{key}_half", key) for key in BY_KEY]
        for small, large in pairs:
            if small in found and large in found and found[small].per_unit != 0:
                ratio, turn = lev.linearity(found[small].per_unit, found[large].per_unit)
                rows.append([corner, label.replace("seed", "seed "), knob_words(large),
                             f"{ratio:.3f}", f"{turn:+.1f}"])
    lines += paragraph("Linearity: the leverage of the main step over that of the smaller one (knob 1 "
                       "at 5 % against 2 %, each candidate against half its step), at 5 MHz.")
    lines += write_table(["Corner", "Run", "Knob", "Magnitude ratio", "Turn (deg)"], rows)
    rows = []
    for (corner, label), own in sorted(campaign.bases.items()):
        recorded = campaign.recorded.get((corner, label))
        if "f5" in own and recorded:
            ratio, turn = lev.linearity(recorded, own["f5"])
            rows.append([corner, label.replace("seed", "seed "), f"{ratio:.3f}", f"{turn:+.1f}"])
    lines += paragraph(
        "Tone level: the base pair's IM2 / A^2 at 38 mV tones over the Monte Carlo record's for the "
        "same seed at 19 mV, at 5 MHz. A seed whose mismatch sets its IM2 should read near 1 and "
        "0 degrees. The mismatch-free mixer's IM2 is near the method's floor, so its ratio says "
        "little.")
    lines += write_table(["Corner", "Run", "Magnitude ratio", "Turn (deg)"], rows)

    lines += heading("Leverage across the seeds")
    rows = [lever_row(found[knob], with_sample=True) for corner in SLOW for seed in campaign.seeds[corner]
            for frequency in ("f5", "f10")
            for found in [campaign.levers.get((corner, f"seed{seed}", frequency), {})]
            for knob in ["1"] + list(BY_KEY) if knob in found]
    lines += write_table(LEVER_HEADINGS[:2] + ["Seed"] + LEVER_HEADINGS[2:], rows)

    lines += heading("Runs")
    lines += paragraph(
        f"The step runs took {campaign.cpu_runs:.1f} CPU minutes of simulation and the full-scale "
        f"runs {campaign.cpu_full_scale:.1f}, as each run recorded them. The last invocation of "
        f"`make trim-leverage` used {campaign.cpu_total:.1f} CPU minutes in all, runs kept from an "
        "earlier invocation not counted. The commands were:")
    lines += [f"- ``{command.replace(str(ROOT) + '/', '')}``" for command in campaign.commands] + [""]
    if campaign.failures:
        lines += paragraph("These runs failed or could not be judged:")
        lines += [f"- {failure}" for failure in campaign.failures] + [""]
    else:
        lines += paragraph("Every planned run finished and was measured.")
    DOC.write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {DOC}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="parallel ngspice runs (signoff sim -j)")
    parser.add_argument("--runs", default=str(RUNS), help="folder for the runs and their results")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("jobs must be at least 1")
    runs = Path(args.runs)
    runs.mkdir(parents=True, exist_ok=True)
    failures, commands = [], []

    # the record's seeds nearest its 5th percentile
    record_text = RECORD.read_text()
    record = {corner: record_table(record_text, corner) for corner in SLOW}
    seeds, percentiles = {}, {}
    for corner in SLOW:
        iip2 = {seed: entry["iip2_dbm"] for seed, entry in record[corner].items()}
        percentiles[corner], seeds[corner] = lev.nearest_seeds(iip2, SEEDS_PER_CORNER)

    # step pairs, mismatch-free then seeded
    plan = build_plan(seeds)
    plan_path = runs / "plan.json"
    plan_path.write_text(json.dumps(plan, indent=1))
    results_folder = runs / "results"
    commands.append(simulate(CORNERS, 0, runs / "matched", plan_path, results_folder, args.jobs, failures))
    commands.append(simulate(SLOW, SEEDS_PER_CORNER, runs / "seeds", plan_path, results_folder, args.jobs,
                             failures))
    reference = {corner: readback(corner, max(seeds[corner]), runs / "readback" / corner, args.jobs, failures)
                 for corner in SLOW}
    results = load_results(results_folder)
    check_draws(results, reference, seeds, failures)
    levers, bases = collect(plan, results, failures)

    # full scales, then one pair a knob at its full scale
    found_ranges = ranges(record, levers, seeds)
    paired = max(CANDIDATES, key=lambda candidate: least_angle(levers, candidate.key)).key
    wanted = {}
    shares = [entry.knob1_share for entry in found_ranges if entry.candidate == paired and entry.knob1_share]
    if shares and max(shares) < 1:
        wanted["knob1"] = lev.leg_for(max(shares))
    for candidate in CANDIDATES:
        values = [abs(entry.value) for entry in found_ranges if entry.candidate == candidate.key
                  and entry.value is not None]
        if values:
            wanted[candidate.key] = max(values)
    full_plan, skipped = full_scale_plan(wanted)
    full_path = runs / "plan_full_scale.json"
    full_path.write_text(json.dumps(full_plan, indent=1))
    full_folder = runs / "results_full_scale"
    commands.append(simulate(CORNERS, 0, runs / "full_scale", full_path, full_folder, args.jobs, failures))
    full_results = load_results(full_folder)
    sizes = {key: next(iter(step.values())) for key, step in full_plan["runs"]["tt/matched"][0]["steps"].items()
             if key in BY_KEY}
    full_levers, _ = collect(full_plan, full_results, failures, sizes)

    found_verdicts = verdicts(levers, full_levers, base_gains(full_results), gain_limits())
    choice = choose(levers, found_verdicts)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    recorded = {(corner, f"seed{seed}"): record[corner][seed]["phasor"] for corner in SLOW for seed in seeds[corner]}
    for corner in SLOW:
        try:
            recorded[(corner, "matched")] = record_matched(record_text, corner)
        except LeverageError as error:
            failures.append(str(error))
    campaign = Campaign(plan, seeds, percentiles, record, record_commit(record_text), recorded, levers, bases,
                        found_ranges, one_knob(record, levers), transfer(levers, bases, seeds), full_plan,
                        skipped, full_levers, base_gains(full_results), found_verdicts, choice, commands,
                        cpu_minutes(results), cpu_minutes(full_results),
                        (usage.ru_utime + usage.ru_stime) / 60, failures)
    write_doc(campaign)
    print(f"knob 2: {choice or 'none qualifies'}")
    for failure in failures:
        print(f"FAIL {failure}")
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
