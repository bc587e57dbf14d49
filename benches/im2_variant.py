"""Cell netlists with mismatch off and bench-only steps, for the IM2 coefficients.

Every kit device gets mm_ok=0, so a seeded run draws no mismatch in these cells. The steps
are parameters that default to nothing: step3 and step6 (V) in series with the gates of M3
and M6, wscale3 and lscale3 on the width and length of M3, rstep (ohm) in series with the ifp load, stepgm (V) in
series with the gate of M1, in the LO buffer step7 (V) in series with the gate of M7 and
rsteplo (ohm) in series with the op load, and in the bias block stepb2 (V) in series with the
gate of MB2, which moves the PMOS reference and every current copied from it. The subcircuit
names stay, so the mixer's top level and the block decks take the variant as they are.

step4 (V) in series with the gate of M4 is added only when asked for, because even a source of
zero volts moves the solver's time steps, and the existing runs keep their netlist.
"""

import re

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "rhigh", "cap_cmim"}
DEFAULTS = ".param step3=0 step6=0 wscale3=1 lscale3=1 rstep=1m stepgm=0 step7=0 rsteplo=1m stepb2=0"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


class VariantError(ValueError):
    pass


def spice_number(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise VariantError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def _model(fields):
    names = [field for field in fields[1:] if "=" not in field]
    return names[-1] if names else ""


def matched(text):
    """Append mm_ok=0 to every kit device; a device that already sets mm_ok is refused."""
    out, count = [], 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX" and _model(fields) in KIT_DEVICES:
            if any(field.lower().startswith("mm_ok=") for field in fields):
                raise VariantError(f"{fields[0]} already sets mm_ok")
            line += " mm_ok=0"
            count += 1
        out.append(line)
    if not count:
        raise VariantError("no kit device found to switch its mismatch off")
    return "\n".join(out) + "\n"


def _blocks(lines, cell):
    heads = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(heads) != 1:
        raise VariantError(f"expected one .subckt {cell}, found {len(heads)}")
    for index in range(heads[0], len(lines)):
        if lines[index].split()[:1] == [".ends"]:
            return heads[0], index
    raise VariantError(f"no .ends after .subckt {cell}")


def _gate_step(lines, start, end, device, gate, source, parameter):
    """Put a DC source in series with one device's gate; return the line of the source."""
    found = [index for index in range(start, end) if lines[index].split()[:1] == [device]]
    if len(found) != 1:
        raise VariantError(f"expected one {device}, found {len(found)}")
    fields = lines[found[0]].split()
    if fields[2] != gate:
        raise VariantError(f"{device}'s gate is {fields[2]}, expected {gate}")
    fields[2] = f"{device.lower()}_gate"
    lines[found[0]] = " ".join(fields)
    return f"{source} {fields[2]} {gate} dc {{{parameter}}}"


def stepped(text, m4_step=False):
    """The steps described above, in km_quad, km_gm, km_lobuf and km_bias."""
    lines = text.splitlines()
    added = {}

    start, end = _blocks(lines, "km_quad")
    quad = [_gate_step(lines, start, end, "XM3", "gp", "vstep3", "step3"),
            _gate_step(lines, start, end, "XM6", "gp", "vstep6", "step6")]
    if m4_step:
        quad.append(_gate_step(lines, start, end, "XM4", "gn", "vstep4", "step4"))
    m3 = [index for index in range(start, end) if lines[index].split()[:1] == ["XM3"]][0]
    width = re.search(r"\bw=(\S+)", lines[m3])
    if not width:
        raise VariantError("XM3 has no width")
    lines[m3] = lines[m3].replace(width[0], f"w={{{spice_number(width[1]):.9g}*wscale3}}")
    length = re.search(r"\bl=(\S+)", lines[m3])
    if not length:
        raise VariantError("XM3 has no length")
    lines[m3] = lines[m3].replace(length[0], f"l={{{spice_number(length[1]):.9g}*lscale3}}")

    # Every segment of the ifp load hangs from vdd through the step resistor.
    loads = [index for index in range(start, end)
             if re.fullmatch(r"XRLP(_\d+)?", lines[index].split()[0] if lines[index].split() else "")]
    if not loads:
        raise VariantError("no ifp load XRLP in km_quad")
    for index in loads:
        fields = lines[index].split()
        if fields[1:3] != ["vdd", "ifp"]:
            raise VariantError(f"{fields[0]} is not between vdd and ifp: {' '.join(fields[1:3])}")
        fields[1] = "vdd_load"
        lines[index] = " ".join(fields)
    quad.append("rstep vdd vdd_load {rstep}")
    added[end] = quad

    start, end = _blocks(lines, "km_gm")
    added[end] = [_gate_step(lines, start, end, "XM1", "g1", "vstepgm", "stepgm")]

    # LO buffer: the gate of M7, and every segment of the op load behind the step resistor
    start, end = _blocks(lines, "km_lobuf")
    lobuf = [_gate_step(lines, start, end, "XM7", "ip", "vstep7", "step7")]
    loads = [index for index in range(start, end)
             if re.fullmatch(r"XRLOP(_\d+)?", lines[index].split()[0] if lines[index].split() else "")]
    if not loads:
        raise VariantError("no op load XRLOP in km_lobuf")
    for index in loads:
        fields = lines[index].split()
        if fields[1:3] != ["vdd", "op"]:
            raise VariantError(f"{fields[0]} is not between vdd and op: {' '.join(fields[1:3])}")
        fields[1] = "vdd_lo_load"
        lines[index] = " ".join(fields)
    added[end] = lobuf + ["rsteplo vdd vdd_lo_load {rsteplo}"]

    start, end = _blocks(lines, "km_bias")
    added[end] = [_gate_step(lines, start, end, "XMB2", "nb", "vstepb2", "stepb2")]

    out = []
    for index, line in enumerate(lines):
        if index in added:
            out += ["* bench-only steps"] + added[index]
        out.append(line)
    defaults = DEFAULTS + (" step4=0" if m4_step else "")
    return defaults + "\n" + "\n".join(out) + "\n"


def variant(text):
    return stepped(matched(text))
