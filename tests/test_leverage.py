import cmath
import math

import pytest

from measure import leverage
from measure.leverage import LeverageError


def polar(magnitude, degrees):
    return magnitude * cmath.exp(1j * math.radians(degrees))


# per unit of the step

def test_leverage_known_answer():
    base = (polar(4e-6, 0), 0.02)
    stepped = (polar(4e-6, 0) + polar(8e-6, 90), 0.02)
    found = leverage.leverage(base, stepped, 0.05)
    # 8 uV over (20 mV)^2 over a step of 0.05
    assert abs(found) == pytest.approx(8e-6 / 4e-4 / 0.05, rel=1e-12)
    assert leverage.phase_deg(found) == pytest.approx(90.0)


def test_leverage_sign_follows_the_step():
    base, stepped = (1e-6, 0.02), (3e-6, 0.02)
    assert leverage.leverage(base, stepped, -0.01) == pytest.approx(-leverage.leverage(base, stepped, 0.01))
    assert leverage.leverage(stepped, base, 0.01).real < 0


def test_leverage_normalises_each_pair_by_its_own_tone():
    # the same IM2 / A^2 at two amplitudes is no change
    assert leverage.leverage((4e-6, 0.02), (16e-6, 0.04), 1.0) == pytest.approx(0)


@pytest.mark.parametrize("base, stepped, size", [
    ((1e-6, 0.02), (2e-6, 0.02), 0.0),
    ((1e-6, 0.02), (2e-6, 0.0), 1.0),
    ((1e-6, 0.02), (complex(math.nan, 0), 0.02), 1.0),
    ((1e-6, -0.02), (2e-6, 0.02), 1.0),
    ((1e-6, 0.02), (2e-6, 0.02), math.inf),
])
def test_leverage_refuses_garbled_input(base, stepped, size):
    with pytest.raises(LeverageError):
        leverage.leverage(base, stepped, size)


# angles between knobs

@pytest.mark.parametrize("second, expected", [(polar(1, 90), 90), (polar(2, 60), 60), (polar(3, 150), 30),
                                              (polar(1, -120), 60), (polar(5, 180), 0), (polar(1, 10), 10)])
def test_axis_angle(second, expected):
    assert leverage.axis_angle_deg(polar(1, 0), second) == pytest.approx(expected, abs=1e-9)
    assert leverage.axis_angle_deg(second, polar(1, 0)) == pytest.approx(expected, abs=1e-9)


def test_axis_angle_refuses_a_zero_knob():
    with pytest.raises(LeverageError, match="no direction"):
        leverage.axis_angle_deg(0, 1j)


# codes and full scale

def test_codes_cancel_the_phasor():
    first, second, phasor = polar(2, 30), polar(0.5, 100), polar(3, -140)
    x1, x2 = leverage.codes(phasor, first, second)
    assert abs(phasor + x1 * first + x2 * second) < 1e-12


def test_codes_known_answer_on_the_axes():
    # a phasor of -3 on knob 1's axis needs knob 1 at +3 and nothing of knob 2
    assert leverage.codes(-3, 1, 1j) == pytest.approx((3, 0))
    assert leverage.codes(-2j, 1, 1j) == pytest.approx((0, 2))


def test_codes_grow_as_one_over_sine():
    # with the knobs 30 degrees apart a phasor across knob 2 needs 1 / sin 30 = 2 of knob 1
    x1, _ = leverage.codes(polar(1, -60), 1, polar(1, 30))
    assert abs(x1) == pytest.approx(2.0)


def test_codes_refuse_parallel_knobs():
    with pytest.raises(LeverageError, match="parallel"):
        leverage.codes(1j, polar(1, 20), polar(3, 200))


def test_full_scale_known_answer():
    # settings of knob 1 are -1, -3, -5: |mean| 3 plus 3.3 x 2; knob 2 is never needed
    phasors = [1, 3, 5]
    scale_1, scale_2 = leverage.full_scale(phasors, 1, 1j)
    assert scale_1 == pytest.approx(3 + 3.3 * 2)
    assert scale_2 == pytest.approx(0)


def test_full_scale_in_units_of_each_knob():
    phasors = [1j, 3j, 5j]
    assert leverage.full_scale(phasors, 1, 2j)[1] == pytest.approx((3 + 3.3 * 2) / 2)


def test_full_scale_needs_two_samples():
    with pytest.raises(LeverageError, match="at least 2"):
        leverage.full_scale([1j], 1, 1j)


def test_one_knob_residual():
    assert leverage.one_knob_residual(polar(2, 30), polar(5, 0)) == pytest.approx(1.0)
    assert leverage.one_knob_residual(polar(2, 30), polar(5, 180)) == pytest.approx(1.0)
    assert leverage.one_knob_residual(3, 1j) == pytest.approx(3.0)


# worst of several

def test_smallest_in_both_orders():
    entries = [("tt", 85.0), ("ss_hot", 41.0)]
    assert leverage.smallest(entries) == ("ss_hot", 41.0)
    assert leverage.smallest(entries[::-1]) == ("ss_hot", 41.0)


@pytest.mark.parametrize("entries", [[], [("tt", math.nan)], [("tt", 80.0), ("ss_cold", math.inf)]])
def test_smallest_refuses(entries):
    with pytest.raises(LeverageError):
        leverage.smallest(entries)


def test_linearity_reads_ratio_and_turn():
    ratio, turn = leverage.linearity(polar(1, 10), polar(1.1, 25))
    assert ratio == pytest.approx(1.1)
    assert turn == pytest.approx(15)
    ratio, turn = leverage.linearity(polar(1.1, 25), polar(1, 10))
    assert ratio == pytest.approx(1 / 1.1)
    assert turn == pytest.approx(-15)


# the leg's compression

def test_leg_compression_and_inverse():
    assert leverage.compressed(0.1) == pytest.approx(0.1 / 1.1)
    assert leverage.leg_for(leverage.compressed(0.25)) == pytest.approx(0.25)
    with pytest.raises(LeverageError):
        leverage.leg_for(1.0)


# the Monte Carlo record

def test_record_phasor_known_answer():
    # +40 dBm in 100 ohm is a 44.72 V peak; 6.02 dB of gain is 2, so IM2 / A^2 is 2 / 44.72
    found = leverage.record_phasor(40.0, 20 * math.log10(2), -30.0)
    assert abs(found) == pytest.approx(2 / math.sqrt(0.2 * 1e4), rel=1e-12)
    assert leverage.phase_deg(found) == pytest.approx(-30.0)


def test_record_phasor_is_lower_for_higher_iip2():
    assert abs(leverage.record_phasor(50, 9, 0)) == pytest.approx(abs(leverage.record_phasor(40, 9, 0)) / 10 ** 0.5)


HEADER = ["Seed", "IIP2 (dBm)", "IM2 (uV)", "IM2 (deg)", "Gain (dB)", "Offset (mV)", "Note"]
ROWS = [["1", "52.00", "4.000", "10.0", "9.60", "-1.0", ""],
        ["2", "48.00", "6.000", "-170.0", "9.60", "2.0", ""],
        ["matched", "69.67", "0.807", "-39.2", "9.66", "-1.081", "odd part"]]


def test_seed_phasors_read_the_table():
    found = leverage.seed_phasors(HEADER, ROWS)
    assert sorted(found) == [1, 2]
    assert found[2]["iip2_dbm"] == 48.0
    assert leverage.phase_deg(found[2]["phasor"]) == pytest.approx(-170.0)
    assert abs(found[2]["phasor"]) > abs(found[1]["phasor"])


@pytest.mark.parametrize("rows, message", [
    ([ROWS[0], ["1", "48.00", "6.000", "-170.0", "9.60", "2.0", ""]], "repeated"),
    ([ROWS[0], ["2", "48.00", "6.000", "south", "9.60", "2.0", ""]], "garbled"),
    ([ROWS[0], ["2", "48.00", "6.000"]], "cells"),
    ([ROWS[0], ROWS[2]], "holds 1 seeds"),
])
def test_seed_phasors_refuse(rows, message):
    with pytest.raises(LeverageError, match=message):
        leverage.seed_phasors(HEADER, rows)


def test_seed_phasors_need_their_columns():
    with pytest.raises(LeverageError, match="no column Gain"):
        leverage.seed_phasors(HEADER[:4], [row[:4] for row in ROWS])


def test_nearest_seeds_around_the_percentile():
    iip2 = {seed: float(value) for seed, value in enumerate(range(40, 80), 1)}
    point, seeds = leverage.nearest_seeds(iip2, 3)
    # the 5th percentile of 40 to 79 dBm is 41.95 dBm
    assert point == pytest.approx(41.95)
    assert seeds == [3, 2, 4]


def test_nearest_seeds_refuse_too_many():
    with pytest.raises(LeverageError):
        leverage.nearest_seeds({1: 50.0, 2: 40.0}, 3)


def test_iip2_inverts_the_record_phasor():
    phasor = leverage.record_phasor(47.3, 9.6, 120.0)
    assert leverage.iip2_dbm(phasor, 9.6) == pytest.approx(47.3)
    # half the IM2 is 6 dB more IIP2
    assert leverage.iip2_dbm(phasor / 2, 9.6) == pytest.approx(47.3 + 20 * math.log10(2))


def test_iip2_refuses_no_im2():
    with pytest.raises(LeverageError, match="no direction"):
        leverage.iip2_dbm(0, 9.6)
