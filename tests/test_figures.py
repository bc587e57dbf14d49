import math

import pytest

from measure.figures import FigureError, dbm_100, gain_db, iip2_dbm, input_1db

AMPLITUDES = [20.0, 60.0, 100.0, 150.0]
GAINS = [10.0, 9.8, 9.5, 8.5]


# gain

def test_gain_of_two():
    assert gain_db(0.01 * 1j, -0.02) == pytest.approx(20 * math.log10(2), abs=1e-12)
    assert round(gain_db(1, 2), 2) == 6.02


def test_gain_of_zero_input_raises():
    with pytest.raises(FigureError, match="input"):
        gain_db(0, 1e-3)


# compression

def test_input_1db_known_answer():
    # The 9 dB target lies halfway from 9.5 dB (100 mV) to 8.5 dB (150 mV),
    # which in dB of amplitude is the geometric mean of the two amplitudes.
    expected = math.sqrt(100 * 150)
    assert input_1db(AMPLITUDES, GAINS) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("order", [[3, 2, 1, 0], [2, 0, 3, 1]])
def test_input_1db_ignores_order(order):
    amplitudes = [AMPLITUDES[index] for index in order]
    gains = [GAINS[index] for index in order]
    assert input_1db(amplitudes, gains) == pytest.approx(math.sqrt(100 * 150), rel=1e-12)


def test_input_1db_uses_first_crossing():
    # Gain recovers after the first drop. The first crossing is between 60 mV
    # (9.5 dB) and 100 mV (8.0 dB), a third of the way in dB.
    expected = 10 ** ((20 * math.log10(60) + (20 * math.log10(100) - 20 * math.log10(60)) / 3) / 20)
    result = input_1db([150, 20, 100, 60], [9.4, 10.0, 8.0, 9.5])
    assert result == pytest.approx(expected, rel=1e-12)


def test_input_1db_without_compression_raises():
    with pytest.raises(FigureError, match="lowest is 9.5 dB"):
        input_1db([20, 60, 100], [10.0, 9.8, 9.5])


@pytest.mark.parametrize("amplitudes, gains, message", [
    ([20], [10.0], "at least 2"),
    ([20, 60, 60], [10.0, 9.0, 8.0], "repeated"),
    ([0, 60, 100], [10.0, 9.0, 8.0], "positive"),
    ([-20, 60, 100], [10.0, 9.0, 8.0], "positive"),
    ([20, 60], [10.0], "equal length"),
])
def test_input_1db_bad_points_raise(amplitudes, gains, message):
    with pytest.raises(FigureError, match=message):
        input_1db(amplitudes, gains)


# power and intercept

def test_dbm_100():
    assert dbm_100(math.sqrt(0.2)) == pytest.approx(0, abs=1e-12)
    assert dbm_100(1.0) == pytest.approx(10 * math.log10(5), abs=1e-12)


def test_iip2_known_answer():
    # 10 mV per tone in, 20 mV fundamental and 10 uV IM2 out. The IM2 line
    # (slope 2) meets the fundamental line (slope 1) at 10 mV * 20 mV / 10 uV,
    # which is 20 V peak, or 2 W into 100 ohm.
    assert iip2_dbm(0.01, 1e-5, 0.02) == pytest.approx(10 * math.log10(2000), abs=1e-12)


def test_iip2_zero_im2_raises():
    with pytest.raises(FigureError, match="IM2"):
        iip2_dbm(0.01, 0, 0.02)
