import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from post_op_point import lo_figures  # noqa: E402
from test_posts import CASES, run  # noqa: E402

LO = 20e6


def test_known_swing_and_current():
    time = np.arange(0, 250e-9, 0.2e-9)
    wave = {"time": time,
            "vlo": 0.64 * np.cos(2 * math.pi * LO * time + 0.4) + 0.05,
            "idd": 7e-3 + 1e-3 * np.cos(4 * math.pi * LO * time)}
    vlo, idd = lo_figures(wave, LO, 30e-9, 4)
    assert vlo == pytest.approx(320.0, rel=1e-3)
    assert idd == pytest.approx(7.0, rel=1e-3)


def test_run_without_lo_column_fails():
    result = run("post_op_point.py", "--file", "offset.txt", "--lo", "20e6", "--start", "30e-9",
                 "--periods", "4", "--dir", str(CASES))
    assert result.returncode != 0
    assert "vlo" in result.stderr
    assert result.stdout == ""
