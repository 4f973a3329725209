"""The cycle-averaged model against ngspice as alevolt.cyclecheck compares it, over the unloaded node window and
over the window of the model's own solution."""

import argparse
import sys
import time
from collections import Counter
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, fields, replace
from pathlib import Path
from typing import Callable

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alevolt import characterise, cycle_inputs, cycle_model, cyclecheck, extract, fit  # noqa: E402
from alevolt import hooke_jeeves, lookup, template  # noqa: E402
from alevolt.cycle_model import CONVERGED, Factors  # noqa: E402
from alevolt.errors import (ERRORS, DeviceLookupError, DeviceTableError, FitError, ModelCheckError,  # noqa: E402
                            ModelError, fail)

PASSES = 3
# a candidate whose gains all move by less than this in one pass has settled, in volts
SETTLED = 1e-3
WINDOWS = ("unloaded", "solved")
KINDS = ("vout", "gain", "pce", "t90")


@dataclass(frozen=True)
class Settled:
    """Candidates over the window of their own solution, and for each the passes it took and how it ended."""
    candidates: cycle_model.Candidates
    passes: np.ndarray
    ends: np.ndarray


@dataclass
class Spent:
    """Seconds in rebuilding one candidate's inputs and in the solves of the passes, with their counts."""
    inputs: float = 0.0
    rebuilds: int = 0
    solves: float = 0.0
    solved: int = 0


@dataclass(frozen=True)
class Sources:
    """One corner over the unloaded window, with what a rebuild of its candidates' inputs needs."""
    corner: cyclecheck.Corner
    designs: list
    estimates: list
    charge: characterise.GateCharge


@dataclass
class Outcome:
    """One corner's factors, errors on the check points and passes, for each window."""
    corner: str
    factors: dict = field(default_factory=dict)
    on_bound: dict = field(default_factory=dict)
    unfitted: dict = field(default_factory=dict)
    fitted: dict = field(default_factory=dict)
    passes: dict = field(default_factory=dict)
    fit_passes: Counter = field(default_factory=Counter)
    evaluations: int = 0
    fit_seconds: dict = field(default_factory=dict)
    spent: Spent = field(default_factory=Spent)


def settle(candidates: cycle_model.Candidates, solve: Callable, rebuild: Callable) -> Settled:
    """Solve, rebuild each candidate's inputs over its solved gains and solve again, for at most PASSES passes or
    until the gains of every candidate move by less than SETTLED.

    A candidate that does not converge keeps the inputs it had and ends there."""
    arrays = {name: np.array(getattr(candidates, name)) for name in cycle_inputs.KEYS}
    solution = solve(candidates)
    gains = solution.gains
    passes = np.zeros(len(candidates), dtype=int)
    ends = np.where(solution.status == CONVERGED, "moving", "failed").astype(object)
    for count in range(1, PASSES + 1):
        moving = ends == "moving"
        if not np.any(moving):
            break

        # A collapsed stage can come out a few mV below zero, which the inputs do not take as a window, so its
        # gain counts as zero.
        for index in np.flatnonzero(moving):
            row = rebuild(int(index), tuple(float(gain) for gain in np.maximum(gains[index], 0.0)))
            for name in cycle_inputs.KEYS:
                arrays[name][index] = row[name][0]
        # Candidates keeps the arrays that it is given, so each pass gets copies that the next leaves alone.
        candidates = cycle_model.Candidates(**{name: np.array(values) for name, values in arrays.items()})
        solution = solve(candidates)

        passes[moving] = count
        moved = np.max(np.abs(solution.gains - gains), axis=1)
        ends[moving & (solution.status != CONVERGED)] = "failed"
        ends[moving & (solution.status == CONVERGED) & (moved < SETTLED)] = "settled"
        gains = solution.gains
    return Settled(candidates, passes, ends)


def sources(corner: cyclecheck.Corner) -> Sources:
    designs = [cyclecheck.design_of(point) for point in corner.points]
    estimates = [extract.estimate(template.build(one, cuts=False)) for one in designs]
    return Sources(corner, designs, estimates, characterise.load_gate_charge())


def windowed(found: Sources, factors: Factors, spent: Spent) -> tuple[cyclecheck.Corner, Settled]:
    """The corner with each candidate's inputs over the window that its solution at `factors` gives."""
    corner = found.corner

    def solve(candidates: cycle_model.Candidates) -> cycle_model.Solution:
        start = time.perf_counter()
        solution = cycle_model.solve(candidates, corner.nmos, corner.pmos, factors=factors)
        spent.solves += time.perf_counter() - start
        spent.solved += len(candidates)
        return solution

    def rebuild(index: int, gains: tuple[float, ...]) -> dict[str, np.ndarray]:
        start = time.perf_counter()
        row = cycle_inputs.inputs(found.designs[index], corner.name, found.estimates[index], found.charge,
                                  gains=gains)
        spent.inputs += time.perf_counter() - start
        spent.rebuilds += 1
        return row

    settled = settle(corner.candidates, solve, rebuild)
    return replace(corner, candidates=settled.candidates), settled


def on_bound(point: tuple[float, ...]) -> list[str]:
    names = [one.name for one in fields(Factors)]
    return [name for name, number, (low, high) in zip(names, point, cyclecheck.BOX) if number in (low, high)]


def fitted(found: Sources, outcome: Outcome) -> tuple[Factors, list[str]]:
    """The three factors by cyclecheck's Hooke-Jeeves, each cost taken over the window of the factors tried."""
    def value(point) -> float:
        factors = Factors(*point)
        corner, settled = windowed(found, factors, outcome.spent)
        outcome.fit_passes.update(tally(settled))
        outcome.evaluations += 1
        return cyclecheck.cost(corner, factors)

    try:
        best = hooke_jeeves.minimise(value, (0.0, 0.0, 1.0), cyclecheck.BOX, cyclecheck.FIRST_STEP,
                                     cyclecheck.SMALLEST_STEP, cyclecheck.EVALUATIONS)
    except hooke_jeeves.SearchError as error:
        raise FitError(f"the fit at {found.corner.name} over the solved window failed: {error}") from None
    return Factors(*best.point), on_bound(best.point)


def tally(settled: Settled) -> Counter:
    return Counter(f"{count} {end}" for count, end in zip(settled.passes, settled.ends))


def checked_errors(corner: cyclecheck.Corner, factors: Factors) -> list:
    # cyclecheck solves the held outputs of t90 from the corner's candidates, so they keep the window of the free
    # solution rather than each taking its own.
    return cyclecheck.errors(corner, factors) + cyclecheck.t90_errors(corner, factors)


def compare(name: str, fit_points: list[fit.Point], check_points: list[fit.Point], lookups: Path) -> Outcome:
    outcome = Outcome(name)
    training = cyclecheck.prepare(fit_points, name, lookups)
    checked = cyclecheck.prepare(check_points, name, lookups)

    start = time.perf_counter()
    outcome.factors["unloaded"], outcome.on_bound["unloaded"] = cyclecheck.fitted(training)
    outcome.fit_seconds["unloaded"] = time.perf_counter() - start
    outcome.unfitted["unloaded"] = checked_errors(checked, Factors())
    outcome.fitted["unloaded"] = checked_errors(checked, outcome.factors["unloaded"])

    training_sources, checked_sources = sources(training), sources(checked)
    start = time.perf_counter()
    outcome.factors["solved"], outcome.on_bound["solved"] = fitted(training_sources, outcome)
    outcome.fit_seconds["solved"] = time.perf_counter() - start
    for label, factors, errors in (("unfitted", Factors(), outcome.unfitted),
                                   ("fitted", outcome.factors["solved"], outcome.fitted)):
        corner, settled = windowed(checked_sources, factors, outcome.spent)
        errors["solved"] = checked_errors(corner, factors)
        outcome.passes[label] = [(point.name, int(count), str(end))
                                 for point, count, end in zip(checked.points, settled.passes, settled.ends)]
    return outcome


def smaller(found: dict[str, list], kind: str, corner: str) -> str:
    """How many of the figures the solved window misses by less than the unloaded window does."""
    before = {(error.point, error.figure): error.size for error in found["unloaded"]
              if error.kind == kind and error.corner == corner}
    after = [(error.size, before[(error.point, error.figure)]) for error in found["solved"]
             if error.kind == kind and error.corner == corner]
    return f"{sum(new < old for new, old in after)}/{len(after)}"


def error_table(title: str, found: dict[str, list]) -> list[str]:
    lines = [title, f"{'figure':6} {'corner':8} {'bound':>6}  " + "  ".join(
        f"{window + ' largest':>16} {'median':>8} {'at point':>8}" for window in WINDOWS) + "  solved smaller"]
    worst = {window: cyclecheck.largest(found[window]) for window in WINDOWS}
    for kind in KINDS:
        for corner in cyclecheck.CORNERS:
            if (kind, corner) not in worst["unloaded"]:
                continue
            line = f"{kind:6} {corner:8} {cyclecheck.BOUNDS[kind]:6.3g}"
            for window in WINDOWS:
                error = worst[window][(kind, corner)]
                line += (f"  {error.size:16.4g} {cyclecheck.median(found[window], kind, corner):8.4g} "
                         f"{error.point:>8}")
            lines.append(f"{line}  {smaller(found, kind, corner):>14}")
    return lines


def report(outcomes: list[Outcome]) -> list[str]:
    lines = [f"{'window':9} {'corner':8} {'nmos shift':>11} {'pmos shift':>11} {'gate scale':>11} "
             f"{'fit (s)':>8}  on a bound"]
    for window in WINDOWS:
        for outcome in outcomes:
            chosen = outcome.factors[window]
            lines.append(f"{window:9} {outcome.corner:8} {chosen.nmos_threshold:11.4f} "
                         f"{chosen.pmos_threshold:11.4f} {chosen.gate_capacitance:11.4f} "
                         f"{outcome.fit_seconds[window]:8.1f}  {', '.join(outcome.on_bound[window]) or 'none'}")

    for label, title in (("unfitted", "Unfitted, each window's largest and median error on the check points"),
                         ("fitted", "Fitted, each window with its own factors")):
        found = {window: [error for outcome in outcomes for error in getattr(outcome, label)[window]]
                 for window in WINDOWS}
        lines += [""] + error_table(title, found)

    lines += ["", "Passes of new inputs that each check point took over the solved window, the first being the "
                  "rebuild over the unloaded solution's gains, and how it ended if it did not settle (moving after "
                  f"{PASSES} passes, or failed to converge)"]
    for outcome in outcomes:
        for label in ("unfitted", "fitted"):
            lines.append(f"{outcome.corner} {label}: " + ", ".join(
                f"{name} {count}" + ("" if end == "settled" else f" {end}")
                for name, count, end in outcome.passes[label]))

    lines += ["", "Passes of the fit points over all cost evaluations of the solved window's fit"]
    for outcome in outcomes:
        total = sum(outcome.fit_passes.values())
        shares = ", ".join(f"{key} {100 * count / total:.1f} %" for key, count in sorted(outcome.fit_passes.items()))
        lines.append(f"{outcome.corner}: {outcome.evaluations} evaluations, {total} candidates: {shares}")

    lines += ["", "Time of one candidate's pass over the solved window, in ms, the inputs rebuilt with the estimate "
                  "and gate charge table given and the solve taken in batches"]
    for outcome in outcomes:
        spent = outcome.spent
        lines.append(f"{outcome.corner}: inputs {1e3 * spent.inputs / max(spent.rebuilds, 1):.2f} over "
                     f"{spent.rebuilds} rebuilds, solve {1e3 * spent.solves / max(spent.solved, 1):.3f} a candidate")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit", type=Path, default=cyclecheck.FIT_POINTS, help="CSV of the fit points")
    parser.add_argument("--check", type=Path, default=cyclecheck.CHECK_POINTS, help="CSV of the check points")
    parser.add_argument("--lookup", type=Path, default=lookup.WORK,
                        help=f"folder of the lookup (default {lookup.WORK})")
    parser.add_argument("--workers", type=int, default=2, help="corners at once (default 2)")
    arguments = parser.parse_args(argv)
    try:
        fit_points, check_points = fit.read_points(arguments.fit), fit.read_points(arguments.check)
        with ProcessPoolExecutor(max(1, arguments.workers)) as pool:
            running = [pool.submit(compare, name, fit_points, check_points, arguments.lookup)
                       for name in cyclecheck.CORNERS]
            outcomes = [one.result() for one in running]
    except (*ERRORS, DeviceLookupError, DeviceTableError, FitError, ModelCheckError, ModelError) as error:
        return fail(error)
    print("\n".join(report(outcomes)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
