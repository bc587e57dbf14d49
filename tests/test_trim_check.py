import cmath
import math

import numpy as np
import pytest

from measure import trim_check
from measure.trim_check import CheckError

C_R = 0.5 + 0.3j
AREA = 0.0376**2
LOAD_LSB = 0.05 / 63
PHASE_LSB = 9e-4


def synthetic(load_scale, phase_scale, base=3e-6 - 1e-6j):
    model = trim_check.model_steps(C_R, AREA, LOAD_LSB, PHASE_LSB)
    return {name: base + load_scale * first + phase_scale * second for name, (first, second) in model.items()}


def test_model_steps_have_the_knobs_known_answers():
    model = trim_check.model_steps(C_R, AREA, LOAD_LSB, PHASE_LSB)
    g = 63 * LOAD_LSB
    assert model["load_p63"] == pytest.approx((-AREA * C_R * g / (1 + g), 0))
    assert model["load_m63"] == pytest.approx((AREA * C_R * g / (1 + g), 0))
    # a capacitance on ifp is a load mismatch of -j w R C there, and the sign bit moves it to ifn
    assert model["phase_p32"] == pytest.approx((0, -1j * AREA * C_R * 32 * PHASE_LSB))
    assert model["phase_m32"] == pytest.approx((0, 1j * AREA * C_R * 32 * PHASE_LSB))
    assert model["both_p63"] == pytest.approx((model["load_p63"][0], model["phase_p63"][1]))
    assert model["base"] == (0, 0)


def test_check_returns_the_scales_it_was_built_with():
    result = trim_check.check(synthetic(0.9 + 0.1j, 1.2 - 0.3j), C_R, AREA, LOAD_LSB, PHASE_LSB)
    assert result.load_scale == pytest.approx(0.9 + 0.1j, rel=1e-12)
    assert result.phase_scale == pytest.approx(1.2 - 0.3j, rel=1e-12)
    assert len(result.rows) == len(trim_check.STEPS) - 1
    assert all(row.met and row.error < 1e-12 for row in result.rows)
    assert not result.missed


def test_check_finds_a_step_twice_the_model():
    im2 = synthetic(1.0, 1.0)
    im2["load_p32"] = im2["base"] + 2 * (im2["load_p32"] - im2["base"])
    result = trim_check.check(im2, C_R, AREA, LOAD_LSB, PHASE_LSB)
    row = {row.name: row for row in result.rows}["load_p32"]
    assert row.ratio_db == pytest.approx(-20 * math.log10(2), abs=1e-9)
    assert row.angle_deg == pytest.approx(0, abs=1e-9)
    assert not row.met
    assert [row.name for row in result.missed] == ["load_p32"]


def test_check_finds_a_knob_turned_the_other_way_at_half_scale():
    # knob 2 at +-32 turned by +90 degrees instead of -90 on transistors
    im2 = synthetic(1.0, 1.0)
    for name in ("phase_p32", "phase_m32"):
        im2[name] = im2["base"] - (im2[name] - im2["base"])
    rows = {row.name: row for row in trim_check.check(im2, C_R, AREA, LOAD_LSB, PHASE_LSB).rows}
    assert abs(rows["phase_p32"].angle_deg) == pytest.approx(180, abs=1e-9)
    assert rows["phase_p32"].error == pytest.approx(2, rel=1e-9)


def test_compare_signs():
    measured = 2e-6 * cmath.exp(0.3j)
    ratio_db, angle_deg, error = trim_check.compare(measured, 2 * measured * cmath.exp(1j * math.radians(30)))
    assert ratio_db == pytest.approx(6.0206, abs=1e-4)
    assert angle_deg == pytest.approx(30, abs=1e-9)
    ratio_db, angle_deg, _ = trim_check.compare(measured, 0.5 * measured * cmath.exp(-1j * math.radians(30)))
    assert ratio_db == pytest.approx(-6.0206, abs=1e-4)
    assert angle_deg == pytest.approx(-30, abs=1e-9)


def test_aim_is_one_db():
    assert trim_check.compare(1e-6, 1e-6 * 10 ** (0.99 / 20))[2] <= trim_check.AIM_ERROR
    assert trim_check.compare(1e-6, 1e-6 * 10 ** (1.01 / 20))[2] > trim_check.AIM_ERROR


def test_worst_in_either_order():
    result = trim_check.check(synthetic(1.0, 1.0), C_R, AREA, LOAD_LSB, PHASE_LSB)
    small, large = (trim_check.Row("a", 0, 0, 1, 1, 0, 0, 0.02), trim_check.Row("b", 0, 0, 1, 1, 0, 0, 0.3))
    assert trim_check.worst([small, large]).name == "b"
    assert trim_check.worst([large, small]).name == "b"
    assert trim_check.worst(result.rows).error < 1e-12
    with pytest.raises(CheckError):
        trim_check.worst([])


def test_fit_scale_of_two_unequal_steps():
    model = [1e-6, -0.5e-6]
    assert trim_check.fit_scale([2e-6j, -1e-6j], model) == pytest.approx(2j)
    with pytest.raises(CheckError):
        trim_check.fit_scale([1e-6], model)
    with pytest.raises(CheckError):
        trim_check.fit_scale([1e-6, 1e-6], [0, 0])


@pytest.mark.parametrize("fault", ["missing", "nan", "word"])
def test_bad_input_fails(fault):
    im2 = synthetic(1.0, 1.0)
    if fault == "missing":
        del im2["phase_m63"]
    elif fault == "nan":
        im2["both_m63"] = complex(math.nan, 0)
    else:
        im2["base"] = "3e-6, -1e-6"
    with pytest.raises(CheckError):
        trim_check.check(im2, C_R, AREA, LOAD_LSB, PHASE_LSB)


def test_bad_model_figures_fail():
    with pytest.raises(CheckError):
        trim_check.model_steps(0, AREA, LOAD_LSB, PHASE_LSB)
    with pytest.raises(CheckError):
        trim_check.model_steps(C_R, AREA, -LOAD_LSB, PHASE_LSB)
    with pytest.raises(CheckError):
        trim_check.phase_lsb(5e6, 400, math.nan)


def test_phase_lsb_and_leg_sigmas():
    assert trim_check.phase_lsb(5e6, 400.0, 50e-15) == pytest.approx(2 * math.pi * 5e6 * 400 * 50e-15, rel=1e-12)
    series = trim_check.leg_sigmas(0.004, [32, 16, 8, 4, 2, 1])
    assert series[0] == pytest.approx(0.004 / math.sqrt(32)) and series[5] == pytest.approx(0.004)
    parallel = trim_check.leg_sigmas(0.002, 2 ** np.arange(6))
    assert parallel[0] == pytest.approx(0.002) and parallel[5] == pytest.approx(0.002 / math.sqrt(32))
    with pytest.raises(CheckError):
        trim_check.leg_sigmas(0.004, [32, 16, 8, 4, 2])
