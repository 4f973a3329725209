"""The cycle-averaged model against ngspice on the check points, unfitted and with its three factors fitted."""

from __future__ import annotations

import argparse
import math
import sys
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cycle_inputs, cycle_model, design, fit, hooke_jeeves, loadline, lookup
from .checkmodel import CHECK_POINTS, FIT_POINTS, Error
from .cycle_model import CONVERGED, Factors
from .errors import ERRORS, DeviceLookupError, FitError, ModelCheckError, ModelError, SimulationError, fail

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURES = ("vout", "gain1", "gain2", "gain3", "pce")
BOUNDS = fit.BOUNDS
T90_CORNER = "ss_cold"
# The fit's box: a threshold shift of each kind in volts and the scale on the gates' share of the node.
BOX = ((-0.1, 0.1), (-0.1, 0.1), (0.5, 2.0))
FIRST_STEP = 0.02
SMALLEST_STEP = 1e-4
EVALUATIONS = 400
# A point whose solve does not converge counts as this many bounds off in each figure of the fit's cost.
PENALTY = 10.0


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


def prepare(points: list[fit.Point], corner: str, lookups: Path = lookup.WORK) -> Corner:
    chosen = settled(points, corner)
    if not chosen:
        raise ModelCheckError(f"no point settled at {corner}")
    rows = [cycle_inputs.inputs(design.from_mapping({"cell": "rectifier3", "parameters": point.parameters()},
                                                     point.name), corner) for point in chosen]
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


def t90_errors(corner: Corner, factors: Factors) -> list[Error]:
    """t90 in us from the model's own load line, at the sampler's held shares of the model's vout, against the
    sampler's t90 from the simulated load line."""
    timed = [index for index, point in enumerate(corner.points) if "t90_ss_cold" in point.figures]
    if corner.name != T90_CORNER or not timed:
        return []
    candidates = corner.candidates.subset(np.array(timed))
    free = cycle_model.solve(candidates, corner.nmos, corner.pmos, factors=factors)
    voltages = np.array([loadline.held_outputs(float(vout)) for vout in free.vout])
    currents = np.column_stack([cycle_model.solve(candidates, corner.nmos, corner.pmos, held=voltages[:, column],
                                                  factors=factors).current for column in range(voltages.shape[1])])
    result = []
    for row, index in enumerate(timed):
        point = corner.points[index]
        # A model output that has collapsed gives held outputs too close for the load line's quadratic, which
        # numpy only warns of, so the warning counts as a t90 that the model cannot give.
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("error", np.exceptions.RankWarning)
                t90 = 1e6 * loadline.load_line_t90(list(voltages[row]), list(currents[row]))
        except (SimulationError, ValueError, np.exceptions.RankWarning):
            t90 = math.inf
        if free.status[row] != CONVERGED or not np.all(np.isfinite(currents[row])):
            t90 = math.inf
        result.append(Error(point.name, corner.name, "t90", point.figures["t90_ss_cold"], t90))
    return result


def cost(corner: Corner, factors: Factors) -> float:
    """The squared errors over their bounds, with a finite penalty for a point that did not converge."""
    total = 0.0
    for error in errors(corner, factors):
        share = error.size / BOUNDS[error.kind]
        total += (PENALTY if not math.isfinite(share) else share) ** 2
    return total


def fitted(corner: Corner) -> tuple[Factors, list[str]]:
    """The three factors of one corner by Hooke-Jeeves within the box, and the names of those on a bound."""
    def value(point) -> float:
        return cost(corner, Factors(*point))
    try:
        found = hooke_jeeves.minimise(value, (0.0, 0.0, 1.0), BOX, FIRST_STEP, SMALLEST_STEP, EVALUATIONS)
    except hooke_jeeves.SearchError as error:
        raise FitError(f"the fit at {corner.name} failed: {error}") from None
    names = ("nmos_threshold", "pmos_threshold", "gate_capacitance")
    bounded = [name for name, number, (low, high) in zip(names, found.point, BOX) if number in (low, high)]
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


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m alevolt.cyclecheck",
                                     description="Compare the cycle-averaged model with ngspice on the check points, "
                                                 "unfitted and with its factors fitted on the fit points.")
    parser.add_argument("--fit", type=Path, default=FIT_POINTS, help="CSV of the fit points")
    parser.add_argument("--check", type=Path, default=CHECK_POINTS, help="CSV of the check points")
    parser.add_argument("--lookup", type=Path, default=lookup.WORK, help=f"folder of the lookup (default {lookup.WORK})")
    arguments = parser.parse_args(argv)
    unfitted, after, factors, on_bound = [], [], {}, {}
    try:
        fit_points, check_points = fit.read_points(arguments.fit), fit.read_points(arguments.check)
        for name in CORNERS:
            training = prepare(fit_points, name, arguments.lookup)
            checked = prepare(check_points, name, arguments.lookup)
            factors[name], on_bound[name] = fitted(training)
            unfitted += errors(checked, Factors()) + t90_errors(checked, Factors())
            after += errors(checked, factors[name]) + t90_errors(checked, factors[name])
    except (*ERRORS, DeviceLookupError, FitError, ModelCheckError, ModelError) as error:
        return fail(error)

    print(f"{'corner':8} {'nmos shift':>11} {'pmos shift':>11} {'gate scale':>11}  on a bound")
    for name in CORNERS:
        chosen = factors[name]
        print(f"{name:8} {chosen.nmos_threshold:11.4f} {chosen.pmos_threshold:11.4f} {chosen.gate_capacitance:11.4f}  "
              f"{', '.join(on_bound[name]) or 'none'}")
    print(f"\n{'figure':6} {'corner':8} {'bound':>6} {'unfitted largest':>17} {'median':>8} "
          f"{'fitted largest':>15} {'median':>8} {'at point':>9}  verdict")
    worst_before, worst_after = largest(unfitted), largest(after)
    for key in sorted(worst_after):
        kind, corner = key
        before, now = worst_before[key], worst_after[key]
        print(f"{kind:6} {corner:8} {BOUNDS[kind]:6.3g} {before.size:17.4g} {median(unfitted, kind, corner):8.4g} "
              f"{now.size:15.4g} {median(after, kind, corner):8.4g} {now.point:>9}  "
              f"{'pass' if now.passed else 'MISS'}")
    counts = {corner: len({error.point for error in after if error.corner == corner}) for corner in CORNERS}
    print("\nsettled check points: " + ", ".join(f"{corner} {count}" for corner, count in counts.items()))
    return 0 if all(error.passed for error in after) else 1


if __name__ == "__main__":
    sys.exit(main())
