import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import rules  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def write(tmp_path, lines):
    path = tmp_path / "cell.shapes"
    path.write_text("\n".join(lines) + "\n")
    return path


# substrate-tie distance

def test_tie_distance_far_end_of_strip():
    nplus = np.array([[0.0, 0.0, 30.0, 2.0]])
    ties = np.array([[-1.0, 0.0, 0.0, 2.0]])
    worst, where = rules.tie_distance(nplus, ties)
    assert worst == pytest.approx(30.0)
    assert where[0] == pytest.approx(30.0)


def test_tie_distance_takes_nearest_tie_in_either_order():
    nplus = np.array([[0.0, 0.0, 30.0, 2.0]])
    left = [-1.0, 0.0, 0.0, 2.0]
    right = [30.0, 0.0, 31.0, 2.0]
    for ties in ([left, right], [right, left]):
        worst, _ = rules.tie_distance(nplus, np.array(ties))
        assert worst == pytest.approx(15.0)


def test_tie_distance_worst_area_in_either_order():
    near = [0.0, 0.0, 2.0, 2.0]
    far = [0.0, 10.0, 2.0, 14.0]
    ties = np.array([[-1.0, 0.0, 0.0, 2.0]])
    for nplus in ([near, far], [far, near]):
        worst, _ = rules.tie_distance(np.array(nplus), ties)
        assert worst == pytest.approx(np.hypot(2.0, 12.0))


# wide-line spacing

def test_wide_spacing_skips_short_runs_and_narrow_lines():
    shapes = {"metal2": np.array([
        [0.0, 0.0, 10.0, 0.5],      # wide line
        [0.0, 0.8, 10.0, 1.0],      # 0.3 away over 10 um
        [0.0, -0.25, 0.5, -0.05],   # 0.05 away but only over 0.5 um
    ])}
    gap, run, layer = rules.wide_spacing(shapes, ("metal2",), 0.39, 1.0)
    assert (gap, run, layer) == (pytest.approx(0.3), pytest.approx(10.0), "metal2")
    reversed_shapes = {"metal2": shapes["metal2"][::-1].copy()}
    assert rules.wide_spacing(reversed_shapes, ("metal2",), 0.39, 1.0)[0] == pytest.approx(0.3)


def test_wide_spacing_none_beside_narrow_lines():
    shapes = {"metal3": np.array([[0.0, 0.0, 10.0, 0.2], [0.0, 0.3, 10.0, 0.5]])}
    assert rules.wide_spacing(shapes, ("metal3",), 0.39, 1.0) is None


def test_touching_boxes_are_one_line():
    shapes = {"metal1": np.array([[0.0, 0.0, 1.0, 1.0], [1.0, 0.0, 2.0, 1.0]])}
    assert rules.wide_spacing(shapes, ("metal1",), 0.3, 0.0) is None


def test_report_from_file(tmp_path):
    path = write(tmp_path, [
        "cell 0 0 40 20",
        "tie 0 0 1 20",
        "nplus 2 0 12 20",
        "metal2 2 0 14 12",
        "metal2 14.5 0 20 12",
    ])
    lines = rules.report("cell", rules.read_shapes(path))
    assert lines[0] == "cell: area 40.0 um x 20.0 um = 800 um2"
    assert "substrate tie 11.00 um" in lines[1]
    assert any("Mx_wide: least spacing 0.50 um" in line for line in lines)
    assert any("TM2: no drawn line" in line for line in lines)


# bad input

def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.ShapesError):
        rules.read_shapes(tmp_path / "none.shapes")


def test_short_line_fails():
    with pytest.raises(rules.ShapesError):
        rules.read_shapes(CASES / "layout_short_line.shapes")


@pytest.mark.parametrize("lines", [
    ["cell 0 0 1 1", "nplus 0 0 1 1"],                    # no tie
    ["cell 0 0 1 1", "tie 0 0 1 1", "nplus 1 0 0 1"],     # reversed box
    ["cell 0 0 1 1", "tie 0 0 1 x", "nplus 0 0 1 1"],     # garbled number
])
def test_bad_shapes_fail(tmp_path, lines):
    with pytest.raises(rules.ShapesError):
        rules.read_shapes(write(tmp_path, lines))


def test_main_fails_on_bad_file(tmp_path):
    assert rules.main([str(tmp_path / "none.shapes")]) == 1
