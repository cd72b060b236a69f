"""Own measurement of two SG13G2 rules on a GDS: LU.b and the wide-metal spacing.

LU.b: an N+ area is Activ not covered by pSD and not under nSD block, outside NWell. A substrate
tie is Activ with pSD outside NWell and outside PWell block. Every point of every N+ area must lie
within 20 um of a tie, measured in the plane (Euclidean).

Wide-metal spacing: beside the part of a line wider than the rule's width, every other edge of the
same metal that faces it over a parallel run longer than the rule's run must stand at least the
rule's space away.
"""

import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_REACH = 20.0

# the disk is inscribed, so a diagonal reach is short by under 2 nm and the check errs strict
DISK_SIDES = 256


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: tuple
    width: float
    run: float
    space: float


WIDE_RULES = [
    WideRule("M1.e", (8, 0), 0.3, 1.0, 0.22),
    WideRule("M1.f", (8, 0), 10.0, 10.0, 0.6),
]
for _number, _layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
    WIDE_RULES += [
        WideRule(f"M{_number}.e", _layer, 0.39, 1.0, 0.24),
        WideRule(f"M{_number}.f", _layer, 10.0, 10.0, 0.6),
    ]
WIDE_RULES.append(WideRule("TM2.bR", (134, 0), 5.0, 50.0, 5.0))


class RuleError(Exception):
    """The layout can't be checked."""


@dataclass
class Result:
    rule: str
    count: int
    worst: str


def load(path, top=None):
    """The layout and its top cell."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"can't read {path}: {str(error).splitlines()[0]}") from None
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise RuleError(f"{path} has no cell {top}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path} has {len(tops)} top cells ({names}); name one with --top")
    return layout, tops[0]


def shapes(layout, cell, layer):
    """Every shape of a layer under the cell, flattened and merged."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def disk(radius, dbu):
    step = 2 * math.pi / DISK_SIDES
    points = [db.Point(round(radius / dbu * math.cos(k * step)), round(radius / dbu * math.sin(k * step)))
              for k in range(DISK_SIDES)]
    return db.Polygon(points)


def distance_to_edges(point, edges):
    """Distance from a point to the nearest of a list of edges, in database units."""
    best = math.inf
    for edge in edges:
        x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
        dx, dy = x2 - x1, y2 - y1
        length = dx * dx + dy * dy
        t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - x1) * dx + (point.y - y1) * dy) / length))
        best = min(best, math.hypot(point.x - (x1 + t * dx), point.y - (y1 + t * dy)))
    return best


def check_latchup(layout, cell):
    dbu = layout.dbu
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    nwell = shapes(layout, cell, NWELL)
    nplus = activ - psd - shapes(layout, cell, NSD_BLOCK) - nwell
    ties = (activ & psd) - nwell - shapes(layout, cell, PWELL_BLOCK)

    reach = ties.minkowski_sum(disk(TIE_REACH, dbu)) if not ties.is_empty() else db.Region()
    outside = nplus - reach
    failing = nplus.interacting(outside)
    if failing.is_empty():
        return Result("LU.b", 0, f"every N+ area within {TIE_REACH:g} um of a tie")

    # the farthest vertex of what lies outside the reach
    tie_edges = list(ties.edges().each())
    worst_distance, worst_point = -1.0, None
    for polygon in outside.each():
        for point in polygon.each_point_hull():
            distance = distance_to_edges(point, tie_edges) if tie_edges else math.inf
            if distance > worst_distance:
                worst_distance, worst_point = distance, point
    where = f"({worst_point.x * dbu:.3f}, {worst_point.y * dbu:.3f}) um"
    if math.isinf(worst_distance):
        return Result("LU.b", failing.count(), f"no substrate tie at all, N+ at {where}")
    return Result("LU.b", failing.count(),
                  f"worst {worst_distance * dbu:.3f} um from a tie (limit {TIE_REACH:g}) at {where}")


def check_wide(layout, cell, rule):
    dbu = layout.dbu
    metal = shapes(layout, cell, rule.layer)
    half = round(rule.width / 2 / dbu)

    # an opening by half the width keeps only what is wider than the width
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return Result(rule.name, 0, "no wide line")

    # edges, not regions, because a region check skips shapes that overlap, and the wide part lies inside its line
    pairs = wide.edges().separation_check(metal.edges(), round(rule.space / dbu), False, db.Edges.Projection,
                                          None, round(rule.run / dbu) + 1, None)
    if pairs.is_empty():
        return Result(rule.name, 0, f"no space under {rule.space:g} um")
    markers = pairs.polygons(1)
    markers.merge()
    worst = min(pairs.each(), key=lambda pair: pair.distance())
    centre = worst.bbox().center()
    return Result(rule.name, markers.count(),
                  f"worst space {worst.distance() * dbu:.3f} um (limit {rule.space:g}) at "
                  f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um")


def check(path, top=None):
    layout, cell = load(path, top)
    return [check_latchup(layout, cell)] + [check_wide(layout, cell, rule) for rule in WIDE_RULES]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing on a GDS.")
    parser.add_argument("file", help="GDS or OASIS file")
    parser.add_argument("--top", help="top cell (default: the file's only top cell)")
    args = parser.parse_args(argv)
    try:
        results = check(args.file, args.top)
    except RuleError as error:
        print(f"error: rules: {error}", file=sys.stderr)
        return 2
    for result in results:
        print(f"{result.rule:7s} {result.count} violations, {result.worst}")
    total = sum(result.count for result in results)
    print(f"rules.violations = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
