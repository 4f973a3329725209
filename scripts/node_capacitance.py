"""The switching nodes' capacitance that the simulated amplitude implies, beside the parts that an estimate adds."""

import argparse
import copy
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as db
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alevolt import characterise, cycle_inputs, design, devicecheck, extract, provenance, sample, spice, template  # noqa: E402
from alevolt.design import STAGES  # noqa: E402
from alevolt.errors import ERRORS, SimulationError, fail  # noqa: E402

WORK = spice.ROOT / "build" / "node_capacitance"
DC = spice.ROOT / "benches" / "dc.sp"
CORNER = "tt"
PHASES = 128

# Points of tests/cases/model_check_points.csv (2_*) and model_fit_points.csv (1_*) at commit c83aeb9, and the
# starting size, from the shortest channels to the longest
POINTS = {
    "1_6": dict(finger_width=2.75, fingers=15, pmos_offset=4, length=0.14, length_ratio=2.65, coupling_side=26.58,
                smoothing_side=13.53),
    "2_4": dict(finger_width=0.8, fingers=24, pmos_offset=4, length=0.15, length_ratio=2.1, coupling_side=70.07,
                smoothing_side=52.42),
    "1_37": dict(finger_width=3.59, fingers=1, pmos_offset=0, length=0.16, length_ratio=1.87, coupling_side=57.63,
                 smoothing_side=60.33),
    "1_14": dict(finger_width=3.41, fingers=4, pmos_offset=7, length=0.18, length_ratio=1.51, coupling_side=68.73,
                 smoothing_side=6.74),
    "1_15": dict(finger_width=4.42, fingers=37, pmos_offset=22, length=0.18, length_ratio=1.11,
                 coupling_side=23.19, smoothing_side=19.48),
    "2_7": dict(finger_width=0.94, fingers=26, pmos_offset=27, length=0.21, length_ratio=1.97, coupling_side=60.39,
                smoothing_side=49.87),
    "2_8": dict(finger_width=3.58, fingers=25, pmos_offset=13, length=0.25, length_ratio=1.68, coupling_side=23.02,
                smoothing_side=34.96),
    "start": provenance.parameters(design.load(spice.ROOT / "designs" / "rectifier3_start.toml")),
    "2_12": dict(finger_width=1.01, fingers=6, pmos_offset=24, length=0.53, length_ratio=1.78, coupling_side=66.82,
                 smoothing_side=59.71),
    "2_5": dict(finger_width=0.71, fingers=20, pmos_offset=1, length=0.99, length_ratio=1.36, coupling_side=64.95,
                smoothing_side=74.33),
}

def fundamental(values: np.ndarray) -> complex:
    """Phasor of the first harmonic of one cycle of evenly spaced samples, A e^(j phi) for A cos(wt + phi)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 8 or not np.all(np.isfinite(values)):
        raise SimulationError(f"a cycle of {values.size} samples that are not all numbers has no fundamental")
    phase = 2 * np.pi * np.arange(len(values)) / len(values)
    return complex(2 * np.mean(values * np.exp(-1j * phase)))


def implied_capacitance(coupling: float, drive: float, amplitude: float) -> float:
    """The node capacitance that divides the drive to the amplitude against the coupling MIM."""
    if not 0 < amplitude < drive:
        raise SimulationError(f"an amplitude of {amplitude:g} V against a drive of {drive:g} V implies no node")
    return coupling * (drive / amplitude - 1)


def last_cycle(vectors: dict[str, np.ndarray], period: float) -> dict[str, np.ndarray]:
    """Every vector at PHASES evenly spaced instants of the last cycle."""
    time = vectors.get("time")
    if time is None or len(time) < 2 or time[-1] - time[0] < period * (1 - 1e-6):
        raise SimulationError("the saved waveform spans less than a cycle")
    instants = time[-1] - period + period * np.arange(PHASES) / PHASES
    return {name: np.interp(instants, time, values) for name, values in vectors.items() if name != "time"}


def charge_nodes(charge: characterise.GateCharge, kind: str, length: float, split: bool) -> tuple[np.ndarray, np.ndarray]:
    """Gate voltages from 0 V and the gate charge per um of width at them.

    The table holds Qg / (VG W L). Read as it is, it is interpolated in log length per W L. Split, the charge per W
    is interpolated linearly in L between the two nearest lengths, a part per W L and a part per W."""
    swings = charge.swings
    grid = charge.capacitances[(kind, CORNER)] * charge.lengths[:, None] * swings[None, :]
    if split:
        if not charge.lengths[0] <= length <= charge.lengths[-1]:
            raise SimulationError(f"length {length:g} um lies outside the gate charge table")
        per_width = np.array([np.interp(length, charge.lengths, grid[:, column]) for column in range(len(swings))])
    else:
        per_width = np.array([charge.capacitance(kind, CORNER, length, swing) * swing * length for swing in swings])
    return np.concatenate(([0.0], swings)), np.concatenate(([0.0], per_width))


def charge_at(gate: np.ndarray, nodes: np.ndarray, per_width: np.ndarray) -> np.ndarray:
    """Piecewise linear in the gate voltage, and beyond the table's ends along its first and last step.

    Below 0 V the gate charge table says nothing, so the step from 0 to 0.3 V stands for accumulation."""
    inside = np.interp(gate, nodes, per_width)
    low = per_width[0] + (gate - nodes[0]) * (per_width[1] - per_width[0]) / (nodes[1] - nodes[0])
    high = per_width[-1] + (gate - nodes[-1]) * (per_width[-1] - per_width[-2]) / (nodes[-1] - nodes[-2])
    return np.where(gate < nodes[0], low, np.where(gate > nodes[-1], high, inside))


def charge_along(capacitance: np.ndarray, voltage: np.ndarray) -> np.ndarray:
    """The charge of a capacitance that varies along one cycle, by the trapezoid rule from the first sample."""
    steps = 0.5 * (capacitance[1:] + capacitance[:-1]) * np.diff(voltage)
    return np.concatenate(([0.0], np.cumsum(steps)))


def clipped(cell: template.Template) -> template.Template:
    """The template with its GatPoly cut back to the field, off the channels."""
    active = db.Region()
    for layer, box, _ in cell.shapes:
        if layer == "Activ":
            active.insert(db.Box(*box))
    active.merge()
    shapes = []
    for layer, box, net in cell.shapes:
        if layer != "GatPoly":
            shapes.append((layer, box, net))
            continue
        for polygon in (db.Region(db.Box(*box)) - active).each():
            for piece in polygon.decompose_trapezoids():
                bound = piece.bbox()
                shapes.append((layer, (bound.left, bound.bottom, bound.right, bound.top), net))
    result = copy.copy(cell)
    result.shapes = shapes
    return result


def deck(names: list[str]) -> str:
    saves = " ".join(names)
    return f"""rectifier3 switching nodes over the last cycle of the dc bench
.control
set num_threads = 1
set filetype = ascii
let period = 1/frequency
let stop = cycles*period
let fine = period/{PHASES}
let start = stop - period - 2*fine
save {saves}
tran $&fine $&stop $&start $&fine
write nodes.raw
.endc
.end
"""


def node(net: str) -> str:
    return f"v({net})" if net in ("rfp", "rfn", "out", "vss") else f"v(xdut.{net.lower()})"


def resistor(name: str) -> str:
    return f"i(@r.xdut.{name.lower()}[i])"


def run(name: str, values: dict, without_poly: bool = False) -> dict:
    point = design.from_mapping({"cell": "rectifier3", "parameters": values}, name)
    if without_poly:
        folder = WORK / f"{name}_without_poly"
        folder.mkdir(parents=True, exist_ok=True)
        cell = clipped(template.build(point, cuts=False))
        netlist = folder / "estimate.spice"
        netlist.write_text(extract.simulation_netlist(cell, extract.estimate(cell)))
    else:
        folder = WORK / name
        netlist = sample.draw(name, values, folder)
    found = devicecheck.devices(netlist)
    nets = sorted({net for device in found for net in (device.drain, device.gate, device.source)} | set(point.nets))
    vectors = [node(net) for net in nets]
    vectors += [f"@r.xdut.{kind}{device.name.lower()}[i]" for device in point.devices if device.kind != "mim"
                for kind in ("rgate", "rdrain")]
    vectors += [f"@r.xdut.rstackcc{side}_{stage}[i]" for side in (1, 2) for stage in range(1, STAGES + 1)]
    vectors += [device.current_vector() for device in found]
    vectors += [device.current_vector().replace("[ids]", f"[{quantity}]") for device in found
                for quantity in ("cgdol", "cjd")]
    (folder / "nodes.sp").write_text(deck(vectors))
    spice.run(folder / "nodes.sp", CORNER, folder / "run", netlist=netlist, circuit=DC)
    period = 1 / spice.parameter(DC.read_text(), "frequency")
    sampled = last_cycle(spice.read_raw(folder / "run" / "nodes.raw"), period)
    return {"name": name, "values": values, "without poly": without_poly,
            "stages": [stage_parts(point, sampled, stage) for stage in range(1, STAGES + 1)]}


def vector(sampled: dict[str, np.ndarray], name: str) -> np.ndarray:
    if name not in sampled:
        raise SimulationError(f"the waveform holds no {name}")
    return sampled[name]


def stage_parts(point: design.Design, sampled: dict[str, np.ndarray], stage: int) -> dict:
    """Implied and simulated parts of both switching nodes of one stage, in F."""
    omega = 2 * np.pi * spice.parameter(DC.read_text(), "frequency")
    coupling = cycle_inputs.mim_capacitance(point.coupling_side, spice.corners()[CORNER].cap)
    nets = point.stage_nets(stage)
    result = {}
    for side, (net, drive) in enumerate(((nets["a"], "rfp"), (nets["b"], "rfn")), start=1):
        swing = fundamental(vector(sampled, node(net)))
        applied = fundamental(vector(sampled, node(drive)))
        parts = {"implied": implied_capacitance(coupling, abs(applied), abs(swing)),
                 "amplitude": abs(swing), "drive": abs(applied), "coupling": coupling, "swing": swing}

        def capacitance(current: np.ndarray) -> float:
            return (fundamental(current) / (1j * omega * swing)).real

        # the MIM's current into the node, a check on the implied figure
        parts["through the MIM"] = capacitance(-vector(sampled, resistor(f"RstackCC{side}_{stage}")))
        transistors = [device for device in point.devices if device.kind != "mim"]
        gates = [device for device in transistors if device.terminals[1] == net]
        drains = [device for device in transistors if device.terminals[0] == net]
        parts["gates, simulated"] = sum(capacitance(vector(sampled, resistor(f"Rgate{device.name}")))
                                        for device in gates)
        channels, displacement = 0.0, 0.0
        for device in drains:
            terminal = vector(sampled, resistor(f"Rdrain{device.name}"))
            drain = vector(sampled, node(f"{device.name}_d"))
            source = vector(sampled, node(device.terminals[2]))
            magnitude = vector(sampled, f"i(@n.xdut.x{device.name.lower()}.nsg13_lv_{device.kind}[ids])")
            # PSP gives the magnitude of the channel current, so its direction comes from VDS
            channel = np.sign(drain - source) * np.abs(magnitude)
            channels += capacitance(channel)
            displacement += capacitance(terminal - channel)
        parts["drains, simulated"] = displacement

        def opvar(device: design.Device, quantity: str) -> np.ndarray:
            return vector(sampled, f"@n.xdut.x{device.name.lower()}.nsg13_lv_{device.kind}[{quantity}]")

        def voltage(device: design.Device, terminal: int) -> np.ndarray:
            net = device.terminals[terminal]
            return vector(sampled, node({0: f"{device.name}_d", 1: f"{device.name}_g"}.get(terminal, net)))

        parts["drain overlaps"] = sum(
            (fundamental(charge_along(opvar(device, "cgdol"), voltage(device, 0) - voltage(device, 1))) / swing).real
            for device in drains)
        parts["drain junctions"] = sum(
            (fundamental(charge_along(opvar(device, "cjd"), voltage(device, 0) - voltage(device, 3))) / swing).real
            for device in drains)
        # the table holds the gate-drain overlap with the drain at 0 V, and here the drain is the other node
        parts["gate overlaps, other node"] = sum(
            (fundamental(charge_along(opvar(device, "cgdol"), -voltage(device, 0))) / swing).real for device in gates)
        parts["channels, simulated"] = channels
        sign = {"nmos": 1, "pmos": -1}
        parts["gate voltages"] = {device.name: sign[device.kind] * (vector(sampled, node(f"{device.name}_g"))
                                                                   - vector(sampled, node(device.terminals[2])))
                                  for device in gates}
        result[net] = parts
    return result


def estimated(result: dict) -> None:
    """The parts that an estimate adds, beside the simulated ones."""
    values = result["values"]
    point = design.from_mapping({"cell": "rectifier3", "parameters": values}, result["name"])
    cell = template.build(point, cuts=False)
    if result["without poly"]:
        cell = clipped(cell)
    estimate, without = extract.estimate(cell), extract.estimate(clipped(cell))
    table = characterise.load()
    charge = characterise.load_gate_charge()
    for stage in result["stages"]:
        for net, parts in stage.items():
            parts["wiring"] = estimate.net_total(net)
            parts["poly over Activ"] = estimate.net_total(net) - without.net_total(net)
            # The other node of the stage swings against this one, so their wiring sees twice the swing.
            other = next(name for name in stage if name != net)
            parts["a-b again"] = estimate.capacitance.get(tuple(sorted((net, other))), 0.0)
            gates = [device for device in point.devices if device.kind != "mim" and device.terminals[1] == net]
            parts["gates, device table"] = sum(
                table.point(device.kind, CORNER, device.l, 0.0).gate_capacitance * device.w * device.l
                for device in gates)
            for label, split in (("gates, table over the swing", False), ("gates, split", True)):
                total = 0.0
                for device in gates:
                    nodes, per_width = charge_nodes(charge, device.kind, device.l, split)
                    gate = parts["gate voltages"][device.name]
                    held = (1 if device.kind == "nmos" else -1) * device.w * charge_at(gate, nodes, per_width)
                    total += (fundamental(held) / parts["swing"]).real
                parts[label] = total
            parts["per-width share"] = {
                device.name: per_width_share(charge, device.kind, device.l) for device in gates}
            parts["from the parts"] = sum(parts[name] for name in ("wiring", "gates, table over the swing",
                                                                     "drain overlaps", "drain junctions"))
            parts["mended"] = sum(parts[name] for name in ("wiring", "a-b again", "gates, split",
                                                           "gate overlaps, other node", "drain overlaps",
                                                           "drain junctions"))


def per_width_share(charge: characterise.GateCharge, kind: str, length: float) -> float:
    """The share of a gate's charge at 0.6 V that a straight line through the two nearest lengths puts per W."""
    grid = charge.capacitances[(kind, CORNER)] * charge.lengths[:, None]
    column = list(charge.swings).index(0.6)
    upper = int(np.clip(np.searchsorted(charge.lengths, length), 1, len(charge.lengths) - 1))
    lengths, per_width = charge.lengths[upper - 1:upper + 1], grid[upper - 1:upper + 1, column]
    slope = (per_width[1] - per_width[0]) / (lengths[1] - lengths[0])
    intercept = per_width[0] - slope * lengths[0]
    return float(intercept / (intercept + slope * length))


def report(results: list[dict]) -> list[str]:
    lines = []
    columns = ("implied", "through the MIM", "from the parts", "mended", "wiring", "a-b again", "poly over Activ",
               "gates, device table", "gates, table over the swing", "gates, split", "gates, simulated",
               "gate overlaps, other node", "drain overlaps", "drain junctions", "drains, simulated",
               "channels, simulated")
    lines.append("point, length (um), node, amplitude (mV), then in fF: " + ", ".join(columns)
                 + ", per-W share of each gate at 0.6 V")
    for result in results:
        for stage in result["stages"]:
            for net, parts in stage.items():
                shares = " ".join(f"{name}={share:.2f}" for name, share in
                                  parts["per-width share"].items())
                lines.append(f"{result['name']}, {result['values']['length']:g}, {net}, {1e3 * parts['amplitude']:.1f}, "
                             + ", ".join(f"{1e15 * parts[column]:.1f}" for column in columns) + f", {shares}")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", nargs="+", choices=sorted(POINTS), default=list(POINTS))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--without-poly", action="store_true",
                        help="simulate netlists whose estimate leaves out the GatPoly over Activ")
    arguments = parser.parse_args(argv)
    try:
        spice.ready(None)
        with ProcessPoolExecutor(arguments.workers) as pool:
            results = list(pool.map(run, arguments.points, [POINTS[name] for name in arguments.points],
                                    [arguments.without_poly] * len(arguments.points)))
        for result in results:
            estimated(result)
    except ERRORS as error:
        return fail(error)
    print("\n".join(report(results)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
