# ----------------------------------------------------------------------------
# rules.py    own measurement of LU.b and the wide-metal spacing
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

from fenland_sizer import kit

sys.path.insert(0, str(Path(__file__).resolve().parent))

from gds import CheckError, Layers, verdict  # noqa: E402

GDS = Path("build/gds/comparator.gds")


# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

LATCH_UP = 20.0          # um, LU.b: N+ outside an n-well to the nearest substrate tie

# The layers that every layout of the cell draws; a missing one fails
REQUIRED = ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell")


@dataclass(frozen=True)
class Wide:
    name: str
    layer: str
    width: float     # um, a line wider than this
    run: float       # um, over a parallel run longer than this
    space: float     # um, needs at least this space


METALS = ("Metal2", "Metal3", "Metal4", "Metal5")
WIDE = (Wide("M1.e", "Metal1", 0.30, 1.0, 0.22),
        *(Wide(f"M{index}.e", metal, 0.39, 1.0, 0.24) for index, metal in enumerate(METALS, 2)),
        Wide("M1.f", "Metal1", 10.0, 10.0, 0.60),
        *(Wide(f"M{index}.f", metal, 10.0, 10.0, 0.60) for index, metal in enumerate(METALS, 2)),
        Wide("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# Pairs up to this far beyond the rule's space are measured, so that the
# least margin can be printed where the rule is met.
REACH = 5.0              # um
SAMPLE = 0.1             # um, lattice of the points inside N+ whose distance is measured
FINE = 0.005             # um, lattice about the farthest point


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Distance:
    value: float             # um, inf where there is no tie
    place: tuple             # (x, y) in um


def latch_up_regions(layers):
    """N+ outside an n-well, and the substrate ties, as the kit's deck derives them."""
    active, select = layers.region("Activ"), layers.region("pSD")
    well = layers.region("NWell")
    blocked = layers.region("nSD", "block")
    nplus = active.not_(select.join(blocked)).not_(well)
    ties = active.and_(select).not_(well)
    return nplus, ties


def segments(region, layers):
    """Every edge of a region, (n, 4) in um."""
    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in region.edges()]
    return np.array(rows, dtype=float).reshape(-1, 4) * layers.layout.dbu


def nearest(points, edges):
    """Distance of each point to the nearest of a set of segments."""
    start, end = edges[:, :2], edges[:, 2:]
    along = end - start
    length2 = np.maximum(np.sum(along ** 2, axis=1), 1e-30)
    relative = points[:, None, :] - start[None, :, :]
    t = np.clip(np.sum(relative * along[None, :, :], axis=2) / length2[None, :], 0.0, 1.0)
    foot = start[None, :, :] + t[:, :, None] * along[None, :, :]
    return np.sqrt(np.min(np.sum((points[:, None, :] - foot) ** 2, axis=2), axis=1))


def sample(region, layers, step, box=None):
    """Vertices of a region and the points of a lattice inside it, (n, 2) in um."""
    points = []
    polygons = list(region.each())
    for polygon in polygons:
        points += [(point.x, point.y) for point in polygon.each_point_hull()]
        for hole in range(polygon.holes()):
            points += [(point.x, point.y) for point in polygon.each_point_hole(hole)]
    bounds = box or region.bbox()
    grid = max(layers.dbu(step), 1)
    for x in range(bounds.left, bounds.right + 1, grid):
        for y in range(bounds.bottom, bounds.top + 1, grid):
            point = db.Point(x, y)
            if any(polygon.inside(point) for polygon in polygons):
                points.append((x, y))
    return np.array(points, dtype=float).reshape(-1, 2) * layers.layout.dbu


def farthest_from_tie(layers, step=SAMPLE, fine=FINE):
    """The point of N+ outside an n-well farthest from a substrate tie."""
    nplus, ties = latch_up_regions(layers)
    if nplus.is_empty():
        return None
    points = sample(nplus, layers, step)
    if ties.is_empty():
        x, y = points[0]
        return Distance(math.inf, (float(x), float(y)))
    edges = segments(ties, layers)
    distances = nearest(points, edges)
    index = int(np.argmax(distances))
    x, y = points[index]
    around = db.Box(layers.dbu(x - step), layers.dbu(y - step), layers.dbu(x + step), layers.dbu(y + step))
    local = sample(nplus.and_(db.Region(around)), layers, fine)
    if len(local):
        closer = nearest(local, edges)
        if closer.max() > distances[index]:
            index = int(np.argmax(closer))
            x, y = local[index]
            return Distance(float(closer[index]), (float(x), float(y)))
    return Distance(float(distances[index]), (float(x), float(y)))


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Gap:
    rule: str
    space: float             # um
    run: float               # um, projection of one edge on the other
    place: tuple             # (x, y) in um, middle of the pair

    def margin(self, rule):
        return self.space - rule.space


def wide_part(metal, layers, width):
    """The parts of a metal wider than width, as the kit's deck finds them."""
    half = layers.dbu(width / 2)
    return metal.sized(-half).sized(half).and_(metal)


def projection(pair):
    first, second = pair.first, pair.second
    direction = first.d()
    length = math.hypot(direction.x, direction.y)
    if length == 0:
        return 0.0
    unit = (direction.x / length, direction.y / length)

    def along(point):
        return (point.x - first.p1.x) * unit[0] + (point.y - first.p1.y) * unit[1]

    low, high = sorted((along(second.p1), along(second.p2)))
    return max(0.0, min(high, length) - max(low, 0.0))


def gaps(layers, metal, wide, rule, reach=REACH):
    """Every gap between a wide part of a metal and the metal beside it, over any run, nearest first.

    The rule judges only those over a run above its own. The others are
    kept, since a designer may want to see the nearest one.
    """
    # Unshielded, since the wide part lies inside the metal that it is
    # measured against, which would shield every pair.
    pairs = wide.separation_check(metal, layers.dbu(rule.space + reach), False, db.Metrics.Euclidian, None,
                                  None, None, False)
    found = []
    for pair in pairs.each():
        centre = pair.bbox().center()
        found.append(Gap(rule.name, pair.distance() * layers.layout.dbu, projection(pair) * layers.layout.dbu,
                         (centre.x * layers.layout.dbu, centre.y * layers.layout.dbu)))
    return sorted(found, key=lambda gap: gap.space)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def check(path, out=sys.stdout, layer_map=None):
    """Print each rule's least margin with its place; return the violations, worst first."""
    layers = Layers(path, layer_map, REQUIRED)
    violations = []

    farthest = farthest_from_tie(layers)
    if farthest is None:
        print("rules: LU.b     no N+ outside an n-well", file=out)
    else:
        margin = LATCH_UP - farthest.value
        x, y = farthest.place
        print(f"rules: LU.b     farthest N+ {farthest.value:8.3f} um from a substrate tie at ({x:.3f}, {y:.3f}), "
              f"limit {LATCH_UP:g} um, margin {margin:.3f} um", file=out)
        if margin < 0:
            violations.append((margin, f"LU.b: N+ at ({x:.3f}, {y:.3f}) lies {farthest.value:.3f} um from the "
                                       f"nearest substrate tie, over {LATCH_UP:g} um"))

    for rule in WIDE:
        metal = layers.region(rule.layer)
        if metal.is_empty():
            print(f"rules: {rule.name:8s} no {rule.layer} in the layout", file=out)
            continue
        wide = wide_part(metal, layers, rule.width)
        if wide.is_empty():
            print(f"rules: {rule.name:8s} no {rule.layer} line wider than {rule.width:g} um", file=out)
            continue
        every = gaps(layers, metal, wide, rule)
        found = [gap for gap in every if gap.run > rule.run]
        if not found:
            beside = "" if not every else (
                f"; nearest {every[0].space:.3f} um over a run of {every[0].run:.3f} um at "
                f"({every[0].place[0]:.3f}, {every[0].place[1]:.3f})")
            print(f"rules: {rule.name:8s} no {rule.layer} line wider than {rule.width:g} um with a neighbour "
                  f"within {rule.space + REACH:g} um over a run above {rule.run:g} um{beside}", file=out)
            continue
        least = found[0]
        x, y = least.place
        print(f"rules: {rule.name:8s} least space {least.space:7.3f} um over a run of {least.run:.3f} um at "
              f"({x:.3f}, {y:.3f}), limit {rule.space:g} um, margin {least.margin(rule):.3f} um", file=out)
        for gap in found:
            if gap.margin(rule) < 0:
                x, y = gap.place
                violations.append((gap.margin(rule), f"{rule.name}: {rule.layer} space {gap.space:.3f} um over a "
                                                     f"run of {gap.run:.3f} um at ({x:.3f}, {y:.3f}), under "
                                                     f"{rule.space:g} um"))
    return [text for _, text in sorted(violations, key=lambda item: item[0])]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rules", description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds", type=Path, nargs="?", default=GDS)
    args = parser.parse_args(argv)
    try:
        violations = check(args.gds)
    except (CheckError, kit.KitError) as error:
        violations = [str(error)]
    return verdict("rules", violations)


if __name__ == "__main__":
    sys.exit(main())
