"""Fit of the model's factors per corner, by Hooke-Jeeves on simulated points near the best one."""

from __future__ import annotations

import csv
import math
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

from . import design, extract, hooke_jeeves, model, template
from .characterise import DeviceTable
from .errors import FitError
from .loadline import HELD_SHARES, held_outputs
from .sample import columns

# factors searched by Hooke-Jeeves, in log space; the discharge factor is fitted apart in closed form
SEARCHED = ("divider", "switch", "pump", "reverse", "parasitic")
LOG_BOUND = 5.0
FIRST_STEP = 0.5
SMALLEST_STEP = 1e-5
EVALUATIONS = 4000
CORNERS = ("tt", "ss_cold", "ff_hot")

# bounds of the plan, in volts, points of PCE, a share of t90 and a factor of the discharge
BOUNDS = {"vout": 0.050, "gain": 0.030, "pce": 5.0, "t90": 0.20, "idis": 2.0}
# a share of each held-output current of the load line, the bound of t90 that it sets
LOAD_LINE = 0.20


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


def neighbours(points: list[Point], best: Point, delta: float, factors: int) -> tuple[list[Point], float]:
    """The points within delta of the best one, delta grown until it holds twice as many as there are factors."""
    radius = max(delta, grid_floor())
    distances = sorted((float(np.linalg.norm(point.normalised() - best.normalised())), index)
                       for index, point in enumerate(points))
    needed = min(2 * factors, len(points))
    radius = max(radius, distances[needed - 1][0])
    return [points[index] for distance, index in distances if distance <= radius], radius


def models(points: list[Point], table: DeviceTable) -> dict[str, model.Model]:
    result = {}
    for point in points:
        drawn = design.from_mapping({"cell": "rectifier3", "parameters": point.parameters()}, point.name)
        cell = template.build(drawn, cuts=False)
        result[point.name] = model.Model(drawn, extract.estimate(cell), table)
    return result


def predicted(equations: model.Model, corner: str, factors: model.Factors,
              figures: dict[str, float]) -> dict[str, float]:
    """The model's figures of one point at one corner, for the figures that its runs gave."""
    result = {}
    if f"dc_{corner}_vout" in figures:
        operation = equations.solve(corner, factors=factors)
        result[f"dc_{corner}_vout"] = operation.vout
        result[f"dc_{corner}_pce"] = operation.pce
        for index, gain in enumerate(operation.gains, start=1):
            result[f"dc_{corner}_gain{index}"] = gain
        if corner == "ss_cold":
            for share, held in zip(HELD_SHARES, held_outputs(figures["dc_ss_cold_vout"])):
                name = f"held_ss_cold_{share:g}"
                if name in figures:
                    result[name] = 1e6 * equations.solve(corner, load=None, held=held, factors=factors).current
    if f"idis_{corner}" in figures:
        result[f"idis_{corner}"] = 1e9 * equations.discharge(corner, factors)
    return result


def scaled(name: str, simulated: float, model_value: float) -> float:
    """An error relative to the bound of its figure, or to the current itself on the load line.

    Errors relative to each figure's own value would let the points whose output collapses to a few
    millivolts outweigh all others, so vout, the gains and PCE are measured against their bounds.
    """
    if name.startswith("held"):
        return (model_value - simulated) / (LOAD_LINE * max(abs(simulated), 1e-3))
    kind = name.split("_")[-1].rstrip("123")
    return (model_value - simulated) / BOUNDS[kind]


def cost(points: list[Point], equations: dict[str, model.Model], corner: str, factors: model.Factors) -> float:
    total = 0.0
    for point in points:
        for name, value in predicted(equations[point.name], corner, factors, point.figures).items():
            if name.startswith("idis"):
                continue
            total += scaled(name, point.figures[name], value) ** 2
    return total


def fit(points: list[Point], equations: dict[str, model.Model], corner: str,
        start: model.Factors = model.Factors()) -> model.Factors:
    """Factors of one corner that minimise the squared relative errors over `points`."""
    usable = [point for point in points if f"dc_{corner}_vout" in point.figures]
    if len(usable) < 2 * len(SEARCHED):
        raise FitError(f"{len(usable)} points with a settled dc run at {corner}, fewer than twice the "
                       f"{len(SEARCHED)} factors")

    def objective(logs) -> float:
        factors = replace(start, **{name: math.exp(value) for name, value in zip(SEARCHED, logs)})
        try:
            return cost(usable, equations, corner, factors)
        except model.ModelError:
            return math.inf

    # The pump and switch factors share a narrow valley, which pattern search follows only in small steps.
    found = hooke_jeeves.minimise(objective, [math.log(getattr(start, name)) for name in SEARCHED],
                                  [(-LOG_BOUND, LOG_BOUND)] * len(SEARCHED), FIRST_STEP, SMALLEST_STEP, EVALUATIONS)
    if not math.isfinite(found.value):
        raise FitError(f"no factors at {corner} let the stages converge")
    factors = replace(start, **{name: math.exp(value) for name, value in zip(SEARCHED, found.point)})

    ratios = [point.figures[f"idis_{corner}"] / (1e9 * equations[point.name].discharge(corner, model.Factors()))
              for point in points if f"idis_{corner}" in point.figures]
    if ratios:
        factors = replace(factors, discharge=math.exp(float(np.mean(np.log(ratios)))))
    return factors


def as_dict(factors: model.Factors) -> dict[str, float]:
    return {field.name: getattr(factors, field.name) for field in fields(factors)}
