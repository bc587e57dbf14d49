import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import iip2_yield  # noqa: E402
from command import RunError  # noqa: E402
from measure import trim, yield_fit  # noqa: E402
from measure.trim import TrimError  # noqa: E402

RECORD = ROOT / "model" / "trim_ss_cold.txt"
COUNT = 300


@pytest.fixture(scope="module")
def record():
    return trim.read_record(RECORD)


def test_trimmed_yield_takes_the_yields_own_draws(record, tmp_path):
    p5, untrimmed = yield_fit.yield_p5(record.coefficients, record.sigmas, record.gain, seed=2, count=COUNT)
    trimmed, table = iip2_yield.trimmed_yield(tmp_path / "yield", record, 2, untrimmed)

    # the same draws, trimmed here on their own
    draws = trim.draw_samples(record, COUNT, 2)
    codes, residuals = trim.trimmed(record, draws, tmp_path / "alone", 2)
    alone = yield_fit.percentile_5(trim.trimmed_iip2(record, draws, codes[:, 0], residuals))
    assert trimmed == pytest.approx(alone, abs=1e-9)
    assert np.array_equal(table["load"], codes[:, 0]) and np.array_equal(table["phase"], codes[:, 1])
    assert trimmed > p5 + 10


def test_trimmed_yield_refuses_other_draws(record, tmp_path):
    _, untrimmed = yield_fit.yield_p5(record.coefficients, record.sigmas, record.gain, seed=3, count=COUNT)
    with pytest.raises(RunError, match="not the draws"):
        iip2_yield.trimmed_yield(tmp_path, record, 2, untrimmed)


def test_a_corner_without_a_trim_record_fails():
    with pytest.raises(TrimError, match="missing"):
        iip2_yield.trim_record("tt")


@pytest.mark.parametrize("corner", ["ss_cold", "ss_hot"])
def test_each_slow_corner_has_its_trim_record(corner):
    path, figures = iip2_yield.trim_record(corner)
    assert path == f"model/trim_check_{corner}.txt"
    assert figures["phase_key"] == "load_im"
