"""The cycle-averaged model fitted on the fit points and compared with ngspice on the check points."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from . import cyclecheck, discharge, fit, lookup, sample
from .cyclecheck import BOUNDS, CHECK_POINTS, CORNERS, FIT_POINTS, Error, largest, median
from .cycle_model import Factors
from .errors import ModelCheckError
from .provenance import ROOT

WORK = ROOT / "build" / "check_model"

RESIMULATED_VOUT = 0.001
RESIMULATED_PCE = 0.1

__all__ = ["BOUNDS", "CHECK_POINTS", "FIT_POINTS", "Error", "Report", "check", "largest", "median"]


@dataclass
class Report:
    factors: dict[str, Factors] = field(default_factory=dict)
    on_bound: dict[str, list[str]] = field(default_factory=dict)
    unfitted: list[Error] = field(default_factory=list)
    fitted: list[Error] = field(default_factory=list)
    resimulated: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return all(error.passed for error in self.fitted)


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


def check(fit_path: Path = FIT_POINTS, check_path: Path = CHECK_POINTS, resimulated: int = 0,
          lookups: Path = lookup.WORK) -> Report:
    fit_points, check_points = fit.read_points(fit_path), fit.read_points(check_path)
    for path in (fit_path, check_path):
        current_hashes(path)
    report = Report()
    for corner in CORNERS:
        training = cyclecheck.prepare(fit_points, corner, lookups)
        checked = cyclecheck.prepare(check_points, corner, lookups)
        report.factors[corner], report.on_bound[corner] = cyclecheck.fitted(training)
        for factors, found in ((Factors(), report.unfitted), (report.factors[corner], report.fitted)):
            found += cyclecheck.errors(checked, factors) + cyclecheck.t90_errors(checked, factors)
    for corner in discharge.CORNERS:
        report.unfitted += discharge.errors(check_points, corner, Factors(), lookups)
        report.fitted += discharge.errors(check_points, corner, discharge.factors_of(report.factors, corner), lookups)
    if resimulated:
        report.resimulated = resimulate(check_points, resimulated)
    return report
