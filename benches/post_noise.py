"""DSB noise figure from the noise bench, an estimate from .noise at frozen LO phases."""

import argparse
import math
import re
from pathlib import Path

import numpy as np

# Import post_gain first because it puts the project root on sys.path.
from post_gain import guarded, report, run_folder
from measure.waves import NUMBER_PATTERN as NUMBER

LINE = re.compile(rf"(\S.*?) = ({NUMBER})(?:,({NUMBER}))?")
SWITCHES = {"xm3", "xm4", "xm5", "xm6"}
BLEED = {"xmbp", "xmbn"}
RESISTORS = {"rsil": ("xgm", {"xrs1", "xrs2"}),
             "rppd_bias": ("xgm", {"xrb1", "xrb2"}),
             "rppd_load": ("xquad", {"xrlp", "xrln"})}
STRAY = 1e-9
SUM_TOLERANCE = 1e-3


class NoiseError(ValueError):
    pass


def read_blocks(path):
    """Return [(label, {name: [values]})] from a file of 'block LABEL' and 'name = value' lines."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NoiseError(f"{path}: cannot read file ({error.strerror})") from None

    blocks = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or (line.startswith("#") and not blocks):
            continue
        words = line.split()
        if words[0] == "block":
            if len(words) != 2:
                raise NoiseError(f"{path}:{number}: block line needs one label, got {line!r}")
            blocks.append((words[1], {}))
            continue
        if not blocks:
            raise NoiseError(f"{path}:{number}: {line!r} comes before any block")
        match = LINE.fullmatch(line)
        if not match:
            raise NoiseError(f"{path}:{number}: unparsed line {line!r}")
        value = complex(float(match[2]), float(match[3] or 0))
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise NoiseError(f"{path}:{number}: non-finite value in {line!r}")
        blocks[-1][1].setdefault(match[1], []).append(value)
    if not blocks:
        raise NoiseError(f"{path}: no blocks (noise run missing or empty?)")
    labels = [label for label, _ in blocks]
    if len(set(labels)) != len(labels):
        raise NoiseError(f"{path}: repeated block labels in {labels}")
    return blocks


def single(path, label, block, name, real=True):
    values = block.get(name)
    if not values:
        raise NoiseError(f"{path}: block {label} has no '{name}'")
    if len(values) != 1:
        raise NoiseError(f"{path}: block {label} holds '{name}' {len(values)} times")
    if real and values[0].imag != 0:
        raise NoiseError(f"{path}: block {label}: '{name}' should be real")
    return values[0].real if real else values[0]


def devices(path, label, block):
    """Noise power (V^2/Hz) of each device at the output, checked against the total."""
    total = single(path, label, block, "onoise_spectrum")
    names = [name[len("onoise_"):] for name in block
             if name.startswith("onoise_") and name != "onoise_spectrum"]
    # A device's parts are printed as its name, an underscore and the part.
    known = set(names)
    whole = [name for name in names
             if not any(name[:index] in known for index, letter in enumerate(name) if letter == "_")]
    if not whole:
        raise NoiseError(f"{path}: block {label} lists no device contributions "
                         f"(noise run without a summary?)")
    power = {name: single(path, label, block, "onoise_" + name) ** 2 for name in whole}
    if any(value < 0 for value in power.values()) or total <= 0:
        raise NoiseError(f"{path}: block {label}: negative or zero noise")
    added = sum(power.values())
    if abs(added - total**2) > SUM_TOLERANCE * total**2:
        raise NoiseError(f"{path}: block {label}: device contributions add to "
                         f"{math.sqrt(added):.6g} V/rtHz, the total is {total:.6g} V/rtHz")
    return power


def place(device):
    """(bench instance, device inside it) of a noise source name such as n.xgm.xm1.nsg13_lv_nmos."""
    parts = device.split(".")
    path = parts[1:] if len(parts) > 1 else parts
    return path[0], (path[1] if len(path) > 1 else "")


def group(device):
    top, inner = place(device)
    if top in ("rsp", "rsn"):
        return "source"
    if top in ("xgm", "xbias"):
        return "gm"
    if top == "xquad":
        if inner in SWITCHES:
            return "switch"
        return "bleed" if inner in BLEED else "load"
    if top == "rif":
        return "bench_load"
    return "other"


def grouped(path, label, power):
    """Noise power by group. A source outside the groups must not reach the output."""
    total = sum(power.values())
    groups = {}
    for device, value in power.items():
        name = group(device)
        if name == "other" and value > STRAY * total:
            raise NoiseError(f"{path}: block {label}: unexpected noise source {device} "
                             f"gives {100 * value / total:.3g}% of the output")
        groups[name] = groups.get(name, 0.0) + value
    # a drawn resistor may be parallel segments, named NAME, NAME_2, ...
    for name, (top, inners) in RESISTORS.items():
        groups[name] = sum(value for device, value in power.items()
                           if place(device)[0] == top and re.sub(r"_\d+$", "", place(device)[1]) in inners)
    return groups


def differential_current(path, label, block):
    """Differential current into the quad, half of i(vsp) - i(vsn)."""
    return (single(path, label, block, "i(vsp)", real=False)
            - single(path, label, block, "i(vsn)", real=False)) / 2


def sidebands(path, lo, if_freq):
    """{(n, side): (groups in A^2/Hz at the quad input, pin-to-quad transconductance)}."""
    found = {}
    for label, block in read_blocks(path):
        power = devices(path, label, block)
        freq = single(path, label, block, "frequency")
        harmonic = round(freq / lo)
        offset = freq - harmonic * lo
        if harmonic % 2 == 0 or abs(abs(offset) - if_freq) > 1e-6 * if_freq:
            raise NoiseError(f"{path}: block {label}: {freq:.9g} Hz is not an odd LO harmonic "
                             f"+/- {if_freq:.6g} Hz")
        side = "upper" if offset > 0 else "lower"
        if (harmonic, side) in found:
            raise NoiseError(f"{path}: {freq:.9g} Hz is given twice")

        # A node voltage reaches the switches through the quad's input admittance,
        # the same for every source, bleed included.
        current = differential_current(path, label, block)
        voltage = single(path, label, block, "v(cp,cn)", real=False)
        pins = single(path, label, block, "v(rfp,rfn)", real=False)
        if voltage == 0 or pins == 0:
            raise NoiseError(f"{path}: block {label}: zero AC voltage at cp/cn or the pins")
        admittance = abs(current / voltage) ** 2
        groups = grouped(path, label, power)
        found[harmonic, side] = ({name: value * admittance for name, value in groups.items()},
                                 current / pins)

    for harmonic, _ in list(found):
        for side in ("lower", "upper"):
            if (harmonic, side) not in found:
                raise NoiseError(f"{path}: harmonic {harmonic} has no {side} sideband")
    if (1, "upper") not in found:
        raise NoiseError(f"{path}: no sidebands of the LO fundamental")
    return found


def phases(path):
    """(IF frequency, [transimpedance], [groups in V^2/Hz]) in phase order 0 .. N-1."""
    blocks = read_blocks(path)
    try:
        order = sorted(blocks, key=lambda item: int(item[0]))
    except ValueError:
        raise NoiseError(f"{path}: phase labels must be integers, got "
                         f"{[label for label, _ in blocks]}") from None
    labels = [int(label) for label, _ in order]
    if labels != list(range(len(labels))) or len(labels) < 4:
        raise NoiseError(f"{path}: phases must be 0 .. N-1 with N >= 4, got {labels}")

    freqs, transfers, noise = [], [], []
    for label, block in order:
        noise.append(grouped(path, label, devices(path, label, block)))
        freqs.append(single(path, label, block, "frequency"))
        current = differential_current(path, label, block)
        if current == 0:
            raise NoiseError(f"{path}: phase {label}: no AC current into the quad")
        transfers.append(single(path, label, block, "v(ifp,ifn)", real=False) / current)
    if max(freqs) - min(freqs) > 1e-9 * max(freqs):
        raise NoiseError(f"{path}: phases run at different frequencies {freqs}")
    return freqs[0], np.array(transfers), noise


def read_lo(path):
    values = {}
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"{path}: cannot read file ({error.strerror})") from None
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = LINE.fullmatch(line.strip())
        if not match or match[3]:
            raise NoiseError(f"{path}:{number}: unparsed line {line.strip()!r}")
        values[match[1]] = float(match[2])
    for name in ("v_lo", "v_locm"):
        if not values.get(name, 0) > 0:
            raise NoiseError(f"{path}: no positive '{name}'")
    return values


def weights(transfers, harmonics, hard=False):
    """{(n, side): |X|^2}, the power with which a sideband of harmonic n reaches the IF.

    With T(theta) = sum X_n e^(j n theta) over the frozen phases, noise at n f_LO - f_IF
    reaches the IF with |X_n|^2 and noise at n f_LO + f_IF with |X_-n|^2. For hard
    switching |X_n| = 2 / (n pi) times the load, so white noise folds with 1/2 a sideband
    over all odd n. hard=True gives every harmonic that weight, |X_1|^2 / n^2, which
    bounds a finite LO slope from above.
    """
    count = len(transfers)
    if max(harmonics) >= count / 2:
        raise NoiseError(f"{count} phases alias harmonic {max(harmonics)} of the LO")
    theta = 2 * math.pi * np.arange(count) / count

    def power(n):
        return float(abs(np.mean(transfers * np.exp(-1j * n * theta))) ** 2)

    found = {}
    for n in harmonics:
        lower, upper = (power(1) / n**2, power(-1) / n**2) if hard else (power(n), power(-n))
        found[n, "lower"], found[n, "upper"] = lower, upper
    return found


def noise_parts(sides, transfers, quad, hard=False):
    """IF noise (V^2/Hz) by part."""
    folding = weights(transfers, sorted({harmonic for harmonic, _ in sides}), hard)
    parts = dict.fromkeys(["source", "source_harmonics", "gm", "bleed", "rsil", "rppd_bias"], 0.0)
    for key, (groups, _) in sides.items():
        weight = folding[key]
        parts["source" if key[0] == 1 else "source_harmonics"] += weight * groups.get("source", 0)
        for name in ("gm", "bleed", "rsil", "rppd_bias"):
            parts[name] += weight * groups.get(name, 0)

    # time average of the quad and load noise over the phases
    for name in ("switch", "load", "rppd_load", "bench_load"):
        parts[name] = float(np.mean([groups.get(name, 0) for groups in quad]))
    return parts


def factor(parts):
    """Total counted IF noise and the noise factor, DSB."""
    if parts["source"] <= 0:
        raise NoiseError("the source makes no noise at the IF")
    total = sum(parts[name] for name in ("source", "source_harmonics", "gm", "bleed", "switch", "load"))
    return total, total / parts["source"]


def summary(sides, transfers, quad):
    parts = noise_parts(sides, transfers, quad)
    for name in ("rsil", "rppd_bias", "rppd_load"):
        if parts[name] <= 0:
            raise NoiseError(f"the {name} resistors make no noise in .noise, so no figure is trusted")
    total, noise_factor = factor(parts)
    _, hard_factor = factor(noise_parts(sides, transfers, quad, hard=True))
    fundamental = math.sqrt(weights(transfers, [1])[1, "upper"])

    def share(value):
        return 100 * value / total

    return [("nf_dsb_db", 10 * math.log10(noise_factor)),
            ("nf_dsb_hard_switching_db", 10 * math.log10(hard_factor)),
            ("frozen_gain_db", 20 * math.log10(fundamental * abs(sides[1, "upper"][1]))),
            ("if_noise_nv", 1e9 * math.sqrt(total)),
            ("source_pct", share(parts["source"])),
            ("source_harmonics_pct", share(parts["source_harmonics"])),
            ("gm_side_pct", share(parts["gm"] + parts["bleed"])),
            ("bleed_pct", share(parts["bleed"])),
            ("quad_loads_pct", share(parts["switch"] + parts["load"])),
            ("switches_pct", share(parts["switch"])),
            ("rsil_pct", share(parts["rsil"])),
            ("rppd_bias_pct", share(parts["rppd_bias"])),
            ("rppd_load_pct", share(parts["rppd_load"])),
            ("if_load_excluded_pct", share(parts["bench_load"]))]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--lo", type=float, default=2.44e9, help="LO frequency (Hz)")
    parser.add_argument("--rf-file", default="noise_rf.txt")
    parser.add_argument("--if-file", default="noise_if.txt")
    parser.add_argument("--lo-file", default="noise_lo.txt")
    args = parser.parse_args()

    folder = run_folder(args)
    if_freq, transfers, quad = phases(folder / args.if_file)
    sides = sidebands(folder / args.rf_file, args.lo, if_freq)
    lo = read_lo(folder / args.lo_file)
    report(summary(sides, transfers, quad) + [("v_lo_mv", 1e3 * lo["v_lo"])])


if __name__ == "__main__":
    guarded(main)
