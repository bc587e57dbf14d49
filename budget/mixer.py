"""Short runs of the mixer and of the transconductor for the error budget."""

import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

import im2_variant
import kit
from measure import im2, tones, waves
from measure.im2 import even_odd
from post_gain import measure_gain
from post_op_point import lo_figures

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"

CELLS = ("km_bias", "km_gm", "km_quad", "km_lobuf", "km_trim")
PAIR_BENCH = ROOT / "benches" / "iip2_pair.sp"
GAIN_BENCH = ROOT / "benches" / "conv_gain.sp"
OP_BENCH = ROOT / "benches" / "op_point.sp"
MIXER = ROOT / "spice" / "km_mixer.spice"
WIRED = ("km_gm", "km_quad", "km_lobuf", "km_trim")
MIXER_INCLUDE = ".include ../spice/km_mixer.spice"
CODES = ROOT / "benches" / "trim_codes.inc"
CODES_INCLUDE = ".include trim_codes.inc"

TONES = (2.460e9, 2.465e9)
RF = 2.445e9
LO = 2.44e9
START = 30e-9
WINDOW = 200e-9

# Forced IF offset: about 10 uA from ifn to ifp gives 7 mV across the pins
FORCED_CURRENT = 10e-6
FORCED_MIN = 1e-3

# The quad's input at cp and cn: a follower from v_locm, so a source behind 1/(gm + gmb)
QUAD_SOURCE_CAP = 250e-15

NUMBER = kit.NUMBER

# Node levels and device figures read from the operating point
OP_VECTORS = {
    "cp": "v(xdut.cp)", "cn": "v(xdut.cn)", "ifp": "v(ifp)", "ifn": "v(ifn)",
    "tail": "v(xdut.xgm.tail)", "s1": "v(xdut.xgm.s1)", "g1": "v(xdut.xgm.g1)",
    "v_rfcm": "v(xdut.v_rfcm)", "v_licm": "v(xdut.v_licm)", "v_locm": "v(xdut.v_locm)",
    "sl": "v(xdut.xbias.sl)", "sr": "v(xdut.xbias.sr)", "tr": "v(xdut.xbias.tr)",
    "si": "v(xdut.xbias.si)", "pf": "v(xdut.xbias.pf)", "pb_bleed": "v(xdut.pb_bleed)",
    "nb": "v(xdut.xbias.nb)", "nb_tail": "v(xdut.nb_tail)", "tt": "v(xdut.xbias.tt)",
    "xt": "v(xdut.xbias.xt)", "nb_lo": "v(xdut.nb_lo)", "tu": "v(xdut.xbias.tu)",
    "xu": "v(xdut.xbias.xu)", "ls": "v(xdut.xlo.ls)", "lo_out": "v(xdut.xlo.op)",
    "tail_ids": "@n.xdut.xgm.xmt.nsg13_lv_nmos[ids]",
    "switch_ids": "@n.xdut.xquad.xm3.nsg13_lv_nmos[ids]",
    "bleed_ids": "@n.xdut.xquad.xmbp.nsg13_lv_pmos[ids]",
    "gate_branch_ids": "@n.xdut.xbias.xmbt.nsg13_lv_nmos[ids]",
    "tail_vdsat": "@n.xdut.xgm.xmt.nsg13_lv_nmos[vdss]",
    "gm_vdsat": "@n.xdut.xgm.xm1.nsg13_lv_nmos[vdss]",
    "switch_vdsat": "@n.xdut.xquad.xm3.nsg13_lv_nmos[vdss]",
    "idd": "-i(vdd)",
}

# V_LO as the op_point bench reads it: half the gp-gn tone over 8 periods from 2 ns
LO_START = 2e-9
LO_PERIODS = 8


class RunError(kit.KitError):
    pass


class Sizes(NamedTuple):
    """Drawn or chosen sizes (um) of the devices the budget sizes."""
    quad_w: float
    quad_l: float
    lo_pair_w: float
    lo_pair_l: float
    lo_load_w: float
    lo_load_l: float
    if_w: float
    if_l: float


# Decks

def cell_netlist(cell):
    """The netlist a mixer run takes for a cell: a drawn cell's schematic with its estimated wire
    loads, and km_trim at code zero as the rows take it."""
    netlist = BUILD / "wired" / f"{cell}.spice" if cell in WIRED else BUILD / f"{cell}.spice"
    if cell == "km_trim":
        netlist = BUILD / "wired" / "km_trim_zero.spice"
    if not netlist.is_file():
        raise RunError(f"no {netlist}, run make netlists")
    return netlist


def header(title, corner, models, cells=CELLS, netlists=None):
    lines = [f"* {title} at {corner['name']}",
             f".lib {models}/cornerMOSlv.lib {corner['mos']}",
             f".lib {models}/cornerRES.lib {corner['res']}",
             f".lib {models}/cornerCAP.lib {corner['cap']}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    for netlist in netlists or [cell_netlist(cell) for cell in cells]:
        lines.append(f".include {netlist}")
    return lines


def bench_lines(path):
    """A bench deck without its title, with the mixer and the trim codes included from the
    project, split at .control."""
    text = Path(path).read_text().splitlines()
    if sum(line.strip() == MIXER_INCLUDE for line in text) != 1:
        raise RunError(f"{path.name}: expected one '{MIXER_INCLUDE}' line")
    controls = [index for index, line in enumerate(text) if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise RunError(f"{path.name}: expected one .control line")
    if sum(line.strip() == CODES_INCLUDE for line in text) != 1:
        raise RunError(f"{path.name}: expected one '{CODES_INCLUDE}' line")
    paths = {MIXER_INCLUDE: f".include {MIXER}", CODES_INCLUDE: f".include {CODES}"}
    body = [paths.get(line.strip(), line) for line in text[1:controls[0]]]
    return body, text[controls[0]:]


def op_deck(corner, models):
    body, _ = bench_lines(OP_BENCH)
    lines = header("budget operating point", corner, models) + body
    lines += [".control", "op"]
    lines += [f"let {name} = {vector}" for name, vector in OP_VECTORS.items()]
    lines += ["print " + " ".join(OP_VECTORS), "destroy all",
              "tran 10p 5.3n 0 10p", "let vlo = v(xdut.gp,xdut.gn)", "let idd = -i(vdd)",
              "set wr_singlescale", "set wr_vecnames", "wrdata op_lo.txt vlo idd", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def forced_offset_deck(corner, models):
    """The iip2_pair bench, matched, with a DC current from ifn to ifp."""
    body, control = bench_lines(PAIR_BENCH)
    lines = header("budget forced-offset IM2 pair", corner, models) + body
    lines += ["* forced IF offset", f"ios ifn ifp dc {FORCED_CURRENT:g}", ""] + control
    return "\n".join(lines) + "\n"


def step_pair_deck(corner, models, netlist, steps):
    """The iip2_pair bench on the stepped cells, with the steps set before the first operating point."""
    body, control = bench_lines(PAIR_BENCH)
    lines = header("budget IM2 step pair", corner, models, netlists=[netlist]) + body
    settings = [f"alterparam {key} = {value:.9g}" for key, value in steps.items()]
    if settings:
        control = [control[0], *settings, "reset", *control[1:]]
    return "\n".join(lines + control) + "\n"


def gain_deck(corner, models):
    body, control = bench_lines(GAIN_BENCH)
    return "\n".join(header("budget conversion gain", corner, models) + body + control) + "\n"


def rf_source_lines(path=PAIR_BENCH):
    """The two-tone sources and the polarity parameter of the iip2_pair bench."""
    text = Path(path).read_text().splitlines()
    picked = [line for line in text
              if re.match(r"^(vrf[pn][12]|rs[pn])\s", line) or re.match(r"^\.param\s+polarity\s*=", line)]
    if len(picked) != 7:
        raise RunError(f"{Path(path).name}: expected 6 RF source lines and .param polarity, found {len(picked)}")
    return picked


def reference_shunt(path=OP_BENCH):
    """The resistor from vdd to iref that the benches put beside the reference source (ohm)."""
    found = [line.split() for line in Path(path).read_text().splitlines() if re.match(r"^rref\s", line)]
    if len(found) != 1 or len(found[0]) != 4 or found[0][1:3] != ["vdd", "iref"]:
        raise RunError(f"{Path(path).name}: expected one rref from vdd to iref")
    try:
        return im2_variant.spice_number(found[0][3])
    except im2_variant.VariantError as error:
        raise RunError(f"{Path(path).name}: rref {error}") from None


def bleed_lines(path=BUILD / "km_quad.spice"):
    """The quad's bleed devices, whose nodes keep their names in the k_cm bench."""
    text = Path(path).read_text().splitlines()
    picked = [line for line in text if re.match(r"^XMB[PN]\s", line)]
    if len(picked) != 2:
        raise RunError(f"{Path(path).name}: expected XMBP and XMBN, found {len(picked)}")
    return picked


def common_mode_deck(corner, models, level, resistance):
    """km_gm and km_bias into the quad's input, both RF polarities in one session."""
    lines = header("budget common-mode IM2 of the transconductor", corner, models, ("km_bias", "km_gm"))
    lines += ["vdd vdd 0 {vdd}", "iref vdd iref 20u", "rref vdd iref 1Meg"]
    lines += rf_source_lines()
    lines += ["xbias vdd 0 iref nb_tail nb_lo pb_bleed v_rfcm v_licm v_locm km_bias",
              "xgm 0 rfp rfn v_rfcm nb_tail cp cn km_gm"]
    lines += bleed_lines()
    for side in ("p", "n"):
        lines += [f"rq{side} c{side} q{side} {resistance:.6g}",
                  f"vq{side} q{side} 0 {level:.6g}",
                  f"cq{side} c{side} 0 {QUAD_SOURCE_CAP:g}"]
    lines += [".option method=gear reltol=1e-4", ".control", "set wr_singlescale", "set wr_vecnames"]
    for polarity, name in ((1, "kcm_pos.txt"), (-1, "kcm_neg.txt")):
        if polarity < 0:
            lines += ["alterparam polarity = -1", "reset"]
        lines += ["op", "let cp_level = (v(cp) + v(cn)) / 2", "print cp_level",
                  "tran 10p 230n 0 10p", "let vrf = v(rfp,rfn)",
                  "let icm = -(i(vqp) + i(vqn)) / 2", f"wrdata {name} vrf icm"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Reading

def printed_values(text, names):
    """name = value lines that ngspice's print wrote, every name exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = ({NUMBER})\s*$", text, re.M)
        if len(found) != 1:
            raise RunError(f"expected one printed value of {name}, found {len(found)}")
        values[name] = float(found[0])
    return values


def common_mode_pair(drawn, reversed_, frequencies=TONES, start=START, window=WINDOW):
    """k_cm (A/V^2) from the common-mode current of a polarity pair, with its parts."""
    setup = dict(tones=tuple(frequencies), lo=LO, start=start, window=window)
    runs = im2.Run(drawn, **setup), im2.Run(reversed_, **setup)
    try:
        im2.checked_pair(*runs)
        amplitudes = im2.input_amplitudes(*runs)
    except im2.PairError as error:
        raise RunError(str(error)) from None
    stop = start + window
    difference = abs(frequencies[1] - frequencies[0])
    even, odd = even_odd(tones.tone(drawn["time"], drawn["icm"], difference, start, stop),
                         tones.tone(reversed_["time"], reversed_["icm"], difference, start, stop))
    amplitude = float(np.mean(amplitudes))
    if abs(even) == 0:
        raise RunError("common-mode IM2 current is exactly zero")
    return {"k_cm": abs(even) / amplitude ** 2, "a": amplitude, "even": even, "odd": odd}


def forced_offset_pair(folder):
    """k_os (V of IM2 per V of IF offset) and the tones of a forced-offset pair."""
    drawn, reversed_ = im2.read_pair(folder / "iip2_pos.txt", folder / "iip2_neg.txt")
    setup = dict(tones=TONES, lo=LO, start=START, window=WINDOW)
    pair = im2.measure_pair(im2.Run(drawn, **setup), im2.Run(reversed_, **setup))
    if abs(pair.offset_v) < FORCED_MIN:
        raise RunError(f"forced IF offset is {pair.offset_v * 1e3:.3f} mV, the forcing current did not act")
    return {"k_os": abs(pair.im2) / abs(pair.offset_v), "a": pair.rf_vpk,
            "fundamental": pair.rf_vpk * 10 ** (pair.gain_db / 20), "im2": pair.im2,
            "odd": pair.odd, "offset": pair.offset_v, "gain_db": pair.gain_db}


# Runs

def operating_point(folder, corner, models):
    printed = kit.run_ngspice(folder, "op", op_deck(corner, models), ("op_lo.txt",))
    values = printed_values(printed, OP_VECTORS)
    wave = waves.read(Path(folder) / "op_lo.txt", ["vlo", "idd"])
    values["v_lo"] = lo_figures(wave, LO, LO_START, LO_PERIODS)[0] * 1e-3
    return values


def instance_sizes(netlist, name):
    """w and l of one instance of a netlist in build/, in um."""
    path = BUILD / netlist
    if not path.is_file():
        raise RunError(f"no {path}, run make netlists")
    found = [line for line in path.read_text().splitlines() if line.split()[:1] == [name]]
    if len(found) != 1:
        raise RunError(f"{netlist}: expected one {name}, found {len(found)}")
    sizes = dict(re.findall(rf"\b(w|l)=({NUMBER})u\b", found[0]))
    if set(sizes) != {"w", "l"}:
        raise RunError(f"{netlist}: {name} has no w= and l= in um")
    return float(sizes["w"]), float(sizes["l"])


def instance_fingers(netlist, name):
    """ng of one instance of a netlist in build/, 1 where it gives none."""
    found = [line for line in (BUILD / netlist).read_text().splitlines() if line.split()[:1] == [name]]
    if len(found) != 1:
        raise RunError(f"{netlist}: expected one {name}, found {len(found)}")
    fingers = re.findall(r"\bng=(\d+)\b", found[0])
    if len(fingers) > 1:
        raise RunError(f"{netlist}: {name} gives ng more than once")
    return int(fingers[0]) if fingers else 1


def drawn_sizes():
    """The sized devices of the netlists the mixer runs use, and the LO pair's finger count."""
    sizes = Sizes(*instance_sizes("km_quad.spice", "XM3"), *instance_sizes("km_lobuf.spice", "XM7"),
                  *instance_sizes("km_lobuf.spice", "XRLOP"), *instance_sizes("km_quad.spice", "XRLP"))
    return sizes, instance_fingers("km_lobuf.spice", "XM7")


def stepped_cells(path):
    """The cells as the mixer runs take them, with the IM2 variant's bench-only steps."""
    text = "".join(cell_netlist(cell).read_text() for cell in CELLS)
    try:
        stepped = im2_variant.stepped(text)
    except im2_variant.VariantError as error:
        raise RunError(f"stepped cells: {error}") from None
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(stepped)
    return Path(path)


def forced_offset(folder, corner, models):
    kit.run_ngspice(folder, "forced", forced_offset_deck(corner, models), ("iip2_*.txt",))
    return forced_offset_pair(Path(folder))


def step_pair(folder, corner, models, netlist, steps):
    """Even IM2, tones and gain of one RF polarity pair of the stepped mixer."""
    kit.run_ngspice(folder, "step", step_pair_deck(corner, models, netlist, steps), ("iip2_*.txt",))
    return read_step_pair(folder)


def read_step_pair(folder):
    folder = Path(folder)
    setup = dict(tones=TONES, lo=LO, start=START, window=WINDOW)
    try:
        drawn, reversed_ = im2.read_pair(folder / "iip2_pos.txt", folder / "iip2_neg.txt")
        return im2.measure_pair(im2.Run(drawn, **setup), im2.Run(reversed_, **setup))
    except (im2.PairError, waves.WaveformError) as error:
        raise RunError(f"{folder.name}: {error}") from None


def conversion_gain(folder, corner, models):
    kit.run_ngspice(folder, "gain", gain_deck(corner, models), ("conv_gain.txt",))
    return measure_gain(Path(folder) / "conv_gain.txt", RF, LO, START, WINDOW)[0]


def common_mode(folder, corner, models, level, resistance):
    printed = kit.run_ngspice(folder, "kcm", common_mode_deck(corner, models, level, resistance),
                              ("kcm_*.txt",))
    found = [float(value) for value in re.findall(rf"^cp_level = ({NUMBER})\s*$", printed, re.M)]
    if len(found) != 2:
        raise RunError(f"expected two printed cp levels, found {len(found)}")
    result = read_common_mode(folder)
    result["cp_level"] = found[0]
    return result


def read_common_mode(folder):
    folder = Path(folder)
    try:
        drawn = waves.read(folder / "kcm_pos.txt", ["vrf", "icm"])
        reversed_ = waves.read(folder / "kcm_neg.txt", ["vrf", "icm"])
    except waves.WaveformError as error:
        raise RunError(str(error)) from None
    return common_mode_pair(drawn, reversed_)
