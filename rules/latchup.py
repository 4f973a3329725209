"""Our own check of the latch-up rule LU.b of "SG13G2 Layout Rules", Section 7.2.

LU.b limits the space from any portion of N+ Activ inside PWell to a pSD-PWell tie to 20 um.
We take N+ and the ties as the kit's deck does, and differ from it in what we measure.
The deck flags an N+ area only when it touches none of the regions it grows by 20 um around the ties,
so a long strip with one end near a tie passes there. We measure every part of every N+ area,
and a strip fails here wherever it runs more than 20 um from the nearest tie.
"""

import argparse
import heapq
import itertools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alevolt.pdk import LAYERS  # noqa: E402

LIMIT_UM = 20.0

NSD_BLOCK = LAYERS["nSD.block"]
PWELL_BLOCK = LAYERS["PWell.block"]
DIGISUB = LAYERS["DigiSub"]

CIRCLE_POINTS = 512
# in database units, far below one so that a printed distance is exact to the unit
TOLERANCE = 1e-6

EXIT_CLEAN = 0
EXIT_VIOLATION = 1
EXIT_BROKEN = 2


class LatchupError(Exception):
    pass


@dataclass
class Farthest:
    distance: float
    x: float
    y: float
    # At most the distance plus TOLERANCE. A part counts as a violation when this bound is past the limit.
    bound: float


# layout

def read_layout(path: Path) -> db.Layout:
    if not path.is_file():
        raise LatchupError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown error"
        raise LatchupError(f"{path} cannot be read as a layout: {reason}") from None
    return layout


def find_cell(layout: db.Layout, path: Path, name: str | None) -> db.Cell:
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise LatchupError(f"no cell {name} in {path}")
        return cell
    tops = layout.top_cells()
    if not tops:
        raise LatchupError(f"no cell in {path}")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise LatchupError(f"{path} has {len(tops)} top cells ({names}), so name one with --cell")
    return tops[0]


def shapes(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> db.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# distances

def site_edges(region: db.Region) -> np.ndarray:
    edges = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for polygon in region.each() for edge in polygon.each_edge()]
    return np.array(edges, dtype=float).reshape(-1, 4)


def distances(points: np.ndarray, sites: np.ndarray) -> np.ndarray:
    """Distance from each point to each site edge, as an array of points by sites."""
    start = sites[:, 0:2]
    along = sites[:, 2:4] - start
    length = np.hypot(along[:, 0], along[:, 1])
    offset = points[:, None, :] - start[None, :, :]
    projection = (offset * along).sum(axis=2) / length**2
    to_start = np.hypot(offset[..., 0], offset[..., 1])
    to_end = np.hypot(offset[..., 0] - along[:, 0], offset[..., 1] - along[:, 1])

    # The cross product keeps axis-aligned cases exact, which the foot of the perpendicular would not.
    across = np.abs(along[:, 0] * offset[..., 1] - along[:, 1] * offset[..., 0]) / length
    return np.where(projection <= 0, to_start, np.where(projection >= 1, to_end, across))


def feature(site: np.ndarray, vertices: np.ndarray) -> tuple | None:
    """The part of a site edge nearest to all three vertices: one of its ends, its line, or None when it varies."""
    start, end = site[0:2], site[2:4]
    along = end - start
    projection = (vertices - start) @ along / (along @ along)
    if np.all(projection <= 0):
        return ("point", start[0], start[1])
    if np.all(projection >= 1):
        return ("point", end[0], end[1])
    if np.all((projection >= 0) & (projection <= 1)):
        return ("line", *site)
    return None


def squared_along(kind: tuple, start: np.ndarray, step: np.ndarray) -> tuple[float, float, float]:
    """Coefficients of the squared distance to a feature at start + t * step, highest power first."""
    if kind[0] == "point":
        offset = start - np.array(kind[1:3])
        return step @ step, 2 * offset @ step, offset @ offset
    line_start, line_end = np.array(kind[1:3]), np.array(kind[3:5])
    along = line_end - line_start
    normal = np.array([-along[1], along[0]]) / math.hypot(*along)
    height = normal @ (start - line_start)
    rate = normal @ step
    return rate * rate, 2 * height * rate, height * height


def roots_within(a: float, b: float, c: float) -> list[float]:
    if a == 0:
        return [-c / b] if b != 0 and 0 <= -c / b <= 1 else []
    discriminant = b * b - 4 * a * c
    if discriminant < 0:
        return []
    q = -0.5 * (b + math.copysign(math.sqrt(discriminant), b))
    roots = [q / a] + ([c / q] if q != 0 else [])
    return [t for t in roots if 0 <= t <= 1]


def pair_maximum(vertices: np.ndarray, kinds: list[tuple], sites: np.ndarray) -> tuple[float, np.ndarray]:
    """Farthest point of a triangle from the nearer of two features, exactly.

    Both distances are convex, so the nearer one peaks on the triangle's edges,
    at a corner or where the two distances cross."""
    candidates = [vertices]
    for index in range(3):
        start, step = vertices[index], vertices[(index + 1) % 3] - vertices[index]
        first, second = (squared_along(kind, start, step) for kind in kinds)
        crossings = roots_within(*(f - s for f, s in zip(first, second)))
        candidates += [start + t * step for t in crossings]
    points = np.vstack(candidates)
    values = distances(points, sites).min(axis=1)
    best = int(np.argmax(values))
    return values[best], points[best]


def assess(vertices: np.ndarray, at_vertices: np.ndarray, sites: np.ndarray) -> tuple[float, float, np.ndarray, bool]:
    """Upper bound, best known point with its distance, and whether the bound is exact, for one triangle."""
    nearest = at_vertices.min(axis=1)
    corner = int(np.argmax(nearest))
    lower, point = nearest[corner], vertices[corner]

    # Distance to one site is convex, so over the triangle it peaks at a corner.
    bound = at_vertices.max(axis=0).min()

    # sites that can be the nearest somewhere in the triangle
    centre = vertices.mean(axis=0)
    reach = np.hypot(*(vertices - centre).T).max()
    relevant = np.flatnonzero(distances(centre[None, :], sites)[0] - reach <= bound)
    if len(relevant) == 1:
        return lower, lower, point, True

    kinds = {feature(sites[index], vertices) for index in relevant}
    if None in kinds:
        return bound, lower, point, False

    # Drop the ends of a line the triangle faces. They are never nearer than the line, but they come
    # within rounding of it along a ridge between two ties, where splitting would then go on for ever.
    ends = {end for kind in kinds if kind[0] == "line" for end in (kind[1:3], kind[3:5])}
    kinds = {kind for kind in kinds if kind[0] == "line" or kind[1:3] not in ends}
    if len(kinds) > 2:
        return bound, lower, point, False
    if len(kinds) == 1:
        return lower, lower, point, True
    value, point = pair_maximum(vertices, sorted(kinds), sites[relevant])
    return value, value, point, True


def triangles(polygon: db.Polygon) -> list[np.ndarray]:
    """Triangles that cover a polygon with holes, cut in floating point so that no corner moves."""
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
    edges = np.array([(p.x, p.y, q.x, q.y) for contour in contours
                      for p, q in zip(contour, contour[1:] + contour[:1]) if p.y != q.y], dtype=float)
    low = np.minimum(edges[:, 1], edges[:, 3])
    high = np.maximum(edges[:, 1], edges[:, 3])
    levels = np.unique(np.concatenate([edges[:, 1], edges[:, 3]]))

    result = []
    for bottom, top in zip(levels[:-1], levels[1:]):
        crossing = edges[(low <= bottom) & (high >= top)]
        slope = (crossing[:, 2] - crossing[:, 0]) / (crossing[:, 3] - crossing[:, 1])
        x_bottom = crossing[:, 0] + (bottom - crossing[:, 1]) * slope
        x_top = crossing[:, 0] + (top - crossing[:, 1]) * slope
        order = np.argsort(x_bottom + x_top)
        for left, right in zip(order[0::2], order[1::2]):
            corners = [(x_bottom[left], bottom), (x_bottom[right], bottom), (x_top[right], top), (x_top[left], top)]
            for triangle in (corners[0:3], [corners[0], corners[2], corners[3]]):
                triangle = np.array(triangle)
                (ax, ay), (bx, by) = triangle[1] - triangle[0], triangle[2] - triangle[0]
                if ax * by != ay * bx:
                    result.append(triangle)
    return result


def nearby_sites(polygon: db.Polygon, sites: np.ndarray) -> np.ndarray:
    # Every point of the polygon lies within the box's diagonal of its first corner.
    box = polygon.bbox()
    corner = next(polygon.each_point_hull())
    reach = distances(np.array([[corner.x, corner.y]], dtype=float), sites).min() + math.hypot(box.width(), box.height())
    low_x = np.minimum(sites[:, 0], sites[:, 2])
    high_x = np.maximum(sites[:, 0], sites[:, 2])
    low_y = np.minimum(sites[:, 1], sites[:, 3])
    high_y = np.maximum(sites[:, 1], sites[:, 3])
    gap_x = np.maximum(0, np.maximum(low_x - box.right, box.left - high_x))
    gap_y = np.maximum(0, np.maximum(low_y - box.top, box.bottom - high_y))
    return sites[np.hypot(gap_x, gap_y) <= reach]


def farthest(polygon: db.Polygon, all_sites: np.ndarray, limit: float) -> Farthest:
    """The point of a polygon farthest from the sites, found by branch and bound over triangles."""
    sites = nearby_sites(polygon, all_sites)
    best = (-1.0, np.zeros(2))
    bound = -1.0
    heap = []
    order = itertools.count()

    def settled(upper: float) -> bool:
        # A triangle that could still cross the limit is kept, although it cannot change the distance.
        return upper <= best[0] + TOLERANCE and (upper <= limit or best[0] > limit)

    def consider(vertices: np.ndarray, at_vertices: np.ndarray) -> None:
        nonlocal best, bound
        upper, lower, point, exact = assess(vertices, at_vertices, sites)
        if lower > best[0]:
            best = (lower, point)
        if exact or settled(upper):
            bound = max(bound, upper)
        else:
            heapq.heappush(heap, (-upper, next(order), vertices, at_vertices))

    for vertices in triangles(polygon):
        consider(vertices, distances(vertices, sites))

    while heap:
        upper = -heap[0][0]
        if settled(upper):
            bound = max(bound, upper)
            break
        _, _, vertices, at_vertices = heapq.heappop(heap)

        # split at the middle of the longest side
        sides = np.hypot(*(np.roll(vertices, -1, axis=0) - vertices).T)
        longest = int(np.argmax(sides))
        if sides[longest] < TOLERANCE:
            bound = max(bound, upper)
            continue
        first, second = longest, (longest + 1) % 3
        middle = (vertices[first] + vertices[second]) / 2
        at_middle = distances(middle[None, :], sites)[0]
        for replaced in (first, second):
            child, at_child = vertices.copy(), at_vertices.copy()
            child[replaced], at_child[replaced] = middle, at_middle
            consider(child, at_child)

    return Farthest(best[0], best[1][0], best[1][1], max(bound, best[0]))


# rule

def check(layout: db.Layout, cell: db.Cell, path: Path) -> int:
    unit = layout.dbu
    digits = max(3, round(-math.log10(unit)))
    limit = round(LIMIT_UM / unit)

    def place(x: float, y: float) -> str:
        return f"({x * unit:.{digits}f}, {y * unit:.{digits}f}) um"

    def length(value: float) -> str:
        return f"{value * unit:.{digits}f} um"

    activ = shapes(layout, cell, LAYERS["Activ"])
    if activ.is_empty():
        raise LatchupError(f"cell {cell.name} in {path} has no Activ {LAYERS['Activ']}")
    psd = shapes(layout, cell, LAYERS["pSD"])

    # p-well as the kit's deck derives it, where a DigiSub outline leaves a one-nanometre gap
    digisub = shapes(layout, cell, DIGISUB)
    outside_pwell = shapes(layout, cell, LAYERS["NWell"]) + shapes(layout, cell, PWELL_BLOCK)
    outside_pwell += digisub - digisub.sized(-max(1, round(0.001 / unit)))

    nplus = activ - psd - shapes(layout, cell, NSD_BLOCK) - outside_pwell
    ties = (activ & psd) - outside_pwell
    prefix = f"{cell.name}: LU.b"

    if nplus.is_empty():
        print(f"{prefix} clean, no N+ Activ in the p-well")
        return EXIT_CLEAN
    if psd.is_empty():
        raise LatchupError(f"cell {cell.name} in {path} has N+ Activ but no pSD {LAYERS['pSD']}, so its ties are unknown")

    if ties.is_empty():
        for polygon in sorted(nplus.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
            box = polygon.bbox()
            print(f"{prefix} violation, N+ from {place(box.left, box.bottom)} to {place(box.right, box.top)} has no tie")
        print(f"{prefix} worst, the cell has no substrate tie at all")
        return EXIT_VIOLATION

    sites = site_edges(ties)

    # The corners of the circle sit two database units inside it. Rounding them and the cuts of the
    # boolean to the grid then keeps the grown ties within the true reach, so every part past it is flagged.
    radius = limit - 2
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
                         for step in range(CIRCLE_POINTS)])
    flagged = nplus - ties.minkowski_sum(circle)

    # A flagged part within the last units of the reach is measured and passed.
    violations = [far for far in (farthest(part, sites, limit) for part in flagged.each()) if far.bound > limit]
    if not violations:
        worst = max((farthest(polygon, sites, limit) for polygon in nplus.each()), key=lambda far: far.distance)
        print(f"{prefix} clean, the farthest N+ point {place(worst.x, worst.y)} "
              f"lies {length(worst.distance)} from the nearest tie")
        return EXIT_CLEAN

    for far in sorted(violations, key=lambda far: (far.x, far.y)):
        print(f"{prefix} violation at {place(far.x, far.y)}, {length(far.distance)} from the nearest tie")
    worst = max(violations, key=lambda far: far.distance)
    print(f"{prefix} worst at {place(worst.x, worst.y)}, {length(worst.distance)} from the nearest tie")
    return EXIT_VIOLATION


def main() -> int:
    parser = argparse.ArgumentParser(description="Check LU.b, the largest space from N+ Activ to a substrate tie.")
    parser.add_argument("layout", type=Path, help="GDS or OASIS file")
    parser.add_argument("--cell", help="cell to check (default the top cell)")
    arguments = parser.parse_args()
    try:
        layout = read_layout(arguments.layout)
        cell = find_cell(layout, arguments.layout, arguments.cell)
        return check(layout, cell, arguments.layout)
    except LatchupError as error:
        print(f"latchup: {error}", file=sys.stderr)
        return EXIT_BROKEN


if __name__ == "__main__":
    sys.exit(main())
