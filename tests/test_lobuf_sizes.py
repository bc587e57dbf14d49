import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "km_lobuf.tcl"
NETLIST = ROOT / "build" / "km_lobuf.spice"
SCALE = {"u": 1.0, "n": 1e-3, "": 1e6}

# script variable: schematic instances and the parameter that each must equal
SIZES = {
    "pair_w": (("XM7", "XM8"), "w"),
    "pair_l": (("XM7", "XM8"), "l"),
    "pair_ng": (("XM7", "XM8"), "ng"),
    "tail_w": (("XMTL",), "w"),
    "tail_l": (("XMTL",), "l"),
    "tail_ng": (("XMTL",), "ng"),
    "load_w": (("XRLOP", "XRLON"), "w"),
    "load_l": (("XRLOP", "XRLON"), "l"),
    "bias_w": (("XRIP", "XRIN", "XROP", "XRON"), "w"),
    "bias_l": (("XRIP", "XRIN", "XROP", "XRON"), "l"),
    "input_cap": (("XCIP", "XCIN"), "w"),
    "output_cap": (("XCOP", "XCON"), "w"),
}


def script_sizes():
    return {name: float(value) for name, value in re.findall(r"^set (\w+) ([0-9.]+)$", SCRIPT.read_text(), re.M)}


def microns(value):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([un]?)", value)
    assert match, f"unexpected size {value}"
    return float(match[1]) * SCALE[match[2]]


def schematic_instances():
    assert NETLIST.is_file(), f"no {NETLIST.relative_to(ROOT)}, run make netlists"
    found = {}
    for line in NETLIST.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found[fields[0]] = dict(field.split("=", 1) for field in fields if "=" in field)
    return found


@pytest.mark.parametrize("name", sorted(SIZES))
def test_script_draws_the_schematic_size(name):
    instances = schematic_instances()
    names, key = SIZES[name]
    drawn = script_sizes()[name]
    for instance in names:
        value = instances[instance][key]
        schematic = float(value) if key == "ng" else microns(value)
        assert drawn == pytest.approx(schematic, abs=1e-9), f"{name} {drawn} against {instance} {key}={value}"


def test_caps_are_square():
    instances = schematic_instances()
    for instance in ("XCIP", "XCIN", "XCOP", "XCON"):
        assert instances[instance]["w"] == instances[instance]["l"], instance
