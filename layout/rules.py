"""Substrate-tie distance and wide-line spacing of the shapes a cell script drew.

Reads the CELL.shapes file that layout/common.tcl writes (one shape a line:
LAYER x1 y1 x2 y2 in um, with 'cell', 'tie' and 'nplus' as layers) and prints
the figures that doc/layout.rst records. Sign-off DRC runs the kit's deck and
remains the judge of both rules; these figures are the layout's own account.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

# name, layers, width above which the rule applies, run above which it applies, least spacing
WIDE_RULES = [
    ("M1", ("metal1",), 0.3, 0.0, 0.22),
    ("Mx", ("metal2", "metal3", "metal4", "metal5"), 0.39, 1.0, 0.24),
    ("Mx_wide", ("metal2", "metal3", "metal4", "metal5"), 10.0, 10.0, 0.6),
    ("TM2", ("metal7",), 5.0, 50.0, 5.0),
]
TIE_REACH = 20.0
SAMPLE_STEP = 0.1


class ShapesError(ValueError):
    pass


def read_shapes(path):
    """Shapes by layer, each an (n, 4) array of x1 y1 x2 y2 with x1 < x2 and y1 < y2."""
    path = Path(path)
    if not path.is_file():
        raise ShapesError(f"no shapes file {path}")
    shapes = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 5:
            raise ShapesError(f"{path.name} line {number}: expected LAYER x1 y1 x2 y2")
        try:
            box = [float(value) for value in fields[1:]]
        except ValueError:
            raise ShapesError(f"{path.name} line {number}: unreadable coordinates") from None
        if not all(np.isfinite(box)) or box[2] <= box[0] or box[3] <= box[1]:
            raise ShapesError(f"{path.name} line {number}: empty or reversed box")
        shapes.setdefault(fields[0], []).append(box)
    for layer in ("cell", "tie", "nplus"):
        if layer not in shapes:
            raise ShapesError(f"{path.name}: no '{layer}' shape")
    return {layer: np.array(boxes) for layer, boxes in shapes.items()}


def box_distance(points, boxes):
    """Distance from each point (n, 2) to each box (m, 4), as an (n, m) array."""
    x = points[:, 0:1]
    y = points[:, 1:2]
    dx = np.maximum.reduce([boxes[:, 0] - x, np.zeros((len(x), len(boxes))), x - boxes[:, 2]])
    dy = np.maximum.reduce([boxes[:, 1] - y, np.zeros((len(y), len(boxes))), y - boxes[:, 3]])
    return np.hypot(dx, dy)


def tie_distance(nplus, ties, step=SAMPLE_STEP):
    """Largest distance from any point of an N+ area to its nearest tie, with the point."""
    worst, where = -1.0, None
    for x1, y1, x2, y2 in nplus:
        xs = np.linspace(x1, x2, max(2, int(np.ceil((x2 - x1) / step)) + 1))
        ys = np.linspace(y1, y2, max(2, int(np.ceil((y2 - y1) / step)) + 1))
        grid = np.array(np.meshgrid(xs, ys)).reshape(2, -1).T
        nearest = box_distance(grid, ties).min(axis=1)
        index = int(np.argmax(nearest))
        if nearest[index] > worst:
            worst, where = float(nearest[index]), tuple(grid[index])
    return worst, where


def facing(a, b):
    """Gap and run of two boxes facing each other across one axis, else None."""
    gap_x = max(b[0] - a[2], a[0] - b[2])
    gap_y = max(b[1] - a[3], a[1] - b[3])
    run_x = min(a[2], b[2]) - max(a[0], b[0])
    run_y = min(a[3], b[3]) - max(a[1], b[1])
    if gap_x > 0 and run_y > 0:
        return gap_x, run_y
    if gap_y > 0 and run_x > 0:
        return gap_y, run_x
    return None


def wide_spacing(shapes, layers, width, run):
    """Least spacing beside any line wider than width over a run longer than run: (gap, run, layer) or None."""
    least = None
    for layer in layers:
        boxes = shapes.get(layer, np.zeros((0, 4)))
        for i, a in enumerate(boxes):
            if min(a[2] - a[0], a[3] - a[1]) <= width:
                continue
            for j, b in enumerate(boxes):
                if i == j:
                    continue
                pair = facing(a, b)
                if pair is None or pair[1] <= run:
                    continue
                if least is None or pair[0] < least[0]:
                    least = (pair[0], pair[1], layer)
    return least


def report(cell, shapes):
    lines = []
    x1, y1, x2, y2 = shapes["cell"][0]
    lines.append(f"{cell}: area {x2 - x1:.1f} um x {y2 - y1:.1f} um = {(x2 - x1) * (y2 - y1):.0f} um2")
    worst, where = tie_distance(shapes["nplus"], shapes["tie"])
    lines.append(f"{cell}: largest distance of N+ to a substrate tie {worst:.2f} um "
                 f"at ({where[0]:.2f}, {where[1]:.2f}) (LU.b: {TIE_REACH:g} um)")
    for name, layers, width, run, limit in WIDE_RULES:
        least = wide_spacing(shapes, layers, width, run)
        if least is None:
            lines.append(f"{cell}: {name}: no drawn line wider than {width:g} um over a run above {run:g} um")
            continue
        gap, length, layer = least
        lines.append(f"{cell}: {name}: least spacing {gap:.2f} um beside a line wider than {width:g} um, "
                     f"run {length:.2f} um on {layer} (rule {limit:g} um)")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("shapes", help="CELL.shapes written by the cell script")
    args = parser.parse_args(argv)
    try:
        shapes = read_shapes(args.shapes)
        lines = report(Path(args.shapes).stem, shapes)
    except ShapesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
