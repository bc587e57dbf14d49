"""IHP SG13G2 model-file parsing and single-device ngspice runs for the error budget."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np


class KitError(RuntimeError):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
osdi {osdi}/mosvar.osdi
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
"""


# Kit folders

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2" / "libs.tech"
    if not kit.is_dir():
        raise KitError(f"no IHP SG13G2 kit under {kit}")
    return kit


def models_folder():
    return kit_root() / "ngspice" / "models"


def read_model(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise KitError(f"missing model file {path}")
    return path.read_text(errors="replace")


def parse_param(text, name, source):
    found = re.findall(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.M | re.I)
    if len(found) != 1:
        raise KitError(f"{source}: expected one .param {name}, found {len(found)}")
    return float(found[0])


def block(text, start, end, source):
    """Lines from a start card to its end card, both matched case-insensitively."""
    found = re.search(rf"^\s*{start}\s*$(.*?)^\s*{end}\b", text, re.M | re.S | re.I)
    if not found:
        raise KitError(f"{source}: no block '{start}'")
    return found[1]


# MOS mismatch

def mos_mismatch(folder, device):
    """Per-device sigmas of one sg13_lv device, in V um, um (fraction), m and m."""
    prefix = device.replace("sg13_", "sg13g2_")
    values = read_model(folder, "sg13g2_moslv_mismatch.lib")
    sigmas = {key: parse_param(values, f"{prefix}_{key}_mm", "sg13g2_moslv_mismatch.lib")
              for key in ("delvto", "factuo", "dw", "dl")}

    # The sigmas only mean what we use them for if they enter the model this way.
    model = block(read_model(folder, "sg13g2_moslv_mod_mismatch.lib"),
                  rf"\.subckt\s+{device}\s+d\s+g\s+s\s+b", r"\.ends", "sg13g2_moslv_mod_mismatch.lib")
    forms = {
        "delvto": rf"delvto='agauss\(0,\s*{prefix}_delvto_mm/sqrt\(m\*l\*w\*1e12\)",
        "factuo": rf"factuo='agauss\(1,\s*{prefix}_factuo_mm/sqrt\(m\*l\*w\*1e12\)",
        "dw": rf"\bw='agauss\(w,\s*{prefix}_dw_mm,",
        "dl": rf"\bl='agauss\(l,\s*{prefix}_dl_mm,",
    }
    instances = len(re.findall(rf"^\s*N{device}\b", model, re.M))
    if instances == 0:
        raise KitError(f"sg13g2_moslv_mod_mismatch.lib: {device} has no model instance")
    for key, form in forms.items():
        if len(re.findall(form, model)) != instances:
            raise KitError(f"sg13g2_moslv_mod_mismatch.lib: {device} does not draw {key} as expected")
    return {"vt_v_um": sigmas["delvto"], "beta_um": sigmas["factuo"],
            "w_m": sigmas["dw"], "l_m": sigmas["dl"]}


# Resistors

def sheet_resistance(folder):
    text = read_model(folder, "cornerRES.lib")
    sheets = {}
    for corner in ("bcs", "typ", "wcs"):
        section = block(text, rf"\.LIB\s+res_{corner}", r"\.ENDL", "cornerRES.lib")
        sheets[corner] = {device: parse_param(section, f"rsh_{device}", f"cornerRES.lib res_{corner}")
                          for device in ("rppd", "rsil")}
    return sheets


def card_value(text, name, source):
    found = re.findall(rf"^\+?\s*{name}\s*=\s*({NUMBER})", text, re.M | re.I)
    if len(found) != 1:
        raise KitError(f"{source}: expected one {name}=, found {len(found)}")
    return float(found[0])


def resistor_geometry(folder, device):
    """Width offsets and end resistance of an r3_cmc resistor, from the kit's subcircuit."""
    source = "resistors_mod_mismatch.lib"
    text = block(read_model(folder, source), rf"\.subckt\s+{device}\s+1\s+2\s+bn", r"\.ends", source)
    offset = re.search(rf"^\+weff=w([-+]{NUMBER})\s*$", text, re.M)
    if not offset:
        raise KitError(f"{source}: {device} has no weff=w+offset card")
    return {"width_offset_m": float(offset[1]),
            "xw_um": card_value(text, "xw", f"{source} {device}"),
            "rzspec_ohm_m": card_value(text, "rzspec", f"{source} {device}"),
            "text": text}


def resistor_mismatch(folder, device):
    """r3_cmc local sigmas (percent um, um^1.5, um^1.5), or None where the kit draws none."""
    geometry = resistor_geometry(folder, device)
    text = geometry["text"]
    if not re.search(r"^\+sw_mman=1\b", text, re.M):
        return None
    for key in ("nsmm_rsh", "nsmm_w", "nsmm_l"):
        if not re.search(rf"^\+{key}='gauss\(", text, re.M):
            return None
    sigmas = {key: card_value(text, f"smm_{key}", f"resistors_mod_mismatch.lib {device}")
              for key in ("rsh", "w", "l")}
    if not any(sigmas.values()):
        return None
    return sigmas


def resistor_sigma(geometry, sigmas, w_um, l_um):
    """Relative sigma of one resistor, as r3_cmc draws it with sw_mmgeo=0, and its body share."""
    w_drawn = w_um + geometry["width_offset_m"] * 1e6
    w_eff = w_drawn + geometry["xw_um"]
    body = math.sqrt((0.01 * sigmas["rsh"]) ** 2 / (w_drawn * l_um)
                     + (sigmas["w"] / math.sqrt(l_um) / w_eff) ** 2
                     + (sigmas["l"] / math.sqrt(w_drawn) / l_um) ** 2)
    return body, l_um / w_eff


def end_resistance(geometry, w_um):
    """Both contacts of a resistor, rc = rzspec / w each."""
    return 2 * geometry["rzspec_ohm_m"] / (w_um * 1e-6)


# MIM capacitor

def cmim_density(folder):
    """Area (F/um^2) and perimeter (F/um) capacitance of cap_cmim at each cap corner."""
    text = read_model(folder, "cornerCAP.lib")
    model = read_model(folder, "capacitors_mod.lib")
    edge = re.search(rf"\.model\s+cmim_core\s+C\s*\(.*?CJ=cap_carea\s+CJSW=({NUMBER})", model, re.I)
    if not edge:
        raise KitError("capacitors_mod.lib: no cmim_core model with CJ=cap_carea")
    densities = {}
    for corner in ("bcs", "typ", "wcs"):
        section = block(text, rf"\.LIB\s+cap_{corner}", r"\.ENDL", "cornerCAP.lib")
        found = re.findall(rf"^\s*\.param\s+cap_carea\s*=\s*({NUMBER}(?:\s*\*\s*{NUMBER})*)\s*$", section, re.M)
        if len(found) != 1:
            raise KitError(f"cornerCAP.lib cap_{corner}: no cap_carea")
        densities[corner] = (math.prod(float(factor) for factor in found[0].split("*")), float(edge[1]))
    return densities


def cmim(density, w_um, l_um):
    area, edge = density
    return area * w_um * l_um + edge * 2 * (w_um + l_um)


def cmim_mismatch(folder):
    """Relative sigma of a cap_cmim of 1 um^2; the kit scales it by one over the root of the area."""
    source = "capacitors_mod_mismatch.lib"
    text = block(read_model(folder, source), r"\.subckt\s+cap_cmim\s+PLUS\s+MINUS", r"\.ends", source)
    draw = re.search(rf"cap_carea_mm='agauss\(1,\s*({NUMBER}),\s*\(mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\)\)'", text)
    if not draw:
        raise KitError(f"{source}: cap_cmim has no agauss draw of cap_carea_mm")
    if text.count("scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'") != 2:
        raise KitError(f"{source}: cap_cmim no longer scales its draw by the root of the area")
    return float(draw[1])


# Single-device decks

NMOS_VARS = ("vth", "vdss", "gm", "gmb", "gds", "cgg", "cgs", "cgd", "cgb", "css", "cdd")
CHUNK = 24


def nmos_cards(name, model, w, l, ng, source, drain, degeneration=None):
    """An NMOS from gate g with its source held at a level, or on a resistor to that level."""
    cards = [f"vd_{name} d_{name} 0 {drain:.4f}", f"vs_{name} r_{name} 0 {source:.4f}"]
    if degeneration:
        kind, rw, rl = degeneration
        cards.append(f"xr_{name} s_{name} r_{name} 0 {kind} w={rw}u l={rl}u m=1 b=0")
    else:
        cards.append(f"vz_{name} s_{name} r_{name} 0")
    cards.append(f"x{name} d_{name} g s_{name} 0 {model} w={w:g}u l={l:g}u ng={ng} m=1")
    return cards


def pmos_cards(name, w, l, ng, vsd):
    """A PMOS with its source at 0 and its gate at -vg, so both polarities share one sweep."""
    return [f"vd_{name} d_{name} 0 {-vsd:.4f}",
            f"x{name} d_{name} gp 0 0 sg13_lv_pmos w={w:g}u l={l:g}u ng={ng} m=1"]


def resistor_cards(name, kind, w, l):
    return [f"vr_{name} a_{name} 0 0.1", f"x{name} a_{name} 0 0 {kind} w={w:g}u l={l:g}u m=1 b=0"]


def deck_text(corner, models, nmos, pmos, resistors, sweep):
    lines = [f"* budget devices at {corner['name']}",
             f".lib {models}/cornerMOSlv.lib {corner['mos']}",
             f".lib {models}/cornerRES.lib {corner['res']}",
             f".lib {models}/cornerCAP.lib {corner['cap']}",
             ".option method=gear reltol=1e-4",
             f".temp {corner['temp']}",
             "vg g 0 0",
             "eg gp 0 g 0 -1"]
    vectors = []
    for device in nmos:
        lines += nmos_cards(**{key: device[key] for key in
                               ("name", "model", "w", "l", "ng", "source", "drain", "degeneration")})
        vectors.append(f"i(vd_{device['name']})")
        vectors += [f"@n.x{device['name']}.n{device['model']}[{var}]" for var in device["vars"]]
    for device in pmos:
        lines += pmos_cards(device["name"], device["w"], device["l"], device["ng"], device["vsd"])
        vectors.append(f"i(vd_{device['name']})")
        vectors += [f"@n.x{device['name']}.nsg13_lv_pmos[{var}]" for var in device["vars"]]
    for resistor in resistors:
        lines += resistor_cards(resistor["name"], resistor["kind"], resistor["w"], resistor["l"])
        vectors.append(f"i(vr_{resistor['name']})")
    # Long save and wrdata lines lose their operating-point vectors without a word, so both are
    # written in short chunks, one table per chunk.
    start, stop, step = sweep
    chunks = [vectors[index:index + CHUNK] for index in range(0, len(vectors), CHUNK)]
    lines.append(".control")
    lines += ["save " + " ".join(chunk) for chunk in chunks]
    lines += [f"dc vg {start} {stop} {step}", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    lines += [f"wrdata devices{index}.txt " + " ".join(chunk) for index, chunk in enumerate(chunks)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", chunks


def run_ngspice(folder, name, text, outputs=()):
    """Runs one deck, single-threaded, in its own folder and returns what ngspice printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = kit_root() / "ngspice" / "osdi"
    for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        if not (osdi / f"{model}.osdi").is_file():
            raise KitError(f"missing {osdi / model}.osdi")
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))
    (folder / f"{name}.sp").write_text(text)
    for pattern in outputs:
        for stale in folder.glob(pattern):
            stale.unlink()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    printed = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(printed)
    if result.returncode != 0:
        raise KitError(f"ngspice failed in {folder} (exit {result.returncode}), see {name}.log")
    for line in printed.splitlines():
        if re.search(r"^\s*(error|fatal)\b|\berror:|not available|no such vector|singular matrix|timestep too small", line, re.I):
            raise KitError(f"ngspice in {folder}: {line.strip()}")
    return printed


def run_deck(folder, text, chunks):
    """Runs one device deck and returns its sweep and vectors by name."""
    run_ngspice(folder, "devices", text, ("devices*.txt",))
    sweep, table = None, {}
    for index, chunk in enumerate(chunks):
        scale, columns = read_table(folder / f"devices{index}.txt", chunk)
        if sweep is not None and not np.array_equal(scale, sweep):
            raise KitError(f"{folder}: tables disagree on the sweep")
        sweep = scale
        table.update(columns)
    return sweep, table


def read_table(path, vectors):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"simulation wrote no {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise KitError(f"{path} holds no sweep")
    header = lines[0].split()
    if len(header) != len(vectors) + 1:
        raise KitError(f"{path}: {len(header) - 1} columns for {len(vectors)} vectors")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise KitError(f"{path}: unreadable number ({error})") from None
    if data.shape[1] != len(vectors) + 1 or not np.all(np.isfinite(data)):
        raise KitError(f"{path}: ragged or non-finite table")
    return data[:, 0], {vector: data[:, index + 1] for index, vector in enumerate(vectors)}


# Curves

class Curve:
    """One device's sweep, read at a drain current."""

    def __init__(self, gate, current, values, floor=1e-10):
        kept = current > floor
        self.current = current[kept]
        if len(self.current) < 10 or np.any(np.diff(self.current) <= 0):
            raise KitError("drain current does not rise steadily over the gate sweep")
        self.gate = gate[kept]
        self.values = {key: value[kept] for key, value in values.items()}
        self.gm = np.gradient(self.current, self.gate)

    def check(self, current):
        if not self.current[0] < current < self.current[-1]:
            raise KitError(f"{current:.3g} A lies outside the sweep")

    def gate_at(self, current):
        self.check(current)
        return float(np.interp(current, self.current, self.gate))

    def gm_at(self, current):
        self.check(current)
        return float(np.interp(current, self.current, self.gm))

    def at(self, key, current):
        self.check(current)
        return float(np.interp(current, self.current, self.values[key]))

    def current_at(self, gate):
        return np.interp(gate, self.gate, self.current, left=0.0, right=np.nan)
