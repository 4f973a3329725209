"""Hand-equation model of rectifier3, from a design point, its in-loop estimate and the device table.

Each stage adds twice the amplitude of its switching nodes, which the coupling MIM divides against the
node's capacitance, less its output current times its output resistance: the charge pump's 1/(2 f C)
and the switch resistance of one NMOS and one PMOS in series. The switch conductance is written in the
EKV form, continuous from weak to strong inversion, at each stage's own source-bulk voltage. The off
devices of each stage leak back across it. Every term carries a fitting factor per corner, all 1 here.
"""

from __future__ import annotations

import bisect
import itertools
import math
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path


from . import characterise, spice
from .design import STAGES, Design
from .errors import KitError, ModelError
from .extract import Estimate
from .loadline import HELD_SHARES, load_line_t90
from .pdk import KIT, kit_tech

FREQUENCY = 900e6
FULL_DRIVE = 0.3
HALF_DRIVE = 0.15
LOAD = 100e3
ITERATIONS = 200
TOLERANCE = 1e-9


@dataclass(frozen=True)
class Factors:
    """Fitting factors of one corner, each multiplying its term."""
    divider: float = 1.0
    switch: float = 1.0
    pump: float = 1.0
    reverse: float = 1.0
    parasitic: float = 1.0
    discharge: float = 1.0


@dataclass(frozen=True)
class Stage:
    amplitude: float
    node_capacitance: float
    pump_resistance: float
    switch_resistance: float
    reverse_current: float
    gain: float


@dataclass(frozen=True)
class Operation:
    stages: tuple[Stage, ...]
    vout: float
    current: float
    load_power: float
    losses: dict[str, float] = field(default_factory=dict)

    @property
    def gains(self) -> tuple[float, ...]:
        return tuple(stage.gain for stage in self.stages)

    @property
    def input_power(self) -> float:
        return self.load_power + sum(self.losses.values())

    @property
    def pce(self) -> float:
        return 100 * self.load_power / self.input_power if self.input_power > 0 else 0.0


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


def ekv_conductance(point: characterise.Point, ratio: float, gate: float, temperature: float) -> float:
    """Channel conductance at small drain-source voltage for a gate-source voltage `gate`."""
    ut = characterise.thermal_voltage(temperature)
    half = (gate - point.threshold) / (2 * point.slope_factor * ut)
    return point.specific_current * ratio * softplus(half) / (1 + math.exp(-half)) / ut


def off_current(point: characterise.Point, ratio: float, temperature: float) -> float:
    """Saturated current at zero gate-source voltage."""
    ut = characterise.thermal_voltage(temperature)
    return point.specific_current * ratio * softplus(-point.threshold / (2 * point.slope_factor * ut)) ** 2


def softplus(value: float) -> float:
    """ln(1 + e^value), without overflow."""
    return value + math.log1p(math.exp(-value)) if value > 0 else math.log1p(math.exp(value))


class Model:
    def __init__(self, design: Design, estimate: Estimate, table: characterise.DeviceTable | None = None):
        self.design = design
        self.estimate = estimate
        self.table = table if table is not None else characterise.load()
        self.devices = {device.name: device for device in design.devices}
        self.conditions = spice.corners()
        self._nodes: dict[tuple[int, str], float] = {}
        self._rows: dict[tuple[str, str], list[list[float]]] = {}

    def _point(self, device: str, corner: str, source_bulk: float) -> tuple[characterise.Point, float]:
        part = self.devices[device]
        key = (device, corner)
        if key not in self._rows:
            self._rows[key] = [list(row) for row in self.table.at_length(part.kind, corner, part.l)]
        rows, grid = self._rows[key], self.table.source_bulk
        vsb = min(max(source_bulk, grid[0]), grid[-1])
        index = min(bisect.bisect_right(grid, vsb), len(grid) - 1)
        weight = (vsb - grid[index - 1]) / (grid[index] - grid[index - 1])
        values = [low + weight * (high - low) for low, high in zip(rows[index - 1], rows[index])]
        return characterise.Point(*values), part.w / part.l

    def node_capacitance(self, stage: int, corner: str) -> float:
        """Wiring on the switching node a, and the gates of the two devices that it drives."""
        if (stage, corner) not in self._nodes:
            self._nodes[(stage, corner)] = self._node_capacitance(stage, corner)
        return self._nodes[(stage, corner)]

    def _node_capacitance(self, stage: int, corner: str) -> float:
        net = self.design.stage_nets(stage)["a"]
        total = self.estimate.net_total(net)
        for device in self.devices.values():
            if device.kind != "mim" and device.terminals[1] == net:
                point = self.table.point(device.kind, corner, device.l, 0.0)
                total += point.gate_capacitance * device.w * device.l
        return total

    def stages(self, corner: str, amplitude: float, inputs: list[float], currents: list[float],
               factors: Factors) -> list[Stage]:
        conditions = self.conditions[corner]
        coupling = mim_capacitance(self.design.coupling_side, conditions.cap)
        result = []
        for stage in range(1, STAGES + 1):
            node = self.node_capacitance(stage, corner)
            swing = amplitude * coupling / (coupling + factors.divider * node)
            nmos, nmos_ratio = self._point(f"MN1_{stage}", corner, inputs[stage - 1])
            pmos, pmos_ratio = self._point(f"MP1_{stage}", corner, 0.0)
            switch = factors.switch * (1 / ekv_conductance(nmos, nmos_ratio, 2 * swing, conditions.temp)
                                       + 1 / ekv_conductance(pmos, pmos_ratio, 2 * swing, conditions.temp))
            pump = factors.pump / (2 * FREQUENCY * coupling)
            reverse = factors.reverse * (off_current(nmos, nmos_ratio, conditions.temp)
                                         + off_current(pmos, pmos_ratio, conditions.temp))
            gain = 2 * swing - (currents[stage - 1] + reverse) * (pump + switch)
            result.append(Stage(swing, node, pump, switch, reverse, gain))
        return result

    def solve(self, corner: str, amplitude: float = FULL_DRIVE, load: float | None = LOAD,
              held: float | None = None, factors: Factors = Factors()) -> Operation:
        """The three stages together, with the output into `load` or held at `held` volts."""
        if (load is None) == (held is None):
            raise ModelError("give either a load or a held output")
        outputs = [2 * amplitude * stage for stage in range(STAGES + 1)]
        current = 0.0
        for _ in range(ITERATIONS):
            stages = self.stages(corner, amplitude, outputs, [current] * STAGES, factors)
            resistances = [stage.pump_resistance + stage.switch_resistance for stage in stages]
            open_circuit = sum(2 * stage.amplitude - stage.reverse_current * resistance
                               for stage, resistance in zip(stages, resistances))
            if held is None:
                new_current = open_circuit / (load + sum(resistances))
            else:
                new_current = (open_circuit - held) / sum(resistances)
            gains = [2 * stage.amplitude - (new_current + stage.reverse_current) * resistance
                     for stage, resistance in zip(stages, resistances)]
            new_outputs = [0.0, *itertools.accumulate(gains)]
            change = max(abs(new - old) for new, old in zip(new_outputs, outputs))
            moved = abs(new_current - current)
            outputs, current = new_outputs, new_current
            if change < TOLERANCE and moved * (load or 1.0) < TOLERANCE:
                final = self.stages(corner, amplitude, outputs, [current] * STAGES, factors)
                return self._operation(final, outputs[-1], current, factors)
        raise ModelError(f"the stages at {corner} did not converge in {ITERATIONS} iterations")

    def _operation(self, stages: list[Stage], vout: float, current: float, factors: Factors) -> Operation:
        load_power = vout * current
        conduction = sum((current + stage.reverse_current) ** 2 * (stage.pump_resistance + stage.switch_resistance)
                         for stage in stages)
        reverse = sum(stage.reverse_current * stage.gain for stage in stages)
        omega = 2 * math.pi * FREQUENCY
        parasitic = factors.parasitic * sum(
            (omega * stage.node_capacitance * stage.amplitude) ** 2
            * self.estimate.stack_resistance.get(self.design.stage_nets(index)["a"], 0.0)
            for index, stage in enumerate(stages, start=1))
        return Operation(tuple(stages), vout, current, load_power,
                         {"conduction": conduction, "reverse": reverse, "parasitic": parasitic})

    def discharge(self, corner: str, factors: Factors = Factors()) -> float:
        """Settled current from out held at vdd: the off devices of stage 3 at zero gate-source voltage."""
        temperature = self.conditions[corner].temp
        nmos, nmos_ratio = self._point(f"MN1_{STAGES}", corner, 0.0)
        pmos, pmos_ratio = self._point(f"MP1_{STAGES}", corner, 0.0)
        return factors.discharge * (off_current(nmos, nmos_ratio, temperature)
                                    + off_current(pmos, pmos_ratio, temperature))

    def t90(self, corner: str, factors: Factors = Factors()) -> float:
        """Rise time to 90 % into 100 pF and the load, from the load line at three held outputs."""
        vout = self.solve(corner, factors=factors).vout
        voltages = [share * vout for share in HELD_SHARES]
        currents = [self.solve(corner, load=None, held=voltage, factors=factors).current for voltage in voltages]
        return load_line_t90(voltages, currents)

    def figures(self, corner: str, factors: Factors = Factors()) -> dict[str, float]:
        full = self.solve(corner, factors=factors)
        half = self.solve(corner, amplitude=HALF_DRIVE, factors=factors)
        result = {f"gain{index}": gain for index, gain in enumerate(full.gains, start=1)}
        result.update({"vout": full.vout, "pce": full.pce, "pin": 1e6 * full.input_power,
                       "vout_half": half.vout, "pce_half": half.pce,
                       "idis": 1e9 * self.discharge(corner, factors)})
        return result
