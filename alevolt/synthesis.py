"""The combined sizing loop of Section 3.1 of "A Layout-aware Synthesis Methodology for RF Circuits"."""

from __future__ import annotations

import csv
import hashlib
import json
import math
import os
import subprocess
from concurrent.futures import Executor
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Callable

import numpy as np
from scipy.optimize import differential_evolution
from scipy.stats import qmc

from . import design
from .fit import grid_floor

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

# rounds in a row that find no point outside the cache before the loop goes on to its finish
STALLED = 6

# Prediction errors within which the model counts as right, those that check-model states.
PREDICTION_BOUNDS = {"vout": 0.050, "pce": 5.0, "t90": 0.20}


class SizingError(RuntimeError):
    pass


class NoFeasiblePoint(SizingError):
    pass


class FitFailed(RuntimeError):
    pass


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
    fit: Callable[[list[Evaluation], Evaluation, float, object], tuple[Callable[[dict], dict], object]]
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


def reference(path: Path) -> tuple[float, int]:
    """The area of the best feasible point of a combined loop's log and all the runs it made."""
    header, rows = read_log(path)
    if header["method"] == "plain":
        raise SizingError(f"{path} is the log of plain differential evolution, not of the combined loop")
    areas = [json.loads(row["figures"]).get("area") for row in rows
             if row["stage"] == "incumbent" and row["feasible"] == "1"]
    if not areas or None in areas:
        raise SizingError(f"{path} holds no feasible point that ran the incumbent's decks")
    runs = sum(sum(json.loads(row["runs"]).values()) for row in rows)
    return min(areas), runs


def progress(path: Path) -> list[tuple[int, float | None, float | None]]:
    """After each simulated row of a log: the runs so far, and the least shortfall so far until a complete
    feasible point exists, or the least area of such points after that."""
    runs, shortfall, area, result = 0, None, None, []
    for row in log_rows(path):
        if row["source"] != "simulated":
            continue
        runs += sum(json.loads(row["runs"]).values())
        cost = float(row["cost"])
        if cost > 0 and area is None:
            shortfall = cost if shortfall is None else min(shortfall, cost)
        if row["stage"] == "incumbent" and row["feasible"] == "1":
            found = json.loads(row["figures"])["area"]
            area, shortfall = (found if area is None else min(area, found)), None
        result.append((runs, shortfall, area))
    return result


# Files whose change can change a logged row. A resumed run must find them as the log's header names them.
LOGGED_FILES = ("benches/dc.sp", "benches/half.sp", "benches/leak.sp", "benches/rise.sp", "alevolt/template.py",
                "alevolt/extract.py", "alevolt/model.py", "alevolt/fit.py", "data/device_table.csv",
                "alevolt/synthesis.py", "alevolt/sample.py")
LOG_TITLE = "# alevolt size log"
# header entries that a resumed run must match; the command may differ
MATCHED = ("method", "seed", "budget", "against", "commit")


def file_digest(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def source(root: Path | None = None) -> dict[str, str]:
    """The commit of the checkout and the SHA-256 of each file that the logged rows depend on."""
    root = root or Path(__file__).resolve().parents[1]
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    found = {"commit": done.stdout.strip() if done.returncode == 0 else "unknown"}
    for name in LOGGED_FILES:
        path = root / name
        found[f"sha256 {name}"] = file_digest(path) if path.is_file() else "missing"
    return found


def header_of(settings: Settings, command: str, origin: dict[str, str], against: Path | None = None) -> dict[str, str]:
    entries = {"command": command, "method": "plain" if settings.plain else "combined", "seed": str(settings.seed),
               "budget": str(settings.budget)}
    if against is not None:
        entries["against"] = file_digest(against)
    return {**entries, **origin}


def row_check(fields: list[str]) -> str:
    return hashlib.sha256(",".join(fields).encode()).hexdigest()[:16]


class Log:
    """Every evaluation as it is made, one row a line, each with a check of its own fields. A resumed run must
    make the logged rows again in order, and takes the simulated ones from the log."""
    COLUMNS = ("index", "stage", "source", "cost", "feasible", *NAMES, "figures", "reasons", "runs", "complete",
               "check")

    def __init__(self, path: Path, settings: Settings, resume: bool = False, command: str = "alevolt size",
                 origin: dict[str, str] | None = None, against: Path | None = None):
        self.path = path
        self.header = header_of(settings, command, source() if origin is None else origin, against)
        self.recorded: list[dict[str, str]] = []
        if resume:
            logged, self.recorded = read_log(path)
            differences = [f"{name} {logged.get(name, 'none')} in the log, {value} in this run"
                           for name, value in self.header.items()
                           if (name in MATCHED or name.startswith("sha256 ")) and logged.get(name) != value]
            differences += [f"{name} in the log, not in this run" for name in logged
                            if name.startswith("sha256 ") and name not in self.header]
            if differences:
                raise SizingError(f"{path} was made by another run: " + "; ".join(differences))
        else:
            path.parent.mkdir(parents=True, exist_ok=True)
            lines = [LOG_TITLE, *(f"# {name}: {value}" for name, value in self.header.items()), ",".join(self.COLUMNS)]
            path.write_text("\n".join(lines) + "\n")

    def record(self, evaluation: Evaluation) -> None:
        row = {"index": str(evaluation.index), "stage": evaluation.stage, "source": evaluation.source,
               "cost": repr(float(evaluation.cost)), "feasible": str(int(evaluation.feasible)),
               **{name: repr(evaluation.values[name]) for name in NAMES},
               "figures": json.dumps(evaluation.figures), "reasons": "; ".join(evaluation.reasons),
               "runs": json.dumps(evaluation.runs), "complete": str(int(evaluation.complete))}
        if evaluation.index < len(self.recorded):
            logged = self.recorded[evaluation.index]
            if any(logged[name] != row[name] for name in ("stage", "source", *NAMES)):
                raise SizingError(f"{self.path}: row {evaluation.index} differs from this run; "
                                  "it was made by another version or setting")
            return
        row["check"] = row_check(list(row.values()))
        with open(self.path, "a", newline="") as stream:
            csv.writer(stream, lineterminator="\n").writerow(row.values())
            stream.flush()
            os.fsync(stream.fileno())

    def logged_outcome(self, index: int, values: dict) -> Outcome | None:
        """The outcome of a simulated row that a resumed run has already logged at `index`."""
        if index >= len(self.recorded):
            return None
        row = self.recorded[index]
        if row["source"] != "simulated" or tuple(float(row[name]) for name in NAMES) != tuple(map(float, key(values))):
            raise SizingError(f"{self.path}: row {index} differs from this run; it was made by another version "
                              "or setting")
        reasons = tuple(reason for reason in row["reasons"].split("; ") if reason)
        return Outcome(json.loads(row["figures"]), reasons, json.loads(row["runs"]))

    @property
    def resumed(self) -> int:
        return len(self.recorded)


def read_log(path: Path) -> tuple[dict[str, str], list[dict[str, str]]]:
    """The header entries and the rows of a sizing log."""
    if not path.is_file():
        raise SizingError(f"no sizing log at {path}")
    data = path.read_bytes()
    if not data:
        raise SizingError(f"{path} is empty, so it holds no sizing run")
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise SizingError(f"{path} is not UTF-8 text (byte {error.start}), so it is not a sizing log") from None
    lines = text.splitlines()
    if lines[0] != LOG_TITLE:
        raise SizingError(f"{path} is not the log of a sizing run: its first line is not '{LOG_TITLE}'")
    header, number = {}, 1
    while number < len(lines) and lines[number].startswith("# "):
        name, colon, value = lines[number][2:].partition(": ")
        if not colon:
            raise SizingError(f"{path}: header line {number + 1} cannot be read")
        header[name] = value
        number += 1
    missing = [name for name in ("command", "method", "seed", "budget", "commit") if name not in header]
    if missing:
        raise SizingError(f"{path}: the header names no {', '.join(missing)}")
    rows = []
    try:
        for fields in csv.reader(lines[number:], strict=True):
            rows.append(fields)
    except csv.Error as error:
        if len(rows) + number == len(lines) - 1:
            raise SizingError(f"{path}: the last row, {len(rows) - 1}, cannot be read ({error}); an interrupted run "
                              "can leave it cut short, so delete that line and resume again") from None
        raise SizingError(f"{path}: row {len(rows) - 1} cannot be read ({error})") from None
    if not rows or tuple(rows[0]) != Log.COLUMNS:
        raise SizingError(f"{path} does not have the columns of a sizing log")
    recorded = []
    for index, fields in enumerate(rows[1:]):
        last = index == len(rows) - 2
        if len(fields) != len(Log.COLUMNS):
            if last and (len(fields) < len(Log.COLUMNS) or not text.endswith("\n")):
                raise SizingError(f"{path}: the last row, {index}, is cut short, as an interrupted run can leave "
                                  "it; delete that line and resume again")
            raise SizingError(f"{path}: row {index} has {len(fields)} fields, not {len(Log.COLUMNS)}")
        if last and not text.endswith("\n"):
            raise SizingError(f"{path}: the last row, {index}, has no line end, as an interrupted run can leave it; "
                              "delete that line and resume again")
        row = dict(zip(Log.COLUMNS, fields))
        if row_check(fields[:-1]) != row["check"]:
            raise SizingError(f"{path}: row {index} does not match its check, so it was changed after it was written")
        try:
            if int(row["index"]) != index or row["source"] not in ("simulated", "model"):
                raise ValueError
            for name in ("figures", "runs"):
                json.loads(row[name])
            for name in (*NAMES, "cost"):
                float(row[name])
        except ValueError:
            raise SizingError(f"{path}: row {index} cannot be read") from None
        recorded.append(row)
    return header, recorded


def log_rows(path: Path) -> list[dict[str, str]]:
    return read_log(path)[1]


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

    def predicted(self, stage: str, values: dict, predict: Callable[[dict], dict]) -> Evaluation:
        return self.add(Evaluation(len(self.evaluations), stage, "model", values, predict(values)))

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

    def model_search(self, predict: Callable[[dict], dict], round_number: int) -> list[dict]:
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
    def within(predicted: dict[str, float], simulated: Evaluation) -> bool:
        """Whether the model predicted each of the point's dc figures and its t90 within its stated error."""
        for name, value in predicted.items():
            kind = "t90" if name == "t90_ss_cold" else name.split("_")[-1]
            if kind not in PREDICTION_BOUNDS or not name.startswith(("dc_", "t90")):
                continue
            if name not in simulated.figures:
                return False
            error = abs(value - simulated.figures[name])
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
    from . import sample
    return outcome_of(sample.simulate(name, values, work, parts=("dc", "held"), netlist=netlist))


INCUMBENT_PARTS = (*(f"rise_{corner}" for corner in CORNERS), "leak", "half",
                   *(f"sample_{sample}" for sample in range(1, SAMPLES + 1)))


def simulate_part(name: str, values: dict, work: Path, part: str, netlist: Path | None = None,
                  half_reasons: bool = False) -> Outcome:
    """One of the incumbent's own runs, in a folder of its own, on the estimate netlist or on `netlist`."""
    from . import sample, spice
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
    """The fitted hand-equation model of rectifier3, with each point's template and estimate kept."""

    def __init__(self):
        from . import characterise
        self.table = characterise.load()
        self.drawn: dict[tuple, tuple] = {}

    def equations(self, values: dict):
        from . import extract, model, template
        if key(values) not in self.drawn:
            point = design.from_mapping({"cell": "rectifier3", "parameters": values})
            cell = template.build(point, cuts=False)
            self.drawn[key(values)] = (model.Model(point, extract.estimate(cell), self.table), cell.area_um2)
        return self.drawn[key(values)]

    def derive(self, values: dict, figures: dict[str, float]) -> dict[str, float]:
        derived = {"area": self.equations(values)[1]}
        minutes = ci_minutes(values, figures)
        if minutes is not None:
            derived["ci_minutes"] = minutes
        return derived

    def predict(self, values: dict, factors: dict) -> dict[str, float]:
        from . import model
        from .spice import SimulationError
        equations, area = self.equations(values)
        figures = {"area": area}
        for corner in CORNERS:
            try:
                operation = equations.solve(corner, factors=factors[corner])
            except model.ModelError:
                continue
            figures[f"dc_{corner}_vout"] = operation.vout
            figures[f"dc_{corner}_pce"] = operation.pce
        try:
            figures["t90_ss_cold"] = 1e6 * equations.t90("ss_cold", factors["ss_cold"])
        except (model.ModelError, SimulationError):
            pass
        figures.update(self.derive(values, figures))
        return {name: float(value) for name, value in figures.items()}

    def fit(self, evaluations: list[Evaluation], incumbent: Evaluation, delta: float, previous):
        """Factors of each corner fitted on the simulated points within delta of the best one."""
        from . import fit, model
        usable = [evaluation for evaluation in evaluations
                  if all(f"dc_{corner}_vout" in evaluation.figures for corner in CORNERS)]
        if len(usable) < 2 * len(fit.SEARCHED):
            raise FitFailed(f"{len(usable)} points with settled dc runs, fewer than twice the "
                            f"{len(fit.SEARCHED)} factors")
        points = {evaluation.key: fit.Point(str(evaluation.key), {name: float(value) for name, value in
                                                                 evaluation.values.items()}, evaluation.figures)
                  for evaluation in usable}
        centre = incumbent if incumbent.key in points else min(usable, key=Evaluation.rank)
        near, _ = fit.neighbours(list(points.values()), points[centre.key], delta, len(fit.SEARCHED))
        equations = {point.name: self.equations(point.parameters())[0] for point in near}
        factors = {}
        for corner in CORNERS:
            start = previous[corner] if previous else model.Factors()
            try:
                factors[corner] = fit.fit(near, equations, corner, start)
            except fit.FitError as error:
                raise FitFailed(str(error)) from None
        return (lambda values: self.predict(values, factors)), factors


def rectifier_problem() -> Problem:
    equations = RectifierModel()
    return Problem(simulate_candidate, simulate_part, INCUMBENT_PARTS, equations.fit, equations.derive)


def write_design(path: Path, values: dict, first_line: str) -> None:
    lines = [f"# {first_line}", 'cell = "rectifier3"', "", "[parameters]"]
    lines += [f"{name} = {values[name]!r}" for name in NAMES]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def plot(log: Path, out: Path) -> None:
    """Cost against evaluations, like Figure 7 of the paper, from a sizing log."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    recorded = log_rows(log)
    model = [(int(row["index"]), float(row["cost"])) for row in recorded if row["source"] == "model"]
    simulated = [(int(row["index"]), float(row["cost"])) for row in recorded
                 if row["source"] == "simulated" and row["stage"] != "incumbent"]
    figure, axes = pyplot.subplots(figsize=(7, 4))
    if model:
        axes.scatter(*zip(*model), s=2, color="0.65", label="model evaluation")
    if simulated:
        axes.scatter(*zip(*simulated), s=14, color="tab:red", label="simulated evaluation")
    axes.axhline(0, color="0.3", linewidth=0.8)
    axes.set_yscale("symlog", linthresh=0.01)
    axes.set_xlabel("evaluation")
    axes.set_ylabel("cost (shortfall above 0, area / 36000 um2 - 1 below)")
    axes.legend(loc="upper right")
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=120)
    pyplot.close(figure)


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
