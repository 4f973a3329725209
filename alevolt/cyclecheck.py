"""The cycle-averaged model against ngspice on sampled points, unfitted and with its three factors fitted."""

from __future__ import annotations

import math
import warnings
from dataclasses import dataclass

import numpy as np

from . import cycle_inputs, cycle_model, design, fit, hooke_jeeves, loadline, lookup
from .cycle_model import CONVERGED, Factors
from .errors import FitError, ModelCheckError, SimulationError
from .provenance import ROOT

FIT_POINTS = ROOT / "tests" / "cases" / "model_fit_points.csv"
CHECK_POINTS = ROOT / "tests" / "cases" / "model_check_points.csv"

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURES = ("vout", "gain1", "gain2", "gain3", "pce")
# bounds of the plan, in volts, points of PCE, a share of t90 and a factor of the discharge
BOUNDS = {"vout": 0.050, "gain": 0.030, "pce": 5.0, "t90": 0.20, "idis": 2.0}
T90_CORNER = "ss_cold"
FACTOR_NAMES = ("nmos_threshold", "pmos_threshold", "gate_capacitance")
# The fit's box: a threshold shift of each kind in volts and the scale on the gates' share of the node.
BOX = ((-0.1, 0.1), (-0.1, 0.1), (0.5, 2.0))
FIRST_STEP = 0.02
SMALLEST_STEP = 1e-4
EVALUATIONS = 400
# A point whose solve does not converge counts as this many bounds off in each figure of the fit's cost.
PENALTY = 10.0


@dataclass(frozen=True)
class Error:
    point: str
    corner: str
    figure: str
    simulated: float
    predicted: float

    @property
    def kind(self) -> str:
        return "gain" if self.figure.startswith("gain") else self.figure

    @property
    def size(self) -> float:
        if self.kind == "t90":
            return abs(self.predicted - self.simulated) / self.simulated
        if self.kind == "idis":
            if not (self.simulated > 0 and self.predicted > 0):
                return math.inf
            return max(self.predicted / self.simulated, self.simulated / self.predicted)
        return abs(self.predicted - self.simulated)

    @property
    def passed(self) -> bool:
        return self.size <= BOUNDS[self.kind]


@dataclass(frozen=True)
class Corner:
    """The settled points of one corner with the model's inputs, ready for many solves."""
    name: str
    points: list[fit.Point]
    candidates: cycle_model.Candidates
    nmos: lookup.Lookup
    pmos: lookup.Lookup


def settled(points: list[fit.Point], corner: str) -> list[fit.Point]:
    """The points whose dc run at `corner` gave every figure."""
    return [point for point in points if all(f"dc_{corner}_{name}" in point.figures for name in FIGURES)]


def design_of(point: fit.Point) -> design.Design:
    return design.from_mapping({"cell": "rectifier3", "parameters": point.parameters()}, point.name)


def prepare(points: list[fit.Point], corner: str, lookups: Path = lookup.WORK) -> Corner:
    chosen = settled(points, corner)
    if not chosen:
        raise ModelCheckError(f"no point settled at {corner}")
    rows = [cycle_inputs.inputs(design_of(point), corner) for point in chosen]
    return Corner(corner, chosen, cycle_model.Candidates(**cycle_inputs.stack(rows)),
                  lookup.load("nmos", corner, lookups), lookup.load("pmos", corner, lookups))


def errors(corner: Corner, factors: Factors) -> list[Error]:
    solution = cycle_model.solve(corner.candidates, corner.nmos, corner.pmos, factors=factors)
    result = []
    for index, point in enumerate(corner.points):
        converged = solution.status[index] == CONVERGED
        predicted = {"vout": solution.vout[index], "pce": 100 * solution.pce[index],
                     **{f"gain{stage + 1}": solution.gains[index, stage] for stage in range(3)}}
        for name in FIGURES:
            value = float(predicted[name]) if converged else math.inf
            result.append(Error(point.name, corner.name, name, point.figures[f"dc_{corner.name}_{name}"], value))
    return result


def t90(candidates: cycle_model.Candidates, nmos: lookup.Lookup, pmos: lookup.Lookup,
        factors: Factors) -> np.ndarray:
    """t90 in us of each candidate from the model's own load line, at the sampler's held shares of the model's
    vout, or infinity where the model gives none."""
    free = cycle_model.solve(candidates, nmos, pmos, factors=factors)
    voltages = np.array([loadline.held_outputs(float(vout)) if math.isfinite(vout) else [math.nan] * 3
                         for vout in free.vout])
    groups = [(candidates, nmos, pmos, factors)] * voltages.shape[1]
    held = [np.nan_to_num(voltages[:, column]) for column in range(voltages.shape[1])]
    currents = np.column_stack([found.current for found in cycle_model.solve_corners(groups, held=held)])
    result = np.full(len(candidates), math.inf)
    for row in range(len(candidates)):
        if free.status[row] != CONVERGED or not np.all(np.isfinite(currents[row])):
            continue
        # A model output that has collapsed gives held outputs too close for the load line's quadratic, which
        # numpy only warns of, so the warning counts as a t90 that the model cannot give.
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("error", np.exceptions.RankWarning)
                result[row] = 1e6 * loadline.load_line_t90(list(voltages[row]), list(currents[row]))
        except (SimulationError, ValueError, np.exceptions.RankWarning):
            pass
    return result


def t90_errors(corner: Corner, factors: Factors) -> list[Error]:
    """The model's t90 against the sampler's t90 from the simulated load line."""
    timed = [index for index, point in enumerate(corner.points) if "t90_ss_cold" in point.figures]
    if corner.name != T90_CORNER or not timed:
        return []
    found = t90(corner.candidates.subset(np.array(timed)), corner.nmos, corner.pmos, factors)
    return [Error(corner.points[index].name, corner.name, "t90", corner.points[index].figures["t90_ss_cold"],
                  float(value)) for index, value in zip(timed, found)]


def cost(corner: Corner, factors: Factors) -> float:
    """The squared errors over their bounds, with a finite penalty for a point that did not converge."""
    total = 0.0
    for error in errors(corner, factors):
        share = error.size / BOUNDS[error.kind]
        total += (PENALTY if not math.isfinite(share) else share) ** 2
    return total


def fitted(corner: Corner, start: Factors = Factors()) -> tuple[Factors, list[str]]:
    """The three factors of one corner by Hooke-Jeeves within the box, and the names of those on a bound."""
    def value(point) -> float:
        return cost(corner, Factors(*point))
    first = tuple(getattr(start, name) for name in FACTOR_NAMES)
    try:
        found = hooke_jeeves.minimise(value, first, BOX, FIRST_STEP, SMALLEST_STEP, EVALUATIONS)
    except hooke_jeeves.SearchError as error:
        raise FitError(f"the fit at {corner.name} failed: {error}") from None
    bounded = [name for name, number, (low, high) in zip(FACTOR_NAMES, found.point, BOX) if number in (low, high)]
    return Factors(*found.point), bounded


def largest(found: list[Error]) -> dict[tuple[str, str], Error]:
    """The error that exceeds its bound most for each kind of figure and corner."""
    result: dict[tuple[str, str], Error] = {}
    for error in found:
        key = (error.kind, error.corner)
        if key not in result or error.size > result[key].size:
            result[key] = error
    return result


def median(found: list[Error], kind: str, corner: str) -> float:
    return float(np.median([error.size for error in found if error.kind == kind and error.corner == corner]))
