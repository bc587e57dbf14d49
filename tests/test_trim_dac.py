import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import make_trim_dac_cases as cases  # noqa: E402
from post_trim_dac import DacError, capacitance, conductance, knob_figures, loss  # noqa: E402
from test_posts import CASES, figures_of, run  # noqa: E402


def table(rows):
    return {row["code_value"]: row for row in rows}


def test_known_dac():
    figures = figures_of(run("post_trim_dac.py", "--load", "trim_dac_known.txt", "--phase", "trim_dac_known.txt",
                             "--dir", str(CASES)))
    # conductance: ifn's bit 3 a quarter unit short, so 125.5 uS against 126 uS
    lsb = (126 + 125.5) / 126
    assert figures["load_fs_pos_us"] == pytest.approx(126, rel=1e-5)
    assert figures["load_fs_neg_us"] == pytest.approx(125.5, rel=1e-5)
    assert figures["load_lsb_us"] == pytest.approx(lsb, rel=1e-5)
    # worst step from -16 to -15: 32 uS less 29.5 uS
    assert figures["load_dnl_lsb"] == pytest.approx(2.5 / lsb - 1, rel=1e-5)
    assert figures["load_zero_p_us"] == pytest.approx(0.01, rel=1e-5)
    assert figures["load_zero_n_us"] == pytest.approx(0.02, rel=1e-5)
    # capacitance: ifp's bit 5 half a unit long
    lsb = (3810 + 3780) / 126
    assert figures["phase_fs_pos_pf"] == pytest.approx(3.81, rel=1e-5)
    assert figures["phase_fs_neg_pf"] == pytest.approx(3.78, rel=1e-5)
    assert figures["phase_lsb_ff"] == pytest.approx(lsb, rel=1e-5)
    assert figures["phase_dnl_lsb"] == pytest.approx((1950 - 31 * 60) / lsb - 1, rel=1e-5)
    assert figures["phase_zero_p_ff"] == pytest.approx(200, rel=1e-5)
    assert figures["phase_zero_n_ff"] == pytest.approx(210, rel=1e-5)
    assert figures["phase_loss_pct"] == pytest.approx(0.5, rel=1e-5)


@pytest.mark.parametrize("first, second", [(("p", 3), ("n", 4)), (("n", 3), ("p", 4))])
def test_dnl_takes_the_larger_step_error_in_both_orders(first, second):
    # a tenth of a unit on one side's bit 3 and three tenths on the other side's bit 4
    weights = cases.weights(cases.C_UNIT, {first: 0.1, second: 0.3})
    figures = knob_figures(table(cases.rows(cases.weights(cases.G_UNIT, {}), weights)), capacitance)
    lsb = (126.4 * cases.C_UNIT) / 126
    assert figures["lsb"] == pytest.approx(lsb, rel=1e-9)
    # worst is the 31 to 32 step of bit 4's side: 32 units less 31.3
    assert figures["dnl_lsb"] == pytest.approx(abs(0.7 * cases.C_UNIT / lsb - 1), rel=1e-9)


def test_conductance_is_the_current_over_the_drop():
    row = {"idc_p": 3e-6, "across_p": 0.25, "code_value": 5}
    assert conductance(row, "p") == pytest.approx(12e-6, rel=1e-12)
    with pytest.raises(DacError):
        conductance(dict(row, across_p=-0.1), "p")


def test_capacitance_from_the_susceptance():
    row = {"b_n": 2 * math.pi * 5e6 * 1e-12, "hz": 5e6}
    assert capacitance(row, "n") == pytest.approx(1e-12, rel=1e-12)


def test_loss_needs_an_added_susceptance():
    rows = table(cases.rows(cases.weights(cases.G_UNIT, {}), cases.weights(0.0, {})))
    with pytest.raises(DacError):
        loss(rows)


@pytest.mark.parametrize("name, words", [
    ("missing", "no row for code -16"),
    ("repeated", "appears twice"),
    ("garbled", "not a finite number"),
    ("word", "not a finite number"),
    ("swapped", "positive full scale"),
    ("sum", "off the sum of its bits"),
    ("other_side", "moves ifn"),
    ("two_frequencies", "one positive frequency"),
])
def test_bad_sweep_fails(name, words):
    result = run("post_trim_dac.py", "--load", "trim_dac_known.txt", "--phase", f"trim_dac_{name}.txt",
                 "--dir", str(CASES))
    assert result.returncode != 0
    assert words in result.stderr


def test_missing_file_fails(tmp_path):
    result = run("post_trim_dac.py", "--load", "none.txt", "--phase", "none.txt", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    result = run("post_trim_dac.py", "--load", "empty.txt", "--phase", "empty.txt", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "empty" in result.stderr
