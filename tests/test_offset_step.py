import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from post_offset_step import implied_capacitance, offset_step  # noqa: E402
from test_posts import CASES, figures_of, run  # noqa: E402

LO = 20e6
START = 30e-9
PERIODS = 4


def wave(vif, vlo_peak, drop, load_ohm=483.0):
    time = np.arange(0, START + PERIODS / LO + 10e-9, 0.1e-9)
    return {"time": time,
            "vif": np.full_like(time, vif),
            "vlo": 2 * vlo_peak * np.cos(2 * math.pi * LO * time),
            "drop": np.full_like(time, drop),
            "iload": drop / load_ohm * (1 + 0.1 * np.cos(4 * math.pi * LO * time))}


def test_known_shift():
    base = wave(0.0, 0.3, 0.4)
    stepped = wave(-2e-3, 0.3, 0.4)
    shift, expected, drop, vlo, load = offset_step(base, stepped, LO, START, PERIODS, 0.01, 10e3)
    share = 5e3 / (5e3 + 483)
    assert shift == pytest.approx(-2.0, rel=1e-4)
    assert expected == pytest.approx(-1e3 * 0.4 * share * 0.01 / (math.pi * 0.3), rel=1e-4)
    assert expected < 0
    assert vlo == pytest.approx(300.0, rel=1e-4)
    assert drop == pytest.approx(400.0, rel=1e-4)
    assert load == pytest.approx(483.0, rel=1e-4)


def test_load_from_the_baseline():
    # A heavier load at the same drop lowers the IF share. The stepped run's current
    # is ignored, so swapping it must not move the answer.
    base = wave(0.0, 0.3, 0.4, load_ohm=2e3)
    stepped = wave(-2e-3, 0.3, 0.4, load_ohm=100.0)
    _, expected, _, _, load = offset_step(base, stepped, LO, START, PERIODS, 0.01, 10e3)
    assert load == pytest.approx(2e3, rel=1e-4)
    assert expected == pytest.approx(-1e3 * 0.4 * (5e3 / 7e3) * 0.01 / (math.pi * 0.3), rel=1e-4)


def test_reversed_load_current_fails():
    base = wave(0.0, 0.3, 0.4)
    base["iload"] = -base["iload"]
    with pytest.raises(ValueError):
        offset_step(base, base, LO, START, PERIODS, 0.01, 10e3)


def test_constant_load_current_fails():
    base = wave(0.0, 0.3, 0.4)
    base["iload"] = np.full_like(base["time"], 1e-3)
    with pytest.raises(ValueError, match="load current"):
        offset_step(base, base, LO, START, PERIODS, 0.01, 10e3)


def test_shift_takes_baseline_off():
    base = wave(1e-3, 0.3, 0.4)
    stepped = wave(-2e-3, 0.3, 0.4)
    shift, *_ = offset_step(base, stepped, LO, START, PERIODS, 0.01, 10e3)
    assert shift == pytest.approx(-3.0, rel=1e-4)
    shift, *_ = offset_step(stepped, base, LO, START, PERIODS, 0.01, 10e3)
    assert shift == pytest.approx(3.0, rel=1e-4)


def test_zero_step_fails():
    base = wave(0.0, 0.3, 0.4)
    with pytest.raises(ValueError):
        offset_step(base, base, LO, START, PERIODS, 0.0, 10e3)


def test_implied_capacitance():
    assert implied_capacitance(1.5, 2.0, 300e-15) == pytest.approx(300e-15)
    assert implied_capacitance(2.0, 1.5, 300e-15) == pytest.approx(-600e-15)
    with pytest.raises(ValueError):
        implied_capacitance(1.5, 1.5, 300e-15)


def step_post(*files):
    return run("post_offset_step.py", "--files", *files, "--lo", "20e6", "--start", "30e-9",
               "--periods", "4", "--step", "0.01", "--across", "10e3",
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


def test_post_known_answer():
    figures = figures_of(step_post("step_base.txt", "step_stepped.txt",
                                   "step_base_extra.txt", "step_stepped_extra.txt"))
    expected = -400 * (5e3 / 5.4e3) * 0.01 / (math.pi * 0.3)
    assert figures["load_ohm"] == pytest.approx(400.0, rel=1e-3)
    assert figures["shift_mv"] == pytest.approx(-3.0, rel=1e-3)
    assert figures["expected_mv"] == pytest.approx(expected, rel=1e-3)
    assert figures["ratio"] == pytest.approx(-3.0 / expected, rel=1e-3)
    assert figures["ratio_extra"] == pytest.approx(-5.0 / expected, rel=1e-3)


def test_run_without_load_current_fails():
    result = step_post("step_no_iload.txt", "step_no_iload.txt",
                       "step_no_iload.txt", "step_no_iload.txt")
    assert result.returncode != 0
    assert "iload" in result.stderr
    assert result.stdout == ""
