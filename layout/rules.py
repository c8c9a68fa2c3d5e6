#!/usr/bin/env python3
"""Latch-up tie distance and wide-metal spacing"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)

# the kit's wide-line rules: width above, space at least, parallel run above (um)
WIDE_RULES = {
    "Metal1": ((8, 0), [(0.3, 0.22, 1.0), (10.0, 0.6, 10.0)]),
    "Metal2": ((10, 0), [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)]),
    "Metal3": ((30, 0), [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)]),
    "Metal4": ((50, 0), [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)]),
    "Metal5": ((67, 0), [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)]),
    "TopMetal2": ((134, 0), [(5.0, 5.0, 50.0)]),
}
REQUIRED = {"Activ": ACTIV, "pSD": PSD, "NWell": NWELL, "Metal1": (8, 0)}

# grid on which N+ areas are sampled (um)
SAMPLE_STEP = 0.05


class RulesError(Exception):
    pass


def read_layout(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"cannot read {path}: {error}") from error
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RulesError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RulesError(f"{path} has {len(tops)} top cells; name one")
        top = tops[0]
    return layout, top


def region(layout, top, layer, name, required=False):
    index = layout.find_layer(*layer)
    shapes = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    if required and shapes.is_empty():
        raise RulesError(f"layer {name} {layer[0]}/{layer[1]} holds no shapes")
    return shapes.merged()


def boxes_um(shapes, dbu, what):
    # Split into rectangles; the measurement is exact only for Manhattan shapes.
    found = []
    for polygon in shapes.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise RulesError(f"{what} has a shape that is not Manhattan near {piece.bbox()}")
            box = piece.bbox()
            found.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return np.array(found, dtype=float).reshape(-1, 4)


def sample_points(boxes, step):
    points = []
    for left, bottom, right, top in boxes:
        xs = np.linspace(left, right, max(2, math.ceil((right - left) / step) + 1))
        ys = np.linspace(bottom, top, max(2, math.ceil((top - bottom) / step) + 1))
        grid_x, grid_y = np.meshgrid(xs, ys)
        points.append(np.column_stack([grid_x.ravel(), grid_y.ravel()]))
    return np.concatenate(points) if points else np.empty((0, 2))


def distance_to_boxes(points, boxes, chunk=20000):
    nearest = np.full(len(points), np.inf)
    for start in range(0, len(points), chunk):
        x = points[start:start + chunk, 0:1]
        y = points[start:start + chunk, 1:2]
        dx = np.maximum(np.maximum(boxes[:, 0] - x, x - boxes[:, 2]), 0.0)
        dy = np.maximum(np.maximum(boxes[:, 1] - y, y - boxes[:, 3]), 0.0)
        nearest[start:start + chunk] = np.hypot(dx, dy).min(axis=1)
    return nearest


def lu_b_max_um(layout, top, step=SAMPLE_STEP):
    """Largest distance from any part of an N+ area outside an n-well to a substrate tie."""
    activ = region(layout, top, ACTIV, "Activ", required=True)
    psd = region(layout, top, PSD, "pSD")
    nwell = region(layout, top, NWELL, "NWell")
    n_plus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if n_plus.is_empty():
        raise RulesError("no N+ area outside an n-well")
    if ties.is_empty():
        raise RulesError("no substrate tie (P+ area outside an n-well)")
    tie_boxes = boxes_um(ties, layout.dbu, "a substrate tie")
    points = sample_points(boxes_um(n_plus, layout.dbu, "an N+ area"), step)
    print(f"LU.b: {len(points)} points on N+ areas against {len(tie_boxes)} tie rectangles")
    return float(distance_to_boxes(points, tie_boxes).max())


def wide_space_violations(layout, top):
    """Spaces beside wide lines that are below the kit's wide-line rule, over a long enough run."""
    dbu = layout.dbu
    total = 0
    for name, (layer, rules) in WIDE_RULES.items():
        metal = region(layout, top, layer, name, required=name in REQUIRED)
        if metal.is_empty():
            print(f"{name}: no shapes")
            continue
        for width, space, run in rules:
            # An opening by half the width keeps exactly the parts wider than it.
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                print(f"{name}: no line wider than {width} um")
                continue
            # Shielding is off because the wide part lies on its own line, whose
            # coincident edge would otherwise hide every pair.
            pairs = wide.separation_check(
                metal, round(space / dbu), False, db.Metrics.Projection, None,
                round(run / dbu) + 1, None, False)
            count = pairs.count()
            print(f"{name}: {count} spaces below {space} um beside lines wider than {width} um, run above {run} um")
            total += count
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rule on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, when the file has more than one")
    args = parser.parse_args(argv)
    try:
        print(f"reading {args.gds}")
        layout, top = read_layout(args.gds, args.top)
        for name, layer in REQUIRED.items():
            region(layout, top, layer, name, required=True)
        lu_b = lu_b_max_um(layout, top)
        violations = wide_space_violations(layout, top)
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    print(f"lu_b_max_um = {lu_b:.3f}")
    print(f"wide_space_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
