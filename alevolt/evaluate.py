"""The figures of one design point from the sizing loop's own runs, on its estimate netlist or on Magic's."""

from __future__ import annotations

import argparse
import math
import shutil
import subprocess
import tomllib
from concurrent.futures import Executor, as_completed
from dataclasses import dataclass
from functools import partial
from pathlib import Path
from typing import Callable

from . import design as design_module
from . import processes, provenance, sample, spice, template, views
from .errors import ERRORS, EvaluationError, fail
from .parasitics import toml_value
from .pdk import kit_environment
from .provenance import ROOT
from .sizing import common, problem
from .sizing.common import Outcome
from .spice import LIMITS

CONFIG = ROOT / "signoff" / "rectifier.toml"
CELL = "rectifier3"
CANDIDATE = "candidate"
INCUMBENT = "incumbent"
# the figures of each bench that the loop's runs give
LOOP_FIGURES = {"dc": sample.DC_FIGURES, "half": ("vout", "pce"), "leak": ("idis",), "rise": ("t90",)}
# what a run writes under --work, emptied before the next run
WRITTEN = (CANDIDATE, INCUMBENT, "views", "extracted", "signoff", "extract.toml")


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    low: float | None
    high: float | None
    corners: tuple[str, ...]
    samples: int = 0
    stretch: bool = False

    @property
    def bench(self) -> str:
        return self.figure.split(".", 1)[0]

    @property
    def limited(self) -> bool:
        return self.low is not None or self.high is not None

    @property
    def gates(self) -> bool:
        return self.limited and not self.stretch

    def margin(self, value: float) -> float:
        """The distance from the nearer limit, below zero outside."""
        return min(value - self.low if self.low is not None else math.inf,
                   self.high - value if self.high is not None else math.inf)

    def meets(self, value: float) -> bool:
        return self.margin(value) >= 0

    def limit(self) -> str:
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f">= {self.low:g}"
        if self.high is not None:
            return f"<= {self.high:g}"
        return "-"

    def places(self) -> list[tuple[str, int]]:
        """Each corner and sample of the row; the area has one place, the template."""
        if self.bench == CELL:
            return [("", 0)]
        if self.samples:
            return [(corner, number) for corner in self.corners for number in range(1, self.samples + 1)]
        return [(corner, 0) for corner in self.corners]


def source(row: Row, corner: str, number: int = 0) -> tuple[str, str, str]:
    """The loop's name of the figure at one place of a row, the job that gives it and the label of its run."""
    bench, figure = row.figure.split(".", 1)
    if bench == CELL and figure == "area_um2":
        return "area", "", ""
    if figure not in LOOP_FIGURES.get(bench, ()):
        raise EvaluationError(f"row {row.name} reads {row.figure}, which the loop's runs do not give")
    if number and bench != "dc":
        raise EvaluationError(f"row {row.name} samples mismatch on {bench}, and the loop samples the dc run alone")
    if bench == "dc" and number:
        return f"dc_{corner}_sample{number}_{figure}", f"sample_{number}", f"dc_{corner}_sample{number}"
    if bench == "dc":
        return f"dc_{corner}_{figure}", CANDIDATE, f"dc_{corner}"
    if bench == "half":
        return f"half_{corner}_{figure}", "half", f"half_{corner}"
    if bench == "leak":
        return f"{figure}_{corner}", "leak", f"leak_{corner}"
    return f"rise_{corner}_{figure}", f"rise_{corner}", f"rise_{corner}"


def planned(row: Row, corner: str, number: int) -> bool:
    """Whether the loop runs this place: leak at tt and ff_hot, half and the mismatch samples at tt."""
    if row.bench == CELL:
        return True
    if corner not in common.CORNERS:
        return False
    if number or row.bench == "half":
        return corner == "tt"
    if row.bench == "leak":
        return corner in sample.LEAK_CORNERS
    return True


def rows(limits: Path = LIMITS) -> list[Row]:
    """The specification's rows, each checked to be one that the loop's runs can give."""
    try:
        data = tomllib.loads(limits.read_text())
    except OSError as error:
        raise EvaluationError(f"{limits}: cannot read the specification ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise EvaluationError(f"{limits}: not valid TOML ({error})") from None
    try:
        corners = tuple(entry["name"] for entry in data["corner"])
    except (KeyError, TypeError):
        raise EvaluationError(f"{limits}: no [[corner]] table with a name in each") from None
    result = []
    for entry in data.get("spec", []):
        name, figure = entry.get("name"), entry.get("figure")
        if not isinstance(name, str) or not isinstance(figure, str) or "." not in figure:
            raise EvaluationError(f"{limits}: a [[spec]] row needs a name and a figure BENCH.NAME")
        bounds = [entry.get(key) for key in ("min", "max")]
        if any(bound is not None and (isinstance(bound, bool) or not isinstance(bound, (int, float)))
               for bound in bounds):
            raise EvaluationError(f"{limits}: row {name} has a limit that is not a number")
        try:
            row = Row(name, figure, str(entry.get("unit", "")), *bounds, tuple(entry.get("corners", corners)),
                      int(entry.get("samples", 0)), bool(entry.get("stretch", False)))
        except (TypeError, ValueError):
            raise EvaluationError(f"{limits}: row {name} has corners or samples that cannot be read") from None
        unknown = set(row.corners) - set(corners)
        if unknown:
            raise EvaluationError(f"{limits}: row {name} names corner {sorted(unknown)[0]}, which is not defined")
        if row.samples and row.samples != common.SAMPLES:
            raise EvaluationError(f"{limits}: row {name} asks for {row.samples} samples, and the loop runs "
                                  f"{common.SAMPLES}")
        if "statistic" in entry:
            raise EvaluationError(f"{limits}: row {name} judges a statistic of its samples, which the loop does not")
        if set(entry.get("at", {})) - ({"temp"} if row.bench == "leak" else set()):
            raise EvaluationError(f"{limits}: row {name} fixes conditions that the loop's runs do not set")
        for corner, number in row.places():
            source(row, corner, number)
        if row.gates and not any(planned(row, corner, number) for corner, number in row.places()):
            raise EvaluationError(f"{limits}: row {name} has no place that the loop runs")
        result.append(row)
    if not result:
        raise EvaluationError(f"{limits}: no [[spec]] rows")
    return result


@dataclass(frozen=True)
class Cell:
    corner: str
    sample: int
    value: float | None
    reason: str = ""
    run: bool = True

    @property
    def place(self) -> str:
        if not self.corner:
            return "template"
        return f"{self.corner} sample {self.sample}" if self.sample else self.corner


@dataclass(frozen=True)
class Judged:
    row: Row
    cells: tuple[Cell, ...]
    target: tuple[float, bool] | None

    @property
    def missing(self) -> list[Cell]:
        return [cell for cell in self.cells if cell.run and cell.value is None]

    @property
    def measured(self) -> list[Cell]:
        return [cell for cell in self.cells if cell.value is not None]

    def worst_of(self, cells: list[Cell]) -> Cell:
        return min(cells, key=lambda cell: self.row.margin(cell.value))

    @property
    def worst(self) -> Cell | None:
        if not self.row.limited or self.missing or not self.measured:
            return None
        return self.worst_of(self.measured)

    @property
    def state(self) -> str:
        if not self.row.limited:
            return "no limit"
        if self.missing:
            return "fail"
        return "pass" if self.row.meets(self.worst.value) else "miss"

    @property
    def verdict(self) -> str:
        if self.row.stretch and self.row.limited:
            return f"{self.state} (stretch)"
        return self.state.upper() if self.state in ("fail", "miss") else self.state


def reason(outcomes: dict[str, Outcome], job: str, label: str) -> str:
    """Why a run gave no figure: the job's reasons that name the run, else all of them."""
    found = outcomes[job].reasons
    named = [text for text in found if text.startswith(label) or text.startswith("not drawn")]
    return "; ".join(named or found) or "the run gave no figure and no reason"


def judge(row: Row, outcomes: dict[str, Outcome], area: float) -> Judged:
    figures = {"area": area}
    for outcome in outcomes.values():
        figures.update(outcome.figures)
    cells = []
    for corner, number in row.places():
        name, job, label = source(row, corner, number)
        if not planned(row, corner, number):
            cells.append(Cell(corner, number, None, run=False))
        elif name in figures and math.isfinite(figures[name]):
            cells.append(Cell(corner, number, figures[name]))
        else:
            cells.append(Cell(corner, number, None, reason(outcomes, job, label)))
    return Judged(row, tuple(cells), common.target(source(row, *row.places()[0])[0]))


def number(value: float) -> str:
    return f"{value:.0f}" if abs(value) >= 1e4 else f"{value:.5g}"


def bound(target: tuple[float, bool] | None) -> str:
    if target is None:
        return "-"
    return f"{'>=' if target[1] else '<='} {target[0]:g}"


def corner_text(judged: Judged, corner: str) -> str:
    cells = [cell for cell in judged.cells if cell.corner == corner]
    if not cells:
        return ""
    if not any(cell.run for cell in cells):
        return "-"
    if any(cell.run and cell.value is None for cell in cells):
        return "no figure"
    measured = [cell for cell in cells if cell.value is not None]
    return number(judged.worst_of(measured).value)


def table(judged: list[Judged], corners: tuple[str, ...]) -> list[str]:
    header = ["row", "unit", *corners, "worst", "at", "target", "limit", "verdict"]
    lines = [header]
    for one in judged:
        worst = one.worst
        lines.append([one.row.name, one.row.unit, *(corner_text(one, corner) for corner in corners),
                      number(worst.value) if worst else "", worst.place if worst else "",
                      bound(one.target), one.row.limit(), one.verdict])
    widths = [max(len(line[column]) for line in lines) for column in range(len(header))]
    left = {0, 1, header.index("at"), header.index("verdict")}
    return ["  ".join(text.ljust(width) if column in left else text.rjust(width)
                      for column, (text, width) in enumerate(zip(line, widths))).rstrip() for line in lines]


def notes(judged: list[Judged], outcomes: dict[str, Outcome]) -> list[str]:
    lines, told = [], set()
    for one in judged:
        if one.row.samples:
            for corner in dict.fromkeys(cell.corner for cell in one.cells if cell.run):
                listed = [number(cell.value) if cell.value is not None else "no figure"
                          for cell in one.cells if cell.corner == corner]
                lines.append(f"{one.row.name} at {corner}, samples 1 to {one.row.samples}: {' '.join(listed)} "
                             f"{one.row.unit}")
        for cell in one.missing:
            lines.append(f"{one.row.name} at {cell.place}: {cell.reason}")
            told.update(cell.reason.split("; "))
    if any(not cell.run for one in judged for cell in one.cells):
        lines.append(f"A '-' marks a place that the loop does not run. It runs leak at "
                     f"{' and '.join(sample.LEAK_CORNERS)} and half at tt alone, and signoff judges the rest.")
    t90 = outcomes[CANDIDATE].figures.get("t90_ss_cold")
    if t90 is not None:
        lines.append(f"The load line at ss_cold gives a t90 of {number(t90)} us, against the loop's target of "
                     f"{common.T90_TARGET:g} us.")
    for job, outcome in outcomes.items():
        for text in outcome.reasons:
            if text not in told:
                lines.append(f"{job}: {text}")
                told.add(text)
    return lines


def failed_runs(outcomes: dict[str, Outcome]) -> list[str]:
    """Reasons of every run but the half run's, which the loop ignores because only the stretch row reads it."""
    return [text for job, outcome in outcomes.items() if job != "half" for text in outcome.reasons]


def verdict(judged: list[Judged], outcomes: dict[str, Outcome]) -> tuple[str, int]:
    missed = [one.row.name for one in judged if one.row.gates and one.state == "miss"]
    failed = [one.row.name for one in judged if one.row.gates and one.state == "fail"]
    if not missed and not failed and not failed_runs(outcomes):
        return f"Every row with a limit is met, {sum(one.row.gates for one in judged)} of them.", 0
    words = []
    if missed:
        words.append(f"Missed: {', '.join(missed)}.")
    if failed:
        words.append(f"No figure for: {', '.join(failed)}.")
    if not missed and not failed:
        words.append("Every row with a limit is met, but a run failed, as listed above.")
    return " ".join(words), 1


@dataclass(frozen=True)
class Simulators:
    candidate: Callable[[str, dict, Path], Outcome]
    part: Callable[[str, dict, Path, str], Outcome]
    parts: tuple[str, ...] = problem.INCUMBENT_PARTS


def estimate_part(name: str, values: dict, work: Path, part: str, netlist: Path | None = None) -> Outcome:
    return problem.simulate_part(name, values, work, part, netlist, half_reasons=True)


ESTIMATE = Simulators(problem.simulate_candidate, estimate_part)


def extract_config(cell: str, drawn: Path, written: Path, config: Path = CONFIG) -> Path:
    """A configuration with the limits and the cell of `config`, whose views come from `drawn` in place of build/."""
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise EvaluationError(f"{config}: not valid TOML ({error})") from None
    found = [entry for entry in data.get("cell", []) if entry.get("name") == cell]
    if len(found) != 1 or "include" not in data:
        raise EvaluationError(f"{config} has no include and single cell {cell}")

    def moved(path: str) -> str:
        if not path.startswith("build/"):
            raise EvaluationError(f"{config}: {path} of cell {cell} does not lie in build/")
        return str(drawn.resolve() / path.removeprefix("build/"))

    entry = dict(found[0])
    for key in ("layout", "schematic"):
        entry[key] = moved(entry[key])
    entry["lef"] = [moved(path) for path in entry.get("lef", [])]
    lines = [f"include = {toml_value(data['include'])}", "", "[[cell]]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in entry.items()]
    written.parent.mkdir(parents=True, exist_ok=True)
    written.write_text("\n".join(lines) + "\n")
    return written


def extracted_netlist(design_path: str, work: Path) -> Path:
    """Magic's netlist of the point, drawn into WORK/views and extracted into WORK/extracted; build/ is left alone."""
    if shutil.which("signoff") is None:
        raise EvaluationError("signoff is not on PATH")
    point = design_module.load(design_path)
    work = work.resolve()
    views.write(design_path, str(work / "views"))
    config = extract_config(point.cell, work / "views", work / "extract.toml")
    done = subprocess.run(["signoff", "extract", str(config), point.cell, "--to", str(work / "extracted"),
                           "--out", str(work / "signoff")], cwd=ROOT, capture_output=True, text=True,
                          env=kit_environment())
    if done.returncode != 0:
        lines = (done.stdout + done.stderr).strip().splitlines()
        raise EvaluationError(f"signoff extract failed: {lines[-1] if lines else f'exit code {done.returncode}'}")
    netlist = work / "extracted" / f"{point.cell}.spice"
    if not netlist.is_file():
        raise EvaluationError(f"signoff extract wrote no netlist at {netlist}")
    return netlist


def on_extracted(netlist: Path) -> Simulators:
    return Simulators(partial(problem.simulate_candidate, netlist=netlist), partial(estimate_part, netlist=netlist))


def clear(work: Path) -> None:
    """Remove what an earlier evaluation wrote into `work`, which must not be the project's own folder or build/."""
    resolved = work.resolve()
    if resolved in (ROOT, provenance.BUILD, *ROOT.parents):
        raise EvaluationError(f"--work {work} holds the project's own files; give a folder of its own, such as "
                              "build/evaluate/NAME")
    for name in WRITTEN:
        if (work / name).is_dir():
            shutil.rmtree(work / name)
        else:
            (work / name).unlink(missing_ok=True)


def simulate(values: dict, simulators: Simulators, executor: Executor, work: Path,
             progress: Callable[[str], None]) -> dict[str, Outcome]:
    futures = {executor.submit(simulators.candidate, CANDIDATE, values, work): CANDIDATE}
    for part in simulators.parts:
        futures[executor.submit(simulators.part, INCUMBENT, values, work, part)] = part
    outcomes = {}
    for future in as_completed(futures):
        job = futures[future]
        outcomes[job] = future.result()
        progress(f"{job} done, {len(outcomes)} of {len(futures)}")
    return {job: outcomes[job] for job in futures.values()}


def say(line: str) -> None:
    print(line, flush=True)


def evaluate(arguments: argparse.Namespace, simulators: Simulators | None = None,
             executor: Executor | None = None, progress: Callable[[str], None] = say) -> int:
    if arguments.workers < 1:
        raise EvaluationError(f"--workers {arguments.workers} is below 1")
    point = design_module.load(arguments.design)
    values = provenance.parameters(point)
    specification = rows()
    corners = tuple(spice.corners())
    stem = Path(arguments.design).stem + ("_extracted" if arguments.extracted else "")
    work = Path(arguments.work or f"build/evaluate/{stem}")
    if simulators is None:
        spice.ready(None)
    clear(work)
    if simulators is None:
        simulators = on_extracted(extracted_netlist(arguments.design, work)) if arguments.extracted else ESTIMATE
    area = template.build(point, cuts=False).area_um2

    netlist = "Magic's netlist" if arguments.extracted else "the estimate netlist"
    progress(f"{arguments.design} on {netlist}, runs in {work}")
    with executor or processes.pool(arguments.workers) as pool:
        outcomes = simulate(values, simulators, pool, work, progress)
    judged = [judge(row, outcomes, area) for row in specification]
    said, code = verdict(judged, outcomes)
    for line in ["", *table(judged, corners), "", *notes(judged, outcomes), said]:
        progress(line)
    return code


def run(arguments: argparse.Namespace, simulators: Simulators | None = None, executor: Executor | None = None,
        progress: Callable[[str], None] = say) -> int:
    try:
        return evaluate(arguments, simulators, executor, progress)
    except (*ERRORS, EvaluationError) as error:
        return fail(error)


def add_parser(commands) -> None:
    evaluating = commands.add_parser(
        "evaluate", help="print every row of the specification at one design point from the sizing loop's runs",
        description="Run the sizing loop's own runs on the estimate netlist of a design point, or on Magic's netlist "
                    "of its drawn views, and print every row of the specification with its figure at each corner, "
                    "the loop's target, the limit and a verdict.")
    evaluating.add_argument("design", help="design point, such as designs/rectifier3_sized.toml")
    evaluating.add_argument("--extracted", action="store_true",
                            help="draw the point into WORK/views, extract it with signoff extract into "
                                 "WORK/extracted and run the benches on Magic's netlist; build/ is left alone")
    evaluating.add_argument("--work", default=None,
                            help="folder for the runs, one a run, emptied of an earlier evaluation first "
                                 "(default build/evaluate/NAME, or build/evaluate/NAME_extracted with --extracted, "
                                 "NAME being the stem of the design point)")
    evaluating.add_argument("--workers", type=int, default=2, help="runs at a time, one core each (default 2)")
    evaluating.set_defaults(run=run)
