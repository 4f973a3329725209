"""Check the wide-line spacing rules of IHP SG13G2 on one cell of a layout, apart from the kit's DRC deck."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alevolt.pdk import LAYERS  # noqa: E402

TOPMETAL2 = LAYERS["TopMetal2"]
IND = LAYERS["IND"]

CHECKED = {name: LAYERS[name] for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")}

# We measure on a grid of half the database unit, so that half of every width threshold is a whole
# number and the opening below keeps exactly the lines wider than the threshold.
SCALE = 2


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    layer: str
    width: float
    run: float
    space: float
    not_within: tuple[int, int] | None = None


# "SG13G2 Layout Rules" Rev. 0.4. The space beside a line wider than `width` over a parallel run
# longer than `run` is at least `space`, all in um.
RULES = (
    # section 5.16 Metal1
    Rule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    Rule("M1.f", "Metal1", 10.0, 10.0, 0.6),
    # section 5.17 Metal(n=2-5), rules Mn.e and Mn.f
    Rule("M2.e", "Metal2", 0.39, 1.0, 0.24),
    Rule("M2.f", "Metal2", 10.0, 10.0, 0.6),
    Rule("M3.e", "Metal3", 0.39, 1.0, 0.24),
    Rule("M3.f", "Metal3", 10.0, 10.0, 0.6),
    Rule("M4.e", "Metal4", 0.39, 1.0, 0.24),
    Rule("M4.f", "Metal4", 10.0, 10.0, 0.6),
    Rule("M5.e", "Metal5", 0.39, 1.0, 0.24),
    Rule("M5.f", "Metal5", 10.0, 10.0, 0.6),
    # section 5.25 TopMetal2, a recommended rule that its Note 1 leaves unchecked within IND
    Rule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, not_within=IND),
)


@dataclass(frozen=True)
class Violation:
    rule: Rule
    box: db.DBox
    space: float
    shortfall: float


def read(path: Path, name: str | None) -> tuple[db.Layout, db.Cell]:
    if not path.is_file():
        raise CheckError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path} as a layout: {str(error).splitlines()[0]}") from None

    if layout.cells() == 0:
        raise CheckError(f"{path} holds no cell")
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"{path} has no cell {name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise CheckError(f"{path} has {len(tops)} top cells ({names}), so name one with --cell")
    return layout, tops[0]


def shapes(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> db.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index), db.ICplxTrans(SCALE))


def clipped(edge: db.Edge, onto: db.Edge) -> db.Edge | None:
    """The part of `edge` whose projection falls on `onto`."""
    direction = onto.d()
    squared = direction.sq_length()
    start = (edge.p1 - onto.p1).sprod(direction) / squared
    end = (edge.p2 - onto.p1).sprod(direction) / squared
    if start == end:
        return None
    low = (max(min(start, end), 0.0) - start) / (end - start)
    high = (min(max(start, end), 1.0) - start) / (end - start)
    first, second = sorted((low, high))
    part = db.Edge(round(edge.p1.x + first * edge.dx()), round(edge.p1.y + first * edge.dy()),
                   round(edge.p1.x + second * edge.dx()), round(edge.p1.y + second * edge.dy()))
    return None if first >= second or part.is_degenerate() else part


def projection(edge: db.Edge, onto: db.Edge) -> float:
    return abs(edge.d().sprod(onto.d())) / onto.length()


def units(microns: float, grid: float) -> int:
    return round(microns / grid)


def check(metal: db.Region, source: db.Region, rule: Rule, grid: float) -> list[tuple[db.Polygon, float]]:
    """The places where `metal` breaks `rule`, each with the smallest space found there, in units of `grid`."""
    # A line is wide where the opening by half the width threshold keeps it, as in the kit's deck,
    # so a line exactly at the threshold is not wide.
    half = units(rule.width, grid) // 2
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return []

    # We take the pairs from a space check of the metal itself and keep the parts that lie on a wide
    # side. The kit's deck separates the metal from its wide part instead, and there KLayout's shielding
    # hides two wide lines that face each other.
    run = units(rule.run, grid)
    pairs = metal.space_check(units(rule.space, grid), False, db.Region.Euclidian, None, run + 1, None)
    sides = wide.edges().interacting(pairs.edges())

    places = []
    for pair in pairs.each():
        pieces = []
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for side in (db.Edges([edge]) & sides).each():
                near, far = clipped(side, other), clipped(other, side)
                if near is None or far is None:
                    continue
                if max(projection(near, far), projection(far, near)) > run:
                    pieces.append(db.EdgePair(near, far))
        if pieces:
            space = min(piece.distance() for piece in pieces)
            merged = db.Region([piece.polygon(0) for piece in pieces]).merged()
            places.extend((polygon, space) for polygon in merged.each())
    return places


def violations(layout: db.Layout, cell: db.Cell, metals: dict[str, db.Region]) -> list[Violation]:
    grid = layout.dbu / SCALE
    found = []
    for rule in RULES:
        metal = metals[rule.layer]
        if metal.is_empty():
            continue
        source = metal - shapes(layout, cell, rule.not_within) if rule.not_within else metal
        places = check(metal, source, rule, grid)
        ordered = sorted(places, key=lambda place: (place[0].bbox().bottom, place[0].bbox().left))
        for polygon, space in ordered:
            found.append(Violation(rule, polygon.bbox().to_dtype(grid), space * grid,
                                   (units(rule.space, grid) - space) * grid))
    return found


def describe(violation: Violation, digits: int) -> str:
    box = violation.box
    corners = ", ".join(f"{value:.{digits}f}" for value in (box.left, box.bottom))
    opposite = ", ".join(f"{value:.{digits}f}" for value in (box.right, box.top))
    return (f"{violation.rule.name} {violation.rule.layer} box ({corners}; {opposite}): "
            f"space {violation.space:.{digits}f} um < {violation.rule.space:.{digits}f} um")


def listing(names: list[str]) -> str:
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        description="Check the wide-line spacing rules of SG13G2 (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) on one cell.")
    parser.add_argument("layout", type=Path, help="GDS or OASIS file")
    parser.add_argument("--cell", help="cell to check (default: the top cell)")
    parser.add_argument("--require", nargs="+", action="extend", default=[], choices=list(CHECKED),
                        metavar="LAYER", help="a layer on which the cell must have shapes")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = read(arguments.layout, arguments.cell)
        metals = {name: shapes(layout, cell, layer) for name, layer in CHECKED.items()}
        for name in arguments.require:
            if metals[name].is_empty():
                number = "/".join(str(part) for part in CHECKED[name])
                raise CheckError(f"cell {cell.name} has no shape on {name} ({number}), which --require names")
        found = violations(layout, cell, metals)
    except CheckError as error:
        print(f"wide_spacing: {error}", file=sys.stderr)
        return 2

    digits = max(0, -math.floor(math.log10(layout.dbu) + 1e-9))
    for violation in found:
        print(describe(violation, digits))
    if found:
        worst = max(found, key=lambda violation: violation.shortfall)
        print(f"worst of {len(found)}: {describe(worst, digits)}, short by {worst.shortfall:.{digits}f} um")
        return 1

    checked = [name for name, metal in metals.items() if not metal.is_empty()]
    absent = [name for name, metal in metals.items() if metal.is_empty()]
    if not checked:
        print(f"{cell.name} has no shapes on {listing(absent)}, so nothing was checked")
    elif absent:
        print(f"{cell.name} is clean on {listing(checked)}, and has no shapes on {listing(absent)}")
    else:
        print(f"{cell.name} is clean on {listing(checked)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
