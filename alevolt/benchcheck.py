"""Second simulations of the figures that our benches compute: PCE, t90 and idis.

signoff re-runs our decks but takes their arithmetic as given, so each figure is compared here, at one
point, with an independent calculation. idis is compared with a long drive-off hold at tt and ff_hot.
"""

from __future__ import annotations

import argparse
import csv
import json
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import processes, provenance, spice
from .errors import ERRORS, SimulationError, StaleBuild, fail
from .loadline import held_outputs, load_line_t90

ROOT = spice.ROOT
BENCHES = ROOT / "benches"
VALUES = provenance.SIGNOFF_RUN / "spec" / "values.csv"
WORK = ROOT / "build" / "benchcheck"
LEAK = BENCHES / "leak.sp"
SWITCH_OFF = BENCHES / "checks" / "leak_switch_off.sp"
HOLD = BENCHES / "checks" / "leak_hold.sp"
LEAK_OPERATING_POINT = BENCHES / "checks" / "leak_op.sp"
HOLD_RECORD = "hold.json"

# bounds of the specification of our checks
STEP_PCE_POINTS = 1.0
STEP_VOUT_MV = 2.0
WAVEFORM_PCE_POINTS = 1.0
T90_RELATIVE = 0.10
IDIS_FACTOR = 2.0
HOLD_SETTLED_CHANGE = 0.02

# the hold's conditions and the figures it gives
HOLD_CORNERS = ("tt", "ff_hot")
CELL_INSTANCE = "xdut"
LATCH_NODES = ("o1", "o2", "a1", "b1", "a2", "b2", "a3", "b3")
RESTART_SETTLING = 1e-9
DROOP_CAPACITANCE = 100e-12

# Short dc runs for the checks, which compare two runs of the same length and so need no retry.
SHORT_DC = {"cycles": "240", "window": "40", "retries": "0"}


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


def check_step(work: Path, deck: Path = BENCHES / "dc.sp", netlist: Path = spice.SIGNOFF_NETLIST) -> list[Comparison]:
    coarse = spice.run(deck, "tt", work / "step_50ps", SHORT_DC, netlist)
    fine = spice.run(deck, "tt", work / "step_10ps", {**SHORT_DC, "step": "10p"}, netlist)
    return [absolute("dc.pce at 10 ps", coarse["pce"], fine["pce"], STEP_PCE_POINTS, "points"),
            absolute("dc.vout at 10 ps", 1000 * coarse["vout"], 1000 * fine["vout"], STEP_VOUT_MV, "mV")]


def check_waveform(work: Path, deck: Path = BENCHES / "dc.sp", netlist: Path = spice.SIGNOFF_NETLIST) -> Comparison:
    folder = work / "waveform"
    printed = spice.run(deck, "tt", folder, {**SHORT_DC, "raw": "1"}, netlist)
    if "cycles_run" not in printed:
        raise SimulationError(f"the dc run in {folder} printed no cycles_run")
    period = 1 / spice.parameter(deck.read_text(), "frequency")
    stop = printed["cycles_run"] * period
    start = stop - int(SHORT_DC["window"]) * period
    second = pce_from_waveform(spice.read_raw(folder / "dc.raw"), start, stop)
    return absolute("dc.pce from the waveform", printed["pce"], second, WAVEFORM_PCE_POINTS, "points")


def quasi_static_rise(work: Path, vout: float, deck: Path = BENCHES / "dc.sp",
                      netlist: Path = spice.SIGNOFF_NETLIST) -> float:
    """t90 in us at ss_cold from the load line at three held outputs around the dc bench's vout."""
    voltages = held_outputs(vout)
    currents = []
    for voltage in voltages:
        printed = spice.run(deck, "ss_cold", work / f"held_{voltage:.4f}", {"hold": str(voltage), "hold_on": "1"},
                            netlist)
        currents.append(printed["iout"] * 1e-6)
    return 1e6 * load_line_t90(voltages, currents)


def check_t90(t90: float, second: float) -> Comparison:
    return relative("rise.t90 quasi-static", t90, second, T90_RELATIVE)


def at_least(name: str, bench: float, second: float, unit: str) -> Comparison:
    """Passes when the bench's figure is at least the second one; the error is the shortfall."""
    return Comparison(name, bench, second, second - bench, 0.0, unit)


@dataclass(frozen=True)
class Hold:
    corner: str
    settled: float
    settled_after: float
    peak: float
    peak_time: float
    charge: float
    end_state: dict[str, float]

    @property
    def droop(self) -> float:
        return self.charge / DROOP_CAPACITANCE

    def line(self) -> str:
        return (f"hold at {self.corner}: settled {1e9 * self.settled:.4g} nA after {1e3 * self.settled_after:.4g} ms, "
                f"peak {1e9 * self.peak:.4g} nA at {1e6 * self.peak_time:.4g} us, charge {1e12 * self.charge:.4g} pC, "
                f"droop {1e3 * self.droop:.4g} mV on 100 pF")


def window_change(time: np.ndarray, values: np.ndarray, start: float, stop: float) -> float:
    """Largest move of a series over [start, stop] against its value at stop, as a fraction."""
    inside = (time > start) & (time < stop)
    samples = np.concatenate((np.interp([start, stop], time, values), values[inside]))
    end = samples[1]
    if end == 0:
        return math.inf
    return float(np.max(np.abs(samples - end)) / abs(end))


def judge_hold(corner: str, vectors: dict[str, np.ndarray], stop: float) -> Hold:
    """Settling, peak and charge of a hold from its waveform, which must reach `stop`.

    The hold is settled when, over the last two doublings of its time, [stop/4, stop], which must lie after
    the peak, the current, o1 and o2 each move by less than HOLD_SETTLED_CHANGE of their final value. The
    charge counts until the current stays within that band of its final value. The first nanosecond is
    left out, because out steps there from its running value to vdd through the hold switch.
    """
    series = {"current": "i(current)", "o1": f"v({CELL_INSTANCE}.o1)", "o2": f"v({CELL_INSTANCE}.o2)"}
    needed = ["time", *series.values(), *(f"v({CELL_INSTANCE}.{node})" for node in LATCH_NODES)]
    missing = [name for name in needed if name not in vectors]
    if missing:
        raise SimulationError(f"the hold at {corner} lacks {', '.join(missing)}")
    time = vectors["time"]
    if len(time) < 3 or not all(np.all(np.isfinite(vectors[name])) for name in needed):
        raise SimulationError(f"the hold at {corner} has too few points or values that are not numbers")
    if np.any(np.diff(time) <= 0):
        raise SimulationError(f"the hold at {corner} has times that do not increase")
    end = time[-1]
    if end < stop * (1 - 1e-9):
        raise SimulationError(f"the hold at {corner} ended at {1e3 * end:.4g} ms, short of its {1e3 * stop:.4g} ms")

    kept = time >= RESTART_SETTLING
    current = vectors["i(current)"]
    peak_index = int(np.argmax(current[kept]))
    if peak_index == int(np.count_nonzero(kept)) - 1:
        raise SimulationError(f"the current of the hold at {corner} still rises at its end, {1e3 * end:.4g} ms")
    peak_time = float(time[kept][peak_index])
    if end / 4 < peak_time:
        raise SimulationError(f"the hold at {corner} ends within two doublings of its peak at "
                              f"{1e6 * peak_time:.4g} us")

    moves = {name: window_change(time, vectors[vector], end / 4, end) for name, vector in series.items()}
    unsettled = {name: change for name, change in moves.items() if change >= HOLD_SETTLED_CHANGE}
    if unsettled:
        worst = max(unsettled, key=unsettled.get)
        raise SimulationError(f"the hold at {corner} reached its limit of {1e3 * stop:.4g} ms without settling: "
                              f"{worst} moved {100 * unsettled[worst]:.3g} % over the last two doublings")

    outside = np.nonzero(kept & (np.abs(current - current[-1]) >= HOLD_SETTLED_CHANGE * abs(current[-1])))[0]
    settled_after = float(time[outside[-1] + 1]) if len(outside) else RESTART_SETTLING
    inside = (time > RESTART_SETTLING) & (time < settled_after)
    moments = np.concatenate(([RESTART_SETTLING], time[inside], [settled_after]))
    charge = float(np.trapezoid(np.interp(moments, time, current), moments))
    end_state = {node: float(vectors[f"v({CELL_INSTANCE}.{node})"][-1]) for node in LATCH_NODES}
    return Hold(corner, float(current[-1]), settled_after, float(current[kept][peak_index]), peak_time, charge,
                end_state)


def switch_off_state(folder: Path, corner: spice.Corner, netlist: Path, leak: Path = LEAK) -> dict[str, float]:
    """Every node of the leak deck at the switch-off, checked to hold each MIM's internal node."""
    spice.run(SWITCH_OFF, corner, folder, netlist=netlist, circuit=leak)
    vectors = spice.read_raw(folder / "switch_off.raw")
    circuit = spice.circuit_of(leak)
    switch_off = spice.parameter(circuit, "drive_cycles") / spice.parameter(circuit, "frequency")
    if "time" not in vectors or abs(vectors["time"][-1] - switch_off) > 1e-12:
        raise SimulationError(f"the switch-off run at {corner.name} does not end at {1e9 * switch_off:.4g} ns")

    # Device models' own nodes carry a '#' and cannot take an .ic, so the restart's operating point solves them.
    state = {name[2:-1]: float(values[-1]) for name, values in vectors.items()
             if name.startswith("v(") and "#" not in name}
    for instance in capacitor_instances(netlist):
        if not any(node.startswith(f"{CELL_INSTANCE}.{instance}.") for node in state):
            raise SimulationError(f"the switch-off state at {corner.name} lacks the internal node of MIM {instance}")
    return state


def capacitor_instances(netlist: Path) -> list[str]:
    """Names of the kit MIM instances of the cell, in ngspice's lower case."""
    instances = [line.split()[0].lower() for line in netlist.read_text().splitlines()
                 if line[:1] in "Xx" and "cap_cmim" in line.split()]
    if not instances:
        raise SimulationError(f"{netlist} has no cap_cmim instance")
    return instances


def restart_lines(state: dict[str, float], deck: Path = HOLD) -> str:
    """The .ic of every node and the pacing source of the hold.

    ngspice must stop on every corner of a piecewise-linear source, so corners 50 ps apart bound the
    step while out steps to vdd through the 10 Ohm hold switch, where a longer step rings on the
    trapezoidal rule, and corners 2 ns apart bound it through the latching pulse. After the last
    corner the tran's own 100 ns maximum applies.
    """
    text = deck.read_text()
    switch_step = spice.parameter(text, "switch_step_ps") * 1e-12
    switch_end = spice.parameter(text, "switch_ns") * 1e-9
    pulse_step = spice.parameter(text, "pulse_step_ns") * 1e-9
    pulse_end = spice.parameter(text, "pulse_us") * 1e-6
    corners = [index * switch_step for index in range(round(switch_end / switch_step))]
    corners += [switch_end + index * pulse_step for index in range(round((pulse_end - switch_end) / pulse_step) + 1)]

    lines = [f".ic v({node})={value:.9g}" for node, value in state.items()]
    points = [f"{moment:.6g} {index % 2}" for index, moment in enumerate(corners)]
    lines.append("Vpace pace 0 pwl(")
    lines += [f"+ {' '.join(points[start:start + 8])}" for start in range(0, len(points), 8)]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def restart(folder: Path, corner: spice.Corner, netlist: Path, state: dict[str, float], leak: Path = LEAK,
            deck: Path = HOLD, parameters: dict[str, str] | None = None) -> dict[str, np.ndarray]:
    """The drive-off hold's waveform, restarted from a state of every node."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "restart.sp").write_text(restart_lines(state, deck))
    start = {f"start_{node}": f"{state[f'{CELL_INSTANCE}.{node}']:.9g}" for node in LATCH_NODES}
    spice.run(deck, corner, folder, {"amplitude": "0", "op_mode": "1", **start, **(parameters or {})}, netlist,
              circuit=leak)
    return spice.read_raw(folder / "hold.raw")


def run_hold(folder: Path, corner: spice.Corner, netlist: Path, leak: Path = LEAK, deck: Path = HOLD) -> Hold:
    """The leak deck's drive phase, then the drive-off hold restarted from its end."""
    state = switch_off_state(folder / "switch_off", corner, netlist, leak)
    vectors = restart(folder / "hold", corner, netlist, state, leak, deck)
    return judge_hold(corner.name, vectors, spice.parameter(deck.read_text(), "hold_ms") * 1e-3)


def operating_point(folder: Path, corner: spice.Corner, state: dict[str, float], netlist: Path,
                    leak: Path = LEAK) -> float:
    """idis in nA of the leak deck's operating point started from a latch state."""
    start = {f"start_{node}": f"{state[node]:.9g}" for node in LATCH_NODES}
    printed = spice.run(LEAK_OPERATING_POINT, corner, folder, {"op_mode": "1", **start}, netlist, circuit=leak)
    if "idis" not in printed:
        raise SimulationError(f"the operating point at {corner.name} printed no idis")
    return printed["idis"]


def check_hold(hold: Hold, operating: float, idis: float) -> list[Comparison]:
    settled = 1e9 * hold.settled
    return [factor(f"hold against op, {hold.corner}", settled, operating, IDIS_FACTOR),
            at_least(f"leak.idis over hold, {hold.corner}", idis, settled, "nA")]


def hold_and_operating_point(work: Path, name: str, netlist: Path = spice.SIGNOFF_NETLIST,
                             leak: Path = LEAK) -> tuple[Hold, float]:
    """The hold at one corner and the operating point from its end, also written for the slow tests."""
    corner = spice.row_corner("discharge", name)
    folder = work / f"hold_{name}"
    hold = run_hold(folder, corner, netlist, leak)
    operating = operating_point(folder / "operating_point", corner, hold.end_state, netlist, leak)
    record = {"netlist": provenance.file_hash(netlist), "operating_point": operating, **asdict(hold)}
    (folder / HOLD_RECORD).write_text(json.dumps(record, indent=1) + "\n")
    return hold, operating


def load_hold(folder: Path, netlist: Path = spice.SIGNOFF_NETLIST) -> tuple[Hold, float]:
    """A hold and its operating point written by the last check, which must have run on `netlist`."""
    path = folder / HOLD_RECORD
    if not path.is_file():
        raise StaleBuild(f"no hold at {path}; run python -m alevolt.benchcheck first")
    try:
        record = json.loads(path.read_text())
        matches = record.pop("netlist") == provenance.file_hash(netlist)
        operating = float(record.pop("operating_point"))
        hold = Hold(**record)
    except (ValueError, KeyError, TypeError):
        raise StaleBuild(f"{path} is not a hold record") from None
    if not matches:
        raise StaleBuild(f"the hold at {path} ran on another netlist than {netlist}; run python -m alevolt.benchcheck again")
    return hold, operating


def inputs(design: Path, values: Path) -> dict[str, float]:
    """Every input of the checks, read before any simulation: tools, the signoff run and its figures."""
    provenance.require_signoff_run(design)
    spice.ready()
    for deck in (BENCHES / "dc.sp", LEAK, SWITCH_OFF, HOLD, LEAK_OPERATING_POINT):
        if not deck.is_file():
            raise SimulationError(f"no deck at {deck}")
    figures = {"t90": row_value(values, "rise", "ss_cold"), "vout": row_value(values, "dc_output", "ss_cold")}
    for name in HOLD_CORNERS:
        figures[f"idis {name}"] = row_value(values, "discharge", f"{name} temp={spice.row_corner('discharge', name).temp:g}")
    return figures


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m alevolt.benchcheck",
                                     description="Compare PCE, t90 and idis of the last signoff run with second "
                                                 "simulations on the same extracted cell.")
    parser.add_argument("--design", type=Path, default=provenance.DESIGN,
                        help="design point that the signoff run must have judged")
    parser.add_argument("--values", type=Path, default=VALUES, help="values.csv of the signoff run")
    parser.add_argument("--work", type=Path, default=WORK, help="folder for the runs")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at a time, one folder and thread each")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")
    work = arguments.work
    print(f"design point {arguments.design}")
    try:
        figures = inputs(arguments.design, arguments.values)
        with processes.pool(arguments.workers) as pool:
            holds = {name: pool.submit(hold_and_operating_point, work, name) for name in HOLD_CORNERS}
            step = pool.submit(check_step, work)
            waveform = pool.submit(check_waveform, work)
            rise = pool.submit(quasi_static_rise, work, figures["vout"])
            comparisons = [*step.result(), waveform.result(), check_t90(figures["t90"], rise.result())]
            held = {name: future.result() for name, future in holds.items()}
        for name, (hold, operating) in held.items():
            comparisons += check_hold(hold, operating, figures[f"idis {name}"])
    except ERRORS as error:
        return fail(error)
    print(f"{'check':28} {'bench':>12} {'second':>12} {'error':>10} {'bound':>8} {'unit':8} verdict")
    for comparison in comparisons:
        print(comparison.line())
    print()
    for name, (hold, operating) in held.items():
        print(f"{hold.line()}, operating point {operating:.4g} nA")
    return 0 if all(comparison.passed for comparison in comparisons) else 1


if __name__ == "__main__":
    sys.exit(main())
