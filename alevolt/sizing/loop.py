"""The combined sizing loop of Section 3.1 of "A Layout-aware Synthesis Methodology for RF Circuits"."""

from __future__ import annotations

from concurrent.futures import Executor
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Callable

import numpy as np
from scipy.optimize import differential_evolution
from scipy.stats import qmc

from ..errors import FitFailed, NoFeasiblePoint, SizingError
from ..fit import grid_floor
from .common import CORNERS, NAMES, Evaluation, Outcome, Problem, Settings, describe, key, misses_of, normalised, snap
from .log import Log, reference
from .plot import plot

# rounds in a row that find no point outside the cache before the loop goes on to its finish
STALLED = 6

# Prediction errors within which the model counts as right, those that check-model states.
PREDICTION_BOUNDS = {"vout": 0.050, "pce": 5.0, "t90": 0.20}
PREDICTED = (*(f"dc_{corner}_{figure}" for corner in CORNERS for figure in ("vout", "pce")), "t90_ss_cold")

# Plain differential evolution stops within this share of the combined loop's area, or at this many
# times its runs, and runs at most this many generations.
PLAIN_AREA_SHARE = 0.02
PLAIN_RUNS = 10
PLAIN_GENERATIONS = 100000


class StopSearch(Exception):
    pass


@dataclass
class Plain:
    area: float
    runs: int
    reached: int | None = None
    runs_spent: int = 0
    batches: list[int] = field(default_factory=list)
    batch_starts: list[int] = field(default_factory=list)

    def close_enough(self, evaluation: Evaluation) -> bool:
        return evaluation.complete and evaluation.feasible and \
            evaluation.figures["area"] <= (1 + PLAIN_AREA_SHARE) * self.area

    @property
    def limit(self) -> int:
        return PLAIN_RUNS * self.runs

    def ratio(self) -> str:
        return ratio(self.reached, self.runs)


def ratio(plain: int | None, combined: int) -> str:
    """Runs of plain differential evolution over those of the combined loop, or more than 10 if it never got there."""
    if combined <= 0:
        raise SizingError("the combined loop made no runs")
    if plain is None:
        return f"more than {PLAIN_RUNS}"
    return f"{plain / combined:.2f}"


class Sizing:
    def __init__(self, problem: Problem, executor: Executor, work: Path, log: Log,
                 settings: Settings = Settings(), progress: Callable[[str], None] = print,
                 tick: Callable[[int, int], None] = lambda done, budget: None):
        self.problem = problem
        self.executor = executor
        self.work = work
        self.log = log
        self.settings = settings
        self.progress = progress
        self.tick = tick
        self.no_fit: str | None = None
        self.evaluations: list[Evaluation] = []
        self.cache: dict[tuple, Evaluation] = {}
        self.incumbent: Evaluation | None = None
        self.delta = settings.delta_start
        self.generation = 0

    @property
    def candidates(self) -> int:
        return len(self.cache)

    def runs(self) -> dict[str, int]:
        total: dict[str, int] = {}
        for evaluation in self.evaluations:
            for deck, count in evaluation.runs.items():
                total[deck] = total.get(deck, 0) + count
        return dict(sorted(total.items()))

    def model_share(self) -> float:
        return sum(evaluation.source == "model" for evaluation in self.evaluations) / max(len(self.evaluations), 1)

    def add(self, evaluation: Evaluation) -> Evaluation:
        self.evaluations.append(evaluation)
        self.log.record(evaluation)
        return evaluation

    def predicted(self, stage: str, values: dict, predict: Callable[[dict], Outcome]) -> Evaluation:
        found = predict(values)
        return self.add(Evaluation(len(self.evaluations), stage, "model", values, found.figures, found.reasons))

    def simulate(self, points: list[dict], stage: str) -> list[Evaluation]:
        """Simulate each point not yet in the cache, in the order given, and keep the incumbent current."""
        fresh, seen = [], set()
        for values in points:
            if key(values) not in self.cache and key(values) not in seen:
                seen.add(key(values))
                fresh.append(values)
        fresh = fresh[:self.settings.budget - self.candidates]
        indices = range(len(self.evaluations), len(self.evaluations) + len(fresh))
        logged = {index: self.log.logged_outcome(index, values) for index, values in zip(indices, fresh)}
        pending = {index: self.executor.submit(self.problem.candidate, f"point_{index}", values, self.work)
                   for index, values in zip(indices, fresh) if logged[index] is None}
        result = []
        for index, values in zip(indices, fresh):
            outcome = logged[index] or pending[index].result()
            figures = {**outcome.figures, **self.problem.derive(values, outcome.figures)}
            evaluation = self.add(Evaluation(index, stage, "simulated", values, figures, outcome.reasons,
                                             outcome.runs))
            self.cache[evaluation.key] = evaluation
            result.append(evaluation)
            self.point_done(evaluation, logged[index] is not None)
        self.verify()
        return result

    def standing(self) -> str:
        best = min(self.cache.values(), key=Evaluation.rank)
        if best.feasible and best.complete:
            return f"best feasible area {best.figures['area']:.0f} um2"
        if best.feasible:
            return f"best area {best.figures['area']:.0f} um2 before its own runs"
        return f"best shortfall {best.shortfall:.4f}"

    def point_done(self, evaluation: Evaluation, logged: bool) -> None:
        runs = ", ".join(f"{deck} {count}" for deck, count in self.runs().items())
        state = "; ".join(evaluation.reasons) or "every run settled"
        self.progress(f"point {evaluation.index} ({evaluation.stage}{', from the log' if logged else ''}): "
                      f"{self.candidates} of {self.settings.budget} simulated, {state}; runs {runs}; "
                      f"{self.standing()}")
        self.tick(self.candidates, self.settings.budget)

    def verify(self) -> None:
        """Run the incumbent's own decks whenever the best simulated point changes, until the best has run them."""
        while True:
            best = min(self.cache.values(), key=Evaluation.rank)
            if best.complete:
                self.incumbent = best
                return
            index = len(self.evaluations)
            outcome = self.log.logged_outcome(index, best.values)
            if outcome is None:
                futures = [self.executor.submit(self.problem.incumbent, f"incumbent_{index}", best.values,
                                                self.work, part) for part in self.problem.parts]
                outcome = Outcome()
                for future in futures:
                    part = future.result()
                    outcome.figures.update(part.figures)
                    outcome.reasons += part.reasons
                    for deck, count in part.runs.items():
                        outcome.runs[deck] = outcome.runs.get(deck, 0) + count
            # The row holds the point's figures and reasons with those of its own runs, and only their run counts.
            best.figures.update(outcome.figures)
            best.figures.update(self.problem.derive(best.values, best.figures))
            best.reasons = tuple(dict.fromkeys((*best.reasons, *outcome.reasons)))
            best.complete = True
            self.add(Evaluation(index, "incumbent", "simulated", best.values, dict(best.figures), best.reasons,
                                outcome.runs, complete=True))
            self.progress(f"incumbent {index}: point {best.index} ran its own decks, "
                          f"{'feasible' if best.feasible else 'short by ' + format(best.shortfall, '.4f')}; "
                          f"{self.standing()}")

    def report(self, stage: str) -> None:
        self.generation += 1
        best = self.incumbent
        standing = (f"best feasible area {best.figures['area']:.0f} um2" if best.feasible
                    else f"best shortfall {best.shortfall:.4f}")
        self.progress(f"generation {self.generation} ({stage}): {len(self.evaluations)} evaluations, "
                      f"{self.candidates} simulated points, {sum(self.runs().values())} runs, {standing}, "
                      f"delta {self.delta:.4f}")

    def start(self) -> None:
        unit = qmc.LatinHypercube(d=len(NAMES), seed=self.settings.seed).random(self.settings.start)
        self.simulate([snap(row) for row in unit], "start")
        self.report("start")

    def model_search(self, predict: Callable[[dict], Outcome], round_number: int) -> list[dict]:
        """Differential evolution on the model inside the trust region; the best few of its last population."""
        centre = normalised(self.incumbent.values)
        low, high = np.clip(centre - self.delta, 0, 1), np.clip(centre + self.delta, 0, 1)
        inside = qmc.LatinHypercube(d=len(NAMES), seed=np.random.default_rng([self.settings.seed, round_number])
                                    ).random(self.settings.population - 1)
        population = np.vstack([centre, low + inside * (high - low)])

        def ball(point: np.ndarray) -> dict:
            offset = point - centre
            distance = float(np.linalg.norm(offset))
            if distance > self.delta:
                offset *= self.delta / distance
            return snap(centre + offset)

        def objective(point: np.ndarray) -> float:
            return self.predicted("model", ball(point), predict).cost

        found = differential_evolution(objective, list(zip(low, high)), init=population,
                                       maxiter=self.settings.generations,
                                       seed=np.random.default_rng([self.settings.seed, round_number]),
                                       mutation=self.settings.mutation, recombination=self.settings.crossover,
                                       polish=False, tol=0, atol=0, updating="immediate",
                                       callback=lambda *_, **__: self.report("model"))
        order = np.argsort(found.population_energies, kind="stable")
        chosen, seen = [], set()
        for index in order:
            values = ball(found.population[index])
            if key(values) not in self.cache and key(values) not in seen:
                seen.add(key(values))
                chosen.append(values)
        return chosen[:self.settings.best_few]

    def simulated_generation(self, round_number: int) -> None:
        """One generation of differential evolution on simulated costs, over the points nearest the incumbent."""
        centre = normalised(self.incumbent.values)
        members = sorted(self.cache.values(), key=lambda evaluation: (
            float(np.linalg.norm(normalised(evaluation.values) - centre)), evaluation.index))
        members = [normalised(evaluation.values) for evaluation in members[:self.settings.simulated_population]]
        generator = np.random.default_rng([self.settings.seed, round_number])
        trials = []
        for index, member in enumerate(members):
            others = [other for other in range(len(members)) if other != index]
            first, second, third = generator.choice(others, 3, replace=False)
            mutant = members[first] + self.settings.mutation * (members[second] - members[third])
            crossed = generator.random(len(NAMES)) < self.settings.crossover
            crossed[generator.integers(len(NAMES))] = True
            trials.append(snap(np.clip(np.where(crossed, mutant, member), 0, 1)))
        self.simulate(trials, "simulated generation")
        self.report("simulated generation")

    @staticmethod
    def within(predicted: Outcome, simulated: Evaluation) -> bool:
        """Whether the model predicted each of the point's dc figures and its t90 within its stated error. A
        figure that only one of the two gives is a miss."""
        for name in PREDICTED:
            kind = "t90" if name == "t90_ss_cold" else name.split("_")[-1]
            if name not in predicted.figures and name not in simulated.figures:
                continue
            if name not in predicted.figures or name not in simulated.figures:
                return False
            error = abs(predicted.figures[name] - simulated.figures[name])
            if kind == "t90":
                error /= simulated.figures[name]
            if not error <= PREDICTION_BOUNDS[kind]:
                return False
        return True

    def rounds(self) -> None:
        floor = grid_floor()
        misses, state, round_number, stalled = 0, None, 0, 0
        while self.candidates < self.settings.budget - self.settings.finish and stalled < STALLED:
            round_number += 1
            before = self.candidates
            try:
                predict, state = self.problem.fit(list(self.cache.values()), self.incumbent, self.delta, state)
            except FitFailed as error:
                self.progress(f"round {round_number}: no fit ({error})")
                self.no_fit = str(error)
                predict = None
            if predict is None or misses >= self.settings.misses:
                self.simulated_generation(round_number)
                misses = 0
                stalled = stalled + 1 if self.candidates == before else 0
                continue
            chosen = self.model_search(predict, round_number)
            incumbent = self.incumbent
            simulated = self.simulate(chosen, "model round")
            hit = bool(simulated) and all(self.within(predict(evaluation.values), evaluation)
                                         for evaluation in [*simulated, incumbent])
            if hit:
                self.delta, misses = min(2 * self.delta, self.settings.delta_largest), 0
            else:
                self.delta, misses = max(self.delta / 2, floor), misses + 1
            stalled = stalled + 1 if self.candidates == before else 0
            self.progress(f"round {round_number}: {len(simulated)} simulated, "
                          f"{'predicted within the bounds' if hit else 'a miss'}, delta {self.delta:.4f}")

    def finish(self) -> None:
        """Hooke-Jeeves from the incumbent: moves judged on the model, accepted moves simulated."""
        try:
            predict, _ = self.problem.fit(list(self.cache.values()), self.incumbent, self.delta, None)
        except FitFailed as error:
            self.progress(f"finish: no fit ({error}), no Hooke-Jeeves moves")
            self.no_fit = str(error)
            return
        step = self.settings.finish_step
        base = self.incumbent
        judged: dict[tuple, float] = {}

        def model_cost(values: dict) -> float:
            if key(values) not in judged:
                judged[key(values)] = self.predicted("finish", values, predict).cost
            return judged[key(values)]

        def accepted(values: dict, reference: Evaluation) -> Evaluation | None:
            """The simulated move if the model accepts it and the simulation confirms it."""
            if key(values) == reference.key or model_cost(values) >= model_cost(reference.values):
                return None
            if key(values) in self.cache:
                return None
            if self.candidates >= self.settings.budget:
                return None
            simulated = self.simulate([values], "finish")
            return simulated[0] if simulated and simulated[0].rank() < reference.rank() else None

        while step >= self.settings.smallest_step and self.candidates < self.settings.budget:
            moved = None
            origin = normalised(base.values)
            for index in range(len(NAMES)):
                for sign in (1, -1):
                    trial = origin.copy()
                    trial[index] = min(max(trial[index] + sign * step, 0), 1)
                    moved = accepted(snap(trial), base)
                    if moved is not None:
                        break
                if moved is not None:
                    break
            if moved is None:
                step /= 2
                self.report("finish")
                continue
            pattern = snap(np.clip(2 * normalised(moved.values) - origin, 0, 1))
            base = accepted(pattern, moved) or moved
            self.report("finish")

    def plain(self, area: float, runs: int) -> Plain:
        """Differential evolution on simulated costs alone, from a hypercube of the population's size, until a
        feasible point lies within 2 % of `area` or the runs reach ten times `runs`."""
        result = Plain(area, runs)

        def evaluate(_, population) -> list[float]:
            if result.reached is not None or sum(self.runs().values()) >= result.limit:
                raise StopSearch
            points = [snap(member) for member in population]
            result.batch_starts.append(len(self.evaluations))
            self.simulate(points, "plain")
            result.batches.append(sum(self.runs().values()))
            if any(result.close_enough(evaluation) for evaluation in self.cache.values()):
                result.reached = result.batches[-1]
            return [self.cache[key(values)].cost for values in points]

        start = qmc.LatinHypercube(d=len(NAMES), seed=np.random.default_rng(self.settings.seed)).random(
            self.settings.population)
        try:
            differential_evolution(lambda member: 0.0, [(0, 1)] * len(NAMES), init=start, maxiter=PLAIN_GENERATIONS,
                                   seed=np.random.default_rng(self.settings.seed), mutation=self.settings.mutation,
                                   recombination=self.settings.crossover, polish=False, tol=0, atol=0,
                                   updating="deferred", workers=evaluate, callback=lambda *_, **__: self.report("plain"))
        except StopSearch:
            pass
        result.runs_spent = sum(self.runs().values())
        return result

    def run(self) -> Evaluation:
        if self.settings.budget < self.settings.least_useful:
            self.progress(f"a budget of {self.settings.budget} is below {self.settings.least_useful}, the least that "
                          "reaches a model round, so the model can judge only the moves of the finish")
        self.start()
        self.rounds()
        self.finish()
        if not any(evaluation.source == "model" for evaluation in self.evaluations):
            self.progress("the model was never used: " + (f"no fit ({self.no_fit})" if self.no_fit else
                                                           "the budget ended before a model round"))
        feasible = [evaluation for evaluation in self.cache.values() if evaluation.complete and evaluation.feasible]
        if not feasible:
            best = self.incumbent
            raise NoFeasiblePoint(f"no simulated point is feasible; the best, {describe(best.values)}, falls short "
                              f"by {best.shortfall:.4f}: {', '.join(misses_of(best)) or 'its runs failed'}")
        return min(feasible, key=Evaluation.rank)


def write_design(path: Path, values: dict, first_line: str) -> None:
    lines = [f"# {first_line}", 'cell = "rectifier3"', "", "[parameters]"]
    lines += [f"{name} = {values[name]!r}" for name in NAMES]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def summary(sizing: Sizing, progress: Callable[[str], None]) -> None:
    model = sum(evaluation.source == "model" for evaluation in sizing.evaluations)
    progress(f"{len(sizing.evaluations)} evaluations, {model} on the model ({100 * sizing.model_share():.1f} %), "
             f"{sizing.candidates} simulated points of a budget of {sizing.settings.budget}")
    progress("runs: " + ", ".join(f"{deck} {count}" for deck, count in sizing.runs().items()))


def size(problem: Problem, settings: Settings, executor: Executor, work: Path, log: Log, out: Path, first_line: str,
         plotted: Path | None, progress: Callable[[str], None] = print,
         tick: Callable[[int, int], None] = lambda done, budget: None) -> Evaluation:
    """Run the loop, write its design point and plot the log.

    With no feasible point, it plots the log and raises NoFeasiblePoint, whose line the caller prints last.
    """
    sizing = Sizing(problem, executor, work, log, settings, progress, tick)
    if log.resumed:
        progress(f"resuming {log.path}: {log.resumed} rows taken from it")
    try:
        best = sizing.run()
    except NoFeasiblePoint:
        summary(sizing, progress)
        if plotted is not None:
            plot(log.path, plotted)
            progress(f"wrote {plotted}")
        raise
    summary(sizing, progress)
    write_design(out, best.values, first_line)
    progress(f"wrote {out}: {describe(best.values)}")
    progress("figures: " + ", ".join(f"{name} {best.figures[name]:.4g}" for name in best.required))
    if plotted is not None:
        plot(log.path, plotted)
        progress(f"wrote {plotted}")
    return best


def plain_settings(settings: Settings, against: Path) -> tuple[Settings, float, int]:
    """The settings of plain differential evolution against a combined loop's log, with that log's area and runs."""
    area, runs = reference(against)
    return replace(settings, plain=True, budget=PLAIN_RUNS * runs), area, runs


def size_plain(problem: Problem, settings: Settings, executor: Executor, work: Path, log: Log, area: float, runs: int,
               progress: Callable[[str], None] = print,
               tick: Callable[[int, int], None] = lambda done, budget: None) -> Plain:
    """Plain differential evolution against the result of a combined loop's log."""
    sizing = Sizing(problem, executor, work, log, settings, progress, tick)
    if log.resumed:
        progress(f"resuming {log.path}: {log.resumed} rows taken from it")
    found = sizing.plain(area, runs)
    progress(f"{len(sizing.evaluations)} evaluations, {sizing.candidates} simulated points")
    progress("runs: " + ", ".join(f"{deck} {count}" for deck, count in sizing.runs().items()))
    if found.reached is None:
        progress(f"no feasible point within 2 % of {area:.0f} um2 in {found.runs_spent} runs, "
                 f"{PLAIN_RUNS} times the combined loop's {runs}: ratio {found.ratio()}")
    else:
        progress(f"a feasible point within 2 % of {area:.0f} um2 after {found.reached} runs, against the combined "
                 f"loop's {runs}: ratio {found.ratio()}")
    return found
