"""ngspice runs inside a command bench: decks built on signoff's header and netlist."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.waves import NUMBER_PATTERN  # noqa: E402

# Lines of an ngspice log that void its results
ERRORS = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|unable to open|undefined parameter|"
                    r"too (few|many) parameters for subcircuit|could not find|"
                    r"is not a valid .* line", re.I | re.M)
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER_PATTERN}|[+-]?nan|[+-]?inf)\s*$", re.M | re.I)


class RunError(ValueError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise RunError("SIGNOFF_DIR is not set to a folder: run this through signoff")
    for name in ("header.spice", "cells.spice"):
        if not (Path(folder) / name).is_file():
            raise RunError(f"no {name} in {folder}")
    return Path(folder)


def corner():
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise RunError("SIGNOFF_CORNER is not set")
    return name


def netlist_kinds(text, cells):
    """'extracted' or 'schematic' for each cell of signoff's netlist, by the comment that
    signoff writes above a cell that it took from a layout."""
    lines = text.splitlines()
    kinds = {}
    for cell in cells:
        heads = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
        if len(heads) != 1:
            raise RunError(f"expected one .subckt {cell} in the netlist, found {len(heads)}")
        comments = []
        for line in reversed(lines[:heads[0]]):
            if not line.startswith("*"):
                break
            comments.append(line)
        extracted = any(re.match(rf"\*\s*{cell}, extracted\b", line) for line in comments)
        kinds[cell] = "extracted" if extracted else "schematic"
    return kinds


def print_sources(kinds, stepped=None):
    """Say on which netlist each cell, and each stepped device, was simulated. The lines hold
    no '=' so that signoff reads no figure from them."""
    for cell, kind in kinds.items():
        print(f"netlist of {cell}: {kind}")
    for name, devices in (stepped or {}).items():
        where = ", ".join(f"{device} of {cell} ({kinds[cell]})" for cell, device in devices)
        print(f"{name} stepped on {where or 'nothing, the baseline'}")


def transients(runs, lets, vectors, tran="tran 10p 230n 0 10p"):
    """Control lines for a series of transients, each (file, parameters) from an operating point."""
    lines = []
    for file, parameters in runs:
        lines += [f"alterparam {key} = {value:.9g}" for key, value in parameters.items()]
        lines += ["reset", "op", tran, *lets, f"wrdata {file} {' '.join(vectors)}", "destroy all"]
    return lines


def deck(folder, source, name, params=None, netlist="cells.spice", mixer=False, control=(),
         header="header.spice", full_trim=False):
    """Write FOLDER/NAME.sp from a deck in benches/ on signoff's header and cell netlist.

    The bench deck's own include of the mixer's top level is replaced by a copy in the run
    folder, so that it sits beside the netlist it is simulated with, and so is its include
    of the trim code sources. Lines in control go at the end of the deck's .control section.
    With full_trim the mixer takes the whole trim DAC (km_trim_full) in place of the code-zero
    km_trim that the configuration's cells carry, so that the codes act.
    """
    lines = (ROOT / "benches" / source).read_text().splitlines()
    title, body = lines[0], lines[1:]
    body = [line for line in body if not re.match(r"(?i)\.include\s+\S*km_mixer\w*\.spice", line)]
    codes = [index for index, line in enumerate(body) if re.match(r"(?i)\.include\s+\S*trim_codes\.inc\s*$", line)]
    if len(codes) > 1:
        raise RunError(f"{source} includes the trim codes {len(codes)} times")
    if codes:
        shutil.copy(ROOT / "benches" / "trim_codes.inc", folder / "trim_codes.inc")
        body[codes[0]] = ".include trim_codes.inc"
    head = [title, f".include {header}", f".include {netlist}"]
    if mixer:
        shutil.copy(ROOT / "spice" / "km_mixer.spice", folder / "km_mixer.spice")
        head.append(".include km_mixer.spice")
    if full_trim:
        if not mixer:
            raise RunError(f"{name}: the full trim DAC goes into the mixer's top level, so it needs mixer")
        head[-1:] = [".include km_trim_full.spice", f".include {full_trim_mixer(folder)}"]

    # Parameters go after the deck's own defaults, because the last .param wins.
    tail = [f".param {key}={value:.12g}" for key, value in (params or {}).items()]
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".control"]
    cut = ends[0] if ends else len(body)
    body = head + body[:cut] + tail + body[cut:]
    if control:
        ends = [index for index, line in enumerate(body) if line.strip().lower() == ".endc"]
        if len(ends) != 1:
            raise RunError(f"{source} needs one .endc for its runs")
        body = body[:ends[0]] + list(control) + body[ends[0]:]
    text = "\n".join(body) + "\n"
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


def full_trim_mixer(folder):
    """Write km_mixer_full.spice beside the run folder's copy of the mixer, the same top level
    with km_trim_full in place of km_trim, and copy that netlist in too. The plain copy stays as
    it is, so that decks of either kind can share the folder. Returns the new file's name."""
    source = ROOT / "build" / "wired" / "km_trim_full.spice"
    if not source.is_file():
        raise RunError(f"no {source}, run make netlists")
    shutil.copy(source, folder / "km_trim_full.spice")
    path = folder / "km_mixer.spice"
    lines = path.read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == ["xtrim"]]
    if len(found) != 1:
        raise RunError(f"{path} has {len(found)} xtrim instances")
    end = found[0]
    while end + 1 < len(lines) and lines[end + 1].startswith("+"):
        end += 1
    if lines[end].split()[-1] != "km_trim":
        raise RunError(f"{path}: xtrim does not end in km_trim")
    lines[end] = lines[end].rsplit(" ", 1)[0] + " km_trim_full"
    full = folder / "km_mixer_full.spice"
    full.write_text("\n".join(lines) + "\n")
    return full.name


def ngspice(folder, path, minutes=20):
    """Run one deck in batch mode; return its log text, or raise on any sign of failure."""
    log = folder / f"{path.stem}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise RunError(f"{path.name} ran longer than {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode:
        raise RunError(f"{path.name}: ngspice exited {done.returncode}; see {log.name}")
    found = ERRORS.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
        raise RunError(f"{path.name}: {line.strip()}; see {log.name}")
    return text


def values(text, names):
    """The last value printed under each name; a missing or non-finite one raises."""
    found = {}
    for name, number in VALUE.findall(text):
        found[name.lower()] = float(number)
    out = {}
    for name in names:
        if name.lower() not in found:
            raise RunError(f"ngspice printed no {name}")
        value = found[name.lower()]
        if value != value or value in (float("inf"), float("-inf")):
            raise RunError(f"{name} is {value}")
        out[name] = value
    return out
