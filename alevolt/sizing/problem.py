"""The rectifier's problem for the sizing loop, its runs on ngspice and its fitted model."""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from .. import cycle_inputs, cycle_model, cyclecheck, design, extract, fit, lookup, sample, spice, template
from ..errors import FitError, FitFailed, SizingError
from .common import CORNERS, NAMES, SAMPLES, Evaluation, Outcome, Problem, key

# Sign-off time of a candidate. In the timed 2-core CI run at fd3ef57 the spec check's 20 runs took
# 1851 core-seconds on the 180 device instances of the first layout over 39.5 us of simulated time, and
# the bench checks' runs on Magic's netlist 864 core-seconds; the rest of the 2358 s did not depend on the cell.
RUN_RATE = 0.26
CHECK_RATE = 4.8
CI_FIXED = 998.0
CI_CORES = 2
# simulated time of the spec check's runs other than the rise: dc at 3 corners and 8 samples, half at
# 3 corners, leak at 3 corners and the rise deck's level run at 3 corners
FIXED_MICROSECONDS = 11 * 1.1 + 3 * 1.1 + 3 * 1.5 + 3 * 1.5
RISE_STOP = 60.0
# Points that a fit needs. The design review asked to keep the count that five factors needed, although the model
# now has three a corner, so that the loop's trust region and its rounds stay as they were.
FIT_POINTS = 10


def instances(values: dict) -> int:
    """Device instances of Magic's netlist, one a finger."""
    return 6 * (2 * int(values["fingers"]) + int(values["pmos_offset"]))


def ci_minutes(values: dict, figures: dict[str, float]) -> float | None:
    """Predicted time of a 2-core CI run, with the rise t90 of each corner or else the load line's at ss_cold."""
    rises = [figures.get(f"rise_{corner}_t90", figures.get("t90_ss_cold")) for corner in CORNERS]
    if any(rise is None or not math.isfinite(rise) for rise in rises):
        return None
    microseconds = FIXED_MICROSECONDS + sum(min(rise, RISE_STOP) for rise in rises)
    core_seconds = instances(values) * (RUN_RATE * microseconds + CHECK_RATE)
    return (CI_FIXED + core_seconds / CI_CORES) / 60


def outcome_of(row: dict[str, str]) -> Outcome:
    """The figures, reasons and run counts of a row that alevolt sample's simulate gave."""
    skipped = {"point", "reasons", "runs", *NAMES}
    figures = {name: float(text) for name, text in row.items() if name not in skipped and text != ""}
    reasons = tuple(reason for reason in row.get("reasons", "").split("; ") if reason)
    runs = {deck: int(count) for deck, count in (item.split("=") for item in row.get("runs", "").split())}
    return Outcome(figures, reasons, runs)


def simulate_candidate(name: str, values: dict, work: Path, netlist: Path | None = None) -> Outcome:
    """dc at every corner and, if the dc run at ss_cold settled, the load line there, on the estimate netlist
    or on `netlist`."""
    return outcome_of(sample.simulate(name, values, work, parts=("dc", "held"), netlist=netlist))


INCUMBENT_PARTS = (*(f"rise_{corner}" for corner in CORNERS), "leak", "half",
                   *(f"sample_{sample}" for sample in range(1, SAMPLES + 1)))


def simulate_part(name: str, values: dict, work: Path, part: str, netlist: Path | None = None,
                  half_reasons: bool = False) -> Outcome:
    """One of the incumbent's own runs, in a folder of its own, on the estimate netlist or on `netlist`."""
    if part.startswith("rise_"):
        corner = part.removeprefix("rise_")
        try:
            netlist = netlist or sample.draw(name, values, work / name / part)
            printed = spice.run(sample.BENCHES / "rise.sp", corner, work / name / part / "run", None, netlist)
        except Exception as error:  # noqa: BLE001 - a run that fails is an infeasible result with its reason
            return Outcome({}, (f"{part} failed: {error}",), {"rise": 1})
        if "t90" not in printed:
            return Outcome({}, (f"{part} gave no t90: its level run did not settle or out never reached 90 %",),
                           {"rise": 1})
        return Outcome({f"{part}_t90": printed["t90"]}, (), {"rise": 1})
    if part == "leak":
        return outcome_of(sample.simulate("leak", values, work / name, parts=("leak",), netlist=netlist))
    if part == "half":
        # The half run feeds the stretch row alone, so in the loop an unsettled or failed one leaves no figure
        # and no reason.
        found = outcome_of(sample.simulate("half", values, work / name, parts=("half",), netlist=netlist))
        return found if half_reasons else Outcome(found.figures, (), found.runs)
    if not part.startswith("sample_"):
        raise SizingError(f"no run named {part}")
    number = int(part.removeprefix("sample_"))
    found = outcome_of(sample.simulate(part, values, work / name, corners=("tt",), parts=("dc",), mismatch=number,
                                       netlist=netlist))
    return Outcome(found.figures, found.reasons, {"mismatch": found.runs.get("dc", 0)})


class RectifierModel:
    """The cycle-averaged model of rectifier3 with its factors fitted in the loop, each point's area and the
    model's inputs at every corner kept."""

    def __init__(self, lookups: Path = lookup.WORK):
        self.folder = lookups
        self.lookups: dict[str, tuple[lookup.Lookup, lookup.Lookup]] = {}
        self.drawn: dict[tuple, tuple[dict[str, cycle_model.Candidates], float]] = {}

    def devices(self, corner: str) -> tuple[lookup.Lookup, lookup.Lookup]:
        if corner not in self.lookups:
            self.lookups[corner] = (lookup.load("nmos", corner, self.folder), lookup.load("pmos", corner, self.folder))
        return self.lookups[corner]

    def inputs(self, values: dict) -> tuple[dict[str, cycle_model.Candidates], float]:
        if key(values) not in self.drawn:
            point = design.from_mapping({"cell": "rectifier3", "parameters": values})
            cell = template.build(point, cuts=False)
            estimate = extract.estimate(cell)
            candidates = {corner: cycle_model.Candidates(**cycle_inputs.inputs(point, corner, estimate))
                          for corner in CORNERS}
            self.drawn[key(values)] = (candidates, cell.area_um2)
        return self.drawn[key(values)]

    def derive(self, values: dict, figures: dict[str, float]) -> dict[str, float]:
        derived = {"area": self.inputs(values)[1]}
        minutes = ci_minutes(values, figures)
        if minutes is not None:
            derived["ci_minutes"] = minutes
        return derived

    def predict(self, values: dict, factors: dict[str, cycle_model.Factors]) -> Outcome:
        """The model's figures of one candidate. A corner whose solve does not converge gives no figures and a
        reason, so the candidate ranks as a failed run with every figure of that corner missing."""
        candidates, _ = self.inputs(values)
        figures, reasons = {}, []
        solutions = cycle_model.solve_corners([(candidates[corner], *self.devices(corner), factors[corner])
                                               for corner in CORNERS])
        for corner, solution in zip(CORNERS, solutions):
            if solution.status[0] != cycle_model.CONVERGED:
                reasons.append(f"the model at {corner}: {solution.status[0]}")
                continue
            figures[f"dc_{corner}_vout"] = float(solution.vout[0])
            figures[f"dc_{corner}_pce"] = 100 * float(solution.pce[0])
        if "dc_ss_cold_vout" in figures:
            found = cyclecheck.t90(candidates["ss_cold"], *self.devices("ss_cold"), factors["ss_cold"])[0]
            if math.isfinite(found):
                figures["t90_ss_cold"] = float(found)
        figures.update(self.derive(values, figures))
        return Outcome(figures, tuple(reasons))

    def fit(self, evaluations: list[Evaluation], incumbent: Evaluation, delta: float, previous):
        """The factors of each corner, fitted on the simulated points within delta of the best one."""
        usable = [evaluation for evaluation in evaluations
                  if all(f"dc_{corner}_{name}" in evaluation.figures for corner in CORNERS
                         for name in cyclecheck.FIGURES)]
        if len(usable) < FIT_POINTS:
            raise FitFailed(f"{len(usable)} points with settled dc runs, fewer than the fit's {FIT_POINTS}")
        points = {evaluation.key: fit.Point(str(evaluation.key), {name: float(value) for name, value in
                                                                 evaluation.values.items()}, evaluation.figures)
                  for evaluation in usable}
        centre = incumbent if incumbent.key in points else min(usable, key=Evaluation.rank)
        near, _ = fit.neighbours(list(points.values()), points[centre.key], delta, FIT_POINTS)
        factors = {}
        for corner in CORNERS:
            rows = [self.inputs(point.parameters())[0][corner] for point in near]
            stacked = cycle_model.Candidates(**{name: np.concatenate([getattr(row, name) for row in rows])
                                                for name in cycle_inputs.KEYS})
            points_of_corner = cyclecheck.Corner(corner, near, stacked, *self.devices(corner))
            start = previous[corner] if previous else cycle_model.Factors()
            try:
                factors[corner], _ = cyclecheck.fitted(points_of_corner, start)
            except FitError as error:
                raise FitFailed(str(error)) from None
        return (lambda values: self.predict(values, factors)), factors


def rectifier_problem() -> Problem:
    equations = RectifierModel()
    return Problem(simulate_candidate, simulate_part, INCUMBENT_PARTS, equations.fit, equations.derive)
