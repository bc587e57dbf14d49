import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "budget"))

import budget  # noqa: E402
import kit  # noqa: E402
import mixer  # noqa: E402
from measure import figures, im2  # noqa: E402


# Schematic attributes

def instances(schematic):
    """Instance attributes of an xschem schematic, by instance name."""
    text = (ROOT / "cells" / schematic).read_text()
    found = {}
    for attributes in re.findall(r"^C \{[^}]*\}(?: +\S+){4} +\{(.*?)\}", text, re.M | re.S):
        pairs = dict(re.findall(r"(\w+)=(\S+)", attributes))
        if "name" in pairs:
            found[pairs["name"]] = pairs
    return found


def microns(value):
    match = re.fullmatch(r"([0-9.]+)u", value)
    assert match, f"unexpected size {value}"
    return float(match[1])


def drawn(schematic, names, key):
    sizes = {microns(instances(schematic)[name][key]) for name in names}
    assert len(sizes) == 1, f"{names} differ in {key}: {sizes}"
    return sizes.pop()


DRAWN = {
    "quad_w_um": ("km_quad.sch", ("M3", "M4", "M5", "M6"), "w"),
    "quad_l_um": ("km_quad.sch", ("M3", "M4", "M5", "M6"), "l"),
    "lo_pair_w_um": ("km_lobuf.sch", ("M7", "M8"), "w"),
    "lo_pair_l_um": ("km_lobuf.sch", ("M7", "M8"), "l"),
    "lo_load_w_um": ("km_lobuf.sch", ("RLOP", "RLON"), "w"),
    "lo_load_l_um": ("km_lobuf.sch", ("RLOP", "RLON"), "l"),
    "if_load_w_um": ("km_quad.sch", ("RLP", "RLN"), "w"),
    "if_load_l_um": ("km_quad.sch", ("RLP", "RLN"), "l"),
    "cp_resistor_l_um": ("km_bias.sch", ("RSL",), "l"),
}


# The script runs the kit decks of four corners, nine short mixer transients and twelve step pairs,
# four at a time, about 10 CPU minutes.
@pytest.fixture(scope="module")
def run():
    result = subprocess.run([sys.executable, "budget/budget.py"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_budget_prints_its_lines(run):
    for label in ("k_cm, common-mode IM2 current per A^2", "k_os, IM2 per IF offset", "switch path, drop x",
                  "load path, drop x", "switch offset path", "load offset path", "offset paths, root sum",
                  "common-mode load path", "common-mode switch path", "switch beta term", "left to the transistor",
                  "IF offset, 3 sigma", "1 dB point", "gain (2/pi)", "V_LO per quad gate", "window",
                  "v_locm feed XMPL", "Gm gate cascode XMCT", "supply current", "tail operating point",
                  "c_lo_gm per V^2", "c_lor_gm per V", "LO pair offset x Gm offset", "LO load mismatch x Gm offset",
                  "every term above with these", "CPU time of the kit and mixer runs"):
        assert label in run
    assert "nan" not in run.lower()


def chosen(run):
    return {name: float(value) for name, value in re.findall(r"^choice (\S+) (\S+)$", run, re.M)}


@pytest.mark.parametrize("name", sorted(DRAWN))
def test_choice_matches_schematic(run, name):
    choices = chosen(run)
    assert set(choices) == set(DRAWN)
    assert choices[name] == pytest.approx(drawn(*DRAWN[name]), abs=1e-6)


@pytest.mark.parametrize("config, row, printed", [("km_gm", "gm_block", "gm_block_ms"),
                                                  ("km_quad", "quad_block", "quad_block_ohm")])
def test_block_rows_take_the_budget_limits(run, config, row, printed):
    limits = dict(re.findall(r"^limit (\S+) (\S+)$", run, re.M))
    with open(ROOT / "signoff" / f"{config}.toml", "rb") as source:
        rows = {spec["name"]: spec for spec in tomllib.load(source)["spec"]}
    assert rows[row]["min"] == pytest.approx(float(limits[printed]), abs=1e-9)


def test_switch_replica_is_a_tenth_of_the_quad(run):
    choices = chosen(run)
    assert drawn("km_bias.sch", ("MSR",), "w") == pytest.approx(choices["quad_w_um"] / 10, abs=1e-6)
    assert drawn("km_bias.sch", ("MSR",), "l") == pytest.approx(choices["quad_l_um"], abs=1e-6)


def test_licm_replica_is_a_twentieth_of_the_lo_pair(run):
    choices = chosen(run)
    assert drawn("km_bias.sch", ("MCR",), "w") == pytest.approx(choices["lo_pair_w_um"] / 20, abs=1e-6)
    assert drawn("km_bias.sch", ("MCR",), "l") == pytest.approx(choices["lo_pair_l_um"], abs=1e-6)


def test_every_stacked_level_is_in_the_run_or_explained(run):
    block = run.split("headroom at ss_cold")[1].split("room of each device")[0]
    off = re.findall(r"^\s+(\S+)\s+kit .* OFF$", block, re.M)
    for node in off:
        assert re.search(rf"^\s+{re.escape(node)}: (?!no cause)", block, re.M), node


# Formulas, by hand

def test_pair_vt_sigma():
    area, length = budget.pair_vt_sigma(3.9e-3, 20, 0.3, 0.3e-3 / 1e-9, 2e-9)
    assert area == pytest.approx(math.sqrt(2) * 3.9e-3 / math.sqrt(6), rel=1e-9)
    assert area == pytest.approx(2.2517e-3, rel=1e-4)
    assert length == pytest.approx(0.8485e-3, rel=1e-4)


def test_device_beta_sigma():
    assert budget.device_beta_sigma(0.005, 20, 0.3, 4e-9, 2e-9) == pytest.approx(6.975e-3, rel=1e-3)


def test_switch_offset_sigma():
    total, beta = budget.switch_offset_sigma(2e-3, 1e-3, 0.01, 0.1)
    assert beta == pytest.approx(1.4142e-3, rel=1e-4)
    assert total == pytest.approx(2.6458e-3, rel=1e-4)


def test_feedthrough_and_load_offsets():
    assert budget.feedthrough_offset(0.4, 2e-3, 0.3, 1.0) == pytest.approx(1.2004e-3, rel=1e-4)
    assert budget.feedthrough_offset(0.4, 2e-3, 0.3, 1.0, 1.5) == pytest.approx(1.8006e-3, rel=1e-4)
    assert budget.load_offset(0.4, 0.01, 1.0) == pytest.approx(5.657e-3, rel=1e-3)
    assert budget.if_share(500) == pytest.approx(10 / 11, rel=1e-9)
    assert budget.root_sum(3e-3, 4e-3) == pytest.approx(5e-3)


def test_gain_loss_and_sample_limit():
    assert budget.gain_loss_from_offset(0.03, 0.3) == pytest.approx(1.25e-3)
    assert budget.offset_limit_for_samples(25e-3, 50) == pytest.approx(21.437e-3, rel=1e-4)


def test_iip2_amplitude_and_dbm():
    amplitude = budget.iip2_amplitude(1.0, 0.3, 0.75e-3, 0.013, 1.0, 2e-3)
    assert amplitude == pytest.approx(184.6, rel=1e-3)
    assert figures.dbm_100(amplitude) == pytest.approx(52.3, abs=0.05)
    assert budget.dk_percentile(0.1, 0.01) == pytest.approx(3.92e-3, rel=1e-3)


def test_resistor_sigma():
    geometry = {"width_offset_m": 0.006e-6, "xw_um": 0.006, "rzspec_ohm_m": 35e-6}
    body, squares = kit.resistor_sigma(geometry, {"rsh": 1.5, "w": 0.01, "l": 0.01}, 1.0, 1.6)
    assert body == pytest.approx(0.015480, rel=1e-3)
    assert squares == pytest.approx(1.6 / 1.012, rel=1e-9)
    assert kit.end_resistance(geometry, 1.0) == pytest.approx(70.0)


# IIP2 from the IF offset and from the common-mode current

def test_percentile_factor_is_the_half_normal_95th():
    assert math.erf(budget.P95 / math.sqrt(2)) == pytest.approx(0.95, abs=1e-7)


def test_offset_im2_and_its_iip2():
    # 1 uV of IM2 per mV of offset, 5.102 mV sigma: 10 uV at the 95th percentile
    im2 = budget.offset_im2(1e-3, 5.102e-3)
    assert im2 == pytest.approx(1.0e-5, rel=1e-3)
    # 20 mV tones with 50 mV at the IF over 10 uV of IM2: the intercept is 100 V, +46.99 dBm
    assert budget.iip2_from_im2(0.02, 0.05, 1e-5) == pytest.approx(46.9897, abs=1e-3)
    assert budget.iip2_from_im2(0.02, 0.05, 2e-5) == pytest.approx(46.9897 - 6.0206, abs=1e-3)


def test_root_sum_of_iip2_terms_in_both_orders():
    assert budget.root_sum_iip2(54.0, 54.0) == pytest.approx(50.9897, abs=1e-3)
    assert budget.root_sum_iip2(50.0, 60.0) == pytest.approx(49.5861, abs=1e-3)
    assert budget.root_sum_iip2(60.0, 50.0) == pytest.approx(49.5861, abs=1e-3)
    assert budget.root_sum_iip2(52.0) == pytest.approx(52.0)
    with pytest.raises(ValueError):
        budget.root_sum_iip2()


def test_common_mode_im2():
    # 0.6 mA/V^2 at 20 mV is 0.24 uA, through 400 ohm and a 1 % imbalance: 0.96 uV
    assert budget.common_mode_im2(0.6e-3, 0.02, 400.0, 0.01) == pytest.approx(0.96e-6, rel=1e-9)


def test_load_sigma_takes_the_body_share():
    kitdata = {"rppd_geometry": {"width_offset_m": 0.006e-6, "xw_um": 0.006, "rzspec_ohm_m": 35e-6},
               "rppd_mismatch": {"rsh": 1.5, "w": 0.01, "l": 0.01}}
    sigma, share = budget.load_sigma(kitdata, 1.0, 1.6, 700.0)
    assert share == pytest.approx(0.9)
    assert sigma == pytest.approx(0.015480 * 0.9, rel=1e-3)
    assert budget.load_sigma({**kitdata, "rppd_mismatch": None}, 1.0, 1.6, 700.0) == (0.0, 1.0)


# The LO buffer's products with the Gm offset

def test_product_percentile_is_the_95th_of_a_product_of_normals():
    # P(|x y| > z) = (2 / pi) integral over u >= 0 of exp(-z cosh u) / cosh u
    u = np.linspace(0, 12, 200001)

    def tail(z):
        return 2 / math.pi * np.trapezoid(np.exp(-z * np.cosh(u)) / np.cosh(u), u)

    assert tail(0.0) == pytest.approx(1.0, abs=1e-4)
    assert tail(budget.P95_PRODUCT) == pytest.approx(0.05, abs=1e-6)


def test_product_iip2():
    # 400 V/V^2 per V^2 at 2 mV and 3 mV: 5.237 mV/V^2 of IM2, gain 3, intercept 572.9 V
    assert budget.product_iip2(400.0, 2e-3, 3e-3, 3.0) == pytest.approx(62.151, abs=1e-3)
    assert budget.product_iip2(400.0, 4e-3, 3e-3, 3.0) == pytest.approx(62.151 - 6.0206, abs=1e-3)
    assert budget.product_iip2(-400.0 + 0j, 3e-3, 2e-3, 3.0) == pytest.approx(62.151, abs=1e-3)
    with pytest.raises(figures.FigureError):
        budget.product_iip2(400.0, 0.0, 3e-3, 3.0)


def test_device_offset():
    # 80/0.26 um at 0.1 V of Id/gm and 0.3 mV/nm: VT 0.855, mobility 0.110, L 0.600, W 0.005 mV
    total, parts = budget.device_offset(3.9e-3, 0.005, 2e-9, 4e-9, 80, 0.26, 0.1, -0.3e-3 / 1e-9)
    assert total == pytest.approx(1.05038e-3, rel=1e-4)
    assert parts["vt"] == pytest.approx(0.85514e-3, rel=1e-4)
    assert parts["length"] == pytest.approx(0.6e-3, rel=1e-9)
    assert parts["resistor"] == 0.0
    with_resistor, _ = budget.device_offset(3.9e-3, 0.005, 2e-9, 4e-9, 80, 0.26, 0.1, 0.3e-3 / 1e-9, 1e-3)
    assert with_resistor == pytest.approx(math.hypot(1.05038e-3, 1e-3), rel=1e-4)


def test_length_slope():
    short, long = square_law_curve(threshold=0.30), square_law_curve(threshold=0.31)
    assert budget.length_slope(short, long, 0.75e-3, step=0.005) == pytest.approx(1e-2 / 10e-9, rel=1e-3)
    assert budget.length_slope(long, short, 0.75e-3, step=0.005) == pytest.approx(-1e-2 / 10e-9, rel=1e-3)


def test_lo_pair_width_keeps_the_drawn_shape_in_whole_fingers():
    drawn = mixer.Sizes(60, 0.18, 80, 0.26, 3, 2.6, 4, 6)
    assert budget.lo_pair_width(0.26, drawn, 8) == pytest.approx(80)
    assert budget.lo_pair_width(0.13, drawn, 8) == pytest.approx(40)
    assert budget.lo_pair_width(0.20, drawn, 8) == pytest.approx(60)
    assert budget.lo_pair_width(0.30, drawn, 8) == pytest.approx(90)
    assert budget.lo_pair_width(0.01, drawn, 8) == pytest.approx(10)
    assert budget.lo_pair_width(0.26, drawn, 4) == pytest.approx(80)
    assert budget.lo_pair_width(0.20, drawn, 4) == pytest.approx(60)
    assert budget.lo_pair_width(0.30, drawn, 4) == pytest.approx(100)
    assert [l for _, l, _ in budget.lo_pairs(drawn, 8)] == sorted(budget.LO_PAIR_L)


def step_pair(phasor):
    return im2.Pair(im2=phasor, odd=0j, iip2_dbm=60.0, gain_db=20 * math.log10(3.0), rf_vpk=0.02, offset_v=0.0)


def test_lo_products_take_the_mixed_difference():
    # each single step moves the IM2, and only the combined steps show the product
    base, lo, gm, load = 1e-6 + 1e-6j, 3e-7, -2e-7j, 5e-8
    lo_gm, load_gm = 4e-6, -1e-6j
    pairs = {"base": step_pair(base), "lo": step_pair(base + lo), "gm": step_pair(base + gm),
             "lo_gm": step_pair(base + lo + gm + lo_gm), "lo_load": step_pair(base + load),
             "lo_load_gm": step_pair(base + load + gm + load_gm)}
    products = budget.lo_products(pairs, 0.02)
    area = 0.02 ** 2
    assert products["c_lo_gm"] == pytest.approx(lo_gm / (budget.LO_STEP * budget.GM_STEP * area), rel=1e-9)
    assert products["c_lor_gm"] == pytest.approx(load_gm / (0.02 * budget.GM_STEP * area), rel=1e-9)
    assert products["gain"] == pytest.approx(3.0)
    del pairs["lo_load_gm"]
    with pytest.raises(ValueError, match="lo_load_gm"):
        budget.lo_products(pairs, 0.02)


def test_candidate_line_is_the_worse_corner_in_both_orders():
    for order in (1, -1):
        lines = dict(list({"ss_cold": 63.0, "ss_hot": 61.0}.items())[::order])
        assert budget.candidate_row(60, 0.2, {}, lines)["line"] == 61.0
        lines = dict(list({"ss_cold": 61.0, "ss_hot": 63.0}.items())[::order])
        assert budget.candidate_row(60, 0.2, {}, lines)["line"] == 61.0


def test_lo_rule_takes_the_first_row_that_reaches_the_aim():
    aim = budget.LO_PRODUCT_AIM_DBM
    rows = [dict(w=1.0, l=None), budget.candidate_row(1.5, 1.1, {}, {"ss_cold": aim + 5, "ss_hot": aim - 0.01}),
            budget.candidate_row(2.0, 1.4, {}, {"ss_cold": aim, "ss_hot": aim + 3}),
            budget.candidate_row(3.0, 2.3, {}, {"ss_cold": aim + 9, "ss_hot": aim + 9})]
    assert budget.lo_rule(rows)["w"] == 2.0
    assert budget.lo_rule(rows[:2]) is None


def test_step_pair_deck_sets_the_steps_before_the_first_operating_point(tmp_path):
    corner = dict(name="ss_cold", **budget.CORNERS["ss_cold"])
    netlist = tmp_path / "stepped.spice"
    text = mixer.step_pair_deck(corner, "/kit", netlist, {"step7": 5e-3, "stepgm": 5e-3})
    lines = text.splitlines()
    assert f".include {netlist}" in lines
    control = lines[lines.index(".control"):]
    first_op = control.index("op")
    assert control.index("alterparam step7 = 0.005") < first_op
    assert control.index("alterparam stepgm = 0.005") < first_op
    assert control.index("reset") < first_op
    plain = mixer.step_pair_deck(corner, "/kit", netlist, {}).splitlines()
    control = plain[plain.index(".control"):]
    assert not any(line.startswith(("alterparam", "reset")) for line in control[:control.index("op")])


def test_step_pair_output_missing_or_garbled(tmp_path):
    with pytest.raises(mixer.RunError, match="missing"):
        mixer.read_step_pair(tmp_path)
    shutil.copy(CASES / "bad_garbled.txt", tmp_path / "iip2_pos.txt")
    shutil.copy(CASES / "bad_garbled.txt", tmp_path / "iip2_neg.txt")
    with pytest.raises(mixer.RunError):
        mixer.read_step_pair(tmp_path)


# Headroom stack

def test_copied_current_refuses_a_gate_outside_the_sweep():
    curve = square_law_curve()
    assert budget.copied(curve, 0.5, "test") == pytest.approx(0.5 * 0.075 * 0.2 ** 2 + 1e-9 * math.exp(0.5), rel=1e-4)
    with pytest.raises(kit.KitError, match="test copy"):
        budget.copied(curve, 2.5, "test")


def test_reference_shunt(tmp_path):
    deck = tmp_path / "op_point.sp"
    deck.write_text("iref vdd iref 20u\nrref vdd iref 1Meg\n")
    assert mixer.reference_shunt(deck) == pytest.approx(1e6)
    assert mixer.reference_shunt() == pytest.approx(1e6)
    deck.write_text("iref vdd iref 20u\nrref vdd iref 1M#g\n")
    with pytest.raises(mixer.RunError, match="rref"):
        mixer.reference_shunt(deck)
    deck.write_text("iref vdd iref 20u\n")
    with pytest.raises(mixer.RunError, match="rref"):
        mixer.reference_shunt(deck)


# Polarity pair of the common-mode bench, on scaled frequencies

PAIR_TONES = (30e6, 35e6)


def common_mode_run(polarity, seed, amplitude=10e-3, even=(0.5e-6, 0.4), odd=(0.3e-6, -1.2)):
    """Input tones of one polarity and a common-mode current: an even IM2, an odd 5 MHz leakage
    and odd leakage of the tones themselves."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2e-9, 0.6e-9, size=1300)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < 231e-9], 231e-9)
    vrf = np.zeros_like(time)
    icm = np.zeros_like(time)
    for frequency, phase in zip(PAIR_TONES, (0.3, -0.8)):
        vrf += polarity * amplitude * np.cos(2 * np.pi * frequency * time + phase)
        icm += polarity * 2e-6 * np.cos(2 * np.pi * frequency * time + phase + 0.5)
    difference = PAIR_TONES[1] - PAIR_TONES[0]
    icm += even[0] * np.cos(2 * np.pi * difference * time + even[1])
    icm += polarity * odd[0] * np.cos(2 * np.pi * difference * time + odd[1])
    icm += 0.75e-3
    return {"time": time, "vrf": vrf, "icm": icm}


def test_even_part_of_a_pair():
    assert mixer.even_odd(3 + 1j, 1 - 1j) == (2 + 0j, 1 + 1j)


def test_common_mode_pair_keeps_the_even_part():
    result = mixer.common_mode_pair(common_mode_run(1, 1), common_mode_run(-1, 2), PAIR_TONES)
    assert result["a"] == pytest.approx(10e-3, rel=1e-3)
    assert abs(result["even"]) == pytest.approx(0.5e-6, rel=2e-3)
    assert abs(result["odd"]) == pytest.approx(0.3e-6, rel=5e-3)
    assert result["k_cm"] == pytest.approx(0.5e-6 / 1e-4, rel=3e-3)


def test_common_mode_pair_needs_reversed_tones():
    with pytest.raises(mixer.RunError, match="not reversed"):
        mixer.common_mode_pair(common_mode_run(1, 1), common_mode_run(1, 2), PAIR_TONES)


def test_common_mode_output_missing_or_garbled(tmp_path):
    with pytest.raises(mixer.RunError):
        mixer.read_common_mode(tmp_path)
    shutil.copy(CASES / "bad_garbled.txt", tmp_path / "kcm_pos.txt")
    shutil.copy(CASES / "bad_garbled.txt", tmp_path / "kcm_neg.txt")
    with pytest.raises(mixer.RunError):
        mixer.read_common_mode(tmp_path)


def test_forced_offset_output_missing(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        mixer.forced_offset_pair(tmp_path)


def test_printed_values_one_each():
    text = "cp = 2.886517e-01\nifp = 7.740561e-01\n"
    assert mixer.printed_values(text, ["cp", "ifp"]) == {"cp": 0.2886517, "ifp": 0.7740561}
    with pytest.raises(mixer.RunError, match="tail"):
        mixer.printed_values(text, ["cp", "tail"])
    with pytest.raises(mixer.RunError, match="cp"):
        mixer.printed_values(text + "cp = 0.3\n", ["cp"])
    with pytest.raises(mixer.RunError, match="cp"):
        mixer.printed_values("cp = 2.88#517e-01\n", ["cp"])


def test_monte_carlo_record(tmp_path):
    assert budget.monte_carlo_record(tmp_path / "iip2_mc.rst") is None
    rows = "".join(f"   * - {name}\n     - schematic\n     - ss devices\n     - 20 of 20\n     - {p5}\n     - {half}\n     - 80.10\n"
                   for name, p5, half in (("ss_cold", "52.40", "51.90"), ("ss_hot", "49.50", "failed")))
    record = tmp_path / "iip2_mc.rst"
    record.write_text(".. list-table::\n   :header-rows: 1\n\n" + rows)
    assert budget.monte_carlo_record(record) == {"ss_cold": (52.4, 51.9), "ss_hot": (49.5, None)}
    record.write_text(".. list-table::\n\n" + rows.replace("52.40", "52,40"))
    with pytest.raises(kit.KitError, match="ss_cold"):
        budget.monte_carlo_record(record)
    record.write_text(rows.split("   * - ss_hot")[0])
    with pytest.raises(kit.KitError, match="ss_hot"):
        budget.monte_carlo_record(record)


# Large signal on a square-law device

def square_law_curve(beta=0.075, threshold=0.3):
    gate = np.linspace(0, 2.0, 4001)
    current = 0.5 * beta * np.clip(gate - threshold, 0, None) ** 2 + 1e-9 * np.exp(gate)
    return kit.Curve(gate, current, {})


def test_pair_currents_square_law():
    curve = square_law_curve()
    total, v = 0.75e-3, 0.05
    first, second = budget.pair_currents(curve, total, np.array([v]))
    expected = 0.5 * 0.075 * v * math.sqrt(4 * total / 0.075 - v * v)
    assert first[0] - second[0] == pytest.approx(expected, rel=1e-3)


def test_switching_efficiency_sharp_and_soft():
    curve = square_law_curve()
    assert budget.switching_efficiency(curve, 0.75e-3, 1.0) == pytest.approx(1.0, abs=0.01)
    assert budget.switching_efficiency(curve, 0.75e-3, 0.05) < 0.8


def mismatched_pair(v, total, beta_first, beta_second):
    low, high = np.full(v.shape, -10.0), np.full(v.shape, 10.0)
    for _ in range(70):
        middle = 0.5 * (low + high)
        current = (0.5 * beta_first * np.clip(v / 2 - middle, 0, None) ** 2
                   + 0.5 * beta_second * np.clip(-v / 2 - middle, 0, None) ** 2)
        high = np.where(current < total, middle, high)
        low = np.where(current >= total, middle, low)
    first = 0.5 * beta_first * np.clip(v / 2 - 0.5 * (low + high), 0, None) ** 2
    return first, total - first


def test_iip2_formula_against_a_time_domain_quad():
    """Two square-law pairs, pair A with 2% beta mismatch, sine LO, two RF tones."""
    beta, i_sw, v_lo, delta, side = 0.075, 0.75e-3, 0.3, 0.02, 2e-5
    # The crossings must be resolved finely: at 256 points a period the grid hides the offset.
    periods, per_period = 200, 1024
    time = np.arange(periods * per_period) / per_period
    f1, f2 = 1 + 4 / periods, 1 + 5 / periods
    rf = side * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time))
    lo = 2 * v_lo * np.cos(2 * np.pi * time)
    a_first, a_second = mismatched_pair(lo, i_sw + rf, beta * (1 + delta / 2), beta * (1 - delta / 2))
    b_first, b_second = mismatched_pair(-lo, i_sw - rf, beta, beta)
    output = (a_first + b_first) - (a_second + b_second)

    def tone(frequency):
        return 2 * abs(np.mean(output * np.exp(-2j * np.pi * frequency * time)))

    wanted, im2 = tone(f1 - 1), tone(f2 - f1)
    eta = wanted / (4 / math.pi * side)
    dk = math.sqrt(i_sw / beta) / 2 * delta
    intercept = side * wanted / im2
    # iip2_amplitude gives the pins' voltage, 2 a / (d gm_eff); gm_eff = 2 and d = 1 return a itself
    assert budget.iip2_amplitude(eta, v_lo, i_sw, 2.0, 1.0, dk) == pytest.approx(intercept, rel=0.05)


# Worst of

class Block:
    def __init__(self, gain_db, gm, z):
        self.gain, self.gm_block, self.z_block = 10 ** (gain_db / 20), gm, z


def test_block_limits_split_the_gain_margin():
    # lowest gain 7 dB: 2 dB of margin, 1 dB to each block from its own lowest corner
    for order in (1, -1):
        designs = dict(list({"a": Block(9.0, 12e-3, 200.0), "b": Block(7.0, 14e-3, 250.0)}.items())[::order])
        gm, z, margin = budget.block_limits(designs)
        assert margin == pytest.approx(2.0)
        assert gm == pytest.approx(12e-3 * 10 ** (-1 / 20))
        assert z == pytest.approx(200.0 * 10 ** (-1 / 20))


def test_worst_picks_least_in_both_orders():
    assert budget.worst({"ss_cold": 49.0, "ss_hot": 51.0}) == ("ss_cold", 49.0)
    assert budget.worst({"ss_cold": 51.0, "ss_hot": 49.0}) == ("ss_hot", 49.0)
    assert budget.worst({"ss_hot": 49.0, "ss_cold": 51.0}) == ("ss_hot", 49.0)
    with pytest.raises(ValueError):
        budget.worst({})


# Parsers

def kit_models():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must be set for the budget tests"
    return kit.models_folder()


def folder_with(tmp_path, name, case):
    shutil.copy(kit_models() / "sg13g2_moslv_mod_mismatch.lib", tmp_path)
    shutil.copy(CASES / case, tmp_path / name)
    return tmp_path


def test_mos_mismatch_reads_the_kit():
    sigmas = kit.mos_mismatch(kit_models(), "sg13_lv_nmos")
    assert sigmas == {"vt_v_um": 0.0039, "beta_um": 0.005, "w_m": 4e-9, "l_m": 2e-9}
    assert kit.mos_mismatch(kit_models(), "sg13_lv_pmos")["vt_v_um"] == 0.0022


def test_mos_mismatch_reads_a_typed_copy(tmp_path):
    folder = folder_with(tmp_path, "sg13g2_moslv_mismatch.lib", "budget_moslv_mismatch_good.lib")
    assert kit.mos_mismatch(folder, "sg13_lv_nmos")["l_m"] == 2e-9


@pytest.mark.parametrize("case", ["budget_moslv_mismatch_garbled.lib", "budget_moslv_mismatch_missing.lib"])
def test_mos_mismatch_rejects_bad_files(tmp_path, case):
    folder = folder_with(tmp_path, "sg13g2_moslv_mismatch.lib", case)
    with pytest.raises(kit.KitError):
        kit.mos_mismatch(folder, "sg13_lv_nmos")


def test_mos_mismatch_needs_both_files(tmp_path):
    shutil.copy(CASES / "budget_moslv_mismatch_good.lib", tmp_path / "sg13g2_moslv_mismatch.lib")
    with pytest.raises(kit.KitError, match="missing model file"):
        kit.mos_mismatch(tmp_path, "sg13_lv_nmos")


def test_mos_mismatch_rejects_a_changed_model(tmp_path):
    folder = folder_with(tmp_path, "sg13g2_moslv_mismatch.lib", "budget_moslv_mismatch_good.lib")
    model = folder / "sg13g2_moslv_mod_mismatch.lib"
    model.write_text(model.read_text().replace("sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)",
                                               "sg13g2_lv_nmos_delvto_mm", 1))
    with pytest.raises(kit.KitError, match="delvto"):
        kit.mos_mismatch(folder, "sg13_lv_nmos")


def test_sheet_resistance():
    sheets = kit.sheet_resistance(kit_models())
    assert sheets["bcs"] == {"rppd": 234.0, "rsil": 6.02}
    assert sheets["wcs"] == {"rppd": 286.0, "rsil": 7.98}


def test_sheet_resistance_rejects_a_missing_corner(tmp_path):
    shutil.copy(CASES / "budget_cornerRES_no_wcs.lib", tmp_path / "cornerRES.lib")
    with pytest.raises(kit.KitError, match="res_wcs"):
        kit.sheet_resistance(tmp_path)


def test_resistor_mismatch_reads_rppd():
    assert kit.resistor_mismatch(kit_models(), "rppd") == {"rsh": 1.5, "w": 0.01, "l": 0.01}


def test_resistor_mismatch_none_when_switched_off(tmp_path):
    text = (kit_models() / "resistors_mod_mismatch.lib").read_text()
    (tmp_path / "resistors_mod_mismatch.lib").write_text(text.replace("+sw_mman=1", "+sw_mman=0"))
    assert kit.resistor_mismatch(tmp_path, "rppd") is None


def test_cmim_mismatch_reads_the_kit():
    assert kit.cmim_mismatch(kit_models()) == 0.01


def test_cmim_mismatch_rejects_a_changed_model(tmp_path):
    text = (kit_models() / "capacitors_mod_mismatch.lib").read_text()
    (tmp_path / "capacitors_mod_mismatch.lib").write_text(text.replace("/sqrt(l*w*1e12)", ""))
    with pytest.raises(kit.KitError, match="root of the area"):
        kit.cmim_mismatch(tmp_path)
    (tmp_path / "capacitors_mod_mismatch.lib").write_text(text.replace("agauss(1, 0.01,", "agauss(1, 1%,"))
    with pytest.raises(kit.KitError, match="agauss"):
        kit.cmim_mismatch(tmp_path)


def test_read_table_rejects_ragged_rows():
    with pytest.raises(kit.KitError):
        kit.read_table(CASES / "budget_devices_ragged.txt", ["i(vd_a)", "@n.xa.nsg13_lv_nmos[vth]"])


def test_read_table_rejects_a_missing_file(tmp_path):
    with pytest.raises(kit.KitError, match="wrote no"):
        kit.read_table(tmp_path / "devices0.txt", ["i(vd_a)"])
