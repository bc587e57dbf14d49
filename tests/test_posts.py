import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TONES = ["--rf", "25e6", "--lo", "20e6", "--start", "30e-9", "--window", "200e-9"]


def run(script, *args, env_dir=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if env_dir:
        env["SIGNOFF_DIR"] = str(env_dir)
    return subprocess.run([sys.executable, f"benches/{script}", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        figures[name] = float(value)
    return figures


# gain

def test_gain():
    figures = figures_of(run("post_gain.py", "--file", "gain.txt", *TONES, "--dir", str(CASES)))
    assert set(figures) == {"gain_db", "rf_mv", "if_mv"}
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert figures["rf_mv"] == pytest.approx(10.0, rel=1e-3)
    assert figures["if_mv"] == pytest.approx(20.0, rel=1e-3)


def test_gain_from_signoff_dir():
    figures = figures_of(run("post_gain.py", "--file", "gain.txt", *TONES, env_dir=CASES))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_gain_truncated_fails():
    result = run("post_gain.py", "--file", "gain_short.txt", *TONES, "--dir", str(CASES))
    assert result.returncode != 0
    assert "not inside" in result.stderr
    assert result.stdout == ""


def test_gain_missing_file_fails():
    result = run("post_gain.py", "--file", "absent.txt", *TONES, "--dir", str(CASES))
    assert result.returncode != 0
    assert "absent.txt" in result.stderr


def test_no_run_folder_fails():
    result = run("post_gain.py", "--file", "gain.txt", *TONES)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# compression

def test_compression():
    files = ["comp1.txt", "comp2.txt", "comp3.txt", "comp4.txt"]
    figures = figures_of(run("post_compression.py", "--files", *files, *TONES, "--dir", str(CASES)))
    assert figures["ip1db_mv"] == pytest.approx(math.sqrt(100 * 150), rel=5e-3)
    for number, (rf_mv, gain) in enumerate([(20, 10.0), (60, 9.8), (100, 9.5), (150, 8.5)], 1):
        assert figures[f"gain_db_{number}"] == pytest.approx(gain, abs=0.01)
        assert figures[f"rf_mv_{number}"] == pytest.approx(rf_mv, rel=1e-3)
    assert len(figures) == 9


def test_compression_keeps_input_order():
    files = ["comp4.txt", "comp1.txt", "comp3.txt", "comp2.txt"]
    figures = figures_of(run("post_compression.py", "--files", *files, *TONES, "--dir", str(CASES)))
    assert figures["ip1db_mv"] == pytest.approx(math.sqrt(100 * 150), rel=5e-3)
    assert figures["rf_mv_1"] == pytest.approx(150, rel=1e-3)
    assert figures["gain_db_1"] == pytest.approx(8.5, abs=0.01)


def test_compression_never_reached_fails():
    files = ["comp1.txt", "comp2.txt", "comp3.txt"]
    result = run("post_compression.py", "--files", *files, *TONES, "--dir", str(CASES))
    assert result.returncode != 0
    assert "lowest is 9.5" in result.stderr


# offset

def test_offset():
    args = ["--file", "offset.txt", "--lo", "20e6", "--start", "30e-9", "--periods", "4"]
    figures = figures_of(run("post_offset.py", *args, "--dir", str(CASES)))
    assert figures == {"offset_mv": pytest.approx(-1.5, abs=1e-3)}


def test_offset_past_end_fails():
    args = ["--file", "offset.txt", "--lo", "20e6", "--start", "30e-9", "--periods", "5"]
    result = run("post_offset.py", *args, "--dir", str(CASES))
    assert result.returncode != 0
    assert "not inside" in result.stderr


# quad block

def test_quad_block():
    figures = figures_of(run("post_quad_block.py", "--file", "quad_block.txt", *TONES, "--dir", str(CASES)))
    assert figures["z_ohm"] == pytest.approx(300.0, rel=1e-3)
    assert figures["irf_ua"] == pytest.approx(100.0, rel=1e-3)


def test_quad_block_wrong_columns_fail():
    result = run("post_quad_block.py", "--file", "gain.txt", *TONES, "--dir", str(CASES))
    assert result.returncode != 0
    assert "irf" in result.stderr
