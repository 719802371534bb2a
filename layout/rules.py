#!/usr/bin/env python3
"""Measure two rules of the IHP SG13G2 kit on GDS files: LU.b and the space beside a wide line."""

import math
import sys

import klayout.db as db

# layers as the kit's DRC deck reads them (GDS layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# An N+ area is Activ outside pSD and nSD.block, and outside NWell and PWell.block, so in the
# substrate. A substrate tie is Activ under pSD in that same substrate, so a P+ tie outside any well.
TIE_REACH_UM = 20.0
CIRCLE_POINTS = 256

# rule, layer, line wider than (um), run above (um), least space (um)
WIDE_RULES = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for number in range(2, 6):
    WIDE_RULES += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                   (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class Unreadable(Exception):
    pass


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def place(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"


def point_to_segment(point, start, end):
    dx, dy = end.x - start.x, end.y - start.y
    length = dx * dx + dy * dy
    along = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - start.x) * dx + (point.y - start.y) * dy) / length))
    return math.hypot(point.x - start.x - along * dx, point.y - start.y - along * dy)


def distance_to(point, polygons):
    best = math.inf
    for polygon in polygons:
        if polygon.inside(point):
            return 0.0
        for edge in polygon.each_edge():
            best = min(best, point_to_segment(point, edge.p1, edge.p2))
    return best


def latchup(layout, cell):
    dbu = layout.dbu
    substrate = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    activ = region(layout, cell, ACTIV) - substrate
    implant = region(layout, cell, PSD)
    n_plus = activ - implant - region(layout, cell, NSD_BLOCK)
    ties = activ & implant
    if n_plus.is_empty():
        return []
    reach = round(TIE_REACH_UM / dbu)
    circle = db.Polygon([db.Point(round(reach * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                                  round(reach * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
                         for step in range(CIRCLE_POINTS)])
    covered = db.Region()
    for tie in ties.each():
        covered.insert(tie.minkowski_sum(circle, False))
    found = []
    tie_polygons = list(ties.each())
    for part in (n_plus - covered.merged()).each():
        farthest = max(distance_to(point, tie_polygons) for point in part.each_point_hull())
        measured = "no substrate tie" if math.isinf(farthest) else f"{farthest * dbu:.3f} um from the nearest substrate tie"
        if math.isinf(farthest) or farthest * dbu > TIE_REACH_UM:
            found.append(f"LU.b N+ Activ {ACTIV[0]}/{ACTIV[1]} at {place(part.bbox(), dbu)}: {measured}, "
                         f"limit {TIE_REACH_UM:g} um")
    return found


def run_length(first, second):
    dx, dy = first.dx(), first.dy()
    length = math.hypot(dx, dy)
    ends = sorted(((point.x - first.p1.x) * dx + (point.y - first.p1.y) * dy) / length
                  for point in (second.p1, second.p2))
    return max(0.0, min(length, ends[1]) - max(0.0, ends[0]))


def edge_space(first, second):
    return min(point_to_segment(first.p1, second.p1, second.p2), point_to_segment(first.p2, second.p1, second.p2),
               point_to_segment(second.p1, first.p1, first.p2), point_to_segment(second.p2, first.p1, first.p2))


def wide_lines(layout, cell):
    dbu = layout.dbu
    found = []
    for rule, name, width, run, space in WIDE_RULES:
        metal = region(layout, cell, METALS[name])
        if metal.is_empty():
            continue
        half = round(width / dbu / 2)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        # every space under the limit over a long enough run, kept where one side is a wide line
        pairs = metal.space_check(round(space / dbu), False, db.Region.Projection, None, round(run / dbu) + 1, None)
        wide_edges = wide.edges()
        seen = set()
        for pair in pairs.each():
            measured_run = 0.0
            for mine, other in ((pair.first, pair.second), (pair.second, pair.first)):
                for part in (db.Edges([mine]) & wide_edges).each():
                    measured_run = max(measured_run, run_length(part, other) * dbu)
            measured_space = edge_space(pair.first, pair.second) * dbu
            box = pair.bbox()
            if measured_run <= run or measured_space >= space or str(box) in seen:
                continue
            seen.add(str(box))
            found.append(f"{rule} {name} {METALS[name][0]}/{METALS[name][1]} at {place(box, dbu)}: "
                         f"space {measured_space:.3f} um over a {measured_run:.3f} um run beside a line "
                         f"wider than {width:g} um, limit {space:g} um")
    return found


def check(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as problem:
        raise Unreadable(f"{path}: cannot read the GDS: {problem}") from problem
    tops = layout.top_cells()
    if not tops:
        raise Unreadable(f"{path}: the GDS holds no cell")
    found = []
    for top in tops:
        found += [f"{path}: {top.name}: {line}" for line in latchup(layout, top) + wide_lines(layout, top)]
    return found


def main(paths):
    if not paths:
        print("rules.py: no GDS given", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            found = check(path)
        except Unreadable as problem:
            print(problem, file=sys.stderr)
            failed = True
            continue
        for line in found:
            print(line)
        print(f"{path}: {len(found)} violations of LU.b and the wide-line space rules")
        failed = failed or bool(found)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
