"""Inputs of the cycle-averaged model from a design point, its estimate and a corner."""

from __future__ import annotations

import argparse
import ast
import math
import operator
import re
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import characterise, design, extract, fit, spice, template
from .cycle_model import FULL_DRIVE
from .design import STAGES, Design
from .errors import ERRORS, DeviceTableError, FitError, KitError, ModelError, ParasiticError, fail
from .pdk import KIT, kit_tech
from .provenance import ROOT

KEYS = ("coupling", "node_gates", "node_other", "coupling_resistance", "nmos_length", "nmos_finger_width",
        "nmos_fingers", "pmos_length", "pmos_finger_width", "pmos_fingers")
PER_STAGE = ("coupling", "node_gates", "node_other", "coupling_resistance")
PHASES = 64
AMPLITUDE_STEPS = 50
AMPLITUDE_TOLERANCE = 1e-6
EPSILON_0 = 8.8541878128e-12
SILICON = 11.7
CHARGE = 1.602176634e-19
MICRON = 1e-6
BISECTIONS = 50
OVERLAP_REACH = 1.5
OVERLAP_POINTS = 601

# the kit's netlists leave pre_layout at its default and rfmode at 0
CARD_DEFAULTS = {"pre_layout": 1.0, "rfmode": 0.0}
CARD_PARAMETERS = ("lov", "toxovo", "epsroxo", "novo", "cfrw", "swjuncap", "cjorbot", "cjorsti", "cjorgat",
                   "vbirbot", "vbirsti", "vbirgat", "pbot", "psti", "pgat")
ARITHMETIC = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}

STUDY_LOG = ROOT / "doc" / "logs" / "node_capacitance" / "node_capacitance.txt"
STUDY_POINTS = (ROOT / "tests" / "cases" / "model_fit_points.csv",
                ROOT / "tests" / "cases" / "model_check_points.csv")
START = ROOT / "designs" / "rectifier3_start.toml"


@dataclass(frozen=True)
class Card:
    """Overlap and drain junction figures of one kind at one process corner, in SI units."""
    overlap_per_width: float
    overlap_body_factor: float
    fringe_per_width: float
    # each junction part's zero-bias capacitance, built-in voltage and grading
    bottom: tuple[float, float, float]
    sidewall: tuple[float, float, float]
    gate_edge: tuple[float, float, float]
    gate_edge_in_perimeter: bool


@lru_cache(maxsize=8)
def mim_density(cap: str) -> tuple[float, float]:
    """The kit's MIM area (F/um2) and edge (F/um) capacitance of one corner of its capacitor library."""
    try:
        models = kit_tech() / "ngspice" / "models"
        corners, devices = (models / "cornerCAP.lib").read_text(), (models / "capacitors_mod.lib").read_text()
    except OSError as error:
        raise KitError(f"cannot read the {KIT} kit's {Path(error.filename).name}") from None
    section = re.search(rf"^\.LIB cap_{cap}\s*$(.*?)^\.ENDL", corners, re.M | re.S | re.I)
    edge = re.search(r"^\.model cmim_core C .*CJSW=([\dEe.+-]+)", devices, re.M)
    area = re.search(r"^\.param cap_carea\s*=\s*([\dEe.+*-]+)\s*$", section.group(1), re.M) if section else None
    if area is None or edge is None:
        raise KitError(f"the {KIT} kit's capacitor library gives no MIM capacitance for cap_{cap}")
    return math.prod(float(factor) for factor in area.group(1).split("*")), float(edge.group(1))


def mim_capacitance(side: float, cap: str) -> float:
    area, edge = mim_density(cap)
    return area * side * side + edge * 4 * side


def evaluate(expression: str, names: dict[str, float]) -> float:
    """A model card's arithmetic expression, with its parameters from `names`."""
    def value(node: ast.AST) -> float:
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise KitError(f"the {KIT} model card's expression {expression!r} names an unknown '{node.id}'")
            return names[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in ARITHMETIC:
            return ARITHMETIC[type(node.op)](value(node.left), value(node.right))
        raise KitError(f"the {KIT} model card's expression {expression!r} is not plain arithmetic")
    try:
        tree = ast.parse(expression.strip(), mode="eval")
    except SyntaxError:
        raise KitError(f"the {KIT} model card's expression {expression!r} is not plain arithmetic") from None
    return value(tree.body)


def card_text(models: Path, kind: str, process: str) -> tuple[str, dict[str, float]]:
    """The PSP model block of one kind and the corner's factors on it."""
    try:
        parameters = (models / "sg13g2_moslv_parm.lib").read_text()
        corners = (models / "cornerMOSlv.lib").read_text()
    except OSError as error:
        raise KitError(f"cannot read the {KIT} kit's {Path(error.filename).name}") from None
    block = re.search(rf"^\.model sg13g2_lv_{kind}_psp .*?(?=^\.model |\Z)", parameters, re.M | re.S)
    section = re.search(rf"^\.LIB mos_{process}\s*$(.*?)^\.ENDL", corners, re.M | re.S | re.I)
    if block is None or section is None:
        raise KitError(f"the {KIT} kit gives no {kind} model card at mos_{process}")
    factors = {name: float(number) for name, number in
               re.findall(r"^\s*\.param\s+(\w+)\s*=\s*([-+\d.eE]+)\s*$", section.group(1), re.M)}
    return block.group(0), factors


@lru_cache(maxsize=16)
def card_expressions(kind: str, process: str) -> tuple[dict[str, str], dict[str, float]]:
    block, factors = card_text(kit_tech() / "ngspice" / "models", kind, process)
    return dict(re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s']+)", block)), factors


@lru_cache(maxsize=None)
def card(kind: str, process: str, fingers: int) -> Card:
    """PSP's overlap (LOV, TOXOVO, EPSROXO, NOVO, CFRW) and JUNCAP2's drain junction (CJORBOT, CJORSTI, CJORGAT
    with their VBIR and P) of one kind, as the kit's lv model card gives them at its reference temperature."""
    found, factors = card_expressions(kind, process)
    missing = [name for name in CARD_PARAMETERS if name not in found]
    if missing:
        raise KitError(f"the {KIT} kit's {kind} model card gives no {missing[0]}")
    names = {**factors, **CARD_DEFAULTS, "ng": float(fingers)}
    values = {name: evaluate(found[name].strip("'"), names) for name in CARD_PARAMETERS}
    oxide = values["epsroxo"] * EPSILON_0 / values["toxovo"]
    body = math.sqrt(2 * CHARGE * SILICON * EPSILON_0 * values["novo"]) / oxide
    # CFRW is the outer fringe of a channel 1 um wide
    fringe = values["cfrw"] / MICRON
    return Card(oxide * values["lov"], body, fringe,
                (values["cjorbot"], values["vbirbot"], values["pbot"]),
                (values["cjorsti"], values["vbirsti"], values["psti"]),
                (values["cjorgat"], values["vbirgat"], values["pgat"]),
                values["swjuncap"] == 3)


def describing(charge, centre: float, amplitude: float) -> float:
    """The capacitance that a charge Q(v) shows on the fundamental of v = centre + amplitude sin(theta)."""
    phase = 2 * np.pi * np.arange(PHASES) / PHASES
    return float(2 * np.mean(charge(centre + amplitude * np.sin(phase)) * np.sin(phase)) / amplitude)


def junction_charge(zero_bias: float, built_in: float, grading: float):
    """Charge of a graded junction per unit of its size, against its forward voltage, zero at 0 V."""
    def charge(voltage: np.ndarray) -> np.ndarray:
        if np.any(voltage >= built_in):
            raise ParasiticError(f"a drain junction forward biased to {np.max(voltage):.3g} V, past its built-in "
                                 f"{built_in:g} V, has no depletion charge")
        return zero_bias * built_in / (1 - grading) * (1 - (1 - voltage / built_in) ** (1 - grading))
    return charge


def gate_charge_per_width(charge: characterise.GateCharge, kind: str, corner: str, length: float) -> np.ndarray:
    """Gate charge per um of width at 0 V and at each of the table's swings, read as charge per W and linear in
    L between the table's two nearest lengths."""
    if (kind, corner) not in charge.capacitances:
        raise DeviceTableError(f"the gate charge table has no {kind} at {corner}")
    lengths = charge.lengths
    if not lengths[0] <= length <= lengths[-1]:
        raise DeviceTableError(f"a {kind} length of {length:g} um lies outside the gate charge table's "
                               f"{lengths[0]:g} to {lengths[-1]:g} um")
    per_width = charge.capacitances[(kind, corner)] * lengths[:, None] * charge.swings[None, :]
    row = [np.interp(length, lengths, per_width[:, column]) for column in range(len(charge.swings))]
    return np.concatenate(([0.0], row))


def gate_capacitance(charge: characterise.GateCharge, kind: str, corner: str, length: float, width: float,
                     centre: float, amplitude: float) -> float:
    """The gate's share of a node whose gate swings by `amplitude` about `centre` against its source, in F.

    The table says nothing below 0 V, so its first step stands for the part of the sine below it."""
    nodes = np.concatenate(([0.0], charge.swings))
    per_width = gate_charge_per_width(charge, kind, corner, length)
    if centre + amplitude > nodes[-1]:
        raise DeviceTableError(f"a gate swing to {centre + amplitude:g} V lies past the gate charge table's "
                               f"{nodes[-1]:g} V")

    def held(voltage: np.ndarray) -> np.ndarray:
        first = (per_width[1] - per_width[0]) / (nodes[1] - nodes[0])
        return np.where(voltage < 0, voltage * first, np.interp(voltage, nodes, per_width))

    return width * describing(held, centre, amplitude)


@lru_cache(maxsize=32)
def overlap_table(kind: str, process: str, temperature: float) -> tuple[np.ndarray, np.ndarray]:
    """Gate charge over a drain's overlap per m of width against the gate-drain voltage, on a grid.

    As in PSP the overlap region accumulates or depletes and never inverts, with its flat band at 0 V. The
    kind's own sign is left out, since the PMOS is the mirror image and its describing function is the same."""
    figures = card(kind, process, 1)
    thermal = characterise.thermal_voltage(temperature)
    voltage = np.linspace(-OVERLAP_REACH, OVERLAP_REACH, OVERLAP_POINTS)
    low, high = np.minimum(voltage, 0.0), np.maximum(voltage, 0.0)
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        excess = np.maximum(thermal * np.expm1(middle / thermal) - middle, 0.0)
        residual = voltage - middle - np.sign(middle) * figures.overlap_body_factor * np.sqrt(excess)
        low, high = np.where(residual > 0, middle, low), np.where(residual > 0, high, middle)
    return voltage, figures.overlap_per_width * (voltage - 0.5 * (low + high))


def overlaps(device: design.Device, corner: spice.Corner, amplitude: float, gate_centre: float,
             drain_on_node: bool) -> float:
    """The overlap and outer fringe between one device's gate and drain as a switching node sees them, in F.

    Gate and drain sit on the two nodes of a stage, so the voltage between them swings by twice the node's
    amplitude about 0 V and counts twice. The gate charge table already holds a gate's overlap, taken with the
    drain on the source, and so a gate on the node adds the rest."""
    if 2 * amplitude > OVERLAP_REACH or gate_centre + amplitude > OVERLAP_REACH:
        raise ParasiticError(f"a swing of {amplitude:g} V about {gate_centre:g} V lies past the overlap's "
                             f"{OVERLAP_REACH:g} V")
    voltage, held = overlap_table(device.kind, corner.process, corner.temp)
    fringe = card(device.kind, corner.process, device.ng).fringe_per_width

    def charge(values: np.ndarray) -> np.ndarray:
        return np.interp(values, voltage, held) + fringe * values

    both = 2 * describing(charge, 0.0, 2 * amplitude)
    if drain_on_node:
        return device.w * MICRON * both
    return device.w * MICRON * (both - describing(charge, gate_centre, amplitude))


def drain_junction(device: design.Device, process: str, geometry: dict[str, float], reverse: float,
                   amplitude: float) -> float:
    """The drain junction on a switching node, reverse biased by `reverse` volts and swinging by `amplitude`.

    With SWJUNCAP 3 the kit's PSP takes the gate edge out of PD, and the gate edge is the device's width."""
    figures = card(device.kind, process, device.ng)
    width = device.w * MICRON
    perimeter = max(geometry["pd"] - width, 0.0) if figures.gate_edge_in_perimeter else geometry["pd"]
    total = 0.0
    for size, (zero_bias, built_in, grading) in ((geometry["ad"], figures.bottom), (perimeter, figures.sidewall),
                                                 (width, figures.gate_edge)):
        total += size * describing(junction_charge(zero_bias, built_in, grading), -reverse, amplitude)
    return total


def node_parts(point: Design, estimate: extract.Estimate, conditions: spice.Corner, stage: int, net: str,
               charge: characterise.GateCharge, amplitude: float, gains: tuple[float, ...]) -> tuple[float, float]:
    """The gates' share and everything else of one switching node, at a node amplitude `amplitude`.

    Each stage adds its gain in `gains`, and its switching nodes swing around the middle of its input and
    output."""
    nets = point.stage_nets(stage)
    other = nets["b"] if net == nets["a"] else nets["a"]
    if {net, other} != {nets["a"], nets["b"]}:
        raise ParasiticError(f"{net} is not a switching node of stage {stage}")
    transistors = [device for device in point.devices if device.kind != "mim"]
    gates = [device for device in transistors if device.terminals[1] == net]
    drains = [device for device in transistors if device.terminals[0] == net]
    centre = gains[stage - 1] / 2
    stage_input = sum(gains[:stage - 1])

    gate_share = sum(gate_capacitance(charge, device.kind, conditions.name, device.l, device.w, centre, amplitude)
                     for device in gates)

    # b swings against a, so what lies between them counts twice
    between = estimate.capacitance.get(tuple(sorted((net, other))), 0.0)
    rest = estimate.net_total(net) + between
    for device in drains:
        if device.name not in estimate.devices:
            raise ParasiticError(f"the estimate holds no diffusion of {device.name}")
        reverse = stage_input + centre if device.kind == "nmos" else centre
        rest += drain_junction(device, conditions.process, estimate.devices[device.name], reverse, amplitude)
        rest += overlaps(device, conditions, amplitude, centre, True)
    rest += sum(overlaps(device, conditions, amplitude, centre, False) for device in gates)
    return gate_share, rest


def node(point: Design, estimate: extract.Estimate, conditions: spice.Corner, stage: int, net: str,
         charge: characterise.GateCharge, coupling: float, drive: float,
         gains: tuple[float, ...] | None) -> tuple[float, float]:
    """The node's two shares at the amplitude that the divider gives with them, found by fixed point.

    Without gains each stage adds twice its amplitude, as it does unloaded."""
    amplitude = drive
    for _ in range(AMPLITUDE_STEPS):
        window = gains if gains is not None else (2 * amplitude,) * STAGES
        gates, rest = node_parts(point, estimate, conditions, stage, net, charge, amplitude, window)
        new = drive * coupling / (coupling + gates + rest)
        if abs(new - amplitude) < AMPLITUDE_TOLERANCE:
            return gates, rest
        amplitude = new
    raise ParasiticError(f"the amplitude of {net} did not settle in {AMPLITUDE_STEPS} steps")


def inputs(point: Design, corner: str, estimate: extract.Estimate | None = None,
           charge: characterise.GateCharge | None = None, drive: float = FULL_DRIVE,
           gains: tuple[float, ...] | None = None) -> dict[str, np.ndarray]:
    """One candidate's inputs, each array with a leading axis of 1.

    The gates and junctions are read over the window that each stage's gain in `gains` sets, or unloaded
    without them.

    Of a stage's two switching nodes the larger node and the larger stack resistance stand for both, since
    they give the smaller amplitude and the larger loss."""
    corners = spice.corners()
    if corner not in corners:
        raise ModelError(f"no corner named {corner}")
    conditions = corners[corner]
    if gains is not None and (len(gains) != STAGES or not all(0 <= gain < math.inf for gain in gains)):
        raise ModelError(f"the gains {gains} are not {STAGES} voltages of 0 V or more")
    if estimate is None:
        estimate = extract.estimate(template.build(point, cuts=False))
    if charge is None:
        charge = characterise.load_gate_charge()
    coupling = mim_capacitance(point.coupling_side, conditions.cap)

    rows = {name: [] for name in PER_STAGE}
    for stage in range(1, STAGES + 1):
        nets = point.stage_nets(stage)
        parts = [node(point, estimate, conditions, stage, nets[side], charge, coupling, drive, gains)
                 for side in ("a", "b")]
        gates, rest = max(parts, key=sum)
        missing = [nets[side] for side in ("a", "b") if nets[side] not in estimate.stack_resistance]
        if missing:
            raise ParasiticError(f"the estimate holds no coupling stack on {missing[0]}")
        rows["coupling"].append(coupling)
        rows["node_gates"].append(gates)
        rows["node_other"].append(rest)
        rows["coupling_resistance"].append(max(estimate.stack_resistance[nets[side]] for side in ("a", "b")))

    result = {name: np.array([values]) for name, values in rows.items()}
    result.update({
        "nmos_length": np.array([point.length]),
        "nmos_finger_width": np.array([point.finger_width]),
        "nmos_fingers": np.array([point.fingers]),
        "pmos_length": np.array([point.pmos_length]),
        "pmos_finger_width": np.array([point.finger_width]),
        "pmos_fingers": np.array([point.pmos_fingers]),
    })
    return result


def stack(candidates: list[dict[str, np.ndarray]]) -> dict[str, np.ndarray]:
    """Many candidates' inputs along the leading axis."""
    if not candidates:
        raise ModelError("no candidates to stack")
    for index, one in enumerate(candidates):
        if set(one) != set(KEYS):
            wrong = sorted(set(one) ^ set(KEYS))[0]
            raise ModelError(f"candidate {index} has the wrong keys, '{wrong}' among them")
        for name in KEYS:
            shape = (1, STAGES) if name in PER_STAGE else (1,)
            if np.shape(one[name]) != shape:
                raise ModelError(f"candidate {index} gives {name} the shape {np.shape(one[name])}, not {shape}")
    return {name: np.concatenate([one[name] for one in candidates]) for name in KEYS}


def study_points(corner: str) -> dict[str, tuple[Design, tuple[float, ...] | None]]:
    """The points of the node capacitance study by name, with the gains that their sampled runs gave."""
    found: dict[str, tuple[Design, tuple[float, ...] | None]] = {"start": (design.load(START), None)}
    for path in STUDY_POINTS:
        for one in fit.read_points(path):
            point = design.from_mapping({"cell": "rectifier3", "parameters": one.parameters()}, one.name)
            names = [f"dc_{corner}_gain{stage}" for stage in range(1, STAGES + 1)]
            gains = tuple(one.figures[name] for name in names) if all(name in one.figures for name in names) else None
            found[one.name] = (point, gains)
    return found


def implied(log: Path) -> dict[str, dict[str, float]]:
    """The node capacitance that the study's runs implied, by point and node, in F."""
    if not log.is_file():
        raise ParasiticError(f"no study log at {log}")
    lines = log.read_text().splitlines()
    if len(lines) < 3 or not lines[1].startswith("point, length (um), node, amplitude (mV), then in fF: implied"):
        raise ParasiticError(f"{log} is not a log of scripts/node_capacitance.py")
    result: dict[str, dict[str, float]] = {}
    for line in lines[2:]:
        fields = [field.strip() for field in line.split(",")]
        try:
            result.setdefault(fields[0], {})[fields[2]] = float(fields[4]) * 1e-15
        except (IndexError, ValueError):
            raise ParasiticError(f"{log}: the line '{line[:40]}' holds no implied node") from None
    return result


def compare(log: Path, corner: str = "tt") -> list[str]:
    """Cn of each stage against the larger node that the study's runs implied in it, over the unloaded window
    and over the window of the sampled gains."""
    points = study_points(corner)
    figures = implied(log)
    lines = ["point, NMOS length (um), stage, implied (fF), then unloaded: Cn (fF), gates (fF), other (fF), "
             "error (%), then at the sampled gains: gain (V), Cn (fF), gates (fF), other (fF), error (%)"]
    for name, nodes in figures.items():
        if name not in points:
            raise ParasiticError(f"{log} names a point {name} that tests/cases does not hold")
        point, gains = points[name]
        estimate = extract.estimate(template.build(point, cuts=False))
        windows = [inputs(point, corner, estimate)]
        if gains is not None:
            windows.append(inputs(point, corner, estimate, gains=gains))
        for stage in range(1, STAGES + 1):
            target = max(nodes[f"a{stage}"], nodes[f"b{stage}"])
            line = f"{name}, {point.length:g}, {stage}, {1e15 * target:.1f}"
            for index, found in enumerate(windows):
                gates, rest = found["node_gates"][0, stage - 1], found["node_other"][0, stage - 1]
                if index:
                    line += f", {gains[stage - 1]:.3f}"
                line += (f", {1e15 * (gates + rest):.1f}, {1e15 * gates:.1f}, {1e15 * rest:.1f}, "
                         f"{100 * ((gates + rest) / target - 1):+.1f}")
            lines.append(line if gains is not None else line + ", no sampled run, , , , ")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m alevolt.cycle_inputs",
                                     description="Compare the cycle-averaged model's node capacitance with the "
                                                 "nodes that the node capacitance study's runs implied.")
    parser.add_argument("--log", type=Path, default=STUDY_LOG)
    arguments = parser.parse_args(argv)
    try:
        print("\n".join(compare(arguments.log)))
    except (*ERRORS, DeviceTableError, FitError, ModelError) as error:
        return fail(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
