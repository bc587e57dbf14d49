import sys

import pytest

from test_posts import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import model_check  # noqa: E402


def result(runs, p5, half_normal):
    return {"model_runs": runs, "transistor_p5": p5, "transistor_half_normal": half_normal}


def test_agreement_takes_the_lower_model_run_in_either_order():
    for runs in ([52.5, 50.0], [50.0, 52.5]):
        assert model_check.agreement(result(runs, 48.0, 46.5)) == pytest.approx([2.0, 3.5])
    # a model below the transistors reads negative
    assert model_check.agreement(result([45.0, 47.0], 48.0, 49.0)) == pytest.approx([-3.0, -4.0])


def test_agreement_keeps_a_failed_estimate_apart():
    assert model_check.agreement(result([50.0, 51.0], None, 49.0)) == [None, pytest.approx(1.0)]


def test_model_p5_is_read_from_the_run(tmp_path):
    (tmp_path / "command.log").write_text("iip2_p5_dbm = 51.25\niip2_matched_dbm = 66.3\n")
    assert model_check.model_p5(tmp_path) == 51.25


@pytest.mark.parametrize("text", [None, "iip2_matched_dbm = 66.3\n", "iip2_p5_dbm = 51.2x\n",
                                  "iip2_p5_dbm = 50\niip2_p5_dbm = 51\n"])
def test_model_p5_refuses_a_missing_or_garbled_log(tmp_path, text):
    if text is not None:
        (tmp_path / "command.log").write_text(text)
    with pytest.raises(ValueError):
        model_check.model_p5(tmp_path)


def test_quad_current_is_half_the_four_switches():
    draws = {"m3_ids": 0.4e-3, "m4_ids": 0.3e-3, "m5_ids": 0.35e-3, "m6_ids": 0.45e-3}
    assert model_check.quad_current(draws) == pytest.approx(0.75e-3, rel=1e-12)
    with pytest.raises(KeyError):
        model_check.quad_current({key: value for key, value in draws.items() if key != "m6_ids"})


def test_switch_length_mismatch_in_the_sense_of_a_longer_m3():
    drawn = {"m3_l": 0.18e-6, "m4_l": 0.18e-6, "m5_l": 0.18e-6, "m6_l": 0.18e-6}
    assert model_check.switch_length_mismatch(drawn) == 0
    longer = drawn | {"m3_l": 0.1818e-6}
    assert model_check.switch_length_mismatch(longer) == pytest.approx(0.01, rel=5e-3)
    # a longer M6 counts against, a longer M5 with
    assert model_check.switch_length_mismatch(drawn | {"m6_l": 0.1818e-6}) == pytest.approx(-0.01, rel=5e-3)
    assert model_check.switch_length_mismatch(drawn | {"m5_l": 0.1818e-6}) == pytest.approx(0.01, rel=5e-3)
