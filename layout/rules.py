#!/usr/bin/env python3
# The kit's deck passes an N+ area for LU.b when any part of it reaches a tie, and its shielded
# wide-metal check lets a wide line's own edges hide a second wide line. Both are measured here
# point by point and unshielded, so a far end or a pair of wide lines is reported.
import argparse
import functools
import gzip
import math
import sys
from pathlib import Path

import klayout.db as db

# GDS layer/datatype of each drawn layer used (sg13g2.lyp, layers_def.drc)
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_UM = 20.0  # LU_b in sg13g2_tech_default.json

# rule, layer, wide above (um), parallel run above (um), minimum space (um)
# (M1_e/M1_f, Mn_e/Mn_f and TM2_bR with their _w and _cr values in sg13g2_tech_default.json)
WIDE_RULES = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for _n in range(2, 6):
    WIDE_RULES += [(f"M{_n}.e", f"Metal{_n}", 0.39, 1.0, 0.24), (f"M{_n}.f", f"Metal{_n}", 10.0, 10.0, 0.60)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))
METALS = list(dict.fromkeys(layer for _, layer, _, _, _ in WIDE_RULES))
WIDE_EXCLUDED = {"TopMetal2": "IND"}  # the deck leaves inductors out of TM2.bR's wide part

GDS_HEADER = b"\x00\x06\x00\x02"  # first record of a GDSII stream: HEADER, 2-byte integer
GZIP_MAGIC = b"\x1f\x8b"


class RuleError(Exception):
    """The check could not run."""


# READING
def read_top(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no such file: {path}")
    with open(path, "rb") as stream:
        start = stream.read(4)
    if start[:2] == GZIP_MAGIC:
        try:
            with gzip.open(path, "rb") as stream:
                start = stream.read(4)
        except (OSError, EOFError) as error:
            raise RuleError(f"{path}: not a readable gzip file: {error}") from None
    if start != GDS_HEADER:
        raise RuleError(f"{path}: not a GDS file (it does not start with a GDS HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:  # klayout raises RuntimeError with the reader's message
        message = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise RuleError(f"{path}: cannot read the GDS: {message}") from None
    tops = layout.top_cells()
    if top_name is not None:
        cell = layout.cell(top_name)
        if cell is None:
            names = sorted(c.name for c in tops)
            shown = ", ".join(names[:5]) + (f" and {len(names) - 5} more" if len(names) > 5 else "") or "none"
            raise RuleError(f"{path}: no cell named {top_name} (top cells: {shown})")
        return layout, cell
    if not tops:
        raise RuleError(f"{path}: the layout has no cells")
    if len(tops) > 1:
        names = sorted(c.name for c in tops)
        shown = ", ".join(names[:5]) + (f" and {len(names) - 5} more" if len(names) > 5 else "")
        raise RuleError(f"{path}: {len(names)} top cells ({shown}); name one with --top")
    return layout, tops[0]


def flat(layout, cell, name):
    """The merged shapes of one drawn layer in the flattened cell (empty if the layer is absent)."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def box_text(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def point_text(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


# LU.b
def substrate(layout, cell):
    """N+ areas outside NWell and substrate ties, as the kit's deck derives them."""
    activ = flat(layout, cell, "Activ")
    psd = flat(layout, cell, "pSD")
    nwell = flat(layout, cell, "NWell")
    digisub = flat(layout, cell, "DigiSub")
    one_nm = max(1, round(0.001 / layout.dbu))
    not_pwell = nwell | flat(layout, cell, "PWell.block") | (digisub - digisub.sized(-one_nm))
    nplus = (activ - (psd | flat(layout, cell, "nSD.block"))) - not_pwell
    ties = (activ & psd) - not_pwell
    return nplus.merged(), ties.merged()


def inward(value):
    """Round toward zero (a hair's tolerance keeps exact axis points on the circle)."""
    return int(math.copysign(math.floor(abs(value) + 1e-9), value))


def signed_area(points):
    return sum(p.x * q.y - q.x * p.y for p, q in zip(points, points[1:] + points[:1]))


def corner_sectors(points, radius, out, hole=False):
    """Add to out a sector of the disk of radius (dbu) on every convex corner of a contour.

    The contour is turned so that the tie lies on its right; a corner is convex where the
    contour turns right, and its sector spans the outward normals of its two edges, one
    step wider on either side. The arc's points are rounded toward the corner, and its
    steps are short enough that the arc stays within 2 dbu inside the circle.
    """
    if (signed_area(points) > 0) != hole:
        points = points[::-1]
    for k, corner in enumerate(points):
        before, after = points[k - 1], points[(k + 1) % len(points)]
        dx1, dy1 = corner.x - before.x, corner.y - before.y
        dx2, dy2 = after.x - corner.x, after.y - corner.y
        if dx1 * dy2 - dy1 * dx2 < 0:
            # left normals (-dy, dx) of the two edges point out of the tie
            offsets = arc(radius, math.atan2(dx1, -dy1), math.atan2(dx2, -dy2))
            out.insert(db.Polygon([corner] + [corner + offset for offset in offsets]))


@functools.lru_cache(maxsize=4096)
def arc(radius, start, end):
    """Points of the circle of radius (dbu) from angle start clockwise to end, one step beyond
    each, rounded toward the centre; steps short enough to stay within 2 dbu of the circle."""
    step = 2 * math.acos(max(-1.0, 1 - 0.5 / radius))
    while end > start:
        end -= 2 * math.pi
    count = max(1, math.ceil((start - end) / step))
    angles = [start - (start - end) * j / count for j in range(-1, count + 2)]
    return tuple(db.Vector(inward(radius * math.cos(a)), inward(radius * math.sin(a))) for a in angles)


def grown(ties, radius):
    """The ties grown by radius (dbu) in every direction: not beyond it (but for rounding
    beside slanted edges) and at most 2 dbu short of it. Each edge is pushed out and a
    sector of a disk laid on every convex corner: the Minkowski sum with a disk, built
    from parts because that is much faster."""
    if radius <= 0:
        return ties.dup()
    parts = ties.edges().extended(0, 0, radius, 0, False)
    for polygon in ties.each():
        corner_sectors(list(polygon.each_point_hull()), radius, parts)
        for hole in range(polygon.holes()):
            corner_sectors(list(polygon.each_point_hole(hole)), radius, parts, hole=True)
    return ties + parts


def uncovered(area, ties, radius):
    """The part of area that is not within radius (dbu) of a tie."""
    near = ties.interacting(db.Region(area.bbox().enlarged(radius + 2, radius + 2)))
    if near.is_empty():
        return area.dup()
    return area - grown(near, radius)


def farthest(area, ties, low, high):
    """Bisect for the distance (dbu) of the point of area farthest from the ties, and find
    that point.

    area must stick out of the ties grown by low and lie inside them grown by high. The
    point is the corner, of what was left of area at the last radius that left part of it
    uncovered, that lies farthest from the ties.
    """
    rest = uncovered(area, ties, low)
    while high - low > 1:
        middle = (low + high) // 2
        left = uncovered(area, ties, middle)
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left
    piece = next(iter(rest.each()), None)  # where several places tie, the first will do
    if piece is None:
        return high, area.bbox().center()
    near = ties.interacting(db.Region(piece.bbox().enlarged(high + 2, high + 2)))
    edges = list(near.edges().each())
    corners = list(piece.each_point_hull())
    if not edges:
        return high, piece.bbox().center()
    point = max(corners, key=lambda corner: min(edge.euclidian_distance(corner) for edge in edges))
    return high, point


def chebyshev(area, ties, high):
    """Smallest s (dbu) for which area lies inside the rectilinear ties grown by a square of
    half-side s (what Region.sized does to rectilinear shapes); high must be enough."""
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if (area - ties.sized(middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def measure_lub(layout, cell):
    """(violations, largest distance in um, number of N+ areas, number of tie areas)."""
    dbu = layout.dbu
    nplus, ties = substrate(layout, cell)
    if nplus.is_empty():
        raise RuleError(
            f"no N+ active outside NWell in {cell.name} (Activ 1/0 not under pSD 14/0, outside NWell 31/0): "
            "LU.b cannot be measured"
        )
    violations = []
    if ties.is_empty():
        for area in nplus.each():
            violations.append(
                f"LU.b violation: N+ area {box_text(area.bbox(), dbu)} has no substrate tie (P+ Activ outside "
                "NWell) anywhere in the layout"
            )
        return violations, math.inf, nplus.count(), 0
    # An area's distance r here is less than 2 dbu above its true distance d and at most
    # 1 dbu below it, so an area fails when r > limit + 2 dbu: every area within the limit
    # passes and every area more than 3 dbu beyond it fails.
    limit = round(LU_B_UM / dbu) + 2
    span = nplus.bbox() + ties.bbox()
    reach = math.ceil(math.hypot(span.width(), span.height())) + 3  # every area lies within this
    root2 = math.sqrt(2)
    if ties.non_rectilinear().is_empty():
        # For rectilinear ties, growing by a square of half-side s reaches at least s and at
        # most s * sqrt(2) in every direction, cheaply: it brackets the distances and clears
        # the areas that cannot reach the limit or the largest distance.
        square = chebyshev(nplus, ties, reach)
        low, high = square - 1, math.ceil(square * root2) + 3
        candidates = nplus.not_inside(ties.sized(max(0, math.floor((limit - 3) / root2))))
        pool = nplus.not_inside(ties.sized(max(0, math.floor((square - 3) / root2))))
    else:
        low, high = 0, reach
        candidates = pool = nplus
    outside = db.Region() if candidates.is_empty() else uncovered(candidates, ties, limit)
    if outside.is_empty():
        distance, _ = farthest(pool, ties, low, min(high, limit))
        return violations, distance * dbu, nplus.count(), ties.count()
    largest = 0
    for polygon in nplus.interacting(outside).each():
        distance, point = farthest(db.Region(polygon), ties, limit, high)
        largest = max(largest, distance)
        violations.append(
            f"LU.b violation: N+ area {box_text(polygon.bbox(), dbu)} reaches {distance * dbu:.3f} um from the "
            f"nearest substrate tie at {point_text(point, dbu)} (limit {LU_B_UM:g} um)"
        )
    return violations, largest * dbu, nplus.count(), ties.count()


# WIDE-METAL SPACING
def projected_run(pair):
    """Length over which the two edges of an edge pair project onto each other (dbu)."""
    first, second = pair.first, pair.second
    dx, dy = first.dx(), first.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0

    def along(point):
        return ((point.x - first.p1.x) * dx + (point.y - first.p1.y) * dy) / length

    low, high = sorted((along(second.p1), along(second.p2)))
    return max(0.0, min(high, length) - max(low, 0.0))


def measure_wide(layout, cell):
    """(violations, number of metal layers with shapes)."""
    dbu = layout.dbu
    metals = {name: flat(layout, cell, name) for name in METALS}
    found = [name for name in METALS if not metals[name].is_empty()]
    if not found:
        names = ", ".join(f"{name} {LAYERS[name][0]}/{LAYERS[name][1]}" for name in METALS)
        raise RuleError(f"no metal in {cell.name} ({names}): wide-metal spacing cannot be measured")
    violations = []
    for rule, layer, wide_um, run_um, space_um in WIDE_RULES:
        metal = metals[layer]
        if metal.is_empty():
            continue
        half = round(wide_um / 2 / dbu)
        base = metal
        if layer in WIDE_EXCLUDED:
            base = metal - flat(layout, cell, WIDE_EXCLUDED[layer])
        wide = base.sized(-half).sized(half)
        if wide.is_empty():
            continue
        pairs = metal.separation_check(
            wide,
            round(space_um / dbu),
            metrics=db.Region.Euclidian,
            min_projection=round(run_um / dbu) + 1,
            shielded=False,
        )
        if pairs.is_empty():
            continue
        markers = pairs.polygons(1).merged()
        for marker in markers.each():
            box = marker.bbox()
            mine = list(pairs.interacting(db.Region(marker)).each())
            space = min(pair.distance() for pair in mine)
            run = max(projected_run(pair) for pair in mine)
            violations.append(
                f"{rule} violation: {layer} space {space * dbu:.3f} um over a {run * dbu:.3f} um run beside a line "
                f"wider than {wide_um:g} um (limit {space_um:g} um when the run is above {run_um:g} um) "
                f"at {point_text(box.center(), dbu)}, box {box_text(box, dbu)}"
            )
    return violations, len(found)


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="rules.py", description="Measure LU.b and wide-metal spacing on a flattened SG13G2 layout."
    )
    parser.add_argument("gds", help="GDS file (may be gzipped)")
    parser.add_argument("--top", help="top cell to measure (default: the only top cell)")
    arguments = parser.parse_args(argv)
    try:
        layout, cell = read_top(arguments.gds, arguments.top)
        lub, largest, nplus_areas, tie_areas = measure_lub(layout, cell)
        wide, metal_layers = measure_wide(layout, cell)
    except RuleError as error:
        print(f"rules.py: error: {error}", file=sys.stderr)
        print(f"rules CANNOT RUN: {error}")
        return 2
    for line in lub + wide:
        print(line)
    print(f"nplus_areas = {nplus_areas}")
    print(f"tie_areas = {tie_areas}")
    print(f"largest_tie_distance_um = {largest:.3f}")
    print(f"metal_layers_measured = {metal_layers}")
    print(f"lub_violations = {len(lub)}")
    print(f"wide_space_violations = {len(wide)}")
    where = f"{cell.name} in {arguments.gds}"
    if lub or wide:
        print(f"rules FAIL: {len(lub)} LU.b and {len(wide)} wide-metal spacing violations in {where}")
        return 1
    print(f"rules PASS: LU.b and wide-metal spacing met in {where}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
