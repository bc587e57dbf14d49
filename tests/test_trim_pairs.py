import pytest

from benches import im2_variant, trim_pairs
RunError = trim_pairs.RunError

PLAN = {"tone": 0.02, "seeds": {"ss_cold": [14, 6]},
        "runs": {"tt/matched": [{"name": "f5", "second": 2.465e9, "steps": {"base": {}, "a": {"cknob": 2e-12}}}],
                 "ss_cold/seed6": [{"name": "f5", "second": 2.465e9, "steps": {"base": {}}}]}}

HEADER = """* ss_cold sample 2
.lib /pdk/cornerMOSlv.lib mos_ss_mismatch
.lib /pdk/cornerRES.lib res_wcs_mismatch
.option seed=2 method=gear reltol=1e-4
.temp -20
"""


# plan

def test_sample_stands_for_its_planned_seed():
    label, seed, conditions = trim_pairs.plan_entry(PLAN, "ss_cold", 2)
    assert (label, seed) == ("seed6", 6)
    assert conditions[0]["steps"] == {"base": {}}


def test_matched_run_without_a_sample():
    label, seed, _ = trim_pairs.plan_entry(PLAN, "tt", None)
    assert (label, seed) == ("matched", None)


@pytest.mark.parametrize("corner, sample, message", [
    ("ss_cold", 3, "beyond the 2 seeds"),
    ("ss_hot", 1, "no seeds at ss_hot"),
    ("ss_cold", 1, "no runs for ss_cold/seed14"),
    ("ss_hot", None, "no runs for ss_hot/matched"),
])
def test_plan_refuses(corner, sample, message):
    with pytest.raises(RunError, match=message):
        trim_pairs.plan_entry(PLAN, corner, sample)


def test_plan_refuses_an_unknown_step_key():
    plan = {"tone": 0.02, "runs": {"tt/matched": [{"name": "f5", "second": 2.465e9,
                                                   "steps": {"base": {}, "x": {"step9": 1e-3}}}]}}
    with pytest.raises(RunError, match="unknown keys"):
        trim_pairs.plan_entry(plan, "tt", None)


# header

def test_seed_is_swapped_for_the_planned_one():
    text = trim_pairs.seeded_header(HEADER, 2, 36)
    assert ".option seed=36 method=gear reltol=1e-4" in text
    assert "seed=2" not in text
    assert text.replace("seed=36", "seed=2") == HEADER


@pytest.mark.parametrize("text, sample", [
    (HEADER, 3),
    (HEADER.replace(".option seed=2", ".option"), 2),
    (HEADER + ".option seed=2\n", 2),
    (HEADER.replace("_mismatch", ""), 2),
])
def test_seeded_header_refuses(text, sample):
    with pytest.raises(RunError):
        trim_pairs.seeded_header(text, sample, 36)


def test_matched_header_refuses_mismatch_models():
    with pytest.raises(RunError, match="mismatch"):
        trim_pairs.matched_header(HEADER)
    plain = HEADER.replace("_mismatch", "")
    assert trim_pairs.matched_header(plain) == plain


# parameters

def test_leg_is_the_load_over_g():
    found = trim_pairs.parameters({"g": 0.05}, 0.02, 2.465e9, 440.0)
    assert found["rleg"] == pytest.approx(440.0 / 0.05)
    assert found["cknob"] == 0.0 and found["stepgm"] == 0.0


def test_every_parameter_is_set_at_every_step():
    base = trim_pairs.parameters({}, 0.02, 2.47e9, 440.0)
    assert base["rleg"] == trim_pairs.OPEN_LEG_OHM
    assert set(base) == {"tone", "second", "rleg", "cknob", "step3", "step4", "step6", "stepgm"}
    stepped = trim_pairs.parameters({"step3": 0.02, "step4": 0.02}, 0.02, 2.47e9, 440.0)
    assert (stepped["step3"], stepped["step4"], stepped["step6"]) == (0.02, 0.02, 0.0)


# the M4 step is added only on request

NETLIST = """.subckt km_quad vdd vss gp gn cp cn pb_bleed ifp ifn
XRLP vdd ifp vss rppd w=2u l=6u
XM3 ifp gp cp vss sg13_lv_nmos w=60u l=0.18u ng=6
XM4 ifn gn cp vss sg13_lv_nmos w=60u l=0.18u ng=6
XM6 cn gp ifn vss sg13_lv_nmos w=60u l=0.18u ng=6
.ends km_quad
.subckt km_gm vss rfp rfn v_rfcm nb_tail cp cn
XM1 cp g1 s1 vss sg13_lv_nmos w=160u l=0.13u ng=16
.ends km_gm
.subckt km_lobuf vdd vss lop lon v_licm nb_lo v_locm gp gn
XM7 on ip ls vss sg13_lv_nmos w=40u l=0.13u ng=4
XRLOP vdd op vss rppd w=1u l=0.6u
.ends km_lobuf
.subckt km_bias vdd vss iref nb_tail nb_lo pb_bleed v_rfcm v_licm v_locm
XMB2 x2 nb vss vss sg13_lv_nmos w=80u l=1.2u ng=16
.ends km_bias
"""


def test_m4_step_only_when_asked():
    plain = im2_variant.stepped(NETLIST)
    assert "vstep4" not in plain and "step4" not in plain.splitlines()[0]
    split = im2_variant.stepped(NETLIST, m4_step=True)
    assert split.splitlines()[0].endswith(" step4=0")
    line = [line for line in split.splitlines() if line.startswith("XM4 ")][0]
    assert line.split()[:3] == ["XM4", "ifn", "xm4_gate"]
    assert "vstep4 xm4_gate gn dc {step4}" in split.splitlines()
    # the rest of the variant is the plain one
    assert [line for line in split.splitlines()[1:] if "4" not in line] == \
           [line for line in plain.splitlines()[1:] if "4" not in line]


def test_m4_step_refuses_a_moved_gate():
    with pytest.raises(im2_variant.VariantError, match="XM4's gate is gp, expected gn"):
        im2_variant.stepped(NETLIST.replace("XM4 ifn gn cp", "XM4 ifn gp cp"), m4_step=True)
