"""The lookup of the switches' channel current against ngspice."""

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cycle_inputs, cycle_model, design, lookup, processes, provenance, sample, spice
from .errors import ERRORS, DeviceLookupError, fail
from .provenance import ROOT

DEVICES_DECK = ROOT / "benches" / "checks" / "dc_devices.sp"
DC = ROOT / "benches" / "dc.sp"
START = ROOT / "designs" / "rectifier3_start.toml"
WORK = ROOT / "build" / "devicecheck"
PHASES = 32
CHARGE_BOUND = 0.05
PEAK_BOUND = 0.05
FINGERS_BOUND = 0.01
WAVEFORM_CORNERS = ("tt", "ss_cold")
DEVICE_LINE = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) sg13_lv_(nmos|pmos) w=(\S+)u l=(\S+)u ng=(\d+)", re.M)

# The 12-finger device and the biases (VGS, VDS, VSB, in magnitudes) of the finger check. The finger
# width and length lie on the lookup's grid and the biases on its nodes, so that the check sees how
# fingers add up and not the interpolation.
FINGER_WIDTH = 5.0
FINGER_LENGTH_INDEX = 3
FINGERS = 12
FINGER_BIASES = ((1.0, 0.1, 0.0), (0.6, 1.0, 0.0), (0.8, 0.4, 0.5))


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    fingers: int
    ports: tuple[str, ...] = ()

    @property
    def finger_width(self) -> float:
        return self.width / self.fingers

    def current_vector(self) -> str:
        return f"@n.xdut.{self.name.lower()}.nsg13_lv_{self.kind}[ids]"

    def node(self, net: str) -> str:
        """The vector of a net as the bench sees it: a port of the cell is the bench's own node."""
        return f"v({net.lower()})" if net in self.ports else f"v(xdut.{net.lower()})"


def devices(netlist: Path) -> list[Device]:
    """The lv transistors of the cell's subcircuit."""
    text = netlist.read_text()
    header = re.search(r"^\.subckt \S+ (.*)$", text, re.M | re.I)
    if header is None:
        raise DeviceLookupError(f"{netlist} holds no subcircuit")
    ports = tuple(header.group(1).split())
    found = [Device(name, kind, drain, gate, source, bulk, float(width), float(length), int(fingers), ports)
             for name, drain, gate, source, bulk, kind, width, length, fingers in DEVICE_LINE.findall(text)]
    if not found:
        raise DeviceLookupError(f"{netlist} holds no sg13_lv_nmos or sg13_lv_pmos instance")
    return found


def save_lines(found: list[Device]) -> str:
    vectors = sorted({vector for device in found for vector in
                      (device.current_vector(), *(device.node(net) for net in
                                                  (device.drain, device.gate, device.source, device.bulk)))})
    return "".join(f".save {vector}\n" for vector in vectors)


def phase_samples(vectors: dict[str, np.ndarray], period: float) -> dict[str, np.ndarray]:
    """Every vector at PHASES evenly spaced instants of the last cycle."""
    time = vectors["time"]
    if time[-1] - time[0] < period * (1 - 1e-6):
        raise DeviceLookupError(f"the saved waveform spans {time[-1] - time[0]:.3e} s, less than a cycle")
    instants = time[-1] - period + period * np.arange(PHASES) / PHASES
    return {name: np.interp(instants, time, values) for name, values in vectors.items() if name != "time"}


def bias(device: Device, sampled: dict[str, np.ndarray]) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
    """VGS, VDS and VSB in the device's own sense (a PMOS in magnitudes) and its signed channel current."""
    try:
        drain, gate, source, bulk = (sampled[device.node(net)] for net in
                                     (device.drain, device.gate, device.source, device.bulk))
        # ngspice writes a saved device quantity into the raw file as i(...)
        magnitude = sampled[f"i({device.current_vector()})"]
    except KeyError as error:
        raise DeviceLookupError(f"the waveform holds no {error.args[0]}") from None
    sign = 1 if device.kind == "nmos" else -1
    vgs, vds, vsb = sign * (gate - source), sign * (drain - source), sign * (source - bulk)
    # PSP gives the magnitude of the channel current, so its direction comes from VDS
    return vgs, vds, vsb, np.sign(vds) * np.abs(magnitude)


@dataclass(frozen=True)
class Charge:
    forward: float
    reverse: float
    peak: float


def charge(current: np.ndarray, period: float) -> Charge:
    """Charge per cycle each way and the peak current, from evenly spaced samples of one cycle."""
    return Charge(float(np.mean(np.maximum(current, 0)) * period), float(np.mean(np.maximum(-current, 0)) * period),
                  float(np.max(np.abs(current))))


@dataclass(frozen=True)
class Comparison:
    name: str
    simulated: float
    lookup: float
    error: float
    bound: float
    unit: str
    # an error in the figure's own unit rather than as a share
    absolute: bool = False

    @property
    def passed(self) -> bool:
        return bool(np.isfinite(self.error)) and self.error <= self.bound

    def line(self) -> str:
        scale, sign = (1000, "m") if self.absolute else (100, "%")
        return (f"{self.name:44} {self.simulated:12.4e} {self.lookup:12.4e} {scale * self.error:8.2f} {sign} "
                f"{scale * self.bound:5.1f} {sign} {self.unit:3} {'pass' if self.passed else 'MISS'}")


def compare_charge(label: str, simulated: Charge, predicted: Charge) -> list[Comparison]:
    """Each way's charge against the device's whole charge per cycle, and the peak against its own value.
    The whole charge is the scale because a way that carries almost nothing has no useful relative error."""
    whole = simulated.forward + simulated.reverse
    if not whole > 0 or not simulated.peak > 0:
        raise DeviceLookupError(f"{label} carries no current in the simulation")
    return [Comparison(f"{label} forward charge", simulated.forward, predicted.forward,
                       abs(predicted.forward - simulated.forward) / whole, CHARGE_BOUND, "C"),
            Comparison(f"{label} reverse charge", simulated.reverse, predicted.reverse,
                       abs(predicted.reverse - simulated.reverse) / whole, CHARGE_BOUND, "C"),
            Comparison(f"{label} peak current", simulated.peak, predicted.peak,
                       abs(predicted.peak - simulated.peak) / simulated.peak, PEAK_BOUND, "A")]


# the second simulation of the cycle-averaged model: stage 1 at the starting size at tt
MODEL_CORNER = "tt"
MODEL_CHARGE_BOUND = 0.05
MODEL_SWITCHING_BOUND = 0.010
STAGE_ONE = ("XMN1_1", "XMP1_1")


def check_model(sampled: dict[str, np.ndarray], found: list[Device], period: float,
                lookups: Path = lookup.WORK) -> list[Comparison]:
    """The model's cycle charge of stage 1's NMOS and PMOS and its Va against the same figures of the waveform.
    Each charge counts against the device's whole charge per cycle, as in the lookup's check."""
    point = design.load(START)
    candidates = cycle_model.Candidates(**cycle_inputs.inputs(point, MODEL_CORNER))
    solution = cycle_model.solve(candidates, lookup.load("nmos", MODEL_CORNER, lookups),
                                 lookup.load("pmos", MODEL_CORNER, lookups))
    if solution.status[0] != cycle_model.CONVERGED:
        raise DeviceLookupError(f"the model's solve of the starting size at {MODEL_CORNER} ended {solution.status[0]}")
    by_name = {device.name: device for device in found}
    comparisons = []
    for name, forward, reverse in ((STAGE_ONE[0], solution.nmos_forward, solution.nmos_reverse),
                                   (STAGE_ONE[1], solution.pmos_forward, solution.pmos_reverse)):
        if name not in by_name:
            raise DeviceLookupError(f"the starting size has no {name}")
        simulated = charge(bias(by_name[name], sampled)[3], period)
        whole = simulated.forward + simulated.reverse
        if not whole > 0:
            raise DeviceLookupError(f"{name} carries no current in the simulation")
        for way, model_value, simulated_value in (("forward", forward[0, 0], simulated.forward),
                                                  ("reverse", reverse[0, 0], simulated.reverse)):
            comparisons.append(Comparison(f"model {MODEL_CORNER} {name} {way} charge", simulated_value,
                                          float(model_value), abs(float(model_value) - simulated_value) / whole,
                                          MODEL_CHARGE_BOUND, "C"))
    try:
        switching = float(np.mean((sampled["v(xdut.a1)"] + sampled["v(xdut.b1)"]) / 2))
    except KeyError as error:
        raise DeviceLookupError(f"the waveform holds no {error.args[0]}") from None
    comparisons.append(Comparison(f"model {MODEL_CORNER} stage 1 Va", switching, float(solution.switching[0, 0]),
                                  abs(float(solution.switching[0, 0]) - switching), MODEL_SWITCHING_BOUND, "V",
                                  absolute=True))
    return comparisons


def check_waveform(corner_name: str, work: Path, lookups: Path = lookup.WORK) -> list[Comparison]:
    """Every switch of the starting size over the last cycle of its dc run on the estimate netlist, and at tt the
    cycle-averaged model's stage 1 against the same run."""
    corner = spice.corners()[corner_name]
    folder = work / f"waveform_{corner_name}"
    netlist = sample.draw("start", provenance.parameters(design.load(START)), folder)
    found = devices(netlist)
    run = folder / "run"
    run.mkdir(parents=True, exist_ok=True)
    (run / "devices.sp").write_text(save_lines(found) + ".save v(xdut.a1) v(xdut.b1)\n")
    spice.run(DEVICES_DECK, corner, run, netlist=netlist, circuit=DC)
    period = 1 / spice.parameter(DC.read_text(), "frequency")
    sampled = phase_samples(spice.read_raw(run / "devices.raw"), period)
    tables = {kind: lookup.load(kind, corner_name, lookups) for kind in lookup.KINDS}
    comparisons = []
    for device in found:
        vgs, vds, vsb, simulated = bias(device, sampled)
        predicted = device.fingers * tables[device.kind].current(device.length, device.finger_width, vgs, vds, vsb)
        comparisons += compare_charge(f"{corner_name} {device.name} ({device.kind}, {device.finger_width:g} x "
                                      f"{device.length:g} um, {device.fingers} fingers)",
                                      charge(simulated, period), charge(predicted, period))
    if corner_name == MODEL_CORNER:
        comparisons += check_model(sampled, found, period, lookups)
    return comparisons


def finger_deck(kind: str, length: float) -> str:
    sign = 1 if kind == "nmos" else -1
    lines = ["one device of many fingers at the biases of the finger check", ""]
    for index, (vgs, vds, vsb) in enumerate(FINGER_BIASES):
        lines += [f"Vg{index} g{index} 0 {sign * vgs:g}", f"Vd{index} d{index} 0 {sign * vds:g}",
                  f"Vb{index} b{index} 0 {-sign * vsb:g}",
                  f"x{index} d{index} g{index} 0 b{index} sg13_lv_{kind} w={FINGERS * FINGER_WIDTH:g}u "
                  f"l={length:g}u ng={FINGERS}"]
    lines += [".control", "set num_threads = 1", "op"]
    lines += [f"print @n.x{index}.nsg13_lv_{kind}[ids]" for index in range(len(FINGER_BIASES))]
    return "\n".join([*lines, ".endc", ".end", ""])


def check_fingers(work: Path, lookups: Path = lookup.WORK) -> list[Comparison]:
    """A device of 12 fingers in ngspice against twelve single fingers from the lookup, at tt."""
    comparisons = []
    for kind in lookup.KINDS:
        table = lookup.load(kind, "tt", lookups)
        length = float(table.grid.lengths[FINGER_LENGTH_INDEX])
        folder = work / f"fingers_{kind}"
        folder.mkdir(parents=True, exist_ok=True)
        source = folder / "fingers.sp"
        source.write_text(finger_deck(kind, length))
        spice.run(source, "tt", folder / "run", netlist=None)
        printed = [float(value) for value in
                   re.findall(r"\[ids\] = (\S+)", (folder / "run" / "run.log").read_text())]
        if len(printed) != len(FINGER_BIASES):
            raise DeviceLookupError(f"the finger run in {folder} printed {len(printed)} currents, "
                                    f"not {len(FINGER_BIASES)}")
        for (vgs, vds, vsb), simulated in zip(FINGER_BIASES, printed):
            predicted = FINGERS * float(table.current(length, FINGER_WIDTH, vgs, vds, vsb))
            comparisons.append(Comparison(f"tt {kind} {FINGERS} x {FINGER_WIDTH:g} x {length:g} um at VGS {vgs:g}, "
                                          f"VDS {vds:g}, VSB {vsb:g}", simulated, predicted,
                                          abs(predicted - simulated) / abs(simulated), FINGERS_BOUND, "A"))
    return comparisons


def worst(comparisons: list[Comparison]) -> Comparison:
    """The comparison that uses the most of its bound."""
    if not comparisons:
        raise DeviceLookupError("there is no comparison to judge")
    return max(comparisons, key=lambda comparison: comparison.error / comparison.bound)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m alevolt.devicecheck",
                                     description="Compare the lookup with ngspice along the switching waveforms of "
                                                 "the starting size and on a device of many fingers.")
    parser.add_argument("--work", type=Path, default=WORK, help=f"folder for the runs (default {WORK})")
    parser.add_argument("--lookup", type=Path, default=lookup.WORK, help=f"folder of the lookup (default {lookup.WORK})")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at a time, one core each (default 2)")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        return fail(ValueError(f"--workers {arguments.workers} is below 1"))
    try:
        spice.ready(None)
        with processes.pool(arguments.workers) as pool:
            waveforms = [pool.submit(check_waveform, name, arguments.work, arguments.lookup)
                         for name in WAVEFORM_CORNERS]
            fingers = pool.submit(check_fingers, arguments.work, arguments.lookup)
            comparisons = [item for future in (*waveforms, fingers) for item in future.result()]
    except (*ERRORS, DeviceLookupError) as error:
        return fail(error)
    print(f"{'comparison':44} {'ngspice':>12} {'lookup':>12} {'error':>10} {'bound':>7} unit verdict")
    for comparison in comparisons:
        print(comparison.line())
    largest = worst(comparisons)
    print(f"\nlargest share of its bound: {largest.name}, {100 * largest.error:.2f} % against {100 * largest.bound:g} %")
    return 0 if all(comparison.passed for comparison in comparisons) else 1


if __name__ == "__main__":
    sys.exit(main())
