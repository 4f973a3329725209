"""Second simulations of the figures that our benches compute: PCE, t90 and idis.

signoff re-runs our decks but takes their arithmetic as given, so each figure is compared here, at one
point, with an independent calculation.
"""

from __future__ import annotations

import argparse
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import provenance, spice
from .cli import ERRORS, fail
from .spice import SimulationError

ROOT = spice.ROOT
BENCHES = ROOT / "benches"
VALUES = provenance.SIGNOFF_RUN / "spec" / "values.csv"
WORK = ROOT / "build" / "benchcheck"

# bounds of the specification of our checks
STEP_PCE_POINTS = 1.0
STEP_VOUT_MV = 2.0
WAVEFORM_PCE_POINTS = 1.0
T90_RELATIVE = 0.10
IDIS_FACTOR = 2.0

SHORT_DC = {"cycles": "240", "window": "40"}


@dataclass(frozen=True)
class Comparison:
    name: str
    bench: float
    second: float
    error: float
    bound: float
    unit: str

    @property
    def passed(self) -> bool:
        return self.error <= self.bound

    def line(self) -> str:
        verdict = "pass" if self.passed else "MISS"
        return (f"{self.name:28} {self.bench:12.5g} {self.second:12.5g} {self.error:10.4g} "
                f"{self.bound:8.4g} {self.unit:8} {verdict}")


def absolute(name: str, bench: float, second: float, bound: float, unit: str) -> Comparison:
    return Comparison(name, bench, second, abs(bench - second), bound, unit)


def relative(name: str, bench: float, second: float, bound: float) -> Comparison:
    if second <= 0:
        raise SimulationError(f"{name}: the second figure is {second:g}, not a positive time")
    return Comparison(name, bench, second, abs(bench - second) / second, bound, "relative")


def factor(name: str, bench: float, second: float, bound: float) -> Comparison:
    if bench <= 0 or second <= 0:
        raise SimulationError(f"{name}: a factor needs two positive currents, got {bench:g} and {second:g}")
    return Comparison(name, bench, second, max(bench / second, second / bench), bound, "factor")


def pce_from_waveform(vectors: dict[str, np.ndarray], start: float, stop: float) -> float:
    """PCE in % from the raw waveform: load power from v(out) and the resistor's own current."""
    needed = ("time", "v(out)", "v(rfp)", "v(rfn)", "i(vp)", "i(vn)", "i(@rload[i])")
    missing = [name for name in needed if name not in vectors]
    if missing:
        raise SimulationError(f"the waveform lacks {', '.join(missing)}")
    time = vectors["time"]
    load = spice.window_mean(time, vectors["v(out)"] * vectors["i(@rload[i])"], start, stop)
    source = spice.window_mean(time, -vectors["v(rfp)"] * vectors["i(vp)"] - vectors["v(rfn)"] * vectors["i(vn)"],
                               start, stop)
    if source <= 0:
        raise SimulationError(f"the sources deliver {source:g} W, no power to compare")
    return 100 * load / source


def quasi_static_t90(voltages: list[float], currents: list[float], capacitance: float, resistance: float,
                     level: float, fraction: float = 0.9, points: int = 2000) -> float:
    """Time to reach fraction x level from 0 V, integrating C dV/dt = I(V) - V/R with I(V) through three points."""
    if len(voltages) != 3 or len(currents) != 3:
        raise SimulationError("the load line needs three held voltages")
    coefficients = np.polyfit(voltages, currents, 2)
    grid = np.linspace(0.0, fraction * level, points)
    net = np.polyval(coefficients, grid) - grid / resistance
    if np.any(net <= 0):
        raise SimulationError(f"the fitted load line does not charge out up to {fraction * level:.4g} V")
    return float(np.trapezoid(capacitance / net, grid))


def steady_level(voltages: list[float], currents: list[float], resistance: float) -> float:
    """Output where the fitted load line meets the load, I(V) = V/R, between 0 V and twice the last point."""
    coefficients = np.polyfit(voltages, currents, 2) - np.array([0.0, 1 / resistance, 0.0])
    roots = [root.real for root in np.roots(coefficients)
             if abs(root.imag) < 1e-12 and 0 < root.real < 2 * max(voltages)]
    if len(roots) != 1:
        raise SimulationError(f"the fitted load line meets the load {len(roots)} times, expected once")
    return float(roots[0])


def row_value(values: Path, row: str, where: str) -> float:
    """The figure of one specification row at one place from signoff's values.csv."""
    if not values.is_file():
        raise SimulationError(f"no signoff values at {values}; run signoff run first")
    with values.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SimulationError(f"{values} has no row, where and value columns")
        found = [line["value"] for line in reader if line["row"] == row and line["where"] == where]
    if len(found) != 1:
        raise SimulationError(f"{values}: {len(found)} values of row {row} at {where}, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise SimulationError(f"{values}: row {row} at {where} reads '{found[0]}', not a number") from None


def check_step(work: Path, deck: Path = BENCHES / "dc.sp") -> list[Comparison]:
    coarse = spice.run(deck, "tt", work / "step_50ps", SHORT_DC)
    fine = spice.run(deck, "tt", work / "step_10ps", {**SHORT_DC, "step": "10p"})
    return [absolute("dc.pce at 10 ps", coarse["pce"], fine["pce"], STEP_PCE_POINTS, "points"),
            absolute("dc.vout at 10 ps", 1000 * coarse["vout"], 1000 * fine["vout"], STEP_VOUT_MV, "mV")]


def check_waveform(work: Path, deck: Path = BENCHES / "dc.sp") -> Comparison:
    folder = work / "waveform"
    printed = spice.run(deck, "tt", folder, {**SHORT_DC, "raw": "1"})
    period = 1 / spice.parameter(deck.read_text(), "frequency")
    stop = int(SHORT_DC["cycles"]) * period
    start = stop - int(SHORT_DC["window"]) * period
    second = pce_from_waveform(spice.read_raw(folder / "dc.raw"), start, stop)
    return absolute("dc.pce from the waveform", printed["pce"], second, WAVEFORM_PCE_POINTS, "points")


def quasi_static_rise(work: Path, vout: float, deck: Path = BENCHES / "dc.sp") -> float:
    """t90 in us at ss_cold from the load line at three held outputs around the dc bench's vout."""
    voltages = [round(share * vout, 4) for share in (0.1, 0.5, 0.9)]
    currents = []
    for voltage in voltages:
        printed = spice.run(deck, "ss_cold", work / f"held_{voltage:.4f}", {"hold": str(voltage), "hold_on": "1"})
        currents.append(printed["iout"] * 1e-6)
    level = steady_level(voltages, currents, 100e3)
    return 1e6 * quasi_static_t90(voltages, currents, 100e-12, 100e3, level)


def check_t90(t90: float, second: float) -> Comparison:
    return relative("rise.t90 quasi-static", t90, second, T90_RELATIVE)


def check_idis(work: Path, idis: float, deck: Path = BENCHES / "checks" / "leak_op.sp") -> Comparison:
    printed = spice.run(deck, "tt", work / "leak_latched", {"state": "1"})
    return factor("leak.idis latched", idis, printed["idis"], IDIS_FACTOR)


def inputs(design: Path, values: Path) -> dict[str, float]:
    """Every input of the checks, read before any simulation: tools, the signoff run and its figures."""
    provenance.require_signoff_run(design)
    spice.ready()
    for deck in (BENCHES / "dc.sp", BENCHES / "checks" / "leak_op.sp"):
        if not deck.is_file():
            raise SimulationError(f"no deck at {deck}")
    return {"t90": row_value(values, "rise", "ss_cold"),
            "vout": row_value(values, "dc_output", "ss_cold"),
            "idis": row_value(values, "discharge", "tt temp=27")}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m alevolt.benchcheck",
                                     description="Compare PCE, t90 and idis of the last signoff run with second "
                                                 "simulations on the same extracted cell.")
    parser.add_argument("--design", type=Path, default=provenance.DESIGN,
                        help="design point that the signoff run must have judged")
    parser.add_argument("--values", type=Path, default=VALUES, help="values.csv of the signoff run")
    parser.add_argument("--work", type=Path, default=WORK, help="folder for the runs")
    arguments = parser.parse_args(argv)
    try:
        figures = inputs(arguments.design, arguments.values)
        comparisons = check_step(arguments.work)
        comparisons.append(check_waveform(arguments.work))
        comparisons.append(check_t90(figures["t90"], quasi_static_rise(arguments.work, figures["vout"])))
        comparisons.append(check_idis(arguments.work, figures["idis"]))
    except ERRORS as error:
        return fail(error)
    print(f"{'check':28} {'bench':>12} {'second':>12} {'error':>10} {'bound':>8} {'unit':8} verdict")
    for comparison in comparisons:
        print(comparison.line())
    return 0 if all(comparison.passed for comparison in comparisons) else 1


if __name__ == "__main__":
    sys.exit(main())
