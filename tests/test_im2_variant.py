import re

import pytest

from benches import im2_variant
from benches.im2_variant import VariantError

QUAD = """.subckt km_quad vdd vss gp gn cp cn pb_bleed ifp ifn
XRLP vdd ifp vss rppd w=4u l=3u m=1 b=0
XRLP_2 vdd ifp vss rppd w=4u l=3u m=1 b=0
XRLN vdd ifn vss rppd w=4u l=6u m=1 b=0
XCIF ifp ifn cap_cmim w=25.8u l=25.8u m=1
XM3 ifp gp cp vss sg13_lv_nmos w=60u l=0.18u ng=6 m=1
XM4 ifn gn cp vss sg13_lv_nmos w=60u l=0.18u ng=6 m=1
XM5 ifp gn cn vss sg13_lv_nmos w=60u l=0.18u ng=6 m=1
XM6 ifn gp cn vss sg13_lv_nmos w=60u l=0.18u ng=6 m=1
XMBP cp pb_bleed vdd vdd sg13_lv_pmos w=27u l=0.3u ng=9 m=1
CWIP ifp vss 10f
.ends
"""
GM = """.subckt km_gm vss rfp rfn v_rfcm nb_tail cp cn
XCC1 rfp g1 cap_cmim w=44.7u l=44.7u m=1
XM1 cp g1 s1 vss sg13_lv_nmos w=160u l=0.13u ng=16 m=1
XM2 cn g2 s2 vss sg13_lv_nmos w=160u l=0.13u ng=16 m=1
XRS1 s1 tail vss rsil w=2u l=2u m=1 b=0
.ends
"""
LOBUF = """.subckt km_lobuf vdd vss lop lon v_licm nb_lo v_locm gp gn
XM7 on ip ls vss sg13_lv_nmos w=40u l=0.13u ng=4 m=1
XM8 op in ls vss sg13_lv_nmos w=40u l=0.13u ng=4 m=1
XRLOP vdd op vss rppd w=1u l=0.6u m=1 b=0
XRLON vdd on vss rppd w=1u l=0.6u m=1 b=0
.ends
"""
BIAS = """.subckt km_bias vdd vss iref nb_tail nb_lo pb_bleed v_rfcm v_licm v_locm
XMB0 x0 nb vss vss sg13_lv_nmos w=20u l=1.2u ng=4 m=1
XMB2 x2 nb vss vss sg13_lv_nmos w=80u l=1.2u ng=16 m=1
.ends
"""
TOP = """.subckt km_core vdd vss rfp rfn gp gn ifp ifn
x1 vss rfp rfn v_rfcm nb_tail cp cn km_gm
x2 vdd vss gp gn cp cn pb_bleed ifp ifn km_quad
.ends
"""
NETLIST = "** test netlist\n" + QUAD + GM + LOBUF + BIAS + TOP
# one of each kit device: sg13_lv_nmos, sg13_lv_pmos, rppd, rsil and cap_cmim
KIT_DEVICES = {"XRLP", "XRLP_2", "XRLN", "XCIF", "XM3", "XM4", "XM5", "XM6", "XMBP", "XCC1", "XM1",
               "XM2", "XRS1", "XM7", "XM8", "XRLOP", "XRLON", "XMB0", "XMB2"}


def line_of(text, name):
    found = [line for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1, f"{len(found)} lines of {name}"
    return found[0]


def width_of(line):
    expression = re.search(r"\bw=\{(\S+)\*wscale3\}", line)
    assert expression, line
    return float(expression[1])


# mismatch off

def test_matched_marks_every_kit_device():
    text = im2_variant.matched(NETLIST)
    before, after = NETLIST.splitlines(), text.splitlines()
    assert len(after) == len(before)
    for old, new in zip(before, after):
        name = old.split()[0]
        assert new == (old + " mm_ok=0" if name in KIT_DEVICES else old), name


def test_matched_leaves_capacitors_and_project_cells():
    text = im2_variant.matched(NETLIST)
    assert line_of(text, "CWIP") == "CWIP ifp vss 10f"
    assert line_of(text, "x1").endswith("km_gm")
    assert line_of(text, "x2").endswith("km_quad")
    assert line_of(text, "XRS1").endswith("rsil w=2u l=2u m=1 b=0 mm_ok=0")


def test_matched_refuses_a_device_with_mm_ok():
    text = NETLIST.replace("XM5 ifp gn cn vss sg13_lv_nmos w=60u l=0.18u ng=6 m=1",
                           "XM5 ifp gn cn vss sg13_lv_nmos w=60u l=0.18u ng=6 m=1 mm_ok=1")
    with pytest.raises(VariantError, match="XM5 already sets mm_ok"):
        im2_variant.matched(text)


def test_matched_refuses_a_text_without_kit_devices():
    with pytest.raises(VariantError, match="no kit device"):
        im2_variant.matched(TOP + "CWIP ifp vss 10f\n")


# steps

def test_step_on_the_gate_of_m3_only():
    text = im2_variant.stepped(NETLIST)
    assert line_of(text, "XM3").split()[:5] == ["XM3", "ifp", "xm3_gate", "cp", "vss"]
    assert line_of(text, "vstep3") == "vstep3 xm3_gate gp dc {step3}"
    assert line_of(text, "XM4") == line_of(NETLIST, "XM4")
    assert line_of(text, "XM5") == line_of(NETLIST, "XM5")


def test_step_on_the_gate_of_m6():
    text = im2_variant.stepped(NETLIST)
    assert line_of(text, "XM6").split()[:5] == ["XM6", "ifn", "xm6_gate", "cn", "vss"]
    assert line_of(text, "vstep6") == "vstep6 xm6_gate gp dc {step6}"


@pytest.mark.parametrize("width, metres", [("60u", 60e-6), ("6e-05", 60e-6), ("1.5U", 1.5e-6),
                                           ("0.2meg", 2e5)])
def test_width_of_m3_scales(width, metres):
    text = NETLIST.replace("XM3 ifp gp cp vss sg13_lv_nmos w=60u",
                           f"XM3 ifp gp cp vss sg13_lv_nmos w={width}")
    found = im2_variant.stepped(text)
    assert width_of(line_of(found, "XM3")) == pytest.approx(metres, rel=1e-9)
    assert "l={1.8e-07*lscale3}" in line_of(found, "XM3")
    assert "wscale3" not in line_of(found, "XM4")
    assert "lscale3" not in line_of(found, "XM4")


def test_every_ifp_segment_behind_the_step_resistor():
    text = im2_variant.stepped(NETLIST)
    assert line_of(text, "XRLP").split()[1:3] == ["vdd_load", "ifp"]
    assert line_of(text, "XRLP_2").split()[1:3] == ["vdd_load", "ifp"]
    assert line_of(text, "XRLN") == line_of(NETLIST, "XRLN")
    assert line_of(text, "rstep") == "rstep vdd vdd_load {rstep}"


def test_step_on_the_gate_of_m1():
    text = im2_variant.stepped(NETLIST)
    assert line_of(text, "XM1").split()[:3] == ["XM1", "cp", "xm1_gate"]
    assert line_of(text, "vstepgm") == "vstepgm xm1_gate g1 dc {stepgm}"
    assert line_of(text, "XM2") == line_of(NETLIST, "XM2")


def test_steps_sit_inside_their_cells_and_default_to_nothing():
    lines = im2_variant.stepped(NETLIST).splitlines()
    assert lines[0] == ".param step3=0 step6=0 wscale3=1 lscale3=1 rstep=1m stepgm=0 step7=0 rsteplo=1m stepb2=0"
    ends = [index for index, line in enumerate(lines) if line == ".ends"]
    quad_end, gm_end, lobuf_end, bias_end = ends[0], ends[1], ends[2], ends[3]
    for name in ("vstep3", "vstep6", "rstep"):
        index = lines.index(line_of("\n".join(lines), name))
        assert lines.index(".subckt km_quad vdd vss gp gn cp cn pb_bleed ifp ifn") < index < quad_end
    index = lines.index(line_of("\n".join(lines), "vstepgm"))
    assert quad_end < index < gm_end
    for name in ("vstep7", "rsteplo"):
        index = lines.index(line_of("\n".join(lines), name))
        assert gm_end < index < lobuf_end
    index = lines.index(line_of("\n".join(lines), "vstepb2"))
    assert lobuf_end < index < bias_end


def test_bias_step_on_the_gate_of_mb2_only():
    text = im2_variant.stepped(NETLIST)
    assert line_of(text, "XMB2").split()[:3] == ["XMB2", "x2", "xmb2_gate"]
    assert line_of(text, "vstepb2") == "vstepb2 xmb2_gate nb dc {stepb2}"
    assert line_of(text, "XMB0") == line_of(NETLIST, "XMB0")


def test_bias_step_refuses_a_moved_gate():
    with pytest.raises(VariantError, match="XMB2's gate is x0, expected nb"):
        im2_variant.stepped(NETLIST.replace("XMB2 x2 nb vss", "XMB2 x2 x0 vss"))


def test_variant_is_matched_and_stepped():
    text = im2_variant.variant(NETLIST)
    assert line_of(text, "XM3").endswith("mm_ok=0")
    assert line_of(text, "XRLP").startswith("XRLP vdd_load ifp")
    assert "vstepgm" in text


@pytest.mark.parametrize("old, new, message", [
    ("XM3 ifp gp cp", "XM3 ifp gn cp", "XM3's gate is gn, expected gp"),
    ("XM3 ifp gp cp", "XM7 ifp gp cp", "expected one XM3, found 0"),
    ("XRLP vdd ifp", "XRLA vdd ifp", None),
    ("XM1 cp g1 s1", "XM1 cp rfp s1", "XM1's gate is rfp, expected g1"),
    (".subckt km_gm ", ".subckt km_gm2 ", "expected one .subckt km_gm, found 0"),
])
def test_stepped_refuses(old, new, message):
    text = NETLIST.replace(old, new)
    if message is None:
        text = text.replace("XRLP_2 vdd ifp", "XRLB vdd ifp")
        message = "no ifp load XRLP"
    with pytest.raises(VariantError, match=message):
        im2_variant.stepped(text)


def test_stepped_refuses_a_load_not_on_ifp():
    with pytest.raises(VariantError, match="XRLP_2 is not between vdd and ifp"):
        im2_variant.stepped(NETLIST.replace("XRLP_2 vdd ifp", "XRLP_2 vdd ifn"))


def test_length_of_m3_scales_alone():
    found = im2_variant.stepped(NETLIST.replace("XM3 ifp gp cp vss sg13_lv_nmos w=60u l=0.18u",
                                                "XM3 ifp gp cp vss sg13_lv_nmos w=60u l=0.25u"))
    assert "l={2.5e-07*lscale3}" in line_of(found, "XM3")
    assert line_of(found, "XM6") == line_of(NETLIST, "XM6").replace(" gp ", " xm6_gate ")


def test_garbled_width_fails():
    with pytest.raises(VariantError, match="not a number: 60x"):
        im2_variant.stepped(NETLIST.replace("XM3 ifp gp cp vss sg13_lv_nmos w=60u",
                                            "XM3 ifp gp cp vss sg13_lv_nmos w=60x"))


# LO buffer steps

def test_lo_buffer_steps():
    text = im2_variant.stepped(NETLIST)
    assert line_of(text, "XM7").split()[2] == "xm7_gate"
    assert line_of(text, "vstep7") == "vstep7 xm7_gate ip dc {step7}"
    assert line_of(text, "XM8").split()[2] == "in"
    assert line_of(text, "XRLOP").split()[1:3] == ["vdd_lo_load", "op"]
    assert line_of(text, "rsteplo") == "rsteplo vdd vdd_lo_load {rsteplo}"
    assert line_of(text, "XRLON").split()[1:3] == ["vdd", "on"]
    assert "step7=0" in text.splitlines()[0] and "rsteplo=1m" in text.splitlines()[0]


@pytest.mark.parametrize("old, new", [("XM7 on ip ", "XM7 on in "), ("XRLOP vdd op", "XRLOP vdd on"),
                                      ("XRLOP vdd op vss rppd w=1u l=0.6u m=1 b=0\n", "")])
def test_lo_buffer_refusals(old, new):
    assert old in NETLIST
    with pytest.raises(VariantError):
        im2_variant.stepped(NETLIST.replace(old, new))


def test_every_op_load_segment_behind_the_lo_step_resistor():
    text = NETLIST.replace("XRLOP vdd op vss rppd w=1u l=0.6u m=1 b=0",
                           "XRLOP vdd op vss rppd w=0.5u l=0.6u\nXRLOP_2 vdd op vss rppd w=0.5u l=0.6u")
    found = im2_variant.stepped(text)
    assert line_of(found, "XRLOP").split()[1:3] == ["vdd_lo_load", "op"]
    assert line_of(found, "XRLOP_2").split()[1:3] == ["vdd_lo_load", "op"]
    assert line_of(found, "XRLON").split()[1:3] == ["vdd", "on"]
    assert line_of(found, "rsteplo") == "rsteplo vdd vdd_lo_load {rsteplo}"


def test_lo_load_segment_not_on_op_fails():
    text = NETLIST.replace("XRLOP vdd op vss rppd w=1u l=0.6u m=1 b=0",
                           "XRLOP vdd op vss rppd w=0.5u l=0.6u\nXRLOP_2 vdd on vss rppd w=0.5u l=0.6u")
    with pytest.raises(VariantError, match="XRLOP_2 is not between vdd and op"):
        im2_variant.stepped(text)
