import cmath
import json
import math
import os
import shutil
import time

import numpy as np
import pytest

from benches import iip2_trim, trimmed_pair
from benches.iip2_mc import Result
from measure import trim, yield_fit

CASES = iip2_trim.ROOT / "tests" / "cases"
RECORD = (CASES / "iip2_trim_record.rst").read_text()
TONE = 0.0376
LOAD_LSB = 1e-3
PHASE_LSB = 2e-3


def polar(magnitude, degrees):
    return magnitude * cmath.exp(1j * math.radians(degrees))


def record(load_scale=1.0, phase_scale=1.0):
    """A trim record whose IM2 is c_r = 0.5 at 0 degrees per unit of dR/R and nothing else."""
    coefficients = {key: 0j for key in yield_fit.COEFFICIENT_KEYS} | {"c_r": 0.5 + 0j}
    sigmas = {key: 0.01 for key in yield_fit.SIGMA_KEYS}
    figures = {"tone_v": TONE, "load_g_lsb": LOAD_LSB, "phase_lsb": PHASE_LSB, "phase_key": "load_im",
               "load_leg_sigmas": (0.0,) * 6, "phase_leg_sigmas": (0.0,) * 6,
               "load_scale": complex(load_scale), "phase_scale": complex(phase_scale)}
    return trim.with_figures(3.0, coefficients, sigmas, figures)


# The good trim check case is 63 legs of 7.9365e-4 (5 %) and of 63.5 fF (4.0 pF).
GOOD_DAC = (0.05, 4.0)


# the record's seeds

def test_seeds_come_back_with_their_phasor_and_tone():
    seeds = iip2_trim.record_seeds(RECORD, "ss_cold", 3)
    assert [seed.number for seed in seeds] == [1, 2, 3]
    first = seeds[0]
    # 1.5 uV at 30 degrees from 18.8 mV tones
    assert first.rf_v == pytest.approx(0.0188, rel=2e-3)
    assert abs(first.phasor) == pytest.approx(1.5e-6 / 0.0188**2, rel=3e-3)
    assert math.degrees(cmath.phase(first.phasor)) == pytest.approx(30.0, abs=0.05)
    assert math.degrees(cmath.phase(seeds[1].phasor)) == pytest.approx(-150.0, abs=0.05)
    figures = first.figures()
    assert figures["im2_uv"] == pytest.approx(1.5, rel=1e-9)
    assert figures["rf_mv"] == pytest.approx(18.8, rel=2e-3)


@pytest.mark.parametrize("text, corner, count, message", [
    (RECORD, "ss_cold", 4, "no seed 4 at ss_cold"),
    (RECORD, "tt", 2, "no table 'Seeds at tt, extracted'"),
    (RECORD.replace("     - 1.500", "     - 1.5x0"), "ss_cold", 2, "garbled IM2"),
    (RECORD.replace("     - 1.500", "     - 0.000"), "ss_cold", 2, "IM2 of 0.0 uV"),
    ("", "ss_cold", 2, "no table"),
])
def test_a_bad_record_fails(text, corner, count, message):
    with pytest.raises(iip2_trim.CheckError, match=message):
        iip2_trim.record_seeds(text, corner, count)


# calibration samples

def test_sample_holds_the_seed_and_the_corner_leverage():
    seeds = iip2_trim.record_seeds(RECORD, "ss_cold", 2)
    samples = iip2_trim.calibration_samples(record(load_scale=2.0, phase_scale=1j), seeds)
    assert samples.m0[1] == pytest.approx(TONE**2 * seeds[1].phasor)
    # about four times the record's 6 uV
    assert abs(samples.m0[1]) == pytest.approx(4 * 6e-6, rel=0.02)
    assert samples.l1[0] == pytest.approx(TONE**2 * 2.0 * 0.5)
    # knob 2 is a load mismatch of -j w R C, turned back by the scale of j
    assert samples.l2[0] == pytest.approx(TONE**2 * 0.5)
    assert np.allclose(samples.load_weights, LOAD_LSB * 2.0 ** np.arange(6))
    assert np.allclose(samples.phase_weights, PHASE_LSB * 2.0 ** np.arange(6))


def test_corner_record_gives_the_transistor_leverage():
    base = iip2_trim.corner_record(CASES / "trim_check_good.txt", "ss_cold", GOOD_DAC)
    seeds = iip2_trim.record_seeds(RECORD, "ss_cold", 1)
    samples = iip2_trim.calibration_samples(base, seeds)
    leverage = 0.52 + 0.33j
    assert samples.l1[0] == pytest.approx(0.0376**2 * (0.93 + 0.05j) * leverage)
    assert samples.l2[0] == pytest.approx(0.0376**2 * (1.08 - 0.12j) * -1j * leverage)
    assert samples.phase_weights[0][0] == pytest.approx(8.82e-4)


@pytest.mark.parametrize("case, corner, message", [
    ("trim_check_good.txt", "ss_hot", "not of ss_hot"),
    ("trim_check_garbled.txt", "ss_cold", "is not a number"),
    ("trim_check_zero_scale.txt", "ss_cold", "is zero"),
    ("trim_check_missing.txt", "ss_cold", "missing"),
])
def test_a_bad_corner_record_fails(case, corner, message):
    with pytest.raises(ValueError, match=message):
        iip2_trim.corner_record(CASES / case, corner, GOOD_DAC)


@pytest.mark.parametrize("full_scales", [(0.11, 4.0), (0.05, 3.0)])
def test_a_record_of_another_dac_fails(full_scales):
    with pytest.raises(iip2_trim.CheckError, match="taken on a DAC of 5.0 % and 4.00 pF"):
        iip2_trim.corner_record(CASES / "trim_check_good.txt", "ss_cold", full_scales)


def test_the_drawn_dac_is_read_from_its_generator():
    load, phase = iip2_trim.drawn_full_scales()
    assert 0 < load < 1 and 0 < phase < 20


def test_one_knob_sample_puts_knob_2_along_knob_1_at_a_tenth():
    seeds = iip2_trim.record_seeds(RECORD, "ss_cold", 2)
    samples = iip2_trim.calibration_samples(record(), seeds, knobs="load")
    full = trim.code_of(63)
    one = abs(samples.l1[0] * trim.load_shift(full, samples.load_weights[0]))
    two = abs(samples.l2[0] * trim.phase_shift(full, samples.phase_weights[0]))
    assert two / one == pytest.approx(0.1)
    assert cmath.phase(samples.l2[0] / samples.l1[0]) == pytest.approx(0.0)
    with pytest.raises(iip2_trim.CheckError, match="knobs must be"):
        iip2_trim.calibration_samples(record(), seeds, knobs="phase")


def test_residual_is_scaled_to_the_seed_tones():
    seeds = iip2_trim.record_seeds(RECORD, "ss_cold", 1)
    scaled = iip2_trim.at_pair_tones(record(), seeds, [4e-6j])
    assert scaled[0] == pytest.approx(1e-6j * (seeds[0].rf_v / 0.0188) ** 2)
    assert abs(scaled[0]) == pytest.approx(1e-6, rel=5e-3)


def test_predicted_residual_at_codes():
    seeds = iip2_trim.record_seeds(RECORD, "ss_cold", 1)
    samples = iip2_trim.calibration_samples(record(), seeds)
    # code +5 puts 5 mS per S on ifp: dR/R = -0.005 / 1.005
    found = iip2_trim.predicted(samples, [5], [0])
    assert found[0] == pytest.approx(samples.m0[0] - TONE**2 * 0.5 * 0.005 / 1.005)
    found = iip2_trim.predicted(samples, [-5], [0])
    assert found[0] == pytest.approx(samples.m0[0] + TONE**2 * 0.5 * 0.005 / 1.005)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_km_cal_finds_the_load_code_that_cancels_a_seed(tmp_path):
    seeds = iip2_trim.record_seeds(RECORD, "ss_cold", 1)
    base = record()
    shift = trim.load_shift(trim.code_of(20), LOAD_LSB * 2.0 ** np.arange(6))
    # a seed whose IM2 the load code +20 cancels, trimmed by knob 1 alone
    phasor = -0.5 * shift
    seeds = [iip2_trim.Seed(1, 60.0, 9.5, complex(phasor), seeds[0].rf_v)]
    found = iip2_trim.calibrate("ss_cold", seeds, base, "load", tmp_path)
    assert (found.loads[0], found.phases[0]) == (20, 0)
    assert found.status == ["no-leverage"]
    assert abs(found.residual[0]) < 0.1e-6


# plans

def test_equal_codes_share_one_pair():
    pairs, names = iip2_trim.planned_pairs({"trimmed": (0, 0), "swing": (5, -3), "zero": (0, 0)})
    assert pairs == [{"name": "trimmed", "load": 0, "phase": 0}, {"name": "swing", "load": 5, "phase": -3}]
    assert names == {"trimmed": "trimmed", "swing": "swing", "zero": "trimmed"}


# reading a run

def planned():
    return [{"name": "trimmed", "load": -12, "phase": 30}, {"name": "zero", "load": 0, "phase": 0}]


def run_folder(tmp_path, case):
    shutil.copy(CASES / f"trimmed_pair_{case}.json", tmp_path / trimmed_pair.RESULTS)
    return tmp_path


def test_a_good_run_is_read(tmp_path):
    measured, draws, cpu = iip2_trim.read_run(run_folder(tmp_path, "good"), 0, 7, "extracted", planned())
    assert measured["trimmed"]["im2"] == [1e-6, 0.5e-6]
    assert draws["m1_delvto"] == 7.2e-4
    assert cpu == 300.0
    figures = iip2_trim.pair_figures(measured["zero"])
    assert figures["im2_uv"] == pytest.approx(math.hypot(4.0, 1.0))
    assert figures["im2_deg"] == pytest.approx(math.degrees(math.atan2(-1, 4)))
    assert figures["offset_mv"] == pytest.approx(-2.0)


@pytest.mark.parametrize("case, seed, message", [
    ("garbled", 7, "garbled"),
    ("nan", 7, "non-finite"),
    ("other_seed", 7, "holds seed 8"),
    ("other_codes", 7, "ran at codes -12, -30"),
    ("no_draws", 7, "no mismatch draws"),
    ("short_pair", 7, "incomplete"),
    ("good", 9, "planned seed 9"),
])
def test_a_bad_run_fails(tmp_path, case, seed, message):
    with pytest.raises(iip2_trim.CheckError, match=message):
        iip2_trim.read_run(run_folder(tmp_path, case), 0, seed, "extracted", planned())


def test_a_missing_or_stale_run_fails(tmp_path):
    (tmp_path / "command.log").write_text("trimmed_pair: ngspice exited 1\n")
    with pytest.raises(iip2_trim.CheckError, match="no pairs.json .command.log: trimmed_pair: ngspice exited 1"):
        iip2_trim.read_run(tmp_path, 0, 7, "extracted", planned())
    run_folder(tmp_path, "good")
    with pytest.raises(iip2_trim.CheckError, match="older than this run"):
        iip2_trim.read_run(tmp_path, time.time() + 60, 7, "extracted", planned())


def test_stored_pairs_are_found_by_codes_and_inputs(tmp_path):
    measured, draws, _ = iip2_trim.read_run(run_folder(tmp_path, "good"), 0, 7, "extracted", planned())
    store = tmp_path / "store"
    iip2_trim.keep(store, "extracted", "ss_cold", 7, measured, draws, 300.0, "one")
    again = [{"name": "swing", "load": -12, "phase": 30}]
    found, kept_draws, _ = iip2_trim.stored(store, "extracted", "ss_cold", 7, again, "one")
    assert found["swing"]["im2"] == [1e-6, 0.5e-6]
    assert kept_draws == draws
    assert iip2_trim.stored(store, "extracted", "ss_cold", 7, again, "two") is None
    assert iip2_trim.stored(store, "extracted", "ss_hot", 7, again, "one") is None
    assert iip2_trim.stored(store, "extracted", "ss_cold", 7, [{"name": "x", "load": 1, "phase": 0}], "one") is None
    assert iip2_trim.stored_cpu(store, "one") == (pytest.approx(5.0), 2)
    assert iip2_trim.stored_cpu(store, "two") == (0.0, 0)


def test_inputs_digest_follows_every_file_and_fails_on_a_missing_one(tmp_path):
    (tmp_path / "a").write_text("one")
    (tmp_path / "b").write_text("two")
    first = iip2_trim.inputs_digest(tmp_path, ["a", "b"])
    (tmp_path / "b").write_text("three")
    assert iip2_trim.inputs_digest(tmp_path, ["a", "b"]) != first
    with pytest.raises(iip2_trim.CheckError, match="c is missing"):
        iip2_trim.inputs_digest(tmp_path, ["a", "c"])


# estimates

def results(values):
    return [Result(str(index), {"iip2_dbm": value, "im2_uv": 1.0, "rf_mv": 18.8, "gain_db": 9.5})
            for index, value in enumerate(values)]


@pytest.mark.parametrize("percentile_high", [True, False])
def test_the_aim_needs_both_estimates(percentile_high):
    corner = iip2_trim.summary("ss_cold", "extracted", results([66.0, 67.0]))
    corner.percentile, corner.half_normal = (66.0, 64.0) if percentile_high else (64.0, 66.0)
    row = iip2_trim.estimate_row("trimmed", corner, "found", corner)
    assert row[-1] == "missed"
    corner.percentile, corner.half_normal = 66.0, 65.5
    assert iip2_trim.estimate_row("trimmed", corner, "found", corner)[-1] == "met"


def test_a_failed_seed_is_counted_out_and_shown():
    corner = iip2_trim.summary("ss_cold", "extracted", results([60.0, 70.0]) + [Result("9", reason="no pairs.json")])
    assert corner.percentile == pytest.approx(60.5)
    row = iip2_trim.estimate_row("trimmed", corner, "found", corner)
    assert row[3] == "2 of 3"
    assert iip2_trim.figure(Result("9", reason="no pairs.json"), "iip2_dbm") == "failed: no pairs.json"


@pytest.mark.parametrize("first, second, same", [
    ({"m1": 1e-3, "m3": 2e-3}, {"m1": 1e-3, "m3": 2e-3}, True),
    ({"m1": 1e-3, "m3": 2e-3}, {"m1": 1e-3, "m3": 2.1e-3}, False),
    ({"m1": 1e-3, "m3": 2.1e-3}, {"m1": 1e-3, "m3": 2e-3}, False),
    ({"m1": 1e-3}, {"m1": 1e-3, "m3": 2e-3}, False),
    (None, {"m1": 1e-3}, False),
])
def test_draws_agree_only_when_equal(first, second, same):
    assert iip2_trim.draws_agree(first, second) is same


# the pair bench's plan and its reordered netlist

PLAN = {"netlist": "extracted", "runs": {"ss_cold": [
    {"seed": 7, "pairs": [{"name": "trimmed", "load": -12, "phase": 30}]},
    {"seed": 9, "pairs": [{"name": "trimmed", "load": 0, "phase": 0}, {"name": "swing", "load": 63, "phase": -63}]}]}}


def test_sample_stands_for_its_planned_seed():
    seed, pairs = trimmed_pair.plan_entry(PLAN, "ss_cold", 2)
    assert seed == 9
    assert [pair["name"] for pair in pairs] == ["trimmed", "swing"]


def broken(change):
    plan = json.loads(json.dumps(PLAN))
    change(plan)
    return plan


@pytest.mark.parametrize("plan, corner, sample, message", [
    (PLAN, "ss_hot", 1, "no runs at ss_hot"),
    (PLAN, "ss_cold", 3, "beyond the 2 runs"),
    (broken(lambda plan: plan.update(netlist="schematic")), "ss_cold", 1, "netlist must be"),
    (broken(lambda plan: plan["runs"]["ss_cold"][0].pop("seed")), "ss_cold", 1, "has no seed"),
    (broken(lambda plan: plan["runs"]["ss_cold"][0]["pairs"][0].update(load=64)), "ss_cold", 1, "load code 64"),
    (broken(lambda plan: plan["runs"]["ss_cold"][0]["pairs"][0].update(phase=1.5)), "ss_cold", 1, "phase code 1.5"),
    (broken(lambda plan: plan["runs"]["ss_cold"][1]["pairs"][1].update(name="trimmed")), "ss_cold", 2, "not a new"),
    (broken(lambda plan: plan["runs"]["ss_cold"][1].update(pairs=[])), "ss_cold", 2, "plans no pairs"),
])
def test_a_bad_plan_fails(plan, corner, sample, message):
    with pytest.raises(trimmed_pair.RunError, match=message):
        trimmed_pair.plan_entry(plan, corner, sample)


def test_reordered_netlist_keeps_instances_and_ports():
    text = (CASES / "reorder_cells.spice").read_text()
    lines = trimmed_pair.reordered(text).splitlines()
    one = lines[lines.index(".subckt km_one a b vss") + 1:lines.index(".ends km_one")]
    assert one == ["XM1 a w_g1 w_s1 vss sg13_lv_nmos w=1u l=0.13u ng=1",
                   "XR1 w_s1 vss vss rppd w=0.5u l=2u",
                   "XM2 b w_g1 w_s1 vss sg13_lv_nmos w=1u l=0.13u ng=1",
                   "Rfloat0 w_n_9 0 1e15",
                   "Cw1 w_s1 a 2f",
                   "Cw0 w_g1 vss 1f"]
    two = lines[lines.index(".subckt km_two p vss") + 1:lines.index(".ends km_two")]
    assert two == ["XC1 w_x vss cap_cmim w=5u l=5u", "Cw0 p w_x 3f"]
    assert lines[0].startswith("* hand-written")


@pytest.mark.parametrize("case, message", [
    ("reorder_inductor.spice", "only C, R and X lines"),
    ("reorder_open.spice", "ends inside a subcircuit"),
])
def test_reordering_refuses_what_it_does_not_know(case, message):
    with pytest.raises(trimmed_pair.RunError, match=message):
        trimmed_pair.reordered((CASES / case).read_text())


# each seed's own leverage

def leverage_pairs(zero, load_step, phase_step, rf=0.019):
    def entry(phasor):
        return {"im2": [phasor.real, phasor.imag], "rf_vpk": rf}
    return {"zero": entry(zero), "load_half": entry(zero + load_step), "phase_half": entry(zero + phase_step)}


def test_own_leverage_comes_from_the_half_scale_pairs():
    seeds = iip2_trim.record_seeds(RECORD, "ss_cold", 2)
    base = record()
    measured = [leverage_pairs(2e-6 + 1e-6j, -1e-6, 1e-6j), leverage_pairs(1e-6, 0.5e-6j, -2e-6)]
    samples = iip2_trim.calibration_samples(base, seeds)
    own = iip2_trim.seed_samples(base, seeds, measured)
    scale = (TONE / 0.019) ** 2
    half = trim.code_of(32)
    load_unit = trim.load_shift(half, LOAD_LSB * 2.0 ** np.arange(6))
    phase_unit = trim.phase_shift(half, PHASE_LSB * 2.0 ** np.arange(6))
    assert own.m0[0] == pytest.approx((2e-6 + 1e-6j) * scale)
    assert own.l1[0] == pytest.approx(-1e-6 * scale / load_unit)
    # a positive load code lowers dR/R, so an IM2 that falls with it has a positive leverage
    assert own.l1[0].real > 0
    assert own.l2[1] == pytest.approx(-2e-6 * scale / phase_unit)
    assert own.l2[0] == pytest.approx(1e-6j * scale / phase_unit)
    assert np.allclose(own.load_weights, samples.load_weights)
    # the model's residual at half scale gives back the measured pair
    assert iip2_trim.predicted(own, [32], [0])[0] == pytest.approx((1e-6 + 1e-6j) * scale)


def test_own_leverage_needs_every_pair():
    seeds = iip2_trim.record_seeds(RECORD, "ss_cold", 2)
    with pytest.raises(iip2_trim.CheckError, match="leverage pairs failed"):
        iip2_trim.seed_samples(record(), seeds, [leverage_pairs(1e-6, 1e-6, 1e-6), None])
    with pytest.raises(iip2_trim.CheckError, match="no load_half, phase_half pair"):
        iip2_trim.seed_samples(record(), seeds[:1], [{"zero": leverage_pairs(1e-6, 1e-6, 1e-6)["zero"]}])


# how far the pairs moved against the prediction

def test_movement_compares_measured_and_predicted_changes():
    seeds = iip2_trim.record_seeds(RECORD, "ss_cold", 3)
    start = [seed.phasor * seed.rf_v**2 for seed in seeds]
    turned = cmath.exp(1j * math.radians(-30))
    # seed 1 moves twice as far as predicted and 30 degrees off, seed 2 as predicted, seed 3 stays at code zero
    measured = [start[0] - 2 * turned * start[0], start[1] - start[1], start[2]]
    calibration = iip2_trim.Calibration("ss_cold", None, None, seeds, np.array([5, -7, 0]), np.array([1, 0, 0]),
                                        ["ok"] * 3, np.array([17] * 3), np.zeros(3, complex))
    part = iip2_trim.Part("ss_cold", "ss_cold", "extracted", [(1, []), (2, []), (3, [])], [{"trimmed": "trimmed"}] * 3)
    part.measured = [{"trimmed": {"im2": [value.real, value.imag], "rf_vpk": seed.rf_v}}
                     for value, seed in zip(measured, seeds)]
    ratio, angle, count = iip2_trim.movement(calibration, part)
    assert count == 2
    assert ratio == pytest.approx(1.5)
    assert angle == pytest.approx(15.0)
    part.measured[0] = None
    part.measured[1] = None
    assert iip2_trim.movement(calibration, part) is None
