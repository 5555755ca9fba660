#!/usr/bin/env python3
"""Measure the latch-up tie distance (LU.b) and the wide-metal spacing of a GDS for IHP SG13G2.

usage: layout_rules.py LAYOUT.gds [--cell NAME]

Exits 1 on a violation and 2 on an input that cannot be measured.
"""

import argparse
import pathlib
import sys

import gdstk
import numpy

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)

TIE_DISTANCE = 20.0

# layer: (name, [(wider than, run above, space)], ...)
WIDE_METAL = {
    (8, 0): ("Metal1", [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    (10, 0): ("Metal2", [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    (30, 0): ("Metal3", [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    (50, 0): ("Metal4", [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    (67, 0): ("Metal5", [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    (134, 0): ("TopMetal2", [(5.0, 50.0, 5.0)]),
}

GRID = 0.005
EPSILON = GRID / 2
PRECISION = 1e-5


class InputError(Exception):
    pass


def load(path, cell_name):
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise InputError(f"{path}: not a readable GDS ({error})")
    if cell_name:
        cells = [cell for cell in library.cells if cell.name == cell_name]
        if not cells:
            raise InputError(f"{path}: no cell {cell_name}")
    else:
        cells = library.top_level()
        if len(cells) != 1:
            raise InputError(f"{path}: {len(cells)} top cells, name one with --cell")
    top = cells[0]
    layers = {}
    for polygon in top.get_polygons():
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    if not layers:
        raise InputError(f"{path}: cell {top.name} holds no shapes")
    return top.name, layers


def merged(layers, key):
    shapes = layers.get(key, [])
    return gdstk.boolean(shapes, [], "or", precision=PRECISION) if shapes else []


def tie_distance(layers):
    """Largest distance from N+ active outside NWell to the nearest substrate tie, in um."""
    activ = merged(layers, ACTIV)
    psd = merged(layers, PSD)
    nwell = merged(layers, NWELL)
    outside = gdstk.boolean(activ, nwell, "not", precision=PRECISION)
    n_plus = gdstk.boolean(outside, psd, "not", precision=PRECISION)
    if not n_plus:
        return None, 0
    contacts = merged(layers, CONT)
    ties = [tie for tie in gdstk.boolean(outside, psd, "and", precision=PRECISION)
            if gdstk.boolean(tie, contacts, "and", precision=PRECISION)]
    if not ties:
        return float("inf"), len(n_plus)

    def uncovered(distance):
        grown = gdstk.offset(ties, distance, join="round", tolerance=0.001, precision=PRECISION)
        return gdstk.boolean(n_plus, grown, "not", precision=PRECISION)

    low, high = 0.0, GRID
    while uncovered(high):
        low, high = high, high * 2
        if high > 1e4:
            return float("inf"), len(n_plus)
    while high - low > GRID:
        middle = (low + high) / 2
        if uncovered(middle):
            low = middle
        else:
            high = middle
    return high, len(n_plus)


def edges(polygons):
    """Axis-parallel boundary edges as rows of (x0, y0, x1, y1, outward normal x, outward normal y)."""
    rows = []
    for polygon in polygons:
        points = polygon.points
        if polygon.area() <= 0:
            continue
        signed = 0.5 * numpy.sum(points[:, 0] * numpy.roll(points[:, 1], -1)
                                 - numpy.roll(points[:, 0], -1) * points[:, 1])
        turn = 1.0 if signed > 0 else -1.0
        for start, end in zip(points, numpy.roll(points, -1, axis=0)):
            dx, dy = end - start
            if abs(dx) > EPSILON and abs(dy) > EPSILON:
                raise InputError("an edge that is not horizontal or vertical can't be measured")
            length = numpy.hypot(dx, dy)
            if length < EPSILON:
                continue
            # outward normal of a counter-clockwise boundary points right of the edge
            normal = (turn * dy / length, -turn * dx / length)
            rows.append((*start, *end, *normal))
    return numpy.array(rows).reshape(-1, 6)


def wide_edges(polygons, width):
    """Boundary edges that belong to a part of the metal wider than width."""
    core = gdstk.offset(polygons, -(width / 2 + EPSILON), join="miter", precision=PRECISION)
    if not core:
        return numpy.zeros((0, 6))
    wide = gdstk.offset(core, width / 2 + EPSILON, join="miter", precision=PRECISION)
    wide = gdstk.boolean(wide, polygons, "and", precision=PRECISION)
    candidates = edges(wide)
    boundary = edges(polygons)
    keep = []
    for row in candidates:
        x0, y0, x1, y1, nx, ny = row
        same = boundary[(numpy.abs(boundary[:, 4] - nx) < 0.5) & (numpy.abs(boundary[:, 5] - ny) < 0.5)]
        if abs(nx) > 0.5:
            on = same[(numpy.abs(same[:, 0] - x0) < EPSILON)
                      & (numpy.minimum(same[:, 1], same[:, 3]) <= min(y0, y1) + EPSILON)
                      & (numpy.maximum(same[:, 1], same[:, 3]) >= max(y0, y1) - EPSILON)]
        else:
            on = same[(numpy.abs(same[:, 1] - y0) < EPSILON)
                      & (numpy.minimum(same[:, 0], same[:, 2]) <= min(x0, x1) + EPSILON)
                      & (numpy.maximum(same[:, 0], same[:, 2]) >= max(x0, x1) - EPSILON)]
        if len(on):
            keep.append(row)
    return numpy.array(keep).reshape(-1, 6)


def facing(wide, boundary, run_above):
    """Spaces between wide edges and the boundary edges that face them over a run above run_above."""
    found = []
    for x0, y0, x1, y1, nx, ny in wide:
        opposite = boundary[(numpy.abs(boundary[:, 4] + nx) < 0.5) & (numpy.abs(boundary[:, 5] + ny) < 0.5)]
        if abs(nx) > 0.5:
            gap = (opposite[:, 0] - x0) * nx
            low = numpy.maximum(min(y0, y1), numpy.minimum(opposite[:, 1], opposite[:, 3]))
            high = numpy.minimum(max(y0, y1), numpy.maximum(opposite[:, 1], opposite[:, 3]))
            at = numpy.stack([numpy.full(len(gap), x0), (low + high) / 2], axis=1)
        else:
            gap = (opposite[:, 1] - y0) * ny
            low = numpy.maximum(min(x0, x1), numpy.minimum(opposite[:, 0], opposite[:, 2]))
            high = numpy.minimum(max(x0, x1), numpy.maximum(opposite[:, 0], opposite[:, 2]))
            at = numpy.stack([(low + high) / 2, numpy.full(len(gap), y0)], axis=1)
        run = high - low
        chosen = (gap > EPSILON) & (run > run_above + EPSILON)
        for space, length, point in zip(gap[chosen], run[chosen], at[chosen]):
            found.append((space, length, point))
    return found


def wide_spacing(layers):
    """One result per layer and rule: (layer name, width, run, rule space, smallest space, violations)."""
    results = []
    for key, (name, rules) in WIDE_METAL.items():
        polygons = merged(layers, key)
        if not polygons:
            continue
        boundary = edges(polygons)
        for width, run, space in rules:
            wide = wide_edges(polygons, width)
            spaces = facing(wide, boundary, run)
            smallest = min((entry[0] for entry in spaces), default=None)
            violations = [entry for entry in spaces if entry[0] < space - EPSILON]
            results.append((name, width, run, space, len(wide), smallest, violations))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("layout")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)

    try:
        cell, layers = load(args.layout, args.cell)
        distance, regions = tie_distance(layers)
        spacing = wide_spacing(layers)
    except InputError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    failed = False
    print(f"{args.layout} ({cell})")
    if distance is None:
        print("LU.b: no N+ active outside NWell")
    else:
        verdict = "ok" if distance <= TIE_DISTANCE else "VIOLATION"
        shown = "no substrate tie" if distance == float("inf") else f"{distance:.3f} um"
        print(f"LU.b: {regions} N+ regions outside NWell, farthest point {shown} from a substrate tie "
              f"(at most {TIE_DISTANCE:g} um) {verdict}")
        failed |= verdict != "ok"

    for name, width, run, space, count, smallest, violations in spacing:
        shown = "none facing" if smallest is None else f"smallest {smallest:.3f} um"
        verdict = "ok" if not violations else f"{len(violations)} VIOLATIONS"
        print(f"{name}: beside lines wider than {width:g} um over a run above {run:g} um, "
              f"{count} wide edges, {shown} (at least {space:g} um) {verdict}")
        for gap, length, (x, y) in violations[:10]:
            print(f"    space {gap:.3f} um over {length:.3f} um at ({x:.3f}, {y:.3f})")
        failed |= bool(violations)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
