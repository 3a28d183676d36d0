#!/usr/bin/env python3
"""Latch-up and wide-metal spacing check"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

try:
    import klayout.db as db
except ImportError:
    print("check_rules: the klayout module is missing; run with $PYTHON_EXE", file=sys.stderr)
    sys.exit(2)

# GDS layers of the kit
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

LATCHUP_DISTANCE = 20.0

# Spacing rules: name, layer, space, wider than, parallel run above
SPACING_RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    SPACING_RULES += [(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
                      (f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0)]
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

# Neighbours are searched this far beyond each rule's space
SEARCH = 10.0
# At most this many points sample the N+ area
MAX_SAMPLES = 400000


class RuleError(Exception):
    pass


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise RuleError(f"{path}: unreadable ({str(error).splitlines()[0]})") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells; name one with --cell")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer, required=None):
    index = layout.find_layer(*layer)
    shapes = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if required and shapes.is_empty():
        raise RuleError(f"no shapes on {required} ({layer[0]}/{layer[1]}), which the check needs")
    shapes.merge()
    return shapes


# Latch-up: distance from N+ outside NWell to the nearest substrate tie

def segments(shapes, dbu):
    """Every edge of a region as rows x1 y1 x2 y2 in um."""
    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in shapes.edges()]
    return np.array(rows, dtype=float).reshape(-1, 4) * dbu


def sample_points(polygon, dbu, step):
    """Vertices, edge points and an interior grid of a polygon, in um."""
    points = []
    for trapezoid in polygon.decompose_trapezoids():
        corners = np.array([(point.x, point.y) for point in trapezoid.each_point()], dtype=float) * dbu
        points.append(corners)
        for start, end in zip(corners, np.roll(corners, -1, axis=0)):
            count = max(1, int(math.ceil(np.hypot(*(end - start)) / step)))
            t = np.arange(count)[:, None] / count
            points.append(start + t * (end - start))
        bottom, top = corners[:, 1].min(), corners[:, 1].max()
        for y in np.arange(bottom + step / 2, top, step):
            left, right = trapezoid_span(corners, y)
            xs = np.arange(left + step / 2, right, step)
            points.append(np.column_stack([xs, np.full(xs.size, y)]))
    return np.vstack(points)


def trapezoid_span(corners, y):
    crossings = []
    for (x1, y1), (x2, y2) in zip(corners, np.roll(corners, -1, axis=0)):
        if y1 != y2 and min(y1, y2) <= y <= max(y1, y2):
            crossings.append(x1 + (y - y1) * (x2 - x1) / (y2 - y1))
    return min(crossings), max(crossings)


def nearest_distance(points, lines, chunk=2000):
    """Distance from each point to the nearest of the segments."""
    start, end = lines[:, :2], lines[:, 2:]
    direction = end - start
    length2 = np.maximum(np.sum(direction ** 2, axis=1), 1e-30)
    result = np.empty(len(points))
    for first in range(0, len(points), chunk):
        block = points[first:first + chunk, None, :]
        t = np.clip(np.sum((block - start) * direction, axis=2) / length2, 0, 1)
        closest = start + t[..., None] * direction
        result[first:first + chunk] = np.sqrt(np.min(np.sum((block - closest) ** 2, axis=2), axis=1))
    return result


def distance_to_lines(points, lines, reach=5.0):
    """Nearest distance, from the segments near the points' box first.

    A segment outside the box grown by the reach lies farther than the reach from every point,
    so the answer stands once no point is farther than the reach; otherwise the reach doubles.
    """
    low, high = points.min(axis=0), points.max(axis=0)
    line_low = np.minimum(lines[:, :2], lines[:, 2:])
    line_high = np.maximum(lines[:, :2], lines[:, 2:])
    while True:
        near = np.all((line_high >= low - reach) & (line_low <= high + reach), axis=1)
        if np.any(near):
            distance = nearest_distance(points, lines[near])
            if distance.max() <= reach or np.all(near):
                return distance
        reach *= 2


def check_latchup(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV, "Activ")
    psd = region(layout, cell, PSD, "pSD")
    nwell = region(layout, cell, NWELL)
    pwell_block = region(layout, cell, PWELL_BLOCK)
    outside = nwell + pwell_block
    ties = (activ & psd) - outside
    n_plus = activ - psd - region(layout, cell, NSD_BLOCK) - outside
    if n_plus.is_empty():
        return None, "no N+ area outside NWell"
    if ties.is_empty():
        return -math.inf, "N+ area but no substrate tie"
    step = max(0.05, math.sqrt(n_plus.area() * dbu * dbu / MAX_SAMPLES))
    lines = segments(ties, dbu)
    worst, x, y = -1.0, 0.0, 0.0
    for polygon in n_plus.each():
        points = sample_points(polygon, dbu, step)
        distance = distance_to_lines(points, lines)
        index = int(np.argmax(distance))
        if distance[index] > worst:
            worst, (x, y) = distance[index], points[index]
    return (LATCHUP_DISTANCE - worst,
            f"N+ point ({x:.3f}, {y:.3f}) lies {worst:.3f} um from a tie (sampled every {step:.3g} um)")


# Wide-metal spacing: the nearest neighbour of each wide part over a long enough run

def check_spacing(layout, metal, space, width, run):
    dbu = layout.dbu
    half = int(round(width / 2 / dbu))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None, f"no line wider than {width} um"
    # Shielding is off: the wide part lies inside its own line, whose edges would shield it
    pairs = metal.separation_check(wide, int(round((space + SEARCH) / dbu)), False, db.Metrics.Euclidian,
                                   None, int(round(run / dbu)) + 1, None, False)
    if pairs.is_empty():
        return SEARCH, f"no neighbour within {space + SEARCH:g} um of a line wider than {width} um"
    closest = min(pairs.each(), key=lambda pair: pair.distance())
    gap = closest.distance() * dbu
    center = closest.bbox().center()
    return (gap - space,
            f"space {gap:.3f} um at ({center.x * dbu:.3f}, {center.y * dbu:.3f}) beside a line wider than {width} um")


def main(argv):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only one)")
    arguments = parser.parse_args(argv[1:])

    try:
        layout, cell = load(arguments.gds, arguments.cell)
        print(f"checking {cell.name} in {arguments.gds}")
        metals = {name: region(layout, cell, layer, name) for name, layer in METALS.items()}
        results = [("LU.b", *check_latchup(layout, cell))]
        for name, layer, space, width, run in SPACING_RULES:
            results.append((name, *check_spacing(layout, metals[layer], space, width, run)))
    except RuleError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 2

    # Report the worst margin of each rule
    failed = []
    for name, margin, place in results:
        if margin is None:
            print(f"{name:7s} nothing to check: {place}")
            continue
        verdict = "ok" if margin >= 0 else "VIOLATED"
        print(f"{name:7s} worst margin {margin:+.3f} um {verdict}: {place}")
        if margin < 0:
            failed.append(name)
    if failed:
        print(f"check_rules: {len(failed)} rules violated: {' '.join(failed)}", file=sys.stderr)
        return 1
    print("check_rules: every rule holds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
