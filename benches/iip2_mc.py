"""Transistor Monte Carlo of IIP2 from RF polarity pairs at the slow corners (make iip2-mc)."""

import argparse
import resource
import subprocess
import sys
import textwrap
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import im2  # noqa: E402
from measure.waves import NUMBER  # noqa: E402

LIMITS = ROOT / "signoff/kokanee.limits.toml"
BENCH = "iip2_pair"
DOC = ROOT / "doc/iip2_mc.rst"
RUNS = ROOT / "build/iip2_mc"
NAMES = ("iip2_dbm", "im2_uv", "im2_deg", "odd_uv", "gain_db", "rf_mv", "offset_mv")
FULL_SAMPLES = 40
FULL_CORNERS = ["ss_cold", "ss_hot"]
FULL_NETLISTS = ["schematic", "extracted"]
MATCHED_FLOOR_DBM = 65.0
EXTRACTED_FLOOR_DBM = 55.0
LISTED_BELOW_DBM = 45.0

# The schematic with its estimated wire loads at every corner, or the drawn cells extracted
SETUPS = {
    "schematic": ("benches/schematic.toml", MATCHED_FLOOR_DBM),
    "extracted": ("signoff/kokanee.toml", EXTRACTED_FLOOR_DBM),
}


def runs_folder(setup, corner, part):
    return RUNS / setup / corner / part


@dataclass
class Result:
    label: str
    figures: dict = None
    reason: str = ""


@dataclass
class Corner:
    name: str
    netlist: str
    seeds: list
    matched: Result
    percentile: float = None
    half_normal: float = None
    rms_uv: float = None
    problems: list = None


# simulation

def simulate(config, corner, samples, jobs, out):
    """Run one signoff sim; return its exit code and the time it started."""
    command = ["signoff", "sim", config, BENCH, "--corner", corner, "-j", str(jobs), "--out", str(out)]
    if samples:
        command += ["--samples", str(samples)]
    print("$ " + " ".join(command), flush=True)
    started = time.time()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr, end="", flush=True)
    return done.returncode, started


def error_line(log):
    if not log.is_file():
        return ""
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines()
             if "error" in line.lower()]
    return f" ({log.name}: {lines[-1]})" if lines else ""


def read_figures(folder, started):
    """Figures of one run from its post.log; a ValueError gives why there are none."""
    log = folder / "post.log"
    if not folder.is_dir():
        raise ValueError(f"no run folder {folder.name}")
    if not log.is_file():
        raise ValueError("no post.log, so the run failed before its post"
                         + error_line(folder / "run.log"))
    # signoff empties the folder first, but a sim that stops early leaves the last one's logs
    if log.stat().st_mtime < started:
        raise ValueError("post.log is older than this run")

    figures = {}
    others = []
    for line in log.read_text(errors="replace").splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in NAMES and NUMBER.fullmatch(value.strip()):
            figures[name.strip()] = float(value)
        elif line.strip():
            others.append(line.strip())
    missing = [name for name in NAMES if name not in figures]
    if missing:
        cause = others[-1] if others else "nothing else printed"
        raise ValueError(f"post gave no {', '.join(missing)}: {cause}")
    if others:
        raise ValueError(f"unparsed line in post.log: {others[0]}")
    return figures


def result(label, folder, started):
    try:
        return Result(label, read_figures(folder, started))
    except (ValueError, OSError) as error:
        return Result(label, reason=str(error))


def run_corner(corner, samples, jobs, setup="schematic"):
    config, floor = SETUPS[setup]
    problems = []

    # seeds 1 to samples, then the matched run
    out = runs_folder(setup, corner, "seeds")
    code, started = simulate(config, corner, samples, jobs, out)
    if code:
        problems.append(f"signoff sim of the samples exited {code}")
    seeds = [result(str(seed), out / "spec" / BENCH / f"{corner}_sample_{seed}", started)
             for seed in range(1, samples + 1)]
    out = runs_folder(setup, corner, "matched")
    code, started = simulate(config, corner, 0, jobs, out)
    if code:
        problems.append(f"signoff sim of the matched run exited {code}")
    matched = result("matched", out / "spec" / BENCH / corner, started)

    for seed in seeds:
        if seed.figures is None:
            problems.append(f"seed {seed.label} failed: {seed.reason}")
    if matched.figures is None:
        problems.append(f"matched run failed: {matched.reason}")
    elif matched.figures["iip2_dbm"] < floor:
        problems.append(f"matched run reads {matched.figures['iip2_dbm']:.2f} dBm, under the "
                        f"floor of +{floor:.0f} dBm")

    summary = Corner(corner, setup, seeds, matched, problems=problems)
    estimate(summary)
    return summary


# statistics

def estimate(corner):
    measured = [seed.figures for seed in corner.seeds]
    iip2 = [None if f is None else f["iip2_dbm"] for f in measured]
    im2_v = [None if f is None else 1e-6 * f["im2_uv"] for f in measured]
    rf_v = [None if f is None else 1e-3 * f["rf_mv"] for f in measured]
    fundamental_v = [None if f is None else 1e-3 * f["rf_mv"] * 10 ** (f["gain_db"] / 20)
                     for f in measured]
    try:
        corner.percentile = im2.percentile(iip2, 5.0)
        corner.half_normal = im2.half_normal_iip2(im2_v, rf_v, fundamental_v)
        kept = [value for value in im2_v if value is not None]
        corner.rms_uv = 1e6 * (sum(value**2 for value in kept) / len(kept)) ** 0.5
    except ValueError as error:
        corner.problems.append(f"no estimate: {error}")


# printing

HEADINGS = ["Seed", "IIP2 (dBm)", "IM2 (uV)", "IM2 (deg)", "Gain (dB)", "Offset (mV)", "Note"]


def row(entry):
    figures = entry.figures
    if figures is None:
        return [entry.label, "", "", "", "", "", f"failed: {entry.reason}"]
    note = f"odd part {figures['odd_uv']:.1f} uV" if entry.label == "matched" else ""
    return [entry.label, f"{figures['iip2_dbm']:.2f}", f"{figures['im2_uv']:.3f}",
            f"{figures['im2_deg']:.1f}", f"{figures['gain_db']:.2f}",
            f"{figures['offset_mv']:.3f}", note]


def measured_count(corner):
    return sum(seed.figures is not None for seed in corner.seeds)


def print_corner(corner):
    print(f"\n{corner.name}, {corner.netlist}")
    rows = [HEADINGS] + [row(seed) for seed in corner.seeds] + [row(corner.matched)]
    widths = [max(len(line[column]) for line in rows) for column in range(6)]
    for line in rows:
        cells = [line[column].rjust(widths[column]) for column in range(6)]
        print("  ".join(cells) + ("  " + line[6] if line[6] else ""))

    count = f"{measured_count(corner)} of {len(corner.seeds)} seeds"
    if corner.percentile is not None:
        print(f"5th percentile of IIP2 (numpy percentile, linear interpolation), {count}: "
              f"{corner.percentile:.2f} dBm")
        print(f"half-normal estimate (IM2 at 1.96 x rms {corner.rms_uv:.3f} uV), {count}: "
              f"{corner.half_normal:.2f} dBm")
    for problem in corner.problems:
        print(f"FAIL {corner.name}, {corner.netlist}: {problem}")


# document

def corner_words(name):
    with open(LIMITS, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    corner = corners[name]
    return (f"{corner['process']} devices, {corner['vdd']:g} V, {corner['temp']:g} C, "
            f"passives {corner.get('res', 'typical')}")


def list_table(headings, rows, indent="   "):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for line in [headings] + rows:
        lines.append(f"{indent}* - {line[0]}")
        lines.extend(f"{indent}  - {cell}".rstrip() for cell in line[1:])
    return lines


def paragraph(text):
    return textwrap.fill(text, width=95).splitlines() + [""]


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                          capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


NETLIST_WORDS = {
    "schematic": "schematic (estimated wire loads)",
    "extracted": "drawn cells extracted",
}


def low_seeds(corners):
    """Every measured seed under the listing bar, lowest first."""
    rows = []
    for corner in corners:
        for seed in corner.seeds:
            figures = seed.figures
            if figures is not None and figures["iip2_dbm"] < LISTED_BELOW_DBM:
                rows.append((figures["iip2_dbm"], corner, seed))
    rows.sort(key=lambda entry: entry[0])
    return [[corner.netlist, corner.name, seed.label, f"{value:.2f}", f"{seed.figures['im2_uv']:.3f}",
             f"{seed.figures['im2_deg']:.1f}", f"{seed.figures['offset_mv']:.3f}"]
            for value, corner, seed in rows]


def write_doc(corners, samples, cpu_minutes):
    title = "IIP2 under mismatch on the transistors"
    lines = [".. Generated by benches/iip2_mc.py and by `make iip2-mc`, do not edit.", "",
             title, "=" * len(title), ""]
    lines += paragraph(
        f"These figures come from two transistor netlists, simulated by `make iip2-mc` at commit "
        f"{commit()} with seeds 1 to {samples} at each corner. The schematic netlist carries the "
        "kit's mismatch models, junction areas from the device models and the estimated wire "
        "loads (benches/schematic.toml). The extracted netlist is the one that the sign-off rows "
        "simulate (signoff/kokanee.toml), with every drawn cell as extracted from its layout "
        "(capacitance only, fingers merged). A seed number draws different mismatch on the two "
        "netlists, because their device lists differ, so only their statistics compare. Each seed "
        "is one iip2_pair run with signoff's mismatch draw for that seed, and the matched run has "
        "mismatch off.")
    lines += paragraph(
        "Two tones of 20 mV differential peak at the source, at 2.460 and 2.465 GHz, with the LO "
        "at 2.44 GHz put the IF tones at 20 and 25 MHz and the IM2 at 5 MHz. The deck runs the RF "
        "as drawn and reversed in one ngspice session, so both halves share one mismatch draw. "
        "The IM2 is the even part of the two 5 MHz phasors, and the odd part is leakage from the "
        "settling of the IF tones. IIP2 is referred to 100 ohm from the per-tone peak at the RF "
        "pins.")
    lines += ["Estimates", "---------", ""]
    lines += paragraph(
        "The empirical figure is numpy's 5th percentile (linear interpolation) of the seeds' "
        "IIP2. The half-normal figure is the IIP2 at an IM2 of 1.96 times the rms of the "
        "seeds' IM2 magnitudes, with the mean input tone and the mean IF fundamental. Failed "
        "seeds are counted out of both and listed below.")
    rows = []
    for corner in corners:
        matched = corner.matched.figures
        rows.append([corner.name, corner.netlist, corner_words(corner.name),
                     f"{measured_count(corner)} of {len(corner.seeds)}",
                     "failed" if corner.percentile is None else f"{corner.percentile:.2f}",
                     "failed" if corner.half_normal is None else f"{corner.half_normal:.2f}",
                     "failed" if matched is None else f"{matched['iip2_dbm']:.2f}"])
    lines += list_table(["Corner", "Netlist", "Conditions", "Seeds measured", "5th percentile (dBm)",
                         "Half-normal (dBm)", "Matched (dBm)"], rows)
    lines += [""] + paragraph(
        f"The matched run must read at least +{MATCHED_FLOOR_DBM:.0f} dBm on the schematic, "
        f"which is the floor of the method, and +{EXTRACTED_FLOOR_DBM:.0f} dBm extracted, where "
        "the wiring adds a systematic IM2 of its own. The runs took "
        f"{cpu_minutes:.1f} CPU minutes of simulation and post.")

    heading = f"Seeds under +{LISTED_BELOW_DBM:.0f} dBm"
    lines += [heading, "-" * len(heading), ""]
    low = low_seeds(corners)
    if low:
        lines += list_table(["Netlist", "Corner", "Seed", "IIP2 (dBm)", "IM2 (uV)", "IM2 (deg)",
                             "Offset (mV)"], low)
        lines += [""]
    else:
        lines += paragraph(f"No seed on either netlist lies under +{LISTED_BELOW_DBM:.0f} dBm.")

    for corner in corners:
        heading = f"Seeds at {corner.name}, {corner.netlist}"
        lines += [heading, "-" * len(heading), ""]
        lines += paragraph(f"{NETLIST_WORDS[corner.netlist].capitalize()}, "
                           f"{corner_words(corner.name)}.")
        lines += list_table(HEADINGS, [row(seed) for seed in corner.seeds] + [row(corner.matched)])
        lines += [""]
        for problem in corner.problems:
            lines += [f"- {problem}"]
        if corner.problems:
            lines += [""]
    DOC.write_text("\n".join(lines).rstrip() + "\n")
    print(f"\nwrote {DOC}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=FULL_SAMPLES, help="seeds 1 to N")
    parser.add_argument("--corners", nargs="+", default=FULL_CORNERS)
    parser.add_argument("--netlists", nargs="+", default=FULL_NETLISTS, choices=FULL_NETLISTS)
    parser.add_argument("--jobs", type=int, default=2, help="signoff sim -j")
    args = parser.parse_args()
    if args.samples < 2 or args.jobs < 1:
        parser.error("samples must be at least 2 and jobs at least 1")

    corners = []
    for setup in args.netlists:
        for name in args.corners:
            corner = run_corner(name, args.samples, args.jobs, setup)
            print_corner(corner)
            corners.append(corner)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (usage.ru_utime + usage.ru_stime) / 60
    print(f"\nCPU time of the runs: {cpu_minutes:.1f} minutes")

    # Only the full run is recorded. A short one is for iterating and prints alone.
    if (args.samples == FULL_SAMPLES and args.corners == FULL_CORNERS
            and args.netlists == FULL_NETLISTS):
        write_doc(corners, args.samples, cpu_minutes)
    else:
        print(f"short run ({args.samples} seeds, {' '.join(args.corners)}, {' '.join(args.netlists)}), "
              f"{DOC.relative_to(ROOT)} not written")

    problems = [problem for corner in corners for problem in corner.problems]
    if problems:
        print(f"iip2-mc: {len(problems)} problem(s), see FAIL lines above", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
