from pathlib import Path

import numpy as np
import pytest

from measure import trim, yield_fit
from measure.trim import TrimError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RECORD = ROOT / "model" / "trim_ss_cold.txt"
LSB = 10e-9


def unit_weights(unit, count=1):
    return np.tile(unit * 2.0 ** np.arange(6), (count, 1))


def constructed(m0, l1, l2, load_unit=1e-3, phase_unit=1e-3):
    """One sample with exact binary legs."""
    draws = {key: np.zeros(1) for key in ("dr_rel", "vos_lo_v")}
    return trim.Samples(m0=np.array([m0]), l1=np.array([l1]), l2=np.array([l2]),
                        load_weights=unit_weights(load_unit), phase_weights=unit_weights(phase_unit),
                        draws=draws, im2=np.array([m0]))


# codes and knob transfers

def test_codes_are_sign_magnitude():
    assert trim.code_of(5) == 5
    assert trim.code_of(-5) == 64 + 5
    assert trim.value_of(64 + 63) == -63
    values = np.arange(-63, 64)
    assert np.array_equal(trim.value_of(trim.code_of(values)), values)
    with pytest.raises(TrimError):
        trim.code_of(64)
    with pytest.raises(TrimError):
        trim.value_of(128)


def test_load_leg_on_ifp_lowers_dr_by_g_over_one_plus_g():
    # legs 0 and 2 of 1 % and 4 %: g = 0.05
    weights = unit_weights(0.01)[0]
    assert trim.load_shift(trim.code_of(5), weights) == pytest.approx(-0.05 / 1.05, rel=1e-12)
    assert trim.load_shift(trim.code_of(-5), weights) == pytest.approx(0.05 / 1.05, rel=1e-12)
    assert trim.load_shift(0, weights) == 0


def test_phase_leg_adds_its_sum_with_the_code_sign():
    weights = unit_weights(0.5e-3)[0]
    assert trim.phase_shift(trim.code_of(3), weights) == pytest.approx(1.5e-3, rel=1e-12)
    assert trim.phase_shift(trim.code_of(-3), weights) == pytest.approx(-1.5e-3, rel=1e-12)


def knob_record(c_r, phase_scale=1 + 0j, load_scale=1 + 0j, tone=0.0376):
    """A record whose only IM2 term is c_r, with no mismatch and exact legs."""
    coefficients = {key: 0j for key in yield_fit.COEFFICIENT_KEYS} | {"c_r": c_r}
    sigmas = {key: 0.0 for key in yield_fit.SIGMA_KEYS}
    figures = {"tone_v": tone, "load_g_lsb": 1e-3, "phase_lsb": 2e-3, "load_leg_sigmas": (0.0,) * 6,
               "phase_leg_sigmas": (0.0,) * 6, "phase_key": "load_im", "load_scale": load_scale,
               "phase_scale": phase_scale}
    return trim.with_figures(3.0, coefficients, sigmas, figures)


def test_knob2_is_the_load_leverage_turned_by_minus_90_degrees():
    c_r, tone = 0.5 + 0.3j, 0.0376
    samples = trim.draw_samples(knob_record(c_r, tone=tone), 2, seed=1)
    # knob 1's small-step leverage per unit dR/R, from one LSB of the load code
    dr = trim.load_shift(trim.code_of(1), samples.load_weights[0])
    per_dr = (trim.residual(samples, trim.code_of(1), 0)[0] - samples.m0[0]) / dr
    assert per_dr == pytest.approx(tone**2 * c_r, rel=1e-9)
    # knob 2 at +10: w R C of 10 LSB on ifp, a load mismatch of -j 0.02
    step = trim.residual(samples, 0, trim.code_of(10))[0] - samples.m0[0]
    assert step == pytest.approx(-1j * per_dr * 10 * 2e-3, rel=1e-9)
    assert np.angle(step / per_dr, deg=True) == pytest.approx(-90, abs=1e-9)
    # the sign bit puts the capacitance on ifn
    assert trim.residual(samples, 0, trim.code_of(-10))[0] - samples.m0[0] == pytest.approx(-step, rel=1e-9)


def test_knob2_carries_its_own_scale():
    plain = trim.draw_samples(knob_record(0.5 + 0.3j), 1, seed=1)
    scaled = trim.draw_samples(knob_record(0.5 + 0.3j, phase_scale=0.8 - 0.6j, load_scale=2.0), 1, seed=1)
    assert scaled.l2[0] == pytest.approx((0.8 - 0.6j) * plain.l2[0], rel=1e-12)
    assert scaled.l1[0] == pytest.approx(2 * plain.l1[0], rel=1e-12)


def test_knob2_leverage_follows_the_sample():
    # the bias current's product with the load moves knob 2 as it moves knob 1
    coefficients = {key: 0j for key in yield_fit.COEFFICIENT_KEYS} | {"c_r": 1.0, "c_ib_r": 10.0 + 0j}
    draws = {key: np.zeros(2) for key in ("dr_rel", "dvt_v", "dbeta_rel", "vos_gm_v", "voff_a_v", "voff_b_v",
                                          "vos_lo_v", "dr_lo_rel", "dib_rel", "dl_rel")}
    draws["dib_rel"] = np.array([0.0, -0.05])
    assert np.allclose(trim.knob_leverage(coefficients, draws, "load_im"), [-1j, -0.5j])
    with pytest.raises(TrimError):
        trim.knob_leverage(coefficients, draws, "vos_lo_v")


def test_leg_weights_take_each_legs_sigma():
    sigmas = (0.0, 0.0, 0.0, 0.0, 0.0, 0.04)
    weights = trim.leg_weights(1e-3, sigmas, 4000, np.random.default_rng(3))
    assert np.array_equal(weights[:, :5], np.tile(1e-3 * 2.0 ** np.arange(5), (4000, 1)))
    assert np.std(weights[:, 5] / 32e-3 - 1) == pytest.approx(0.04, rel=0.05)
    with pytest.raises(TrimError):
        trim.leg_weights(1e-3, sigmas[:5], 10, np.random.default_rng(3))


def test_gain_follows_the_mean_load():
    weights = unit_weights(0.01)[0]
    assert trim.gain_ratio(trim.code_of(-5), weights) == pytest.approx((1 + 1 / 1.05) / 2, rel=1e-12)


def test_leverage_is_the_coefficient_of_its_key():
    coefficients = {key: 0j for key in yield_fit.COEFFICIENT_KEYS}
    coefficients["c_r"] = 2 + 1j
    coefficients["c_lo"] = -0.5j
    coefficients["c_lo_gm"] = 100.0
    draws = {key: np.zeros(3) for key in ("dr_rel", "dvt_v", "dbeta_rel", "vos_gm_v", "voff_a_v", "voff_b_v",
                                          "vos_lo_v", "dr_lo_rel", "dib_rel", "dl_rel")}
    draws["vos_gm_v"] = np.array([0.0, 1e-3, -2e-3])
    assert np.allclose(trim.leverage(coefficients, draws, "dr_rel"), 2 + 1j)
    assert np.allclose(trim.leverage(coefficients, draws, "vos_lo_v"), [-0.5j, 0.1 - 0.5j, -0.2 - 0.5j])
    with pytest.raises(TrimError):
        trim.leverage(coefficients, draws, "vos_nothing")


# the record and its samples

def test_record_reads_the_first_estimate():
    record = trim.read_record(RECORD)
    assert record.phase_key == "load_im"
    assert record.load_leg_sigmas[5] == pytest.approx(0.00513651)
    assert record.tone_v == pytest.approx(0.0376)
    assert record.coefficients["c_r"] == pytest.approx(0.528362 + 0.343123j)


@pytest.mark.parametrize("name", ["garbled", "missing", "repeated", "phase_key", "nan", "short_legs"])
def test_faulty_record_fails(name):
    with pytest.raises(TrimError):
        trim.read_record(CASES / f"trim_record_{name}.txt")


def test_missing_record_fails(tmp_path):
    with pytest.raises(TrimError):
        trim.read_record(tmp_path / "none.txt")


def test_trim_figures_are_read_at_their_corner():
    figures = trim.read_trim_figures(CASES / "trim_check_good.txt", "ss_cold")
    assert figures["phase_key"] == "load_im"
    assert figures["load_scale"] == pytest.approx(0.93 + 0.05j)
    assert figures["phase_scale"] == pytest.approx(1.08 - 0.12j)
    assert figures["phase_leg_sigmas"][0] == pytest.approx(1.5e-3)
    with pytest.raises(TrimError, match="not of ss_hot"):
        trim.read_trim_figures(CASES / "trim_check_good.txt", "ss_hot")


@pytest.mark.parametrize("name", ["no_corner", "no_scale", "garbled", "zero_scale"])
def test_faulty_trim_figures_fail(name):
    with pytest.raises(TrimError):
        trim.read_trim_figures(CASES / f"trim_check_{name}.txt", "ss_cold")


def test_missing_trim_figures_fail(tmp_path):
    with pytest.raises(TrimError, match="missing"):
        trim.read_trim_figures(tmp_path / "trim_check_ss_cold.txt", "ss_cold")


def test_record_from_figures_needs_every_part():
    record = trim.read_record(RECORD)
    figures = trim.read_trim_figures(CASES / "trim_check_good.txt", "ss_cold")
    built = trim.with_figures(record.gain, record.coefficients, record.sigmas, figures)
    assert built.phase_scale == figures["phase_scale"] and built.coefficients == record.coefficients
    without_overdrive = {key: value for key, value in record.sigmas.items() if key != "vov_v"}
    with pytest.raises(TrimError, match="vov_v"):
        trim.with_figures(record.gain, record.coefficients, without_overdrive, figures)
    with pytest.raises(TrimError):
        trim.with_figures(-1.0, record.coefficients, record.sigmas, figures)


def test_samples_follow_the_model_draws():
    record = trim.read_record(RECORD)
    samples = trim.draw_samples(record, 50, seed=7)
    draws = yield_fit.draw(record.sigmas, 50, seed=7)
    assert np.allclose(samples.m0, record.tone_v**2 * yield_fit.im2_per_a2(record.coefficients, draws))
    # the load code moves the IM2 by its scale times the model's change for its dR/R
    shift = trim.load_shift(trim.code_of(-40), samples.load_weights)
    moved = dict(draws)
    moved["dr_rel"] = draws["dr_rel"] + shift
    change = yield_fit.im2_per_a2(record.coefficients, moved) - yield_fit.im2_per_a2(record.coefficients, draws)
    expected = samples.m0 + record.tone_v**2 * record.load_scale * change
    assert np.allclose(trim.residual(samples, trim.code_of(-40), 0), expected, rtol=1e-9, atol=1e-15)


# the clamped optimum

@pytest.mark.parametrize("load, phase", [(20, -7), (-20, 7), (63, -63)])
def test_optimum_of_a_constructed_sample(load, phase):
    l1, l2 = 40e-6 + 10e-6j, -5e-6 + 30e-6j
    probe = constructed(0j, l1, l2)
    m0 = -(l1 * trim.load_shift(trim.code_of(load), probe.load_weights[0])
           + l2 * trim.phase_shift(trim.code_of(phase), probe.phase_weights[0]))
    found = trim.optimum(constructed(m0, l1, l2), 0, LSB)
    assert (trim.value_of(found[0]), trim.value_of(found[1])) == (load, phase)
    assert found[2] == 0


def test_optimum_clamps_beyond_the_range():
    # orthogonal knobs, the load's target at 1.5 times full scale
    l1, l2 = 40e-6, 30e-6j
    probe = constructed(0j, l1, l2)
    m0 = -(1.5 * l1 * trim.load_shift(trim.code_of(63), probe.load_weights[0])
           + l2 * trim.phase_shift(trim.code_of(-9), probe.phase_weights[0]))
    load, phase, _ = trim.optimum(constructed(m0, l1, l2), 0, LSB)
    assert (trim.value_of(load), trim.value_of(phase)) == (63, -9)


def test_optimum_of_one_knob_holds_the_other_at_zero():
    l1, l2 = 40e-6, 30e-6j
    probe = constructed(0j, l1, l2)
    m0 = -(l1 * trim.load_shift(trim.code_of(-12), probe.load_weights[0])
           + l2 * trim.phase_shift(trim.code_of(25), probe.phase_weights[0]))
    load, phase, _ = trim.optimum(constructed(m0, l1, l2), 0, LSB, knob=1)
    assert (trim.value_of(load), phase) == (-12, 0)
    load, phase, _ = trim.optimum(constructed(m0, l1, l2), 0, LSB, knob=2)
    assert (load, trim.value_of(phase)) == (0, 25)


def test_readings_round_half_away_from_zero():
    real, imag = trim.readings(np.array([2.5 * LSB - 2.5j * LSB]), LSB)
    assert (real[0], imag[0]) == (3, -3)


# the harness's files

def test_named_cases_expect_what_they_are_built_for():
    record = trim.read_record(RECORD)
    samples, cases = trim.named_cases(record, 3, LSB)
    assert len(samples) == len(cases)
    found = {case.name: case for case in cases}
    assert (found["zero_im2"].load, found["zero_im2"].phase, found["zero_im2"].status) == (0, 0, "ok")
    assert (found["at_range"].load, found["at_range"].phase, found["at_range"].status) == (63, -20, "range")
    assert found["beyond_both"].status == "range"
    assert found["collinear_phase"].load == 0 and found["collinear_phase"].status == "no-leverage"
    assert found["collinear_load"].phase == 0 and found["collinear_load"].status == "no-leverage"
    assert found["timeout"].status == "timeout" and found["timeout"].load is None


def test_harness_input_refuses_non_finite_values(tmp_path):
    sample = constructed(complex(np.nan, 0), 1e-6, 1e-6j)
    with pytest.raises(TrimError):
        trim.write_harness_input(tmp_path / "in.txt", sample)
    with pytest.raises(TrimError):
        trim.write_harness_input(tmp_path / "in.txt", constructed(0j, 1e-6, 1e-6j), [trim.Case("two words", "sample")])


def test_check_output_is_read():
    check = trim.parse_check((CASES / "cal_check_good.txt").read_text(), {"clean": 3, "noisy": 2, "cases": 2},
                             ["zero_im2", "timeout"])
    assert check.failures == 1
    assert check.sections["clean"].most == 19
    assert check.sections["noisy"].mean == pytest.approx(17.5)
    assert check.sections["noisy"].at_range == 1
    assert check.cases == {"zero_im2": True, "timeout": True}


@pytest.mark.parametrize("name", ["no_total", "garbled", "short", "miscounted"])
def test_bad_check_output_fails(name):
    with pytest.raises(TrimError):
        trim.parse_check((CASES / f"cal_check_{name}.txt").read_text(), {"clean": 3, "noisy": 2, "cases": 2},
                         ["zero_im2", "timeout"])


def test_check_output_must_name_every_case():
    with pytest.raises(TrimError):
        trim.parse_check((CASES / "cal_check_good.txt").read_text(), {"clean": 3, "noisy": 2, "cases": 2},
                         ["zero_im2", "timeout", "reset_mid"])


def test_trimmed_table_is_read():
    table = trim.read_record_output(CASES / "trimmed_good.txt", 2)
    assert list(table["load"]) == [11, 63]
    assert list(table["status"]) == [0, 1]
    assert table["residual"][1] == pytest.approx(-4.5e-08 + 2.5e-08j)


@pytest.mark.parametrize("name, count", [("trimmed_garbled.txt", 2), ("trimmed_no_header.txt", 2),
                                         ("trimmed_good.txt", 3), ("trimmed_none.txt", 2)])
def test_bad_trimmed_table_fails(name, count):
    with pytest.raises(TrimError):
        trim.read_record_output(CASES / name, count)


# km_cal itself

def test_trimmed_finds_the_noise_free_optimum(tmp_path):
    record = trim.read_record(RECORD)
    samples = trim.draw_samples(record, 40, seed=5)
    codes, residuals = trim.trimmed(record, samples, tmp_path, seed=5, noise=0.0)
    table = trim.read_record_output(tmp_path / trim.TRIMMED_FILE, len(samples))
    assert codes.shape == (40, 2)
    assert np.allclose(residuals, trim.residual(samples, codes[:, 0], codes[:, 1]), rtol=1e-6, atol=1e-14)
    for index in range(len(samples)):
        if table["status"][index] == trim.STATUS_NAMES.index("no-leverage"):
            continue
        *_, best = trim.optimum(samples, index, LSB)
        real, imag = trim.readings(residuals[index:index + 1], LSB)
        assert real[0] ** 2 + imag[0] ** 2 == best
    assert np.all(np.abs(residuals) <= np.abs(samples.m0) + LSB)


def test_trimmed_refuses_a_run_that_fails(tmp_path):
    record = trim.read_record(RECORD)
    broken = tmp_path / "km_cal.sv"
    broken.write_text("module km_cal; endmodule\n")
    with pytest.raises(TrimError):
        trim.run_harness(tmp_path, lsb=LSB, noise=0.0, seed=1, samples=tmp_path / "in.txt", record=tmp_path / "out.txt",
                         sources=(broken, ROOT / "tb" / "km_cal_tb.sv"))
    with pytest.raises(TrimError):
        trim.trimmed(record, "forty", tmp_path, seed=1)
