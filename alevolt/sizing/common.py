"""The parameters, targets and evaluations that the sizing loop shares with its problem and its log."""

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Callable

import numpy as np

from .. import design

NAMES = tuple(design.PARAMETERS)
CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = 8

# The specification's limits with 10 % margin. They steer the loop and never replace a limit in signoff.
VOUT_TARGET = 1.10
PCE_TARGET = 33.0
DISCHARGE_TARGET = 90.0
T90_TARGET = 45.0
AREA_TARGET = 36000.0
CI_TARGET = 54.0

CANDIDATE_FIGURES = (*(f"dc_{corner}_{figure}" for corner in CORNERS for figure in ("vout", "pce")),
                     "t90_ss_cold", "area", "ci_minutes")
INCUMBENT_FIGURES = (*(f"rise_{corner}_t90" for corner in CORNERS), "idis_tt", "idis_ff_hot",
                     *(f"dc_tt_sample{sample}_vout" for sample in range(1, SAMPLES + 1)))

# A failed run and a figure that no run gave each count as a whole target missed.
FAILED = 1.0
MISSING = 1.0


def target(name: str) -> tuple[float, bool] | None:
    """The target of a figure and whether it is a least value, or None for a figure without one."""
    if name.startswith("dc_") and name.endswith("_vout"):
        return VOUT_TARGET, True
    if name.startswith("dc_") and name.endswith("_pce"):
        return PCE_TARGET, True
    if name.startswith("idis_"):
        return DISCHARGE_TARGET, False
    if name == "t90_ss_cold" or (name.startswith("rise_") and name.endswith("_t90")):
        return T90_TARGET, False
    if name == "area":
        return AREA_TARGET, False
    if name == "ci_minutes":
        return CI_TARGET, False
    return None


def shortfall(figures: dict[str, float], required: tuple[str, ...], reasons: tuple[str, ...] = ()) -> float:
    """The summed shortfall of every required figure against its target, each relative to the target."""
    total = FAILED if reasons else 0.0
    for name in required:
        value = figures.get(name)
        if value is None or not math.isfinite(value):
            total += MISSING
            continue
        bound, least = target(name)
        total += max(0.0, (bound - value) / bound if least else (value - bound) / bound)
    return total


def key(values: dict[str, float | int]) -> tuple:
    return tuple(values[name] for name in NAMES)


def snap(unit: np.ndarray) -> dict[str, float | int]:
    """The grid point nearest to a point of the box normalised to 0 to 1."""
    return {name: parameter.nearest(parameter.low + float(fraction) * (parameter.high - parameter.low))
            for fraction, (name, parameter) in zip(unit, design.PARAMETERS.items())}


def normalised(values: dict[str, float | int]) -> np.ndarray:
    return np.array(design.normalised(values))


@dataclass
class Outcome:
    figures: dict[str, float] = field(default_factory=dict)
    reasons: tuple[str, ...] = ()
    runs: dict[str, int] = field(default_factory=dict)


@dataclass
class Evaluation:
    index: int
    stage: str
    source: str
    values: dict[str, float | int]
    figures: dict[str, float]
    reasons: tuple[str, ...] = ()
    runs: dict[str, int] = field(default_factory=dict)
    # the point has also run the incumbent's own decks
    complete: bool = False

    @property
    def key(self) -> tuple:
        return key(self.values)

    @property
    def required(self) -> tuple[str, ...]:
        return CANDIDATE_FIGURES + (INCUMBENT_FIGURES if self.complete else ())

    @property
    def shortfall(self) -> float:
        return shortfall(self.figures, self.required, self.reasons)

    @property
    def feasible(self) -> bool:
        return self.shortfall == 0.0

    @property
    def cost(self) -> float:
        """Below zero for a feasible point, growing with its area; above zero by the shortfall otherwise."""
        if self.feasible:
            return self.figures["area"] / AREA_TARGET - 1
        return self.shortfall

    def rank(self) -> tuple:
        return (not self.feasible, self.shortfall, self.figures.get("area", math.inf),
                -self.figures.get("half_tt_pce", -math.inf))


@dataclass(frozen=True)
class Problem:
    """What the loop simulates and fits. The two simulators run in the executor's workers."""
    candidate: Callable[[str, dict, Path], Outcome]
    incumbent: Callable[[str, dict, Path, str], Outcome]
    parts: tuple[str, ...]
    fit: Callable[[list[Evaluation], Evaluation, float, object], tuple[Callable[[dict], Outcome], object]]
    derive: Callable[[dict, dict], dict[str, float]]


@dataclass(frozen=True)
class Settings:
    budget: int = 120
    seed: int = 1
    population: int = 14
    generations: int = 10
    best_few: int = 4
    misses: int = 3
    simulated_population: int = 8
    delta_start: float = 0.25
    delta_largest: float = 1.0
    finish_step: float = 0.1
    smallest_step: float = 0.005
    mutation: float = 0.7
    crossover: float = 0.7
    plain: bool = False

    @property
    def start(self) -> int:
        return max(12, self.budget // 5)

    @property
    def finish(self) -> int:
        return max(4, self.budget // 10)

    @property
    def least_useful(self) -> int:
        """The least budget whose hypercube leaves room for a model round before the finish."""
        budget = MINIMUM_BUDGET
        while replace(self, budget=budget).start >= budget - replace(self, budget=budget).finish:
            budget += 1
        return budget


# The least budget, the points of the smallest starting hypercube.
MINIMUM_BUDGET = 12


def describe(values: dict) -> str:
    return ", ".join(f"{name} {design.PARAMETERS[name].quantity(values[name])}" for name in NAMES)


def misses_of(evaluation: Evaluation) -> list[str]:
    result = [*evaluation.reasons]
    for name in evaluation.required:
        value = evaluation.figures.get(name)
        if value is None:
            result.append(f"no {name}")
            continue
        bound, least = target(name)
        if (value < bound) if least else (value > bound):
            result.append(f"{name} {value:.4g} against {bound:g}")
    return result
