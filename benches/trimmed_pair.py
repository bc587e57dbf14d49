"""Polarity pairs of the iip2_pair deck at planned trim codes on a planned seed (make iip2-trim)."""

import json
import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import command  # noqa: E402
from command import RunError  # noqa: E402
from measure import im2  # noqa: E402
from post_gain import guarded, report  # noqa: E402
from trim_pairs import seeded_header  # noqa: E402
from trim_variants import joined  # noqa: E402

TONES = (2.460e9, 2.465e9)
LO_HZ = 2.44e9
START = 30e-9
WINDOW = 200e-9
VECTORS = ["vrf", "vif"]
LETS = ["let vrf = v(rfp,rfn)", "let vif = v(ifp,ifn)"]
CELLS = ("km_bias", "km_gm", "km_quad", "km_lobuf", "km_trim")
NETLISTS = ("extracted", "reordered")
FULL_SCALE = 63
SESSION_MINUTES = 20
RESULTS = "pairs.json"
DRAWS = {
    "m1_delvto": "@n.xdut.xgm.xm1.nsg13_lv_nmos[delvto]",
    "m3_delvto": "@n.xdut.xquad.xm3.nsg13_lv_nmos[delvto]",
    "m7_delvto": "@n.xdut.xlo.xm7.nsg13_lv_nmos[delvto]",
}
SAVED = ["v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)"]
PAIR_NAME = re.compile(r"[a-z]\w{0,30}")
# element letters whose lines draw no mismatch, so that moving them keeps every seed's draw
PLAIN = ("c", "r")


# plan

def plan_entry(plan, corner, sample):
    """Seed and pairs that sample k of a run at corner stands for."""
    if plan.get("netlist") not in NETLISTS:
        raise RunError(f"the plan's netlist must be one of {', '.join(NETLISTS)}, got {plan.get('netlist')!r}")
    runs = plan.get("runs", {}).get(corner)
    if not runs:
        raise RunError(f"the plan has no runs at {corner}")
    if not 1 <= sample <= len(runs):
        raise RunError(f"sample {sample} is beyond the {len(runs)} runs planned at {corner}")
    entry = runs[sample - 1]
    seed = entry.get("seed")
    if not (isinstance(seed, int) and seed >= 1):
        raise RunError(f"run {sample} at {corner} has no seed")
    pairs = entry.get("pairs")
    if not pairs:
        raise RunError(f"run {sample} at {corner} plans no pairs")
    names = set()
    for pair in pairs:
        name = pair.get("name", "")
        if not PAIR_NAME.fullmatch(name) or name in names:
            raise RunError(f"pair name {name!r} is not a new lower-case word")
        names.add(name)
        for knob in ("load", "phase"):
            value = pair.get(knob)
            if not (isinstance(value, int) and abs(value) <= FULL_SCALE):
                raise RunError(f"pair {name}: {knob} code {value!r} is not a whole number within +-{FULL_SCALE}")
    return seed, pairs


# the reordered netlist

def _nodes(fields):
    """Indices of the node fields of an element line."""
    letter = fields[0][0].lower()
    if letter in PLAIN:
        return [1, 2]
    if letter == "x":
        names = [index for index, field in enumerate(fields) if "=" not in field]
        return names[1:-1]
    raise RunError(f"cannot reorder element {fields[0]}: only C, R and X lines are known")


def reordered(text, prefix="w_"):
    """The same circuit written another way: in every subcircuit the plain capacitors and
    resistors move behind the instances in reverse order, and every internal net gets a
    prefix. The instances keep their order, because the kit's mismatch is drawn in that order."""
    out, body, ports = [], None, None
    for line in joined(text.splitlines()):
        fields = line.split()
        if fields[:1] and fields[0].lower() == ".subckt":
            if body is not None:
                raise RunError(f"subcircuit {fields[1]} opens inside another")
            body, ports = [], set(fields[2:])
            out.append(line)
            continue
        if fields[:1] and fields[0].lower() == ".ends":
            if body is None:
                raise RunError("an .ends with no .subckt")
            nets = {element[index] for element in body for index in _nodes(element)}
            clashes = {prefix + net for net in nets} & nets
            if clashes:
                raise RunError(f"renamed nets would clash with {sorted(clashes)[:3]}")
            renamed = []
            for element in body:
                element = list(element)
                for index in _nodes(element):
                    if element[index] not in ports and element[index] != "0":
                        element[index] = prefix + element[index]
                renamed.append(element)
            instances = [element for element in renamed if element[0][0].lower() not in PLAIN]
            plain = [element for element in renamed if element[0][0].lower() in PLAIN]
            out += [" ".join(element) for element in instances + plain[::-1]]
            out.append(line)
            body = None
            continue
        if body is None or not fields or fields[0].startswith("*"):
            if body is None:
                out.append(line)
            continue
        body.append(fields)
    if body is not None:
        raise RunError("the netlist ends inside a subcircuit")
    return "\n".join(out) + "\n"


# runs

def deck(folder, header, netlist, pairs):
    """One session: the deck's own pair at the first codes, then one pair for each other entry,
    then the mismatch draws of M1, M3 and M7. The mixer takes the whole trim DAC, so that the
    codes act."""
    first = pairs[0]
    runs = []
    for pair in pairs[1:]:
        codes = {"load_code": pair["load"], "phase_code": pair["phase"]}
        runs += [(f"{pair['name']}_pos.txt", {"polarity": 1} | codes),
                 (f"{pair['name']}_neg.txt", {"polarity": -1} | codes)]
    control = command.transients(runs, LETS, VECTORS)
    for name, vector in DRAWS.items():
        control += [f"let {name} = {vector}", f"print {name}"]
    path = command.deck(folder, "iip2_pair.sp", "trimmed_pair", netlist=netlist, mixer=True,
                        params={"load_code": first["load"], "phase_code": first["phase"]},
                        control=control, header=header, full_trim=True)

    # one ngspice thread and only the pins kept, set before the first analysis
    lines = path.read_text().splitlines()
    opening = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(opening) != 1:
        raise RunError(f"{path.name} has {len(opening)} .control lines")
    lines[opening[0] + 1:opening[0] + 1] = ["set num_threads=1", "save " + " ".join(SAVED)]
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(folder, stem):
    """Figures of one pair from its two waveform files, which are removed once read."""
    paths = [folder / f"{stem}_{polarity}.txt" for polarity in ("pos", "neg")]
    drawn, reversed_ = im2.read_pair(*paths)
    setup = dict(tones=TONES, lo=LO_HZ, start=START, window=WINDOW)
    pair = im2.measure_pair(im2.Run(drawn, **setup), im2.Run(reversed_, **setup))
    for path in paths:
        path.unlink()
    return {"im2": [pair.im2.real, pair.im2.imag], "odd": [pair.odd.real, pair.odd.imag],
            "iip2_dbm": pair.iip2_dbm, "gain_db": pair.gain_db, "rf_vpk": pair.rf_vpk,
            "offset_v": pair.offset_v}


def main():
    folder = command.run_folder()
    corner = command.corner()
    plan_path = os.environ.get("TRIMMED_PAIR_PLAN")
    if not plan_path:
        raise RunError("TRIMMED_PAIR_PLAN is not set: run this through make iip2-trim")
    sample = os.environ.get("SIGNOFF_SEED")
    if not sample:
        raise RunError("this bench needs the kit's mismatch: run it with --samples")
    plan = json.loads(Path(plan_path).read_text())
    seed, pairs = plan_entry(plan, corner, int(sample))

    header = seeded_header((folder / "header.spice").read_text(), int(sample), seed)
    (folder / "header_pair.spice").write_text(header)
    cells = (folder / "cells.spice").read_text()
    kinds = command.netlist_kinds(cells, CELLS)
    if plan["netlist"] == "reordered":
        cells = reordered(cells)
    (folder / "cells_pair.spice").write_text(cells)

    path = deck(folder, "header_pair.spice", "cells_pair.spice", pairs)
    if plan["netlist"] == "reordered":
        full = folder / "km_trim_full.spice"
        full.write_text(reordered(full.read_text()))
    text = command.ngspice(folder, path, minutes=SESSION_MINUTES * len(pairs))
    draws = command.values(text, list(DRAWS))

    (folder / "iip2_pos.txt").rename(folder / f"{pairs[0]['name']}_pos.txt")
    (folder / "iip2_neg.txt").rename(folder / f"{pairs[0]['name']}_neg.txt")
    measured = {}
    for pair in pairs:
        try:
            measured[pair["name"]] = measure(folder, pair["name"]) | {"load": pair["load"], "phase": pair["phase"]}
        except (im2.PairError, ValueError, OSError) as error:
            raise RunError(f"pair {pair['name']}: {error}") from None

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    results = {"corner": corner, "sample": int(sample), "seed": seed, "netlist": plan["netlist"],
               "cells": kinds, "draws": draws, "pairs": measured,
               "cpu_s": usage.ru_utime + usage.ru_stime}
    (folder / RESULTS).write_text(json.dumps(results, indent=1))
    command.print_sources(kinds)
    print(f"seed {seed}, {plan['netlist']} netlist")
    report([(f"{name}_iip2_dbm", pair["iip2_dbm"]) for name, pair in measured.items()]
           + [(f"{name}_im2_uv", 1e6 * abs(complex(*pair["im2"]))) for name, pair in measured.items()]
           + list(draws.items()))


if __name__ == "__main__":
    guarded(main)
