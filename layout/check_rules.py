#!/usr/bin/env python3
"""Measures the SG13G2 latch-up rule LU.b and the wide-metal spacing rules on a GDS layout."""
import argparse
import math
import pathlib
import sys

import klayout.db as db
import numpy

# kit GDS layers
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# LU.b distance and its measurement
LU_B_UM = 20.0
CIRCLE_POINTS = 256
RESOLUTION_UM = 0.001
TILE_UM = 2.0

# group, layer, space, width, parallel run (um), layer whose shapes are never the wide line
SPACING_RULES = [("m1", METAL1, 0.22, 0.3, 1.0, None)]
SPACING_RULES += [("m2_m5", layer, 0.24, 0.39, 1.0, None) for layer in (METAL2, METAL3, METAL4, METAL5)]
SPACING_RULES += [("10um", layer, 0.6, 10.0, 10.0, None) for layer in (METAL1, METAL2, METAL3, METAL4, METAL5)]
SPACING_RULES += [("tm2", TOPMETAL2, 5.0, 5.0, 50.0, IND)]
GROUPS = ["m1", "m2_m5", "10um", "tm2"]

GDS_HEADER = b"\x00\x06\x00\x02"


class CannotJudge(Exception):
    pass


class Drawing:
    def __init__(self, path, top_name):
        path = pathlib.Path(path)
        if not path.is_file():
            raise CannotJudge(f"{path}: no such file")
        with open(path, "rb") as stream:
            if stream.read(4) != GDS_HEADER:
                raise CannotJudge(f"{path} is not a GDS file")

        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CannotJudge(f"{path} cannot be read: {error}") from None

        if top_name:
            self.top = self.layout.cell(top_name)
            if self.top is None:
                raise CannotJudge(f"{path} has no cell {top_name}")
        else:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                names = ", ".join(cell.name for cell in tops) or "none"
                raise CannotJudge(f"{path} has {len(tops)} top cells ({names}), so one must be chosen with --top")
            self.top = tops[0]

        if not any(self.drawn(index) for index in self.layout.layer_indexes()):
            raise CannotJudge(f"{path}: cell {self.top.name} holds no shapes on any layer")

        self.dbu = self.layout.dbu

    def drawn(self, index):
        shapes = self.top.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
        return not shapes.at_end()

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def units(self, microns):
        return round(microns / self.dbu)


# LU.b distance

def grown(region, radius):
    """The region grown by a 256-gon drawn around the disk, exact on the axes and diagonals and
    at most 0.008 % long elsewhere."""
    if radius <= 0:
        return region.dup()
    outer = radius / math.cos(math.pi / CIRCLE_POINTS)
    step = 2 * math.pi / CIRCLE_POINTS
    points = [db.Point(round(outer * math.cos((k + 0.5) * step)), round(outer * math.sin((k + 0.5) * step)))
              for k in range(CIRCLE_POINTS)]
    return region.minkowski_sum(db.Polygon(points)).merged()


def latchup(drawing):
    activ = drawing.region(ACTIV)
    outside_pwell = drawing.region(NWELL) + drawing.region(PWELL_BLOCK)
    psd = drawing.region(PSD)

    # N+ outside wells, npn13G2 excluded
    nplus = activ - (psd + drawing.region(NSD_BLOCK)) - outside_pwell

    # Distances run to the contact cuts on pSD Activ, because the kit deck takes any pSD Activ for a
    # tie and misses N+ far along a strip from its contacts (doc/failures/bipolar-strip-contacts.md).
    ties = drawing.region(CONT) & ((activ & psd) - outside_pwell)

    # count beyond 20 um
    limit = drawing.units(LU_B_UM)
    far = nplus - grown(ties, limit)
    violations = far.count()

    if nplus.is_empty():
        return violations, 0.0
    if ties.is_empty():
        return violations, math.inf

    return violations, worst_distance(nplus, ties, drawing.units(TILE_UM)) * drawing.dbu


def worst_distance(nplus, ties, tile, step=20):
    """Largest distance from a point of N+ to the nearest tie, in database units.

    The points are the vertices of every N+ polygon, points along its edges and a grid inside it,
    `step` apart, each measured exactly to the edges of the ties, and then every database unit
    within a step of the farthest of them.
    """
    edges = numpy.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y] for edge in ties.edges().each()],
                        dtype=float)
    worst = 0.0
    for polygon in nplus.each():
        near = candidates(polygon.bbox(), edges)
        points = sample_points(polygon, step)
        distances = tiled_point_to_edges(points, near, tile)
        best = int(distances.argmax())

        # refine around the farthest sample
        fine = refined(polygon, points[best], step)
        reach = max(float(distances[best]), float(point_to_edges(fine, near).max()) if len(fine) else 0.0)
        worst = max(worst, reach)
    return worst


def candidates(box, edges):
    """The edges that can be the nearest to some point of the box.

    A point's distance to an edge is largest at a corner of the box, so every point of the box lies
    within `bound` of some edge, and an edge whose bounding box is farther than that from the box is
    never the nearest.
    """
    corners = numpy.array([[box.left, box.bottom], [box.left, box.top], [box.right, box.bottom], [box.right, box.top]],
                          dtype=float)
    bound = point_to_edge_each(corners[:, None, :], edges).max(axis=0).min()
    gap_x = numpy.maximum(0.0, numpy.maximum(numpy.minimum(edges[:, 0], edges[:, 2]) - box.right,
                                             box.left - numpy.maximum(edges[:, 0], edges[:, 2])))
    gap_y = numpy.maximum(0.0, numpy.maximum(numpy.minimum(edges[:, 1], edges[:, 3]) - box.top,
                                             box.bottom - numpy.maximum(edges[:, 1], edges[:, 3])))
    return edges[numpy.hypot(gap_x, gap_y) <= bound]


def tiled_point_to_edges(points, edges, tile):
    """point_to_edges, with the points taken in square tiles `tile` wide, each against its own
    candidates. The distances are the same, and a large N+ area is not measured point by point
    against every tie edge within reach of its whole box."""
    nearest = numpy.empty(len(points))
    cells = numpy.floor_divide(points, tile).astype(numpy.int64)
    keys, which = numpy.unique(cells, axis=0, return_inverse=True)
    which = which.reshape(-1)
    for index, (column, row) in enumerate(keys):
        inside = which == index
        box = db.Box(int(column) * tile, int(row) * tile, (int(column) + 1) * tile, (int(row) + 1) * tile)
        nearest[inside] = point_to_edges(points[inside], candidates(box, edges))
    return nearest


def sample_points(polygon, step):
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    for edge in polygon.each_edge():
        count = int(edge.length() // step)
        for k in range(1, count):
            points.append((edge.p1.x + (edge.p2.x - edge.p1.x) * k / count,
                           edge.p1.y + (edge.p2.y - edge.p1.y) * k / count))
    box = polygon.bbox()
    for x in range(box.left + step // 2, box.right, step):
        for y in range(box.bottom + step // 2, box.top, step):
            if polygon.inside(db.Point(x, y)):
                points.append((x, y))
    return numpy.array(points, dtype=float)


def refined(polygon, centre, step):
    x0, y0 = int(centre[0]), int(centre[1])
    points = [(x, y) for x in range(x0 - step, x0 + step + 1) for y in range(y0 - step, y0 + step + 1)
              if polygon.inside(db.Point(x, y))]
    return numpy.array(points, dtype=float)


def point_to_edges(points, edges):
    """Each point's distance to the nearest of the edges."""
    nearest = numpy.full(len(points), numpy.inf)
    for first in range(0, len(points), 256):
        distance = point_to_edge_each(points[first:first + 256, None, :], edges).min(axis=1)
        nearest[first:first + 256] = numpy.minimum(nearest[first:first + 256], distance)
    return nearest


def point_to_edge_each(points, edges):
    """Distance from each point to each edge, the points' shape with the edges' axis last."""
    start, end = edges[:, 0:2], edges[:, 2:4]
    direction = end - start
    length = numpy.maximum((direction ** 2).sum(axis=1), 1e-12)
    share = numpy.clip(((points - start) * direction).sum(axis=-1) / length, 0.0, 1.0)
    foot = start + share[..., None] * direction
    return numpy.sqrt(((points - foot) ** 2).sum(axis=-1))


# Wide-metal spacing

def wide_spacing(drawing, layer, space, width, run, excluded):
    metal = drawing.region(layer)
    source = metal - drawing.region(excluded) if excluded else metal
    half = drawing.units(width / 2)
    wide = source.sized(-half).sized(half)

    # The run must exceed the bound, as projection_limits(run + 1 nm, nil) in the kit deck.
    pairs = metal.separation_check(wide, drawing.units(space), min_projection=drawing.units(run) + 1)
    if pairs.is_empty():
        return 0, None

    # Gaps are merged before counting, since two wide lines report one gap twice.
    markers = db.Region([pair.polygon(0) for pair in pairs.each()]).merged()
    smallest = min(pair.distance() for pair in pairs.each()) * drawing.dbu
    return markers.count(), smallest


def defines(netlist, cell):
    """Refuse a netlist that does not define `cell` as a subcircuit."""
    try:
        text = pathlib.Path(netlist).read_text()
    except OSError as error:
        raise CannotJudge(f"netlist unreadable: {error}") from None
    names = {line.split()[1].lower() for line in text.splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) > 1}
    if cell.lower() not in names:
        raise CannotJudge(f"{netlist} does not define {cell}, so the layout is not that circuit's")


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of an SG13G2 GDS layout")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--top", help="cell to check (default: the single top cell)")
    parser.add_argument("--netlist", help="netlist that must define the checked cell, so that the figures are its own")
    arguments = parser.parse_args()

    try:
        drawing = Drawing(arguments.gds, arguments.top)
        if arguments.netlist:
            defines(arguments.netlist, arguments.top or drawing.top.name)
        lu_b_violations, lu_b_worst = latchup(drawing)

        # wide-metal spacing by group
        counts = dict.fromkeys(GROUPS, 0)
        smallest = dict.fromkeys(GROUPS)
        for group, layer, space, width, run, excluded in SPACING_RULES:
            count, gap = wide_spacing(drawing, layer, space, width, run, excluded)
            counts[group] += count
            if gap is not None and (smallest[group] is None or gap < smallest[group]):
                smallest[group] = gap
    except CannotJudge as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 1
    except RuntimeError as error:
        print(f"check_rules: klayout failed: {error}", file=sys.stderr)
        return 1

    print(f"lu_b_violations = {lu_b_violations}")
    print(f"lu_b_worst_um = {lu_b_worst:.3f}")
    print(f"wide_metal_violations = {sum(counts.values())}")
    for group in GROUPS:
        print(f"wide_metal_{group}_violations = {counts[group]}")
    for group in GROUPS:
        if smallest[group] is not None:
            print(f"wide_metal_{group}_min_space_um = {smallest[group]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
