"""The fitted model against ngspice on points that the fit never saw."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from . import characterise, fit, model, sample, spice
from .errors import ModelCheckError
from .provenance import ROOT

FIT_POINTS = ROOT / "tests" / "cases" / "model_fit_points.csv"
CHECK_POINTS = ROOT / "tests" / "cases" / "model_check_points.csv"
WORK = ROOT / "build" / "check_model"

BOUNDS = fit.BOUNDS
RESIMULATED_VOUT = 0.001
RESIMULATED_PCE = 0.1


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
            if self.simulated <= 0 or self.predicted <= 0:
                return math.inf
            return max(self.predicted / self.simulated, self.simulated / self.predicted)
        return abs(self.predicted - self.simulated)

    @property
    def passed(self) -> bool:
        return self.size <= BOUNDS[self.kind]


def current_hashes(path: Path) -> None:
    """The CSV must name today's decks and template."""
    recorded = {}
    for line in path.read_text().splitlines():
        if line.startswith("# sha256 "):
            _, _, name, digest = line.split()
            recorded[name] = digest
    if recorded != sample.hashes():
        changed = sorted(name for name in sample.hashes() if recorded.get(name) != sample.hashes()[name])
        raise ModelCheckError(f"{path} was sampled with other {', '.join(changed) or 'files'}; "
                              "run alevolt sample again")


def errors(check: list[fit.Point], equations: dict[str, model.Model],
           factors: dict[str, model.Factors]) -> list[Error]:
    result = []
    for point in check:
        for corner in fit.CORNERS:
            found = fit.predicted(equations[point.name], corner, factors[corner], point.figures)
            for name, value in found.items():
                if name.startswith("held"):
                    continue
                figure = "idis" if name.startswith("idis") else name.split("_")[-1]
                result.append(Error(point.name, corner, figure, point.figures[name], value))
        if "t90_ss_cold" in point.figures:
            try:
                t90 = 1e6 * equations[point.name].t90("ss_cold", factors["ss_cold"])
            except (model.ModelError, spice.SimulationError):
                t90 = math.inf
            result.append(Error(point.name, "ss_cold", "t90", point.figures["t90_ss_cold"], t90))
    return result


def largest(found: list[Error]) -> dict[tuple[str, str], Error]:
    """The largest error of each kind of figure at each corner, as a share of its bound."""
    result: dict[tuple[str, str], Error] = {}
    for error in found:
        key = (error.kind, error.corner)
        if key not in result or error.size / BOUNDS[error.kind] > result[key].size / BOUNDS[result[key].kind]:
            result[key] = error
    return result


def resimulate(check: list[fit.Point], count: int, work: Path = WORK) -> list[str]:
    """The first check points with a settled dc run at tt, simulated again, which must read as in the CSV."""
    misses = []
    chosen = [point for point in check if "dc_tt_vout" in point.figures][:count]
    if len(chosen) < count:
        raise ModelCheckError(f"only {len(chosen)} check points have a settled dc run at tt")
    for point in chosen:
        row = sample.simulate(f"resimulated_{point.name}", point.parameters(), work, corners=("tt",), parts=("dc",),
                              retries=sample.SAMPLE_RETRIES)
        if not row.get("dc_tt_vout"):
            raise ModelCheckError(f"the dc run at tt of {point.name} gave no figures: {row['reasons']}")
        vout, pce = float(row["dc_tt_vout"]), float(row["dc_tt_pce"])
        if abs(vout - point.figures["dc_tt_vout"]) > RESIMULATED_VOUT or \
                abs(pce - point.figures["dc_tt_pce"]) > RESIMULATED_PCE:
            misses.append(f"{point.name} reads {vout:.4f} V and {pce:.2f} % at tt now, against "
                          f"{point.figures['dc_tt_vout']:.4f} V and {point.figures['dc_tt_pce']:.2f} % in the CSV")
    if misses:
        raise ModelCheckError(f"the check points are stale: {'; '.join(misses)}; run alevolt sample again")
    return [point.name for point in chosen]


def check(fit_path: Path = FIT_POINTS, check_path: Path = CHECK_POINTS, resimulated: int = 0) -> tuple[
        dict[str, model.Factors], list[Error], list[str]]:
    fitted, checked = fit.read_points(fit_path), fit.read_points(check_path)
    for path in (fit_path, check_path):
        current_hashes(path)
    table = characterise.load()
    equations = fit.models(fitted + checked, table)
    factors = {corner: fit.fit(fitted, equations, corner) for corner in fit.CORNERS}
    current = resimulate(checked, resimulated) if resimulated else []
    return factors, errors(checked, equations, factors), current
