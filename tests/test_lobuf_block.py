import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from post_lobuf_block import lo_amplitudes  # noqa: E402
from test_posts import CASES, figures_of, run  # noqa: E402

LO = 20e6


def test_known_amplitudes(tmp_path):
    time = np.arange(0, 250e-9, 0.2e-9)
    vlo = 0.55 * np.cos(2 * math.pi * LO * time + 0.4) + 0.02 * np.cos(6 * math.pi * LO * time)
    vcml = 0.6 * np.sin(2 * math.pi * LO * time) + 0.1
    assert lo_amplitudes({"time": time, "vlo": vlo, "vcml": vcml}, LO, 30e-9, 4) == \
        (pytest.approx(0.55, rel=1e-3), pytest.approx(0.6, rel=1e-3))

    lines = ["time vlo vcml"] + [f"{t:.6e} {a:.6e} {b:.6e}" for t, a, b in zip(time, vlo, vcml)]
    (tmp_path / "lobuf_block.txt").write_text("\n".join(lines) + "\n")
    figures = figures_of(run("post_lobuf_block.py", "--file", "lobuf_block.txt", "--lo", "20e6",
                             "--start", "30e-9", "--periods", "4", "--dir", str(tmp_path)))
    assert figures["vlo_v"] == pytest.approx(0.55, rel=1e-3)
    assert figures["cml_v"] == pytest.approx(0.6, rel=1e-3)


def test_window_past_the_run_fails():
    time = np.arange(0, 100e-9, 0.2e-9)
    wave = {"time": time, "vlo": np.sin(2 * math.pi * LO * time), "vcml": np.sin(2 * math.pi * LO * time)}
    with pytest.raises(ValueError):
        lo_amplitudes(wave, LO, 30e-9, 4)


def test_run_without_the_columns_fails():
    result = run("post_lobuf_block.py", "--file", "offset.txt", "--lo", "20e6", "--start", "30e-9",
                 "--periods", "4", "--dir", str(CASES))
    assert result.returncode != 0
    assert "vlo" in result.stderr
    assert result.stdout == ""
