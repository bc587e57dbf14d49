import cmath
import math

import numpy as np
import pytest

from measure import im2
from measure.figures import dbm_100

from test_posts import CASES, figures_of, run

SETUP = dict(tones=(30e6, 35e6), lo=10e6, start=30e-9, window=200e-9)
PAIR = ["--tones", "30e6", "35e6", "--lo", "10e6", "--start", "30e-9", "--window", "200e-9"]

# IIP2 of the synthetic pair: 10 mV tones, 25 mV fundamentals, 0.5 mV of IM2
IIP2 = dbm_100(10e-3 * 25e-3 / 0.5e-3)


def runs(drawn="pair_pos.txt", reversed_="pair_neg.txt", **changes):
    waves = im2.read_pair(CASES / drawn, CASES / reversed_)
    return im2.Run(waves[0], **SETUP), im2.Run(waves[1], **{**SETUP, **changes})


# pair measurement

def test_even_part_is_the_im2():
    pair = im2.measure_pair(*runs())
    assert abs(pair.im2) == pytest.approx(0.5e-3, rel=2e-3)
    assert math.degrees(cmath.phase(pair.im2)) == pytest.approx(40.0, abs=0.5)
    assert pair.iip2_dbm == pytest.approx(IIP2, abs=0.05)
    assert pair.gain_db == pytest.approx(20 * math.log10(2.5), abs=0.05)
    assert pair.rf_vpk == pytest.approx(10e-3, rel=2e-3)
    assert pair.offset_v == pytest.approx(2.0e-3, rel=1e-3)


def test_odd_part_is_the_leakage():
    # 0.6 mV at -70 degrees at 5 MHz, plus what the decaying 20 MHz term leaks
    pair = im2.measure_pair(*runs())
    assert abs(pair.odd) == pytest.approx(0.6e-3, rel=0.1)
    assert math.degrees(cmath.phase(pair.odd)) == pytest.approx(-70.0, abs=5)


def test_swapped_runs_keep_the_even_part():
    reversed_, drawn = runs("pair_neg.txt", "pair_pos.txt")
    pair = im2.measure_pair(reversed_, drawn)
    assert math.degrees(cmath.phase(pair.im2)) == pytest.approx(40.0, abs=0.5)
    assert math.degrees(cmath.phase(-pair.odd)) == pytest.approx(-70.0, abs=5)


def test_missing_partner_fails():
    with pytest.raises(im2.PairError, match="no reversed-polarity run"):
        im2.read_pair(CASES / "pair_pos.txt", CASES / "absent.txt")
    drawn, _ = runs()
    with pytest.raises(im2.PairError, match="no reversed-polarity run"):
        im2.measure_pair(drawn, None)


def test_truncated_run_fails():
    with pytest.raises(im2.PairError, match="reversed run is truncated"):
        im2.measure_pair(*runs(reversed_="pair_neg_short.txt"))


def test_unequal_lengths_fail():
    with pytest.raises(im2.PairError, match="run lengths differ"):
        im2.measure_pair(*runs(reversed_="pair_neg_long.txt"))


def test_unequal_windows_fail():
    with pytest.raises(im2.PairError, match="time windows differ"):
        im2.measure_pair(*runs(start=20e-9))


def test_unequal_tones_fail():
    with pytest.raises(im2.PairError, match="tone frequencies differ"):
        im2.measure_pair(*runs(tones=(30e6, 40e6)))


def test_equal_runs_fail():
    with pytest.raises(im2.PairError, match="RF tones are not reversed"):
        im2.measure_pair(*runs(reversed_="pair_pos.txt"))


def test_one_tone_not_reversed_fails():
    with pytest.raises(im2.PairError, match="not reversed: at 35000000 Hz"):
        im2.measure_pair(*runs(reversed_="pair_neg_half.txt"))


# Monte Carlo statistics

def test_percentile_known_answer():
    # 5 % of the way along 19 gaps from 1 is 1.95
    assert im2.percentile(range(1, 21)) == pytest.approx(1.95, abs=1e-12)


@pytest.mark.parametrize("values", [[60.0, 50.0, 70.0], [70.0, 50.0, 60.0]])
def test_percentile_either_order(values):
    # 5 % of two gaps is 0.1 of the first gap, from 50 to 60
    assert im2.percentile(values) == pytest.approx(51.0, abs=1e-12)


def test_percentile_counts_failures_out():
    assert im2.percentile([None, 70.0, 50.0, None, 60.0]) == pytest.approx(51.0, abs=1e-12)


@pytest.mark.parametrize("values, message", [([], "no samples"),
                                             ([None, None], "every one of the 2 samples")])
def test_percentile_of_nothing_fails(values, message):
    with pytest.raises(im2.PairError, match=message):
        im2.percentile(values)


def test_half_normal_known_answer():
    # rms of 3 and 4 uV is 3.536 uV
    rms = math.sqrt((3e-6**2 + 4e-6**2) / 2)
    expected = dbm_100(10e-3 * 30e-3 / (1.96 * rms))
    assert im2.half_normal_iip2([3e-6, 4e-6], [9e-3, 11e-3], [25e-3, 35e-3]) == pytest.approx(
        expected, abs=1e-9)
    assert im2.half_normal_iip2([4e-6, None, 3e-6], [11e-3, None, 9e-3],
                                [35e-3, None, 25e-3]) == pytest.approx(expected, abs=1e-9)


def test_half_normal_is_below_the_rms_figure():
    # a larger spread must read a lower IIP2
    small = im2.half_normal_iip2([1e-6, 2e-6], [10e-3] * 2, [30e-3] * 2)
    large = im2.half_normal_iip2([2e-6, 4e-6], [10e-3] * 2, [30e-3] * 2)
    assert small - large == pytest.approx(20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("lists, message", [
    (([], [], []), "no samples"),
    (([None], [None], [None]), "every one of the 1 samples"),
    (([1e-6, 2e-6], [10e-3], [30e-3, 30e-3]), "differ in length"),
    (([1e-6, None], [10e-3, 10e-3], [30e-3, None]), "disagree"),
])
def test_half_normal_of_nothing_fails(lists, message):
    with pytest.raises(im2.PairError, match=message):
        im2.half_normal_iip2(*lists)


def test_nan_sample_fails():
    with pytest.raises(im2.PairError, match="non-finite"):
        im2.percentile([50.0, float("nan")])


# post

def test_post():
    figures = figures_of(run("post_iip2.py", "--files", "pair_pos.txt", "pair_neg.txt", *PAIR,
                             "--dir", str(CASES)))
    assert set(figures) == {"iip2_dbm", "im2_uv", "im2_deg", "odd_uv", "gain_db", "rf_mv",
                            "offset_mv"}
    assert figures["iip2_dbm"] == pytest.approx(IIP2, abs=0.05)
    assert figures["im2_uv"] == pytest.approx(500.0, rel=2e-3)
    assert figures["im2_deg"] == pytest.approx(40.0, abs=0.5)
    assert figures["odd_uv"] == pytest.approx(600.0, rel=0.1)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2.5), abs=0.05)
    assert figures["rf_mv"] == pytest.approx(10.0, rel=2e-3)
    assert figures["offset_mv"] == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("reversed_, message", [
    ("absent.txt", "no reversed-polarity run"),
    ("pair_neg_short.txt", "reversed run is truncated"),
    ("pair_neg_long.txt", "run lengths differ"),
    ("pair_pos.txt", "RF tones are not reversed"),
])
def test_post_refuses(reversed_, message):
    result = run("post_iip2.py", "--files", "pair_pos.txt", reversed_, *PAIR, "--dir", str(CASES))
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_record_estimates_reads_all_three_columns():
    text = ("   * - ss_cold\n     - schematic\n     - ss devices\n     - 20 of 20\n     - 51.05\n"
            "     - failed\n     - 79.12\n"
            "   * - ss_cold\n     - extracted\n     - ss devices\n     - 40 of 40\n     - 45.12\n"
            "     - 46.31\n     - 64.59\n")
    assert im2.record_estimates(text, ["ss_cold"]) == {"ss_cold": (51.05, None, 79.12)}
    assert im2.record_estimates(text, ["ss_cold"], "extracted") == {"ss_cold": (45.12, 46.31, 64.59)}
    with pytest.raises(ValueError, match="ss_hot"):
        im2.record_estimates(text, ["ss_cold", "ss_hot"])
    with pytest.raises(ValueError, match="ss_cold on the schematic"):
        im2.record_estimates(text.replace("79.12", "79,12"), ["ss_cold"])
    with pytest.raises(ValueError, match="found 0"):
        im2.record_estimates(text, ["ss_cold"], "layout")
