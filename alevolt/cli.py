"""The alevolt command."""

from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import checkmodel
from . import design as design_module
from . import evaluate, extract, parasitics, processes, sample, spice, template, views
from .errors import (ERRORS, DeviceLookupError, DeviceTableError, FitError, ModelCheckError, ModelError,
                     NoFeasiblePoint, SimulationError, SizingError, fail)
from .sizing import loop, problem
from .sizing.common import MINIMUM_BUDGET, Settings
from .sizing.log import Log, read_log

EFFECT_VOUT = 0.020
EFFECT_PCE = 2.0


def draw(arguments: argparse.Namespace) -> int:
    for path in views.write(arguments.design, arguments.build, estimate=arguments.estimate):
        print(f"wrote {path}")
    return 0


def effect(design_path: str, work: Path) -> list[tuple[str, float, float, float, bool]]:
    """The dc bench at tt on the estimated netlist and on Magic's, with wire resistance in both."""
    point = design_module.load(design_path)
    cell = template.build(point, cuts=False)
    estimated = work / f"{point.cell}_estimate.spice"
    estimated.parent.mkdir(parents=True, exist_ok=True)
    estimated.write_text(extract.simulation_netlist(cell, extract.estimate(cell)))
    magic = parasitics.rc_extraction(Path(design_path))
    deck = spice.ROOT / "benches" / "dc.sp"
    with ThreadPoolExecutor(2) as pool:
        on_estimate = pool.submit(spice.run, deck, "tt", work / "dc_estimate", None, estimated)
        on_magic = pool.submit(spice.run, deck, "tt", work / "dc_extracted_rc", None, magic)
        first, second = on_estimate.result(), on_magic.result()
    return compare_effect(first, second)


def compare_effect(estimate: dict[str, float], magic: dict[str, float]) -> list[tuple[str, float, float, float, bool]]:
    for name in ("vout", "pce"):
        if name not in estimate or name not in magic:
            raise SimulationError(f"a dc run at tt printed no {name}")
    vout = abs(estimate["vout"] - magic["vout"])
    pce = abs(estimate["pce"] - magic["pce"])
    return [("dc.vout (V)", estimate["vout"], magic["vout"], vout, vout <= EFFECT_VOUT),
            ("dc.pce (%)", estimate["pce"], magic["pce"], pce, pce <= EFFECT_PCE)]


def check_parasitics(arguments: argparse.Namespace) -> int:
    rows = parasitics.check(Path(arguments.design))
    print(f"design point {arguments.design}")
    print(parasitics.table(rows))
    row = parasitics.worst(rows)
    print(f"worst net {row.net}: {row.error * 1e15:+.2f} fF against a bound of {row.bound * 1e15:.2f} fF")
    passed = all(row.passed for row in rows)
    if arguments.effect:
        print(f"\n{'figure':12} {'estimate':>10} {'Magic rc':>10} {'difference':>11}  verdict")
        for name, estimated, magic, difference, good in effect(arguments.design, Path(arguments.work)):
            print(f"{name:12} {estimated:10.4f} {magic:10.4f} {difference:11.4f}  {'pass' if good else 'MISS'}")
            passed = passed and good
    return 0 if passed else 1


def sample_points(arguments: argparse.Namespace) -> int:
    rows = sample.run_sample(arguments.points, arguments.seed, Path(arguments.out), Path(arguments.work),
                             arguments.workers, arguments.weak, arguments.pool, arguments.settled)
    counts = ", ".join(f"{number} at {corner}" for corner, number in sample.settled_points(rows).items())
    print(f"wrote {arguments.out}, {len(rows)} points, {sum(1 for row in rows if row['reasons'])} with a reason, "
          f"settled {counts}, {sample.weak_points(rows)} of them at ss_cold with a stage 3 under "
          f"{sample.WEAK_STAGE} V")
    return 0


class Reporter:
    """Progress lines, with a bar of the simulated points kept below them where the output is a terminal."""

    def __init__(self, stream=sys.stdout):
        self.stream = stream
        self.bar = stream.isatty()
        self.shown = ""

    def line(self, text: str) -> None:
        if self.shown:
            self.stream.write("\r\033[K")
        self.stream.write(text + "\n")
        if self.shown:
            self.stream.write(self.shown)
        self.stream.flush()

    def tick(self, done: int, budget: int) -> None:
        if not self.bar:
            return
        width = 30
        filled = width * min(done, budget) // max(budget, 1)
        self.shown = f"[{'#' * filled}{'.' * (width - filled)}] {done} of {budget} points"
        self.stream.write("\r\033[K" + self.shown)
        self.stream.flush()

    def close(self) -> None:
        if self.shown:
            self.stream.write("\n")
            self.stream.flush()
            self.shown = ""


def size(arguments: argparse.Namespace) -> int:
    if arguments.plain and not arguments.against:
        return fail(ValueError("--plain needs --against, the log of the combined loop to reach"))
    if not arguments.plain and not arguments.out:
        return fail(ValueError("give --out, the design point to write"))
    if arguments.workers < 1:
        return fail(ValueError(f"--workers {arguments.workers} is below 1"))
    try:
        logged = read_log(Path(arguments.resume))[0] if arguments.resume else {}
        seed = arguments.seed if arguments.seed is not None else int(logged.get("seed", 1))
        budget = arguments.budget if arguments.budget is not None else int(logged.get("budget", 120))
    except SizingError as error:
        return fail(error)
    except ValueError:
        return fail(ValueError(f"{arguments.resume} names a seed or budget that is not a whole number"))
    if seed < 0:
        return fail(ValueError(f"--seed {seed} is below 0"))
    if not arguments.plain and budget < MINIMUM_BUDGET:
        return fail(ValueError(f"--budget {budget} is below {MINIMUM_BUDGET}, the points of the starting hypercube"))

    out, log_path, work = sizing_paths(arguments.out or f"build/size/plain_seed{seed}.toml", arguments.log,
                                       arguments.resume, arguments.work)
    settings = Settings(budget=budget, seed=seed)
    spice.ready(None)
    command = " ".join(["alevolt", *sys.argv[1:]]) if sys.argv[1:2] == ["size"] else "alevolt size"
    first_line = f"Made by {command}, at commit {sample.commit()}, seed {seed}"
    reporter = Reporter()

    try:
        against = Path(arguments.against) if arguments.plain else None
        if against is not None:
            settings, area, runs = loop.plain_settings(settings, against)
        log = Log(log_path, settings, bool(arguments.resume), command, against=against)
        with processes.pool(arguments.workers) as executor:
            if against is not None:
                loop.size_plain(problem.rectifier_problem(), settings, executor, work, log, area, runs,
                                reporter.line, reporter.tick)
                return 0
            loop.size(problem.rectifier_problem(), settings, executor, work, log, out, first_line,
                      log_path.with_suffix(".png"), reporter.line, reporter.tick)
            return 0
    except NoFeasiblePoint as error:
        reporter.close()
        fail(error)
        return 1
    except (SizingError, DeviceTableError) as error:
        reporter.close()
        return fail(error)
    finally:
        reporter.close()


def sizing_paths(out: str, log: str | None, resume: str | None, work: str | None) -> tuple[Path, Path, Path]:
    """The design point, the log and the run folder of a sizing run, the last two named after the first."""
    out_path = Path(out)
    return out_path, Path(resume or log or out_path.with_suffix(".csv")), Path(work or out_path.with_suffix(""))


def check_model(arguments: argparse.Namespace) -> int:
    try:
        report = checkmodel.check(Path(arguments.fit), Path(arguments.check), arguments.resimulate)
    except (*ERRORS, DeviceLookupError, DeviceTableError, FitError, ModelCheckError, ModelError) as error:
        return fail(error)
    print(f"{'corner':8} {'nmos shift':>11} {'pmos shift':>11} {'gate scale':>11}  on a bound")
    for corner, chosen in report.factors.items():
        print(f"{corner:8} {chosen.nmos_threshold:11.4f} {chosen.pmos_threshold:11.4f} "
              f"{chosen.gate_capacitance:11.4f}  {', '.join(report.on_bound[corner]) or 'none'}")
    print(f"\n{'point':10} {'corner':8} {'figure':6} {'ngspice':>10} {'unfitted':>10} {'fitted':>10} {'error':>9}  "
          "verdict")
    for before, after in zip(report.unfitted, report.fitted):
        print(f"{after.point:10} {after.corner:8} {after.figure:6} {after.simulated:10.4g} {before.predicted:10.4g} "
              f"{after.predicted:10.4g} {after.size:9.4g}  {'pass' if after.passed else 'MISS'}")
    print(f"\n{'figure':6} {'corner':8} {'bound':>6} {'unfitted largest':>17} {'median':>8} "
          f"{'fitted largest':>15} {'median':>8} {'at point':>9}  verdict")
    worst_before, worst_after = checkmodel.largest(report.unfitted), checkmodel.largest(report.fitted)
    for key in sorted(worst_after):
        kind, corner = key
        before, after = worst_before[key], worst_after[key]
        print(f"{kind:6} {corner:8} {checkmodel.BOUNDS[kind]:6.3g} {before.size:17.4g} "
              f"{checkmodel.median(report.unfitted, kind, corner):8.4g} {after.size:15.4g} "
              f"{checkmodel.median(report.fitted, kind, corner):8.4g} {after.point:>9}  "
              f"{'pass' if after.passed else 'MISS'}")
    if report.resimulated:
        print(f"\n{' and '.join(report.resimulated)} read at tt as in the CSV, within 1 mV and 0.1 points")
    return 0 if report.passed else 1


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="alevolt")
    commands = parser.add_subparsers(dest="command", required=True)

    drawing = commands.add_parser("draw", help="write the GDS, LEF and LVS netlist of a design point",
                                  description=views.DESCRIPTION)
    views.add_arguments(drawing)
    drawing.set_defaults(run=draw)

    checking = commands.add_parser("check-parasitics", help="compare the in-loop estimate with Magic",
                                   description="Extract the views in build/ with signoff extract and compare each "
                                               "net's capacitance with the in-loop estimate of the same design point.")
    checking.add_argument("design", nargs="?", default="designs/rectifier3.toml",
                          help="design point, which must be the one drawn in build/ (default designs/rectifier3.toml)")
    checking.add_argument("--effect", action="store_true",
                          help="also compare the dc bench at tt on the estimate and on Magic's extraction with wire "
                               "resistance")
    checking.add_argument("--work", default="build/check_parasitics", help="folder for the dc runs of --effect")
    checking.set_defaults(run=check_parasitics)

    sampling = commands.add_parser("sample", help="simulate a Latin hypercube of the box on the estimate netlist",
                                   description="Simulate dc at every corner, half at tt, the load line at ss_cold "
                                               "and leak at tt and ff_hot on the estimate netlist of each point of "
                                               "a fixed-seed Latin hypercube, and write them to a CSV.")
    sampling.add_argument("--points", type=int, default=48, help="points of the hypercube (default 48)")
    sampling.add_argument("--seed", type=int, default=1, help="seed of the hypercube (default 1)")
    sampling.add_argument("--weak", type=int, default=0,
                          help="go on drawing until this many points settled at ss_cold have a stage 3 under 0.2 V "
                               "there")
    sampling.add_argument("--settled", type=int, default=0,
                          help="go on drawing until this many points have all their runs settled at each corner")
    sampling.add_argument("--pool", type=int, default=None, help="points the hypercube holds for --weak and --settled")
    sampling.add_argument("--out", default="build/sample/points.csv", help="CSV to write")
    sampling.add_argument("--work", default="build/sample/runs", help="folder for the runs, one a point")
    sampling.add_argument("--workers", type=int, default=2, help="points simulated at a time")
    sampling.set_defaults(run=sample_points)

    modelling = commands.add_parser("check-model", help="fit the model and compare it with ngspice on check points",
                                    description="Fit the model's factors on the fit points, predict every check "
                                                "point and compare each figure with its bound.")
    modelling.add_argument("--fit", default="tests/cases/model_fit_points.csv", help="CSV of the fit points")
    modelling.add_argument("--check", default="tests/cases/model_check_points.csv", help="CSV of the check points")
    modelling.add_argument("--resimulate", type=int, default=0,
                           help="simulate the dc run at tt of this many check points again, to show the CSV is current")
    modelling.set_defaults(run=check_model)

    sizing = commands.add_parser("size", help="size rectifier3 with the combined loop",
                                 description="Size rectifier3 on the estimate netlist: a Latin hypercube, rounds of "
                                             "differential evolution on the fitted model inside a trust region, and "
                                             "a Hooke-Jeeves finish. Every evaluation goes into a CSV log, and a plot "
                                             "of the cost against evaluations goes beside it.")
    sizing.add_argument("--budget", type=int, default=None,
                        help="simulated points at most, at least 12; a model round needs 17 "
                             "(default 120, or that of the log of --resume)")
    sizing.add_argument("--seed", type=int, default=None,
                        help="seed of every random draw (default 1, or that of the log of --resume)")
    sizing.add_argument("--workers", type=int, default=2, help="runs at a time, one core each (default 2)")
    sizing.add_argument("--out", help="design point to write, such as build/size/NAME.toml, also with --resume")
    sizing.add_argument("--plain", action="store_true",
                        help="run plain differential evolution on simulated costs until it reaches the result of the "
                             "combined loop's log given by --against, or ten times its runs")
    sizing.add_argument("--against", default=None, metavar="LOG", help="log of the combined loop, for --plain")
    sizing.add_argument("--log", default=None,
                        help="CSV log of every evaluation (default build/size/NAME.csv, NAME being the stem of --out)")
    sizing.add_argument("--resume", default=None, metavar="LOG",
                        help="continue the run of this log, taking its simulated points from it")
    sizing.add_argument("--work", default=None, help="folder for the runs, one a point (default build/size/NAME)")
    sizing.set_defaults(run=size)

    evaluate.add_parser(commands)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except ERRORS as error:
        return fail(error)


if __name__ == "__main__":
    sys.exit(main())
