import cmath
import math

import numpy as np
import pytest

from measure import model_fit, yield_fit
from measure.figures import dbm_100
from measure.yield_fit import FitError, KnownAnswerError

from test_posts import CASES, ROOT

COPIES = 40
VOV_LO = 0.10
VOV_HI = 0.25


def copies(vt, beta, gm=None, load=None, lo=None, lo_load=None, length=None, vov_lo=VOV_LO, vov_hi=VOV_HI):
    """Bench values of 40 copies from chosen pair differences, on a spread of common levels."""
    count = len(vt)
    gm = np.linspace(-2e-3, 2e-3, count) if gm is None else gm
    load = np.linspace(-0.02, 0.02, count) if load is None else load
    lo = np.linspace(3e-3, -3e-3, count) if lo is None else lo
    lo_load = np.linspace(-0.01, 0.01, count) if lo_load is None else lo_load
    length = np.linspace(0.015, -0.015, count) if length is None else length
    values = {"vov_lo": vov_lo, "vov_hi": vov_hi}
    for index in range(count):
        k = index + 1
        common = 0.45 + 1e-3 * index
        for level, vov in (("lo", vov_lo), ("hi", vov_hi)):
            offset = vt[index] - vov / 2 * beta[index]
            values[f"sw_{level}_a_{k}"] = common + vov + offset / 2
            values[f"sw_{level}_b_{k}"] = common + vov - offset / 2
        values[f"gm_a_{k}"] = 0.6 + gm[index] / 2
        values[f"gm_b_{k}"] = 0.6 - gm[index] / 2
        resistance = 400.0 + index
        values[f"rl_a_{k}"] = resistance * (1 + load[index] / 2)
        values[f"rl_b_{k}"] = resistance * (1 - load[index] / 2)
        values[f"lo_a_{k}"] = 0.55 + 2e-3 * index + lo[index] / 2
        values[f"lo_b_{k}"] = 0.55 + 2e-3 * index - lo[index] / 2
        resistance = 2000.0 + 5 * index
        values[f"rlo_a_{k}"] = resistance * (1 + lo_load[index] / 2)
        values[f"rlo_b_{k}"] = resistance * (1 - lo_load[index] / 2)
        drawn = 0.18e-6 + 1e-9 * (index % 3)
        values[f"sl_a_{k}"] = drawn * (1 + length[index] / 2)
        values[f"sl_b_{k}"] = drawn * (1 - length[index] / 2)
    return values


def alternating(size, count=COPIES):
    return size * np.array([1.0, -1.0] * (count // 2))


SPREAD = {"vt": 3e-3 * np.sin(np.arange(COPIES) * 1.3),
          "beta": 0.01 * np.cos(np.arange(COPIES) * 0.7)}


# switch copies

def test_pair_offsets_recover_each_copy():
    vt, beta = yield_fit.pair_offsets(copies(SPREAD["vt"], SPREAD["beta"]), COPIES)
    np.testing.assert_allclose(vt, SPREAD["vt"], rtol=0, atol=1e-12)
    np.testing.assert_allclose(beta, SPREAD["beta"], rtol=0, atol=1e-10)


def test_pair_offsets_of_square_law_devices():
    # Vgs = VT + Vov sqrt(beta0 / beta): the relation holds to first order in dbeta/beta.
    values = {"vov_lo": VOV_LO, "vov_hi": VOV_HI}
    for index in range(COPIES):
        k = index + 1
        vt, beta = SPREAD["vt"][index], SPREAD["beta"][index]
        for level, vov in (("lo", VOV_LO), ("hi", VOV_HI)):
            values[f"sw_{level}_a_{k}"] = 0.45 + vt / 2 + vov / math.sqrt(1 + beta / 2)
            values[f"sw_{level}_b_{k}"] = 0.45 - vt / 2 + vov / math.sqrt(1 - beta / 2)
    vt, beta = yield_fit.pair_offsets(values, COPIES)
    np.testing.assert_allclose(vt, SPREAD["vt"], rtol=0, atol=1e-7)
    np.testing.assert_allclose(beta, SPREAD["beta"], rtol=1e-4, atol=0)


def test_sigmas_known_answer():
    # Alternating +s and -s over 40 copies has a sample deviation of s sqrt(40 / 39).
    values = copies(alternating(2e-3), alternating(0.01, COPIES)[::-1],
                    gm=alternating(1e-3), load=alternating(0.005), lo=alternating(4e-3)[::-1],
                    lo_load=alternating(0.008), length=alternating(0.012))
    found = yield_fit.sigmas(values)
    scale = math.sqrt(COPIES / (COPIES - 1))
    assert found["sigma_vt_pair"] == pytest.approx(2e-3 * scale, rel=1e-9)
    assert found["sigma_beta_pair"] == pytest.approx(0.01 * scale, rel=1e-9)
    assert found["sigma_gm_pair"] == pytest.approx(1e-3 * scale, rel=1e-9)
    assert found["sigma_r_pair"] == pytest.approx(0.005 * scale, rel=1e-9)
    assert found["sigma_lo_pair"] == pytest.approx(4e-3 * scale, rel=1e-9)
    assert found["sigma_lor_pair"] == pytest.approx(0.008 * scale, rel=1e-9)
    assert found["sigma_l_pair"] == pytest.approx(0.012 * scale, rel=1e-9)
    assert found["vov_v"] == VOV_HI
    assert set(found) == set(yield_fit.PAIR_SIGMA_KEYS)


def test_lo_sigmas_are_their_own():
    # LO pair spread twice the Gm's and LO load spread a quarter of the IF load's
    values = copies(SPREAD["vt"], SPREAD["beta"], gm=alternating(1e-3), load=alternating(0.004),
                    lo=alternating(2e-3), lo_load=alternating(1e-3))
    found = yield_fit.sigmas(values)
    assert found["sigma_lo_pair"] / found["sigma_gm_pair"] == pytest.approx(2.0, rel=1e-9)
    assert found["sigma_lor_pair"] / found["sigma_r_pair"] == pytest.approx(0.25, rel=1e-9)


def good_values():
    return copies(SPREAD["vt"], SPREAD["beta"])


def without(key):
    values = good_values()
    del values[key]
    return values


def changed(key, value):
    return {**good_values(), key: value}


@pytest.mark.parametrize("values, message", [
    (without("sw_hi_b_17"), "39 of 40 copies of sw_hi_b given, missing sw_hi_b_17"),
    (without("rl_a_40"), "missing rl_a_40"),
    (without("vov_hi"), "vov_hi missing"),
    (changed("gm_a_3", float("nan")), "gm_a_3 is not finite"),
    (changed("sw_lo_a_5", "0.4#1"), "sw_lo_a_5 is not a number"),
    (changed("rl_b_9", -400.0), "rl_b_9 is not a positive resistance"),
    (changed("rl_b_9", float("inf")), "rl_b_9 is not finite"),
    (changed("vov_lo", VOV_HI), "vov_lo < vov_hi"),
    (changed("vov_hi", 0.05), "vov_lo < vov_hi"),
    (changed("gm_b_41", 0.6), "outside 1 to 40: gm_b_41"),
    (without("lo_b_12"), "39 of 40 copies of lo_b given, missing lo_b_12"),
    (without("rlo_a_40"), "missing rlo_a_40"),
    (changed("lo_a_3", float("nan")), "lo_a_3 is not finite"),
    (changed("lo_b_7", "0.5x"), "lo_b_7 is not a number"),
    (changed("rlo_b_9", -2000.0), "rlo_b_9 is not a positive resistance"),
    (changed("rlo_a_2", 0.0), "rlo_a_2 is not a positive resistance"),
    (changed("rlo_a_2", float("inf")), "rlo_a_2 is not finite"),
    (changed("lo_a_41", 0.55), "outside 1 to 40: lo_a_41"),
    (changed("rlo_b_41", 2000.0), "outside 1 to 40: rlo_b_41"),
    (without("sl_a_8"), "39 of 40 copies of sl_a given, missing sl_a_8"),
    (changed("sl_b_4", 0.0), "sl_b_4 is not a positive length"),
])
def test_bad_copies_fail(values, message):
    with pytest.raises(FitError, match=message):
        yield_fit.sigmas(values)


def test_short_set_fails():
    values = {key: value for key, value in good_values().items()
              if not key[-2:].isdigit() or int(key.rsplit("_", 1)[1]) <= 30}
    with pytest.raises(FitError, match="30 of 40 copies"):
        yield_fit.sigmas(values)


def test_zero_sigma_fails():
    with pytest.raises(FitError, match="sigma_gm_pair is exactly 0"):
        yield_fit.sigmas(copies(SPREAD["vt"], SPREAD["beta"], gm=np.full(COPIES, 1e-3)))
    with pytest.raises(FitError, match="sigma_lo_pair is exactly 0"):
        yield_fit.sigmas(copies(SPREAD["vt"], SPREAD["beta"], lo=np.full(COPIES, -2e-3)))
    with pytest.raises(FitError, match="sigma_lor_pair is exactly 0"):
        yield_fit.sigmas(copies(SPREAD["vt"], SPREAD["beta"], lo_load=np.zeros(COPIES)))


# coefficients from steps

C0 = 2e-3 * cmath.exp(0.4j)
SINGLE = {"voff": 0.5 * cmath.exp(-2.0j),
          "gm": 0.08 * cmath.exp(1.1j),
          "lo": 0.3 * cmath.exp(0.9j),
          "lor": 0.02 * cmath.exp(-2.7j)}
PRODUCT = {("voff", "gm"): 30.0 * cmath.exp(2.6j),
           ("lo", "gm"): 45.0 * cmath.exp(-0.3j),
           ("lor", "gm"): 2.5 * cmath.exp(1.9j)}
SIZE = {"voff": 10e-3, "gm": 5e-3, "lo": 8e-3, "lor": 0.02}
LEAK = 0.7e-3 * cmath.exp(-1.2j)
DRIVE = 0.0188**2


def pair(products=PRODUCT, **steps):
    """Positive and negative RF runs of one step: even IM2 plus an odd leakage."""
    even = C0 + sum(value * steps.get(name, 0.0) for name, value in SINGLE.items())
    even += sum(value * steps.get(a, 0.0) * steps.get(b, 0.0) for (a, b), value in products.items())
    return DRIVE * even + LEAK, DRIVE * even - LEAK


def even(products=PRODUCT, **steps):
    return yield_fit.even_part(*pair(products, **steps))


def test_polarity_pair_splits():
    assert yield_fit.even_part(*pair()) == pytest.approx(DRIVE * C0, rel=1e-12)
    assert yield_fit.odd_part(*pair()) == pytest.approx(LEAK, rel=1e-12)
    assert yield_fit.odd_part(*reversed(pair())) == pytest.approx(-LEAK, rel=1e-12)


@pytest.mark.parametrize("name", list(SINGLE))
@pytest.mark.parametrize("sign", [1, -1])
def test_coefficient_known_answer(name, sign):
    step = sign * SIZE[name]
    found = yield_fit.coefficient(even(), even(**{name: step}), step, DRIVE)
    assert found == pytest.approx(SINGLE[name], rel=1e-9)


@pytest.mark.parametrize("names", list(PRODUCT))
def test_product_only_in_the_combined_step(names):
    a, b = names
    single = yield_fit.coefficient(even(), even(**{a: SIZE[a]}), SIZE[a], DRIVE)
    assert single == pytest.approx(
        yield_fit.coefficient(even({}), even({}, **{a: SIZE[a]}), SIZE[a], DRIVE), rel=1e-12)

    steps = (even(), even(**{a: SIZE[a]}), even(**{b: SIZE[b]}), even(**{a: SIZE[a], b: SIZE[b]}))
    found = yield_fit.product_coefficient(*steps, SIZE[a], SIZE[b])
    assert found / DRIVE == pytest.approx(PRODUCT[names], rel=1e-9)

    matched = (even({}), even({}, **{a: SIZE[a]}), even({}, **{b: SIZE[b]}),
               even({}, **{a: SIZE[a], b: SIZE[b]}))
    assert yield_fit.product_coefficient(*matched, SIZE[a], SIZE[b]) == pytest.approx(0, abs=1e-12)


def test_no_product_between_the_lo_buffer_and_the_switches():
    # The LO buffer's offset multiplies only the Gm's offset.
    steps = (even(), even(lo=SIZE["lo"]), even(voff=SIZE["voff"]),
             even(lo=SIZE["lo"], voff=SIZE["voff"]))
    found = yield_fit.product_coefficient(*steps, SIZE["lo"], SIZE["voff"])
    assert abs(found / DRIVE) < 1e-6 * abs(PRODUCT["lo", "gm"])


@pytest.mark.parametrize("step, drive, message", [(0.0, 1.0, "step is zero"),
                                                  (1e-3, 0.0, "drive is zero"),
                                                  (float("nan"), 1.0, "step is not finite"),
                                                  (1e-3, float("inf"), "drive is not finite")])
def test_bad_step_fails(step, drive, message):
    with pytest.raises(FitError, match=message):
        yield_fit.coefficient(1e-6, 2e-6, step, drive)


def test_bad_phasor_fails():
    with pytest.raises(FitError, match="stepped is not finite"):
        yield_fit.coefficient(1e-6, complex(float("nan"), 0), 1e-3)
    with pytest.raises(FitError, match="both is not a phasor"):
        yield_fit.product_coefficient(0, 0, 0, "garbled", 1e-3, 1e-3)
    with pytest.raises(FitError, match="size_b is zero"):
        yield_fit.product_coefficient(0, 0, 0, 0, 1e-3, 0)


# model Monte Carlo

GAIN = 2.8
SIGMAS = {"sigma_vt_pair": 2e-3, "sigma_beta_pair": 4e-3, "sigma_gm_pair": 1.5e-3,
          "sigma_r_pair": 6e-3, "sigma_lo_pair": 2.5e-3, "sigma_lor_pair": 9e-3, "sigma_ib": 0.03,
          "sigma_l_pair": 0.015, "vov_v": 0.2}
ZERO = dict.fromkeys(yield_fit.COEFFICIENT_KEYS, 0j)


def test_draw_follows_the_sigmas():
    samples = yield_fit.draw(SIGMAS, 20000, seed=3)
    assert np.std(samples["dr_rel"]) == pytest.approx(6e-3, rel=0.03)
    assert np.std(samples["vos_gm_v"]) == pytest.approx(1.5e-3, rel=0.03)
    # two pairs a difference, so sqrt(2) sigma
    assert np.std(samples["dvt_v"]) == pytest.approx(math.sqrt(2) * 2e-3, rel=0.03)
    assert np.std(samples["dbeta_rel"]) == pytest.approx(math.sqrt(2) * 4e-3, rel=0.03)
    np.testing.assert_allclose(samples["voff_a_v"] - samples["voff_b_v"],
                               samples["dvt_v"] - 0.1 * samples["dbeta_rel"], rtol=0, atol=1e-15)
    whole = math.sqrt(2e-3**2 + (0.1 * 4e-3)**2)
    assert np.std(samples["voff_a_v"]) == pytest.approx(whole, rel=0.03)
    assert np.std(samples["vos_lo_v"]) == pytest.approx(2.5e-3, rel=0.03)
    assert np.std(samples["dr_lo_rel"]) == pytest.approx(9e-3, rel=0.03)
    assert np.std(samples["dib_rel"]) == pytest.approx(0.03, rel=0.03)
    # two pairs a difference, so sqrt(2) sigma
    assert np.std(samples["dl_rel"]) == pytest.approx(math.sqrt(2) * 0.015, rel=0.03)
    assert set(samples) == set(model_fit.SAMPLE_KEYS)


def draw_before_the_lo_buffer(sigmas, count, seed):
    """draw() as it was before the LO buffer's keys, in its own order."""
    rng = np.random.default_rng(seed)
    dr_rel = rng.normal(0, sigmas["sigma_r_pair"], count)
    vt_a, vt_b = rng.normal(0, sigmas["sigma_vt_pair"], (2, count))
    beta_a, beta_b = rng.normal(0, sigmas["sigma_beta_pair"], (2, count))
    vos_gm = rng.normal(0, sigmas["sigma_gm_pair"], count)
    half_overdrive = sigmas["vov_v"] / 2
    return {"dr_rel": dr_rel,
            "dvt_v": vt_a - vt_b,
            "dbeta_rel": beta_a - beta_b,
            "vos_gm_v": vos_gm,
            "voff_a_v": vt_a - half_overdrive * beta_a,
            "voff_b_v": vt_b - half_overdrive * beta_b}


@pytest.mark.parametrize("seed, count", [(7, 100), (2024, 2000)])
def test_draw_keeps_the_earlier_keys(seed, count):
    before = draw_before_the_lo_buffer(SIGMAS, count, seed)
    now = yield_fit.draw(SIGMAS, count, seed=seed)
    assert set(now) - set(before) == {"vos_lo_v", "dr_lo_rel", "dib_rel", "dl_rel"}
    for key, values in before.items():
        assert np.array_equal(now[key], values), key
    for key in before:
        assert not np.array_equal(now[key], now["vos_lo_v"])
        assert not np.array_equal(now[key], now["dib_rel"])


def test_draw_repeats_with_its_seed():
    first = yield_fit.draw(SIGMAS, 100, seed=7)
    again = yield_fit.draw(SIGMAS, 100, seed=7)
    other = yield_fit.draw(SIGMAS, 100, seed=8)
    for key in first:
        assert np.array_equal(first[key], again[key])
        assert not np.array_equal(first[key], other[key])


def test_draw_refuses_bad_sigmas():
    with pytest.raises(FitError, match="sigmas missing: vov_v"):
        yield_fit.draw({key: value for key, value in SIGMAS.items() if key != "vov_v"}, seed=1)
    with pytest.raises(FitError, match="negative sigma: sigma_r_pair"):
        yield_fit.draw({**SIGMAS, "sigma_r_pair": -1e-3}, seed=1)
    with pytest.raises(FitError, match="sigma_gm_pair is not finite"):
        yield_fit.draw({**SIGMAS, "sigma_gm_pair": float("nan")}, seed=1)
    with pytest.raises(FitError, match="sigmas missing: sigma_lor_pair"):
        yield_fit.draw({key: value for key, value in SIGMAS.items() if key != "sigma_lor_pair"},
                       seed=1)
    with pytest.raises(FitError, match="negative sigma: sigma_lo_pair"):
        yield_fit.draw({**SIGMAS, "sigma_lo_pair": -1e-3}, seed=1)
    with pytest.raises(FitError, match="sigma_lo_pair is not a number"):
        yield_fit.draw({**SIGMAS, "sigma_lo_pair": "2.5m"}, seed=1)
    with pytest.raises(FitError, match="sigmas missing: sigma_ib"):
        yield_fit.draw({key: value for key, value in SIGMAS.items() if key != "sigma_ib"}, seed=1)
    with pytest.raises(FitError, match="negative sigma: sigma_ib"):
        yield_fit.draw({**SIGMAS, "sigma_ib": -0.01}, seed=1)


def test_im2_sums_every_term():
    samples = {"dr_rel": np.array([0.01]), "dvt_v": np.array([2e-3]),
               "dbeta_rel": np.array([-0.005]), "vos_gm_v": np.array([1e-3]),
               "voff_a_v": np.array([3e-3]), "voff_b_v": np.array([-1e-3]),
               "vos_lo_v": np.array([2e-3]), "dr_lo_rel": np.array([-0.01]),
               "dib_rel": np.array([0.05]), "dl_rel": np.array([-0.02])}
    coefficients = {"c0": 1e-4, "c_r": 1e-2j, "c_vt": -0.1, "c_beta": 0.02, "c_gm": 0.3j,
                    "c_prod": 50.0, "c_lo": 0.2, "c_lor": 0.01j, "c_lo_gm": 40j, "c_lor_gm": -3.0,
                    "c_ib": 2e-3j, "c_ib_vt": 0.5, "c_ib_beta": -0.4j, "c_ib_r": 0.2, "c_l": 0.03j}
    expected = 1e-4 + 1e-4j - 2e-4 - 1e-4 + 3e-4j + 50.0 * 1e-3 * 2e-3
    expected += 4e-4 - 1e-4j + 8e-5j + 3e-5
    # the bias terms: 0.05 x (2e-3j + 0.5 x 2e-3 - 0.4j x -0.005 + 0.2 x 0.01)
    expected += 1e-4j + 5e-5 + 1e-4j + 1e-4
    # the switch length term: 0.03j x -0.02
    expected += -6e-4j
    assert yield_fit.im2_per_a2(coefficients, samples)[0] == pytest.approx(expected, abs=1e-15)
    with pytest.raises(FitError, match="coefficients missing: c_l"):
        yield_fit.im2_per_a2({key: 0 for key in yield_fit.COEFFICIENT_KEYS[:-1]}, samples)


def test_iip2_known_answer():
    # 2.8 V/V over 1e-3 V/V^2 is 2800 V, 39.2 kW into 100 ohm
    found = yield_fit.iip2_dbm(GAIN, np.array([1e-3, -1e-3j, 2e-3]))
    expected = 10 * math.log10(2800**2 / 200 / 1e-3)
    np.testing.assert_allclose(found, [expected, expected, expected - 20 * math.log10(2)],
                               rtol=0, atol=1e-9)
    with pytest.raises(FitError, match="sample 1"):
        yield_fit.iip2_dbm(GAIN, np.array([1e-3, 0]))


def test_p5_of_c0_alone():
    c0 = 1.2e-3 * cmath.exp(2.0j)
    p5, iip2 = yield_fit.yield_p5({**ZERO, "c0": c0}, SIGMAS, GAIN, seed=1)
    assert p5 == pytest.approx(dbm_100(GAIN / abs(c0)), abs=1e-9)
    assert iip2.shape == (2000,)


@pytest.mark.parametrize("key, sigma", [("c_r", "sigma_r_pair"), ("c_lo", "sigma_lo_pair"),
                                        ("c_lor", "sigma_lor_pair")])
def test_p5_of_a_single_term_is_half_normal(key, sigma):
    term = 0.05 * cmath.exp(-0.5j)
    sigmas = {**dict.fromkeys(SIGMAS, 0.0), sigma: 0.01, "vov_v": 0.2}
    p5, _ = yield_fit.yield_p5({**ZERO, key: term}, sigmas, GAIN, seed=11)
    assert p5 == pytest.approx(dbm_100(GAIN / (abs(term) * 1.96 * 0.01)), abs=0.3)
    again, _ = yield_fit.yield_p5({**ZERO, key: term}, sigmas, GAIN, seed=11)
    assert again == p5


def test_p5_adds_phasors_not_magnitudes():
    # c_r at 0 degrees and c_vt at 90 degrees, of equal size and equal spread
    sigmas = {**dict.fromkeys(SIGMAS, 0.0), "sigma_r_pair": 0.01,
              "sigma_vt_pair": 0.01 / math.sqrt(2), "vov_v": 0.2}
    coefficients = {**ZERO, "c_r": 0.05, "c_vt": 0.05j}
    p5, _ = yield_fit.yield_p5(coefficients, sigmas, GAIN, seed=5)

    samples = yield_fit.draw(sigmas, seed=5)
    load = 0.05 * samples["dr_rel"]
    switch = 0.05 * samples["dvt_v"]
    summed = np.abs(load + 1j * switch)
    direct = np.percentile(10 * np.log10((GAIN / summed)**2 / 200 / 1e-3), 5)
    magnitudes = np.percentile(
        10 * np.log10((GAIN / (np.abs(load) + np.abs(switch)))**2 / 200 / 1e-3), 5)
    assert p5 == pytest.approx(direct, abs=1e-9)
    assert p5 - magnitudes > 1.0


def test_percentile_known_answer():
    assert yield_fit.percentile_5(np.arange(1.0, 21.0)) == pytest.approx(1.95, abs=1e-12)


@pytest.mark.parametrize("values", [[60.0, 50.0, 70.0], [70.0, 50.0, 60.0]])
def test_percentile_either_order(values):
    assert yield_fit.percentile_5(values) == pytest.approx(51.0, abs=1e-12)


@pytest.mark.parametrize("values, message", [([], "non-empty"),
                                             ([50.0, float("nan")], "1 non-finite"),
                                             ([[50.0, 60.0]], "flat"),
                                             (["50", "x"], "not numbers")])
def test_percentile_refuses(values, message):
    with pytest.raises(FitError, match=message):
        yield_fit.percentile_5(values)


# known answer of the M3 step

def test_known_answer_at_the_ratio():
    assert yield_fit.check_known_answer(-5.110, -3.214, 1.59) == pytest.approx(1.59, abs=0.005)
    yield_fit.check_known_answer(-3.214 * 1.59 * 1.09, -3.214, 1.59)


@pytest.mark.parametrize("shift, expected", [(-3.214 * 1.59 * 2, -3.214),
                                             (-3.214 * 1.59 * 1.11, -3.214),
                                             (3.214 * 1.59, -3.214),
                                             (0.0, -3.214),
                                             (-5.110, 0.0)])
def test_known_answer_refuses(shift, expected):
    with pytest.raises(KnownAnswerError, match="1.59"):
        yield_fit.check_known_answer(shift, expected, 1.59)


def test_recorded_ratios_of_the_record():
    text = (ROOT / "doc" / "offset_step.rst").read_text()
    assert yield_fit.recorded_ratios(text) == {"tt": 1.48, "ss_cold": 1.58, "ss_hot": 1.34,
                                               "ff_cold": 1.54, "ff_hot": 1.39}


@pytest.mark.parametrize("name, message", [
    ("yield_record_comma.rst", "Ratio at ss_cold is not a number"),
    ("yield_record_short_row.rst", "has 8 cells, the header 9"),
    ("yield_record_no_table.rst", "found 0"),
    ("yield_record_wrong_ratio.rst", "tt: ratio 2.12"),
])
def test_recorded_ratios_refuse(name, message):
    with pytest.raises(FitError, match=message):
        yield_fit.recorded_ratios((CASES / name).read_text())


# record of the samples

def test_samples_round_trip(tmp_path):
    path = tmp_path / "iip2.txt"
    yield_fit.write_samples(path, [52.125, 48.5, 61.0])
    assert path.read_text().splitlines()[0] == "iip2_dbm"
    np.testing.assert_array_equal(yield_fit.read_samples(path), [52.125, 48.5, 61.0])
    np.testing.assert_array_equal(yield_fit.read_samples(CASES / "yield_samples.txt"),
                                  [52.5, 48.25, 61.0])


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "is missing"),
    ("yield_samples_empty.txt", "first line"),
    ("yield_samples_header_only.txt", "no samples"),
    ("yield_samples_no_header.txt", "first line"),
    ("yield_samples_garbled.txt", "sample 2 is not a number"),
    ("yield_samples_nan.txt", "sample 2 is not finite"),
])
def test_read_samples_refuses(name, message):
    with pytest.raises(FitError, match=message):
        yield_fit.read_samples(CASES / name)


def test_write_samples_refuses(tmp_path):
    with pytest.raises(FitError):
        yield_fit.write_samples(tmp_path / "iip2.txt", [50.0, float("inf")])
    with pytest.raises(FitError):
        yield_fit.write_samples(tmp_path / "iip2.txt", [])
