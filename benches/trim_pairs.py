"""IM2 of the trim's candidate knobs at one corner and sample, run by make trim-leverage."""

import hashlib
import json
import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import command  # noqa: E402
import im2_variant  # noqa: E402
from command import RunError  # noqa: E402
from measure import im2, waves  # noqa: E402
from post_gain import guarded, report  # noqa: E402

FIRST_TONE = 2.460e9
LO_HZ = 2.44e9
START = 30e-9
WINDOW = 200e-9
VECTORS = ["vrf", "vif"]
LETS = ["let vrf = v(rfp,rfn)", "let vif = v(ifp,ifn)"]
# knob 1 at code zero: the leg stays in the netlist at a resistance that carries nothing
OPEN_LEG_OHM = 1e12
STEP_KEYS = ("g", "cknob", "step3", "step4", "step6", "stepgm")
SESSION_MINUTES = 40
DRAWS = {
    "m1_delvto": "@n.xdut.xgm.xm1.nsg13_lv_nmos[delvto]",
    "m3_delvto": "@n.xdut.xquad.xm3.nsg13_lv_nmos[delvto]",
    "m7_delvto": "@n.xdut.xlo.xm7.nsg13_lv_nmos[delvto]",
}


def plan_entry(plan, corner, sample):
    """Label and conditions of this run; sample k of a seeded run stands for the k-th planned seed."""
    if sample is None:
        label = "matched"
        seed = None
    else:
        seeds = plan.get("seeds", {}).get(corner)
        if not seeds:
            raise RunError(f"the plan has no seeds at {corner}")
        if not 1 <= sample <= len(seeds):
            raise RunError(f"sample {sample} is beyond the {len(seeds)} seeds planned at {corner}")
        seed = int(seeds[sample - 1])
        label = f"seed{seed}"
    conditions = plan.get("runs", {}).get(f"{corner}/{label}")
    if not conditions:
        raise RunError(f"the plan has no runs for {corner}/{label}")
    for condition in conditions:
        for name, step in condition["steps"].items():
            unknown = set(step) - set(STEP_KEYS)
            if unknown:
                raise RunError(f"step {name} sets unknown keys {sorted(unknown)}")
    if "base" not in conditions[0]["steps"]:
        raise RunError("a condition has no base step")
    return label, seed, conditions


def seeded_header(text, sample, seed):
    """signoff's header with the sample's seed swapped for the planned one. A header that
    holds no mismatch models, or not exactly that seed, is refused."""
    found = re.findall(r"(?im)^\.option\b.*?\bseed=(\d+)\b", text)
    if found != [str(sample)]:
        raise RunError(f"expected one .option seed={sample} in the header, found {found}")
    if "_mismatch" not in text:
        raise RunError("a seeded header without the kit's mismatch models")
    return re.sub(rf"(?im)^(\.option\b.*?\bseed=){sample}\b", rf"\g<1>{seed}", text)


def matched_header(text):
    if "_mismatch" in text:
        raise RunError("the matched run's header carries the kit's mismatch models")
    return text


def parameters(step, tone, second, load_ohm):
    """Every parameter of the deck for one step, so that no value leaks from the step before."""
    g = step.get("g", 0.0)
    return {"tone": tone, "second": second,
            "rleg": load_ohm / g if g else OPEN_LEG_OHM,
            "cknob": step.get("cknob", 0.0),
            **{key: step.get(key, 0.0) for key in ("step3", "step4", "step6", "stepgm")}}


def operating_point(folder, header, netlist, seeded):
    """Resistance of the ifp load (the current through its series step resistor) and the draws."""
    lines = ["op", "let drop = v(vdd) - v(ifp)", "let iload = @r.xdut.xquad.rstep[i]",
             "print drop", "print iload"]
    if seeded:
        for name, vector in DRAWS.items():
            lines += [f"let {name} = {vector}", f"print {name}"]
    path = command.deck(folder, "trim_pair.sp", "trim_op", netlist=netlist, mixer=True,
                        control=lines, header=header)
    found = command.values(command.ngspice(folder, path, minutes=5),
                           ["drop", "iload"] + (list(DRAWS) if seeded else []))
    if not (found["drop"] > 0 and found["iload"] > 0):
        raise RunError(f"ifp load reads {found['drop']:.4g} V at {found['iload']:.4g} A")
    draws = {name: found[name] for name in DRAWS if name in found}
    return found["drop"] / found["iload"], found["drop"], draws


def measure(folder, stem, second):
    """One polarity pair from its two waveform files, which are removed once read."""
    paths = [folder / f"{stem}_{polarity}.txt" for polarity in ("pos", "neg")]
    drawn, reversed_ = (im2.Run(waves.read(path, VECTORS), (FIRST_TONE, second), LO_HZ, START, WINDOW)
                        for path in paths)
    pair = im2.measure_pair(drawn, reversed_)
    for path in paths:
        path.unlink()
    return {"im2": [pair.im2.real, pair.im2.imag], "odd": [pair.odd.real, pair.odd.imag],
            "rf_vpk": pair.rf_vpk, "gain_db": pair.gain_db, "offset_v": pair.offset_v}


def run_condition(folder, header, netlist, condition, tone, load_ohm):
    name, second = condition["name"], condition["second"]
    runs, values = [], {}
    for step_name, step in condition["steps"].items():
        values[step_name] = parameters(step, tone, second, load_ohm)
        stem = f"{name}_{step_name}"
        runs += [(f"{stem}_pos.txt", values[step_name] | {"polarity": 1}),
                 (f"{stem}_neg.txt", values[step_name] | {"polarity": -1})]
    control = command.transients(runs, LETS, VECTORS)
    path = command.deck(folder, "trim_pair.sp", f"trim_{name}", netlist=netlist, mixer=True,
                        control=control, header=header)
    command.ngspice(folder, path, minutes=SESSION_MINUTES)
    pairs = {}
    for step_name, step in condition["steps"].items():
        pairs[step_name] = measure(folder, f"{name}_{step_name}", second)
        pairs[step_name]["rleg"] = values[step_name]["rleg"]
        pairs[step_name]["g"] = load_ohm / values[step_name]["rleg"]
    return pairs


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def digest(*parts):
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def main():
    folder = command.run_folder()
    corner = command.corner()
    plan_path = os.environ.get("TRIM_PLAN")
    results_folder = os.environ.get("TRIM_RESULTS")
    if not plan_path or not results_folder:
        raise RunError("TRIM_PLAN and TRIM_RESULTS are not set: run this through make trim-leverage")
    plan = json.loads(Path(plan_path).read_text())
    sample = os.environ.get("SIGNOFF_SEED")
    label, seed, conditions = plan_entry(plan, corner, int(sample) if sample else None)

    # the planned seed's own draw, or no mismatch at all
    text = (folder / "header.spice").read_text()
    header = seeded_header(text, int(sample), seed) if seed else matched_header(text)
    (folder / "header_trim.spice").write_text(header)
    netlist = "cells_trim.spice"
    cells = (folder / "cells.spice").read_text()
    kinds = command.netlist_kinds(cells, ("km_bias", "km_gm", "km_quad", "km_lobuf"))
    variant = im2_variant.stepped(cells, m4_step=True)
    (folder / netlist).write_text(variant)
    deck_text = (command.ROOT / "benches" / "trim_pair.sp").read_text()

    # Results of earlier runs with the same netlist, header and plan are kept, so that the
    # campaign resumes where it stopped.
    results_path = Path(results_folder) / f"{corner}_{label}.json"
    old = json.loads(results_path.read_text()) if results_path.is_file() else {}
    base_key = digest(header, variant, deck_text)
    if old.get("base_key") != base_key:
        old = {}

    before = cpu_seconds()
    if "load_ohm" in old:
        load_ohm, drop, draws = old["load_ohm"], old["drop_v"], old["draws"]
        op_cpu = old["op_cpu_s"]
    else:
        load_ohm, drop, draws = operating_point(folder, "header_trim.spice", netlist, bool(seed))
        op_cpu = cpu_seconds() - before
    results = {"base_key": base_key, "corner": corner, "label": label, "seed": seed,
               "netlist": kinds, "load_ohm": load_ohm, "drop_v": drop, "draws": draws,
               "op_cpu_s": op_cpu, "conditions": {}}
    results_path.parent.mkdir(parents=True, exist_ok=True)

    failed = 0
    for condition in conditions:
        key = digest(base_key, json.dumps(condition, sort_keys=True))
        kept = old.get("conditions", {}).get(condition["name"], {})
        if kept.get("key") == key and not kept.get("error"):
            results["conditions"][condition["name"]] = kept
            print(f"{condition['name']}: kept from an earlier run")
            continue
        start = cpu_seconds()
        entry = {"key": key, "second": condition["second"],
                 "tone": condition.get("tone", plan["tone"]), "error": None}
        try:
            entry["pairs"] = run_condition(folder, "header_trim.spice", netlist, condition,
                                           condition.get("tone", plan["tone"]), load_ohm)
        except (RunError, im2.PairError, ValueError, OSError) as error:
            entry["error"] = str(error)
            failed += 1
            print(f"{condition['name']} failed: {error}")
        entry["cpu_s"] = cpu_seconds() - start
        results["conditions"][condition["name"]] = entry
        scratch = results_path.with_suffix(".tmp")
        scratch.write_text(json.dumps(results, indent=1))
        scratch.replace(results_path)

    scratch = results_path.with_suffix(".tmp")
    scratch.write_text(json.dumps(results, indent=1))
    scratch.replace(results_path)
    command.print_sources(kinds)
    cpu = op_cpu + sum(entry["cpu_s"] for entry in results["conditions"].values())
    report([("load_ohm", load_ohm), ("conditions_failed", failed), ("cpu_min", cpu / 60)])
    if failed:
        raise RunError(f"{failed} of {len(conditions)} conditions failed at {corner}/{label}")


if __name__ == "__main__":
    guarded(main)
