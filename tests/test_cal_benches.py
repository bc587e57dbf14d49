from pathlib import Path

import pytest

from benches import cal_bench, cal_reset
from benches.cal_bench import BenchError
from measure import trim

CASES = Path(__file__).resolve().parent / "cases"


def test_reset_count_is_read():
    count, listed = cal_reset.parse_reset((CASES / "cal_reset_good.txt").read_text())
    assert count == 2
    assert listed == [("at power-up", "busy"), ("in mid-search", "trim_load")]


@pytest.mark.parametrize("name", ["miscounted", "time_limit", "truncated"])
def test_bad_reset_output_fails(name):
    with pytest.raises(cal_reset.BenchError):
        cal_reset.parse_reset((CASES / f"cal_reset_{name}.txt").read_text())


def test_reset_output_fails_when_empty():
    with pytest.raises(cal_reset.BenchError):
        cal_reset.parse_reset("")


def test_bench_figures_take_the_worst_section():
    check = trim.parse_check((CASES / "cal_check_good.txt").read_text(), {"clean": 3, "noisy": 2, "cases": 2},
                             ["zero_im2", "timeout"])
    figures = dict(cal_bench.figures(check, [trim.Case("zero_im2", "sample"), trim.Case("timeout", "timeout")]))
    assert figures["failures"] == 1
    assert figures["measurements_max"] == 21
    assert figures["measurements_mean"] == pytest.approx((16.67 * 3 + 17.5 * 2) / 5)
    assert figures["samples_failed"] == 1
    assert figures["no_leverage"] == 1
    assert figures["named_cases"] == 2


def test_benches_need_a_run_folder(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(BenchError):
        cal_bench.run_folder()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "none"))
    with pytest.raises(BenchError):
        cal_bench.run_folder()
