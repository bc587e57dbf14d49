"""IIP2 yield of the model: kit sigmas from copies, IM2 coefficients from single steps, Monte Carlo."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import command  # noqa: E402
import im2_variant  # noqa: E402
from command import ROOT, RunError  # noqa: E402
from measure import im2, trim, waves, yield_fit  # noqa: E402
from model_gain import gm_block  # noqa: E402
from post_gain import guarded, report  # noqa: E402
from post_offset_step import offset_step  # noqa: E402

TONES = (2.460e9, 2.465e9)
LO_HZ = 2.44e9
START = 30e-9
WINDOW = 200e-9
COPIES = 200
MODEL_SAMPLES = 2000
# Step pairs run in this many ngspice sessions at once, one thread each.
SESSIONS = 4
OFFSET_RECORD = ROOT / "doc" / "offset_step.rst"
# The trim check's record of each corner: the knobs' scales, LSBs and leg sigmas
TRIM_RECORD = "model/trim_check_{corner}.txt"
IF_OHM = 10e3
# The ratio is recorded on the schematic with its estimated wire loads, and the drawn quad's
# sources carry more capacitance, so the extracted netlist reads up to about a tenth higher.
KNOWN_ANSWER_TOLERANCE = 0.15

# Steps, each small enough to stay linear and large enough to stand above the solver's noise
GATE_STEP = 10e-3
GM_STEP = 5e-3
WIDTH_STEP = 0.02
# 3.6 nm on the 0.18 um switch, near two sigmas of the kit's absolute L draw
LENGTH_STEP = 0.02
# about 2 % of the load; the share is taken from the load's own resistance in the baseline run
LOAD_STEP_OHM = 8.0
LO_STEP = 5e-3
# about 2 % of an LO load; the share is taken from the mean of the LO load copies
LO_LOAD_STEP_OHM = 4.0
# on the gate of MB2, about 8 % more quad current: the share is taken from the runs
BIAS_STEP = 2e-3

# The device that each coefficient's steps moved, by cell
STEPPED = {
    "c0": (),
    "c_r": (("km_quad", "XRLP"),),
    "c_vt": (("km_quad", "XM3"),),
    "c_beta": (("km_quad", "XM3"),),
    "c_l": (("km_quad", "XM3"),),
    "c_gm": (("km_gm", "XM1"),),
    "c_prod": (("km_quad", "XM3"), ("km_gm", "XM1")),
    "c_lo": (("km_lobuf", "XM7"),),
    "c_lor": (("km_lobuf", "XRLOP"),),
    "c_lo_gm": (("km_lobuf", "XM7"), ("km_gm", "XM1")),
    "c_lor_gm": (("km_lobuf", "XRLOP"), ("km_gm", "XM1")),
    "c_ib": (("km_bias", "XMB2"),),
    "c_ib_vt": (("km_bias", "XMB2"), ("km_quad", "XM3")),
    "c_ib_beta": (("km_bias", "XMB2"), ("km_quad", "XM3")),
    "c_ib_r": (("km_bias", "XMB2"), ("km_quad", "XRLP")),
}
CELLS = ("km_bias", "km_gm", "km_quad", "km_lobuf", "km_trim")

# Switch copies: drain and gate held, current drawn out of the source at two levels
SWITCH_DRAIN = 0.9
SWITCH_GATE = 0.9
LOAD_VOLTS = 0.34
# LO buffer copies at its pair's design current and its loads' drop
LO_PAIR_CURRENT = 1.6e-3
LO_LOAD_VOLTS = 0.36
# Bias copies: each km_bias with the whole Gm and the two bleed devices it feeds, the quad
# sources held at their level at ss_cold
SOURCE_LEVEL = 0.29


# sigmas from independent copies

def device(netlist, cell, name):
    """w, l (and ng) of one unsplit device of a schematic netlist."""
    lines = netlist.splitlines()
    head = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(head) != 1:
        raise RunError(f"no single .subckt {cell} in the schematic netlist")
    for line in lines[head[0]:]:
        fields = line.split()
        if fields[:1] == [".ends"]:
            break
        if fields[:1] == [name]:
            sizes = dict(field.split("=", 1) for field in fields if "=" in field)
            return {key: sizes[key] for key in ("w", "l", "ng") if key in sizes}
    raise RunError(f"no {name} in {cell}")


def copies_deck(switch, gm, degeneration, load, lo_pair, lo_load, switch_current):
    """A regular netlist of COPIES pairs of each matched device, typed out here."""
    low, high = switch_current / 4, switch_current
    lines = ["* kokanee-quad matched pairs as independent unsplit copies, written by benches/iip2_yield.py",
             ".include header.spice",
             f".param isw={low:.6g}",
             "vdd vdd 0 {vdd}",
             f"vdsw dsw 0 {SWITCH_DRAIN}",
             f"vgsw gsw 0 {SWITCH_GATE}",
             f"vrl rtop 0 {LOAD_VOLTS}",
             f"vrlo lotop 0 {LO_LOAD_VOLTS}"]
    mos = "w={w} l={l} ng={ng}"
    lets_switch, lets_rest = [], []
    for k in range(1, COPIES + 1):
        for side in "ab":
            lines.append(f"xs{side}{k} dsw gsw ss{side}{k} 0 sg13_lv_nmos " + mos.format(**switch))
            lines.append(f"is{side}{k} ss{side}{k} 0 {{isw}}")
            lines.append(f"ig{side}{k} vdd g{side}{k} {gm['current']:.6g}")
            lines.append(f"xg{side}{k} g{side}{k} g{side}{k} sg{side}{k} 0 sg13_lv_nmos "
                         + mos.format(**gm))
            lines.append(f"xd{side}{k} sg{side}{k} 0 0 rsil w={degeneration['w']} l={degeneration['l']}")
            lines.append(f"vr{side}{k} rtop r{side}{k} 0")
            lines.append(f"xr{side}{k} r{side}{k} 0 0 rppd w={load['w']} l={load['l']}")
            lines.append(f"il{side}{k} vdd l{side}{k} {LO_PAIR_CURRENT:.6g}")
            lines.append(f"xl{side}{k} l{side}{k} l{side}{k} 0 0 sg13_lv_nmos " + mos.format(**lo_pair))
            lines.append(f"vo{side}{k} lotop o{side}{k} 0")
            lines.append(f"xo{side}{k} o{side}{k} 0 0 rppd w={lo_load['w']} l={lo_load['l']}")
            lets_switch.append(f"let vgs_{side}_{k} = {SWITCH_GATE} - v(ss{side}{k})")
            lets_rest.append(f"let sl_{side}_{k} = @n.xs{side}{k}.nsg13_lv_nmos[l]")
            lets_rest.append(f"let gm_{side}_{k} = v(g{side}{k})")
            lets_rest.append(f"let rl_{side}_{k} = {LOAD_VOLTS} / i(vr{side}{k})")
            lets_rest.append(f"let lo_{side}_{k} = v(l{side}{k})")
            lets_rest.append(f"let rlo_{side}_{k} = {LO_LOAD_VOLTS} / i(vo{side}{k})")
    # the nominal switch for the overdrive
    lines.append("xsn dsw gsw ssn 0 sg13_lv_nmos " + mos.format(**switch) + " mm_ok=0")
    lines.append("isn ssn 0 {isw}")
    lets_switch.append(f"let vgs_nom = {SWITCH_GATE} - v(ssn)")

    def printed(lets, rename=lambda name: name):
        out = []
        for let in lets:
            name = let.split()[1]
            out += [let.replace(f"let {name}", f"let {rename(name)}"), f"print {rename(name)}"]
        return out

    lines += [".option method=gear reltol=1e-4", ".control", "op"]
    lines += printed(lets_switch, lambda name: name.replace("vgs_", "sw_lo_").replace("sw_lo_nom", "nom_lo"))
    lines += printed(lets_rest)
    lines += [f"alterparam isw = {high:.6g}", "reset", "op"]
    lines += printed(lets_switch, lambda name: name.replace("vgs_", "sw_hi_").replace("sw_hi_nom", "nom_hi"))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sigmas(folder, switch_current, gm_current):
    schematic = {cell: (ROOT / "build" / f"{cell}.spice").read_text() for cell in ("km_quad", "km_gm", "km_lobuf")}
    switch = device(schematic["km_quad"], "km_quad", "XM3")
    load = device(schematic["km_quad"], "km_quad", "XRLP")
    gm = device(schematic["km_gm"], "km_gm", "XM1")
    degeneration = device(schematic["km_gm"], "km_gm", "XRS1")
    lo_pair = device(schematic["km_lobuf"], "km_lobuf", "XM7")
    lo_load = device(schematic["km_lobuf"], "km_lobuf", "XRLOP")
    for sizes in (switch, gm, lo_pair):
        sizes.setdefault("ng", "1")
    gm["current"] = gm_current
    path = folder / "copies.sp"
    path.write_text(copies_deck(switch, gm, degeneration, load, lo_pair, lo_load, switch_current))
    text = command.ngspice(folder, path)

    names = [f"{kind}_{side}_{k}" for kind in ("sw_lo", "sw_hi", "gm", "rl", "lo", "rlo", "sl")
             for side in "ab" for k in range(1, COPIES + 1)]
    found = command.values(text, names + ["nom_lo", "nom_hi"])
    # square law: the overdrive doubles from a quarter of the current to all of it
    vov_lo = found["nom_hi"] - found["nom_lo"]
    values = dict(found)
    values["vov_lo"], values["vov_hi"] = vov_lo, 2 * vov_lo
    result = yield_fit.sigmas(values, count=COPIES)
    # At balance each switch carries half the side's current, half of where vov_hi was taken.
    result["vov_v"] = math.sqrt(2) * vov_lo
    lo_loads = [found[f"rlo_{side}_{k}"] for side in "ab" for k in range(1, COPIES + 1)]
    return result, {"vov_lo": vov_lo, "vov_hi": 2 * vov_lo, "lo_load_ohm": float(np.mean(lo_loads))}


def bias_deck(bleed):
    """COPIES bias blocks, each with the whole Gm and the two bleed devices it sets, typed out here."""
    lines = ["* kokanee-quad bias blocks as independent copies, written by benches/iip2_yield.py",
             ".include header.spice", ".include cells.spice",
             "vdd vdd 0 {vdd}", f"vsrc src 0 {SOURCE_LEVEL}"]
    bleed_size = "w={w} l={l} ng={ng}".format(**bleed)
    prints = []
    for k in range(1, COPIES + 1):
        lines += [f"ir{k} vdd iref{k} 20u", f"rr{k} vdd iref{k} 1Meg",
                  f"xb{k} vdd 0 iref{k} nbt{k} nbl{k} pbb{k} vrf{k} vli{k} vlo{k} km_bias",
                  f"xg{k} 0 0 0 vrf{k} nbt{k} cp{k} cn{k} km_gm",
                  f"vp{k} src cp{k} 0", f"xp{k} cp{k} pbb{k} vdd vdd sg13_lv_pmos {bleed_size}",
                  f"vn{k} src cn{k} 0", f"xn{k} cn{k} pbb{k} vdd vdd sg13_lv_pmos {bleed_size}"]
        # the quad's DC current a side: what the held sources give the Gm beyond the bleed
        prints += [f"let iq_{k} = (i(vp{k}) + i(vn{k})) / 2", f"print iq_{k}"]
    lines += [".option method=gear reltol=1e-4", ".control", "op", *prints, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_sigma(folder):
    """Relative sigma of the quad's DC current that the bias block's and the Gm's mismatch set."""
    schematic = (ROOT / "build" / "km_quad.spice").read_text()
    bleed = device(schematic, "km_quad", "XMBP")
    bleed.setdefault("ng", "1")
    path = folder / "bias_copies.sp"
    path.write_text(bias_deck(bleed))
    found = command.values(command.ngspice(folder, path), [f"iq_{k}" for k in range(1, COPIES + 1)])
    currents = np.array([found[f"iq_{k}"] for k in range(1, COPIES + 1)])
    if np.any(currents <= 0):
        raise RunError("a bias copy gives the quad no current")
    return float(np.std(currents / np.mean(currents), ddof=1)), float(np.mean(currents))


# IM2 coefficients

def pair_files(stem):
    return f"{stem}_pos.txt", f"{stem}_neg.txt"


def polarity_runs(stem, parameters):
    pos, neg = pair_files(stem)
    return [(pos, parameters | {"polarity": 1}), (neg, parameters | {"polarity": -1})]


def mixer_steps(folder, netlist):
    """Whole mixer with mismatch off: the baseline and one step at a time, polarity pairs."""
    steps = {"base": {}, "m3": {"step3": GATE_STEP}, "gm": {"stepgm": GM_STEP},
             "both": {"step3": GATE_STEP, "stepgm": GM_STEP}, "load": {"rstep": LOAD_STEP_OHM},
             "width": {"wscale3": 1 + WIDTH_STEP}, "length": {"lscale3": 1 + LENGTH_STEP},
             "lo": {"step7": LO_STEP},
             "lo_load": {"rsteplo": LO_LOAD_STEP_OHM}, "lo_gm": {"step7": LO_STEP, "stepgm": GM_STEP},
             "lo_load_gm": {"rsteplo": LO_LOAD_STEP_OHM, "stepgm": GM_STEP},
             "ib": {"stepb2": BIAS_STEP}, "ib_m3": {"stepb2": BIAS_STEP, "step3": GATE_STEP},
             "ib_width": {"stepb2": BIAS_STEP, "wscale3": 1 + WIDTH_STEP},
             "ib_load": {"stepb2": BIAS_STEP, "rstep": LOAD_STEP_OHM}}
    nothing = {"step3": 0.0, "stepgm": 0.0, "rstep": 1e-3, "wscale3": 1.0, "lscale3": 1.0, "step7": 0.0,
               "rsteplo": 1e-3, "stepb2": 0.0}
    runs = [run for stem, parameters in steps.items()
            for run in polarity_runs(f"mixer_{stem}", nothing | parameters)]
    lets = ["let vrf = v(rfp,rfn)", "let vif = v(ifp,ifn)", "let vlo = v(xdut.gp,xdut.gn)",
            "let drop = v(vdd) - (v(ifp) + v(ifn)) / 2",
            "let iload = (@n.xdut.xquad.xm3.nsg13_lv_nmos[ids] + @n.xdut.xquad.xm4.nsg13_lv_nmos[ids]"
            " + @n.xdut.xquad.xm5.nsg13_lv_nmos[ids] + @n.xdut.xquad.xm6.nsg13_lv_nmos[ids]) / 2"]
    vectors = ["vrf", "vif", "vlo", "drop", "iload"]
    sessions(folder, netlist, runs, lets, vectors)
    pairs = {}
    for stem in steps:
        drawn, reversed_ = (im2.Run(waves.read(folder / name, vectors), TONES, LO_HZ, START, WINDOW)
                            for name in pair_files(f"mixer_{stem}"))
        pairs[stem] = im2.measure_pair(drawn, reversed_)
    base = waves.read(folder / "mixer_base_pos.txt", vectors)
    stepped = waves.read(folder / "mixer_m3_pos.txt", vectors)
    periods = int(round(WINDOW * LO_HZ))
    shift, expected, _, _, load_ohm = offset_step(base, stepped, LO_HZ, START, periods, GATE_STEP, IF_OHM)
    bias_share = quad_current(waves.read(folder / "mixer_ib_pos.txt", vectors)) / quad_current(base) - 1
    return pairs, shift, expected, load_ohm, bias_share


def sessions(folder, netlist, runs, lets, vectors, count=SESSIONS, full_trim=False):
    """Pairs shared out over parallel ngspice sessions, each pair kept in one session. With
    full_trim the mixer takes the whole trim DAC, so that the trim codes act."""
    pairs = [runs[index:index + 2] for index in range(0, len(runs), 2)]
    decks = []
    for number in range(min(count, len(pairs))):
        share = [run for pair in pairs[number::count] for run in pair]
        control = command.transients(share, lets, vectors)
        decks.append(command.deck(folder, "im2_mixer.sp", f"im2_mixer_{number}", netlist=netlist,
                                  mixer=True, control=control, full_trim=full_trim))
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        for _ in pool.map(lambda path: command.ngspice(folder, path, minutes=25), decks):
            pass


def quad_current(wave):
    """Mean quad current a side over the measurement window."""
    window = (wave["time"] >= START) & (wave["time"] <= START + WINDOW)
    if np.count_nonzero(window) < 2:
        raise RunError("the run does not cover the measurement window")
    current = float(np.mean(wave["iload"][window]))
    if not current > 0:
        raise RunError(f"quad current {current:.4g} A is not positive")
    return current


def trim_record(corner):
    """The trim check's record of this corner; a corner without one fails."""
    path = TRIM_RECORD.format(corner=corner)
    return path, trim.read_trim_figures(ROOT / path, corner)


def trimmed_yield(folder, record, seed, untrimmed):
    """5th percentile of the model's own draws trimmed by km_cal in one Icarus run, and the
    harness's table of codes, status and measurement counts. untrimmed is each draw's IIP2
    (dBm) before the trim, which the draws at this seed must repeat."""
    draws = trim.draw_samples(record, len(untrimmed), seed)
    if not np.allclose(yield_fit.iip2_dbm(record.gain, draws.im2), untrimmed, rtol=0, atol=1e-9):
        raise RunError("the trim's samples are not the draws behind iip2_p5_dbm")
    codes, residuals = trim.trimmed(record, draws, folder, seed)
    table = trim.read_record_output(Path(folder) / trim.TRIMMED_FILE, len(draws))
    return yield_fit.percentile_5(trim.trimmed_iip2(record, draws, codes[:, 0], residuals)), table


def write_model(path, coefficients, figures, gain):
    """The model's IM2 coefficients, sigmas, currents and gain at this corner, for make model-check."""
    lines = ["# IM2 part of the model, written by benches/iip2_yield.py", f"gain {gain:.9g}"]
    lines += [f"{key} {value.real:.9g} {value.imag:.9g}" for key, value in coefficients.items()]
    lines += [f"{key} {value:.9g}" for key, value in figures.items()]
    path.write_text("\n".join(lines) + "\n")


def main():
    folder = command.run_folder()
    corner = command.corner()
    seed = os.environ.get("SIGNOFF_SEED")
    if not seed:
        raise RunError("no SIGNOFF_SEED: the row must give samples, so that the kit's mismatch models load")
    ratios = yield_fit.recorded_ratios(OFFSET_RECORD.read_text())
    if corner not in ratios:
        raise RunError(f"{OFFSET_RECORD.name} has no offset-step ratio at {corner}")
    trim_path, trim_figures = trim_record(corner)

    # every kit device matched, with the bench-only steps
    netlist = "cells_im2.spice"
    cells = (folder / "cells.spice").read_text()
    kinds = command.netlist_kinds(cells, CELLS)
    (folder / netlist).write_text(im2_variant.variant(cells))

    gm = gm_block(folder, netlist)
    # Half the side's current goes to the bleed, the rest through the switches.
    deviations, overdrives = sigmas(folder, gm["side_a"] / 2, gm["side_a"])
    deviations["sigma_ib"], quad_copies = bias_sigma(folder)
    pairs, shift, expected, load_ohm, bias_share = mixer_steps(folder, netlist)
    lo_share = LO_LOAD_STEP_OHM / overdrives["lo_load_ohm"]
    if not abs(bias_share) > 0.01:
        raise RunError(f"the bias step moved the quad current by {100 * bias_share:.2f} % only")

    # known answer of the M3 step, with the ratio recorded at this corner
    ratio = yield_fit.check_known_answer(shift, expected, ratios[corner],
                                         tolerance=KNOWN_ANSWER_TOLERANCE)

    area = pairs["base"].rf_vpk ** 2
    base = pairs["base"].im2

    def change(stem, step):
        return yield_fit.coefficient(base, pairs[stem].im2, step, area)

    coefficients = {
        "c0": base / area,
        "c_r": change("load", LOAD_STEP_OHM / load_ohm),
        "c_vt": change("m3", GATE_STEP),
        "c_beta": change("width", WIDTH_STEP),
        "c_l": change("length", LENGTH_STEP),
        "c_gm": change("gm", GM_STEP),
        "c_prod": yield_fit.product_coefficient(base, pairs["m3"].im2, pairs["gm"].im2,
                                                pairs["both"].im2, GATE_STEP, GM_STEP) / area,
        "c_lo": change("lo", LO_STEP),
        "c_lor": change("lo_load", lo_share),
        "c_lo_gm": yield_fit.product_coefficient(base, pairs["lo"].im2, pairs["gm"].im2,
                                                 pairs["lo_gm"].im2, LO_STEP, GM_STEP) / area,
        "c_lor_gm": yield_fit.product_coefficient(base, pairs["lo_load"].im2, pairs["gm"].im2,
                                                  pairs["lo_load_gm"].im2, lo_share, GM_STEP) / area,
        "c_ib": change("ib", bias_share),
        "c_ib_vt": yield_fit.product_coefficient(base, pairs["ib"].im2, pairs["m3"].im2,
                                                 pairs["ib_m3"].im2, bias_share, GATE_STEP) / area,
        "c_ib_beta": yield_fit.product_coefficient(base, pairs["ib"].im2, pairs["width"].im2,
                                                   pairs["ib_width"].im2, bias_share, WIDTH_STEP) / area,
        "c_ib_r": yield_fit.product_coefficient(base, pairs["ib"].im2, pairs["load"].im2, pairs["ib_load"].im2,
                                                bias_share, LOAD_STEP_OHM / load_ohm) / area,
    }
    gain = 10 ** (pairs["base"].gain_db / 20)
    p5, samples = yield_fit.yield_p5(coefficients, deviations, gain, seed=int(seed), count=MODEL_SAMPLES)
    yield_fit.write_samples(folder / "iip2_samples.txt", samples)
    record = trim.with_figures(gain, coefficients, deviations, trim_figures)
    trimmed_p5, table = trimmed_yield(folder / "trim", record, int(seed), samples)
    write_model(folder / "im2_model.txt", coefficients, deviations | overdrives | {
        "side_a": gm["side_a"], "switch_a": gm["side_a"] / 2}, gain)

    command.print_sources(kinds, STEPPED)
    print(f"trim scales from {trim_path}: knob 1 {abs(record.load_scale):.3f} at "
          f"{math.degrees(np.angle(record.load_scale)):+.1f} deg, knob 2 {abs(record.phase_scale):.3f} at "
          f"{math.degrees(np.angle(record.phase_scale)):+.1f} deg")
    report([
        ("iip2_p5_dbm", p5),
        ("iip2_trimmed_p5_dbm", trimmed_p5),
        *[(f"trim_status_{name.replace('-', '_')}", np.count_nonzero(table["status"] == index))
          for index, name in enumerate(trim.STATUS_NAMES)],
        ("trim_measurements_mean", float(np.mean(table["count"]))),
        ("trim_measurements_max", int(np.max(table["count"]))),
        ("iip2_matched_dbm", yield_fit.iip2_dbm(gain, np.array([coefficients["c0"]]))[0]),
        ("gain_db", pairs["base"].gain_db),
        ("offset_step_ratio", ratio),
        ("offset_step_recorded", ratios[corner]),
        ("load_ohm", load_ohm),
        *[(f"{name}_abs", abs(value)) for name, value in coefficients.items()],
        *[(f"{name}_deg", math.degrees(np.angle(value))) for name, value in coefficients.items()],
        ("sigma_vt_pair_mv", 1e3 * deviations["sigma_vt_pair"]),
        ("sigma_beta_pair_pct", 100 * deviations["sigma_beta_pair"]),
        ("sigma_gm_pair_mv", 1e3 * deviations["sigma_gm_pair"]),
        ("sigma_r_pair_pct", 100 * deviations["sigma_r_pair"]),
        ("sigma_lo_pair_mv", 1e3 * deviations["sigma_lo_pair"]),
        ("sigma_lor_pair_pct", 100 * deviations["sigma_lor_pair"]),
        ("sigma_ib_pct", 100 * deviations["sigma_ib"]),
        ("sigma_l_pair_pct", 100 * deviations["sigma_l_pair"]),
        ("quad_current_copies_ma", 1e3 * quad_copies),
        ("bias_step_share_pct", 100 * bias_share),
    ])


if __name__ == "__main__":
    guarded(main)
