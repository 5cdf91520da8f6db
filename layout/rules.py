# Latch-up and wide-line spacing check

import argparse
import os
import sys

import gdstk
import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layers import kit_layers  # noqa: E402

TIE_REACH = 20.0
LOWER_METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

# (layers, wider than, run above, least space), all in um
WIDE_RULES = [
    (["Metal1"], 0.3, 1.0, 0.22),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    (LOWER_METALS, 10.0, 10.0, 0.6),
    (["TopMetal2"], 5.0, 50.0, 5.0),
]
EPSILON = 1e-3


class RuleError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path} does not exist")
    try:
        library = gdstk.read_gds(path, unit=1e-6)
    except Exception as error:
        raise RuleError(f"{path} cannot be read: {error}")
    tops = library.top_level()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, expected one")
    return tops[0]


def shapes(cell, layers, name):
    layer, datatype = layers[name + ".drawing"]
    return cell.get_polygons(layer=layer, datatype=datatype)


def merge(polygons):
    return gdstk.boolean(polygons, [], "or", precision=1e-4) if polygons else []


def points_of(polygon, step):
    """Vertices of a polygon and a grid over its inside, to find its farthest part."""
    points = [tuple(point) for point in polygon.points]
    (x0, y0), (x1, y1) = polygon.bounding_box()
    xs = numpy.arange(x0, x1 + step / 2, step)
    ys = numpy.arange(y0, y1 + step / 2, step)
    grid = [(x, y) for x in xs for y in ys]
    if grid:
        inside = gdstk.inside(grid, [polygon])
        points += [point for point, hit in zip(grid, inside) if hit]
    return numpy.array(points)


def distance_to(points, polygons):
    best = numpy.full(len(points), numpy.inf)
    for polygon in polygons:
        vertices = polygon.points
        inside = numpy.array(gdstk.inside([tuple(p) for p in points], [polygon]))
        starts, ends = vertices, numpy.roll(vertices, -1, axis=0)
        for start, end in zip(starts, ends):
            segment = end - start
            length = float(segment @ segment)
            t = numpy.clip(((points - start) @ segment) / length, 0, 1) if length else numpy.zeros(len(points))
            nearest = start + t[:, None] * segment
            best = numpy.minimum(best, numpy.hypot(*(points - nearest).T))
        best[inside] = 0
    return best


# Measure LU.b
def latch_up(cell, layers):
    activ = shapes(cell, layers, "Activ")
    implant = shapes(cell, layers, "pSD")
    well = shapes(cell, layers, "NWell")
    contact = shapes(cell, layers, "Cont")
    nplus = gdstk.boolean(gdstk.boolean(activ, implant, "not"), well, "not")
    pplus = gdstk.boolean(gdstk.boolean(activ, implant, "and"), well, "not")
    centres = [tuple(numpy.mean(c.points, axis=0)) for c in contact]
    ties = [p for p in pplus if centres and any(gdstk.inside(centres, [p]))]
    print(f"rules: LU.b {len(nplus)} N+ areas outside n-wells, {len(ties)} substrate ties")
    if not nplus:
        return 0.0, 0
    if not ties:
        print("rules: LU.b fail, no substrate tie")
        return numpy.inf, len(nplus)

    reach = gdstk.offset(ties, TIE_REACH, join="round", tolerance=1e-3)
    outside = gdstk.boolean(nplus, reach, "not", precision=1e-4)
    outside = [p for p in outside if p.area() > 1e-4]
    farthest = 0.0
    for area in nplus:
        farthest = max(farthest, float(distance_to(points_of(area, 0.5), ties).max()))
    for part in outside:
        (x0, y0), (x1, y1) = part.bounding_box()
        print(f"rules: LU.b fail, N+ at ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f}) "
              f"is over {TIE_REACH:g} um from a tie")
    print(f"rules: LU.b farthest N+ {farthest:.3f} um from a tie (limit {TIE_REACH:g} um), "
          f"{len(outside)} violations")
    return farthest, len(outside)


def edges(polygons):
    """Axis-parallel edges as (x or y, low, high, outward sign, polygon index), vertical and horizontal."""
    vertical, horizontal = [], []
    for index, polygon in enumerate(polygons):
        points = polygon.points
        x, y = points[:, 0], points[:, 1]
        turn = numpy.sign(numpy.sum(x * numpy.roll(y, -1) - numpy.roll(x, -1) * y))
        for (xa, ya), (xb, yb) in zip(points, numpy.roll(points, -1, axis=0)):
            if abs(xa - xb) < EPSILON and abs(ya - yb) > EPSILON:
                vertical.append((xa, min(ya, yb), max(ya, yb), turn * numpy.sign(yb - ya), index))
            elif abs(ya - yb) < EPSILON and abs(xa - xb) > EPSILON:
                horizontal.append((ya, min(xa, xb), max(xa, xb), -turn * numpy.sign(xb - xa), index))
            elif abs(xa - xb) > EPSILON or abs(ya - yb) > EPSILON:
                raise RuleError(f"edge ({xa:.3f}, {ya:.3f}) to ({xb:.3f}, {yb:.3f}) is not Manhattan")
    return numpy.array(vertical).reshape(-1, 5), numpy.array(horizontal).reshape(-1, 5)


def facing(wide, other, run, space):
    """Least gap between wide edges and the edges that face them over more than run."""
    least, violations = numpy.inf, []
    if len(wide) == 0 or len(other) == 0:
        return least, violations
    for position, low, high, sign, _ in wide:
        gap = (other[:, 0] - position) * sign
        overlap = numpy.minimum(high, other[:, 2]) - numpy.maximum(low, other[:, 1])
        pick = (other[:, 3] == -sign) & (gap > EPSILON) & (overlap > run + EPSILON)
        if pick.any():
            nearest = float(gap[pick].min())
            least = min(least, nearest)
            if nearest < space - EPSILON:
                violations.append((position, low, high, nearest))
    return least, violations


# Measure the wide-line spacing
def wide_spacing(cell, layers):
    failures = 0
    figures = {}
    for names, width, run, space in WIDE_RULES:
        for name in names:
            metal = merge(shapes(cell, layers, name))
            if not metal:
                continue
            core = gdstk.offset(metal, -(width / 2 + EPSILON), join="miter", tolerance=1e-3)
            wide = gdstk.offset(core, width / 2 + EPSILON, join="miter", tolerance=1e-3) if core else []
            wide = gdstk.boolean(wide, metal, "and", precision=1e-4) if wide else []
            if not wide:
                continue
            wide_vertical, wide_horizontal = edges(wide)
            all_vertical, all_horizontal = edges(metal)
            least_x, bad_x = facing(wide_vertical, all_vertical, run, space)
            least_y, bad_y = facing(wide_horizontal, all_horizontal, run, space)
            least = min(least_x, least_y)
            for position, low, high, gap in bad_x:
                print(f"rules: {name} fail, {gap:.3f} um beside a line wider than {width:g} um "
                      f"at x {position:.3f}, y {low:.3f} to {high:.3f}")
            for position, low, high, gap in bad_y:
                print(f"rules: {name} fail, {gap:.3f} um beside a line wider than {width:g} um "
                      f"at y {position:.3f}, x {low:.3f} to {high:.3f}")
            count = len(bad_x) + len(bad_y)
            failures += count
            figures[(name, width)] = least
            shown = f"{least:.3f} um" if numpy.isfinite(least) else "no facing edge"
            print(f"rules: {name} wider than {width:g} um over runs above {run:g} um: "
                  f"least space {shown} (limit {space:g} um), {count} violations")
    return figures, failures


def check(path):
    layers = kit_layers()
    cell = load(path)
    if not cell.get_polygons():
        raise RuleError(f"{path} holds no shapes")
    _, latch_failures = latch_up(cell, layers)
    _, spacing_failures = wide_spacing(cell, layers)
    return latch_failures + spacing_failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-line spacing on a GDS")
    parser.add_argument("gds")
    arguments = parser.parse_args(argv)
    try:
        failures = check(arguments.gds)
    except RuleError as error:
        print(f"rules: error, {error}")
        return 1
    print(f"rules: {'pass' if failures == 0 else 'FAIL'}, {failures} violations in {arguments.gds}")
    return 0 if failures == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
