import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from post_offset_step import implied_capacitance, offset_step  # noqa: E402
from test_posts import CASES, run  # noqa: E402

LO = 20e6
START = 30e-9
PERIODS = 4


def wave(vif, vlo_peak, drop):
    time = np.arange(0, START + PERIODS / LO + 10e-9, 0.1e-9)
    return {"time": time,
            "vif": np.full_like(time, vif),
            "vlo": 2 * vlo_peak * np.cos(2 * math.pi * LO * time),
            "drop": np.full_like(time, drop)}


def test_known_shift():
    base = wave(0.0, 0.3, 0.4)
    stepped = wave(-2e-3, 0.3, 0.4)
    shift, expected, drop, vlo = offset_step(base, stepped, LO, START, PERIODS, 0.01, 483, 10e3)
    share = 5e3 / (5e3 + 483)
    assert shift == pytest.approx(-2.0, rel=1e-4)
    assert expected == pytest.approx(-1e3 * 0.4 * share * 0.01 / (math.pi * 0.3), rel=1e-4)
    assert expected < 0
    assert vlo == pytest.approx(300.0, rel=1e-4)
    assert drop == pytest.approx(400.0, rel=1e-4)


def test_shift_takes_baseline_off():
    base = wave(1e-3, 0.3, 0.4)
    stepped = wave(-2e-3, 0.3, 0.4)
    shift, _, _, _ = offset_step(base, stepped, LO, START, PERIODS, 0.01, 483, 10e3)
    assert shift == pytest.approx(-3.0, rel=1e-4)
    shift, _, _, _ = offset_step(stepped, base, LO, START, PERIODS, 0.01, 483, 10e3)
    assert shift == pytest.approx(3.0, rel=1e-4)


def test_zero_step_fails():
    base = wave(0.0, 0.3, 0.4)
    with pytest.raises(ValueError):
        offset_step(base, base, LO, START, PERIODS, 0.0, 483, 10e3)


def test_implied_capacitance():
    assert implied_capacitance(1.5, 2.0, 300e-15) == pytest.approx(300e-15)
    assert implied_capacitance(2.0, 1.5, 300e-15) == pytest.approx(-600e-15)
    with pytest.raises(ValueError):
        implied_capacitance(1.5, 1.5, 300e-15)


def step_post(*files):
    return run("post_offset_step.py", "--files", *files, "--lo", "20e6", "--start", "30e-9",
               "--periods", "4", "--step", "0.01", "--load", "483", "--across", "10e3",
               "--extra", "300e-15", "--dir", str(CASES))


def test_missing_run_fails():
    result = step_post("absent.txt", "absent.txt", "absent.txt", "absent.txt")
    assert result.returncode != 0
    assert "absent.txt" in result.stderr
    assert result.stdout == ""


def test_run_without_lo_column_fails():
    result = step_post("offset.txt", "offset.txt", "offset.txt", "offset.txt")
    assert result.returncode != 0
    assert "vlo" in result.stderr
    assert result.stdout == ""
