"""The sampled points that the model is fitted on and checked against, and the fit's neighbourhood in the loop."""

from __future__ import annotations

import csv
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import design
from .errors import FitError
from .sample import columns


@dataclass(frozen=True)
class Point:
    name: str
    values: dict[str, float]
    figures: dict[str, float]

    def parameters(self) -> dict[str, float | int]:
        """The point's values as a design file gives them, whole numbers for the counts."""
        return {name: int(value) if design.PARAMETERS[name].step is None else value
                for name, value in self.values.items()}

    def normalised(self) -> np.ndarray:
        return np.array(design.normalised(self.values))


def read_points(path: Path) -> list[Point]:
    """Points of a CSV that alevolt sample wrote; an empty figure is one that its run did not give."""
    if not path.is_file():
        raise FitError(f"no sample points at {path}")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or list(reader.fieldnames) != columns():
        raise FitError(f"{path} does not have the columns that alevolt sample writes")
    points = []
    for row in reader:
        if None in row or any(value is None for value in row.values()):
            raise FitError(f"{path}: point {row.get('point')} has too few or too many fields")
        try:
            values = {name: float(row[name]) for name in design.PARAMETERS}
            figures = {name: float(value) for name, value in row.items()
                       if name not in ("point", "reasons", *design.PARAMETERS) and value != ""}
        except ValueError:
            raise FitError(f"{path}: point {row['point']} holds a value that is not a number") from None
        left_out = withheld(row["reasons"], f"{path}: point {row['point']}")
        figures = {name: value for name, value in figures.items() if not name.startswith(left_out)}
        points.append(Point(row["point"], values, figures))
    if not points:
        raise FitError(f"{path} holds no points")
    return points


def withheld(reasons: str, where: str) -> tuple[str, ...]:
    """Beginnings of the names of the figures that the runs named in `reasons` would have given.

    alevolt sample leaves those figures empty already. We leave them out here as well, so that no figure of a
    run that failed or did not settle enters the fit or the check, whoever wrote the CSV.
    """
    result: list[str] = []
    for reason in (reason for reason in reasons.split("; ") if reason):
        label = reason.split()[0]
        if label == "not":
            result.append("")
        elif label == "dc_ss_cold":
            result += ["dc_ss_cold_", "held_ss_cold_", "t90_ss_cold"]
        elif label.startswith("held_"):
            result += [f"held_ss_cold_{label.removeprefix('held_')}", "t90_ss_cold"]
        elif label == "t90":
            result.append("t90_ss_cold")
        elif label in ("dc_tt", "dc_ff_hot", "half_tt"):
            result.append(f"{label}_")
        elif label in ("leak_tt", "leak_ff_hot"):
            result.append(f"idis_{label.removeprefix('leak_')}")
        else:
            raise FitError(f"{where} gives a reason for a run that alevolt sample does not make: {reason}")
    return tuple(result)


def grid_floor() -> float:
    """The smallest radius that holds one grid step of every parameter, normalised to the box."""
    steps = []
    for parameter in design.PARAMETERS.values():
        step = parameter.step if parameter.step is not None else 1
        steps.append(step / (parameter.high - parameter.low))
    return float(np.linalg.norm(steps))


def neighbours(points: list[Point], best: Point, delta: float, count: int) -> tuple[list[Point], float]:
    """The points within delta of the best one, delta grown until it holds at least `count` of them."""
    radius = max(delta, grid_floor())
    distances = sorted((float(np.linalg.norm(point.normalised() - best.normalised())), index)
                       for index, point in enumerate(points))
    needed = min(count, len(points))
    radius = max(radius, distances[needed - 1][0])
    return [points[index] for distance, index in distances if distance <= radius], radius
