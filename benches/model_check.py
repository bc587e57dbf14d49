"""The model's IIP2 seed by seed against the transistor Monte Carlo (make model-check).

For each seed of make iip2-mc on each netlist, the iip2_readback deck (the same circuit, the
same seed) prints every draw of M1 to M8 and the loads' operating point. Each device is then measured again as a
matched surrogate (width times its mobility factor, its drawn length, its VT shift as a gate
source), at the copies run's two currents, which gives that seed's pair offsets exactly as the
sigmas are measured. The model's IM2 coefficients come from one iip2_yield run on the same
netlist. No transistor IIP2 enters the model.
"""

import argparse
import re
import shutil
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import iip2_yield  # noqa: E402
from command import ngspice, values  # noqa: E402
from doc.plots import read_seed_table  # noqa: E402
from iip2_mc import commit  # noqa: E402
from measure import im2, yield_fit  # noqa: E402

CONFIGS = {"schematic": "benches/schematic.toml", "extracted": "signoff/kokanee.toml"}
RECORD = ROOT / "doc" / "iip2_mc.rst"
FULL_SAMPLES = 40
FULL_CORNERS = ["ss_cold", "ss_hot"]
FULL_NETLISTS = ["schematic", "extracted"]
AGREEMENT_DB = 3.0
DOC = ROOT / "doc" / "model_check.rst"
DEVICES = ["m1", "m2", "m3", "m4", "m5", "m6", "m7", "m8"]
# diode-connected surrogates: the Gm pair with its rsil, the LO pair alone
DIODES = {"m1": "gm", "m2": "gm", "m7": "lo", "m8": "lo"}
IF_OHM = 10e3


def simulate(config, bench, corner, samples, jobs, out):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples),
               "-j", str(jobs), "--out", str(out)]
    print("$ " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr, end="", flush=True)
    if done.returncode:
        raise RuntimeError(f"signoff sim {bench} at {corner} exited {done.returncode}")
    return " ".join(command)


def read_model(path):
    """Coefficients (complex), sigmas and gain that iip2_yield wrote."""
    coefficients, rest = {}, {}
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        if len(fields) == 3:
            coefficients[fields[0]] = complex(float(fields[1]), float(fields[2]))
        elif len(fields) == 2:
            rest[fields[0]] = float(fields[1])
        else:
            raise ValueError(f"{path}: unparsed line '{line}'")
    return coefficients, rest


def readback(folder):
    text = (folder / "run.log").read_text()
    names = [f"{device}_{part}" for device in DEVICES for part in ("delvto", "factuo", "w", "l")]
    names += [f"m{n}_ids" for n in (3, 4, 5, 6, 7, 8)] + ["ifp_v", "ifn_v", "vdd_v", "op_v", "on_v"]
    return values(text, names)


def surrogate_deck(header, seeds, switch_current, currents, degeneration, fingers):
    """Every seed's M1 to M6 as matched devices carrying their own draws, typed out here."""
    lines = ["* kokanee-quad surrogates of each seed's drawn devices, written by benches/model_check.py",
             *header, f".param isw={switch_current / 4:.6g}",
             "vdd vdd 0 {vdd}", f"vdsw dsw 0 {iip2_yield.SWITCH_DRAIN}",
             f"vgsw gsw 0 {iip2_yield.SWITCH_GATE}"]
    lets = {"lo": [], "rest": []}
    for seed, draws in seeds.items():
        for device in DEVICES:
            width = draws[f"{device}_w"] * draws[f"{device}_factuo"]
            size = f"w={width:.9g} l={draws[f'{device}_l']:.9g} mm_ok=0"
            node = f"{device}s{seed}"
            if device in DIODES:
                kind = DIODES[device]
                lines += [f"i{node} vdd g{node} {currents[kind]:.6g}",
                          f"v{node} g{node} k{node} {draws[f'{device}_delvto']:.9g}"]
                if kind == "gm":
                    lines += [f"x{node} g{node} k{node} s{node} 0 sg13_lv_nmos ng={fingers['gm']} {size}",
                              f"xr{node} s{node} 0 0 rsil w={degeneration['w']} l={degeneration['l']} mm_ok=0"]
                else:
                    lines.append(f"x{node} g{node} k{node} 0 0 sg13_lv_nmos ng={fingers['lo']} {size}")
                lets["rest"].append(f"let vg_{node} = v(g{node})")
            else:
                lines += [f"v{node} gsw k{node} {draws[f'{device}_delvto']:.9g}",
                          f"x{node} dsw k{node} s{node} 0 sg13_lv_nmos ng={fingers['switch']} {size}",
                          f"i{node} s{node} 0 {{isw}}"]
                lets["lo"].append(f"let vgs_{node} = {iip2_yield.SWITCH_GATE} - v(s{node})")
    lines += [".option method=gear reltol=1e-4", ".control"]
    for label, current in (("lo", switch_current / 4), ("bal", switch_current / 2), ("hi", switch_current)):
        lines += [f"alterparam isw = {current:.6g}", "reset", "op"]
        for let in lets["lo"]:
            name = let.split()[1]
            lines += [let.replace(name, f"{name}_{label}", 1), f"print {name}_{label}"]
    for let in lets["rest"]:
        lines += [let, f"print {let.split()[1]}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def header_of(folder):
    """The model lines of signoff's own deck for that run."""
    deck = (folder / "run.sp").read_text().splitlines()
    kept = [line for line in deck if re.match(r"(?i)\.(lib|option|temp|param vdd|include \S*bondpad)", line)]
    if not any(line.lower().startswith(".lib") for line in kept):
        raise ValueError(f"no .lib line in {folder / 'run.sp'}")
    return kept


def samples_of(seed, found, vov):
    """The model's mismatch keys of one seed, each in the sense of a positive gate step on M3,
    M6 or M1 (the steps that measured the coefficients)."""
    gate = {device: found[f"vgs_{device}s{seed}_bal"] for device in ("m3", "m4", "m5", "m6")}
    voff_a = -(gate["m3"] - gate["m4"])
    voff_b = -(gate["m6"] - gate["m5"])

    # pair A (M3, M4) and pair B (M6, M5) as two copies of the copies run's split
    values = {"vov_lo": vov["lo"], "vov_hi": vov["hi"]}
    for copy, (a, b) in enumerate((("m3", "m4"), ("m6", "m5")), 1):
        for label in ("lo", "hi"):
            values[f"sw_{label}_a_{copy}"] = found[f"vgs_{a}s{seed}_{label}"]
            values[f"sw_{label}_b_{copy}"] = found[f"vgs_{b}s{seed}_{label}"]
    (vt_a, vt_b), (beta_a, beta_b) = yield_fit.pair_offsets(values, 2)
    return {"voff_a_v": voff_a, "voff_b_v": voff_b, "dvt_v": -vt_a + vt_b,
            "dbeta_rel": beta_a - beta_b,
            "vos_gm_v": -(found[f"vg_m1s{seed}"] - found[f"vg_m2s{seed}"]),
            "vos_lo_v": -(found[f"vg_m7s{seed}"] - found[f"vg_m8s{seed}"])}


def lo_load_mismatch(draws):
    """The op load carries M8's current and the on load M7's."""
    load_op = (draws["vdd_v"] - draws["op_v"]) / draws["m8_ids"]
    load_on = (draws["vdd_v"] - draws["on_v"]) / draws["m7_ids"]
    return (load_op - load_on) / ((load_op + load_on) / 2)


def switch_length_mismatch(draws):
    """The pairs' L differences, in the sense of a longer M3 or a shorter M6, relative."""
    drawn = sum(draws[f"m{n}_l"] for n in (3, 4, 5, 6)) / 4
    return ((draws["m3_l"] - draws["m4_l"]) - (draws["m6_l"] - draws["m5_l"])) / drawn


def quad_current(draws):
    """The quad's DC current a side at the operating point."""
    return sum(draws[f"m{n}_ids"] for n in (3, 4, 5, 6)) / 2


def load_mismatch(draws):
    across = (draws["ifp_v"] - draws["ifn_v"]) / IF_OHM
    load_p = (draws["vdd_v"] - draws["ifp_v"]) / (draws["m3_ids"] + draws["m5_ids"] + across)
    load_n = (draws["vdd_v"] - draws["ifn_v"]) / (draws["m4_ids"] + draws["m6_ids"] - across)
    return (load_p - load_n) / ((load_p + load_n) / 2)


def model_p5(folder):
    """The model Monte Carlo's 5th percentile that an iip2_yield run printed."""
    log = folder / "command.log"
    found = re.findall(r"^iip2_p5_dbm = (\S+)$", log.read_text() if log.is_file() else "", re.M)
    if len(found) != 1:
        raise ValueError(f"{log}: expected one iip2_p5_dbm line, found {len(found)}")
    return float(found[0])


def run_corner(netlist, corner, samples, jobs):
    config = CONFIGS[netlist]
    out = ROOT / "build" / "model_check" / netlist / corner
    commands = [simulate(config, "iip2_yield", corner, 2, 2, out / "yield"),
                simulate(config, "iip2_readback", corner, samples, jobs, out / "readback"),
                simulate(config, "iip2_readback", corner, 0, 1, out / "matched")]
    runs = out / "yield" / "spec" / "iip2_yield"
    coefficients, rest = read_model(runs / f"{corner}_sample_1" / "im2_model.txt")
    model_runs = [model_p5(runs / f"{corner}_sample_{seed}") for seed in (1, 2)]
    folders = {seed: out / "readback" / "spec" / "iip2_readback" / f"{corner}_sample_{seed}"
               for seed in range(1, samples + 1)}
    draws = {seed: readback(folder) for seed, folder in folders.items()}
    nominal = quad_current(readback(out / "matched" / "spec" / "iip2_readback" / corner))

    gm_netlist = (ROOT / "build" / "km_gm.spice").read_text()
    quad_netlist = (ROOT / "build" / "km_quad.spice").read_text()
    degeneration = iip2_yield.device(gm_netlist, "km_gm", "XRS1")
    lo_netlist = (ROOT / "build" / "km_lobuf.spice").read_text()
    fingers = {"gm": iip2_yield.device(gm_netlist, "km_gm", "XM1").get("ng", "1"),
               "switch": iip2_yield.device(quad_netlist, "km_quad", "XM3").get("ng", "1"),
               "lo": iip2_yield.device(lo_netlist, "km_lobuf", "XM7").get("ng", "1")}
    currents = {"gm": rest["side_a"], "lo": iip2_yield.LO_PAIR_CURRENT}
    deck = out / "surrogates.sp"
    deck.write_text(surrogate_deck(header_of(folders[1]), draws, rest["switch_a"], currents,
                                   degeneration, fingers))
    init = out / "readback" / "spice"
    if not (init / ".spiceinit").is_file():
        raise RuntimeError(f"no .spiceinit under {init}, which loads the kit's device models")
    # ngspice reads .spiceinit from its working folder, which keeps the corners' threads apart
    shutil.copy(init / ".spiceinit", out / ".spiceinit")
    text = ngspice(out, deck)
    names = [f"vgs_{d}s{seed}_{label}" for seed in draws for d in ("m3", "m4", "m5", "m6")
             for label in ("lo", "bal", "hi")] + [f"vg_{d}s{seed}" for seed in draws for d in DIODES]
    found = values(text, names)
    vov = {"lo": rest["vov_lo"], "hi": rest["vov_hi"]}

    transistor = read_seed_table(RECORD, corner, netlist)
    if len(transistor) != samples:
        raise ValueError(f"{RECORD.name} has {len(transistor)} seeds at {corner} on the {netlist}, "
                         f"the readback {samples}")
    estimates = im2.record_estimates(RECORD.read_text(), [corner], netlist)[corner]
    rows = []
    for seed in draws:
        sample = samples_of(seed, found, vov) | {"dr_rel": load_mismatch(draws[seed]),
                                                  "dr_lo_rel": lo_load_mismatch(draws[seed]),
                                                  "dib_rel": quad_current(draws[seed]) / nominal - 1,
                                                  "dl_rel": switch_length_mismatch(draws[seed])}
        sample = {key: np.array([value]) for key, value in sample.items()}
        model = yield_fit.iip2_dbm(rest["gain"], yield_fit.im2_per_a2(coefficients, sample))[0]
        rows.append((seed, model, transistor[seed - 1], {k: v[0] for k, v in sample.items()}))
    return {"rows": rows, "commands": commands, "model_runs": model_runs,
            "transistor_p5": estimates[0], "transistor_half_normal": estimates[1]}


def percentile(values):
    kept = [value for value in values if value is not None]
    return float(np.percentile(kept, 5, method="linear"))


def agreement(result):
    """The lower model run less each transistor estimate, dB, None where an estimate failed."""
    model = min(result["model_runs"])
    return [None if value is None else model - value
            for value in (result["transistor_p5"], result["transistor_half_normal"])]


def signed(value):
    return "failed" if value is None else f"{value:+.2f}"


def write_doc(results, samples, cpu_minutes):
    title = "The model's IIP2 against the transistors, seed by seed"
    lines = [".. Generated by benches/model_check.py and by `make model-check`, do not edit.", "",
             title, "=" * len(title), ""]
    text = ("Each seed of the transistor Monte Carlo (the IIP2 Monte Carlo record, on the schematic "
            "and on the extracted netlist) is predicted by the model from that seed's own draws, "
            "read back by the iip2_readback deck at the same seed on the same netlist. The model's "
            "coefficients and its own Monte Carlo come from two iip2_yield runs on that netlist at "
            f"the corner, at commit {commit()}. Offsets are in the sense of a positive gate step on "
            "M3, M6, M1 and M7, the steps that measured the coefficients, the switch dL/L in the sense of "
            "a longer M3, and the quad current is the seed's DC current a side against that of the "
            "matched readback. The whole comparison took "
            f"{cpu_minutes:.1f} CPU minutes.")
    lines += textwrap.fill(text, width=95).splitlines() + [""]

    lines += ["Agreement", "---------", ""]
    text = (f"The model's Monte Carlo (2,000 draws a run, the lower of two seeded runs) should lie "
            f"within {AGREEMENT_DB:g} dB of the transistors' 5th percentile by both of the record's "
            "estimates.")
    lines += textwrap.fill(text, width=95).splitlines() + [""]
    lines += [".. list-table::", "   :header-rows: 1", "",
              "   * - Netlist", "     - Corner", "     - Model Monte Carlo (dBm)",
              "     - Seeds predicted, 5th percentile (dBm)", "     - Transistors, 5th percentile (dBm)",
              "     - Transistors, half-normal (dBm)", "     - Model less transistors (dB)"]
    for (netlist, corner), result in results.items():
        runs = " and ".join(f"{value:.2f}" for value in result["model_runs"])
        predicted = percentile([row[1] for row in result["rows"]])
        differences = agreement(result)
        verdict = " and ".join(signed(value) for value in differences)
        lines += [f"   * - {netlist}", f"     - {corner}", f"     - {runs}", f"     - {predicted:.2f}",
                  f"     - {signed(result['transistor_p5']).lstrip('+')}",
                  f"     - {signed(result['transistor_half_normal']).lstrip('+')}", f"     - {verdict}"]
    lines += [""]

    for (netlist, corner), result in results.items():
        heading = f"Seeds at {corner}, {netlist}"
        lines += [heading, "-" * len(heading), ""]
        lines += [f"Runs: ``{command}``." for command in result["commands"]] + [""]
        lines += [".. list-table::", "   :header-rows: 1", "",
                  "   * - Seed", "     - Model (dBm)", "     - Transistors (dBm)", "     - Model less transistors (dB)",
                  "     - dR/R (%)", "     - Voff A (mV)", "     - Voff B (mV)", "     - Vos Gm (mV)",
                  "     - Vos LO (mV)", "     - LO dR/R (%)", "     - Quad current (%)",
                  "     - Switch dL/L (%)"]
        for seed, model, transistor, sample in result["rows"]:
            difference = "" if transistor is None else f"{model - transistor:+.2f}"
            lines += [f"   * - {seed}", f"     - {model:.2f}",
                      f"     - {'failed' if transistor is None else f'{transistor:.2f}'}",
                      f"     - {difference}", f"     - {100 * sample['dr_rel']:+.3f}",
                      f"     - {1e3 * sample['voff_a_v']:+.3f}", f"     - {1e3 * sample['voff_b_v']:+.3f}",
                      f"     - {1e3 * sample['vos_gm_v']:+.3f}", f"     - {1e3 * sample['vos_lo_v']:+.3f}",
                      f"     - {100 * sample['dr_lo_rel']:+.3f}", f"     - {100 * sample['dib_rel']:+.2f}",
                      f"     - {100 * sample['dl_rel']:+.3f}"]
        model_p5 = percentile([row[1] for row in result["rows"]])
        transistor_p5 = percentile([row[2] for row in result["rows"]])
        lines += ["", f"5th percentile of the {len(result['rows'])} seeds (numpy, linear): model "
                  f"{model_p5:.2f} dBm, transistors {transistor_p5:.2f} dBm.", ""]
    DOC.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=FULL_CORNERS)
    parser.add_argument("--netlists", nargs="+", default=FULL_NETLISTS, choices=FULL_NETLISTS)
    parser.add_argument("--samples", type=int, default=FULL_SAMPLES)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    started = time.process_time()
    # Each netlist and corner runs in a session of its own, two samples at a time.
    cases = [(netlist, corner) for netlist in args.netlists for corner in args.corners]
    with ThreadPoolExecutor(len(cases)) as pool:
        futures = {case: pool.submit(run_corner, *case, args.samples, args.jobs) for case in cases}
        results = {case: future.result() for case, future in futures.items()}
    usage = __import__("resource").getrusage(__import__("resource").RUSAGE_CHILDREN)
    cpu_minutes = (usage.ru_utime + usage.ru_stime + time.process_time() - started) / 60
    for (netlist, corner), result in results.items():
        rows = result["rows"]
        print(f"\n{corner}, {netlist}: seed, model dBm, transistors dBm")
        for seed, model, transistor, _ in rows:
            print(f"{seed:4d} {model:8.2f} {'failed' if transistor is None else f'{transistor:8.2f}'}")
        print(f"p5 of the seeds: model {percentile([r[1] for r in rows]):.2f}, "
              f"transistors {percentile([r[2] for r in rows]):.2f}")
        print(f"model Monte Carlo {' and '.join(f'{value:.2f}' for value in result['model_runs'])}, "
              f"less the transistors' p5 and half-normal: "
              f"{' and '.join(signed(value) for value in agreement(result))} dB")
    if (args.samples == FULL_SAMPLES and args.corners == FULL_CORNERS
            and args.netlists == FULL_NETLISTS):
        write_doc(results, args.samples, cpu_minutes)


if __name__ == "__main__":
    main()
