"""The discharge of rectifier3: the current that out, held at vdd with the drive off, draws through the three
latched stages in series."""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from . import cycle_inputs, design, fit, lookup, spice
from .cycle_model import CONVERGED, NOT_CONVERGED, OUTSIDE, Candidates, Factors, Table, inside
from .cyclecheck import BOUNDS, CHECK_POINTS, FIT_POINTS, Error
from .design import STAGES
from .errors import ERRORS, DeviceLookupError, FitError, ModelCheckError, ModelError, fail

# the sample's corners of the leak bench, and the lookup's grid at each, both at 27 C
CORNERS = ("tt", "ff_hot")
GRIDS = {"tt": "tt", "ff_hot": "ff_27"}
# the device geometry does not depend on the corner, so one corner's inputs serve both
INPUTS_CORNER = "tt"

ITERATIONS = 60
STEP = 1e-6
LARGEST_STEP = 0.05
# A node is solved when its two currents agree within this share of the larger. One candidate's currents span
# picoamps in the off devices to microamps in a balanced stage, so no absolute bound suits them all.
TOLERANCE = 1e-7
SMALLEST_CURRENT = 1e-21

NOT_LATCHED = "not latched"
# a and b of every stage, then o1 and o2
UNKNOWNS = 3 * STAGES - 1
# a device's terminals, along the last axis of its currents
DRAIN, GATE, SOURCE = 0, 1, 2


@dataclass(frozen=True)
class Discharge:
    """Per candidate; current is what the held source delivers into out, stage_currents what each stage draws
    from its output, and latch_gains the loop gain of each stage's latch with its input and output held."""
    status: np.ndarray
    current: np.ndarray
    a: np.ndarray
    b: np.ndarray
    outputs: np.ndarray
    stage_currents: np.ndarray
    latch_gains: np.ndarray
    residuals: np.ndarray


def held_vdd(vdd) -> float:
    try:
        value = float(vdd)
    except (TypeError, ValueError):
        raise ModelError(f"vdd is {vdd!r}, not a number of volts") from None
    if not (math.isfinite(value) and value > 0):
        raise ModelError(f"vdd is {vdd!r}, not a number of volts above zero")
    return value


@dataclass(frozen=True)
class Devices:
    """One kind's devices of every candidate, with their channel current from a Table and their gate current
    from the lookup."""
    table: Table
    lookup: lookup.Lookup
    length: np.ndarray
    width: np.ndarray
    fingers: np.ndarray

    @classmethod
    def of(cls, found: lookup.Lookup, length: np.ndarray, width: np.ndarray, fingers: np.ndarray) -> Devices:
        return cls(Table(found, length, width, fingers), found, length, width, fingers)

    def subset(self, rows: np.ndarray) -> Devices:
        return Devices(self.table.subset(rows), self.lookup, self.length[rows], self.width[rows], self.fingers[rows])

    def terminals(self, vgs: np.ndarray, vds: np.ndarray, vsb: np.ndarray, threshold: float) -> np.ndarray:
        """The whole devices' currents into the nodes at their drain, gate and source, shaped like the voltages
        with the terminals last, for an NMOS. A PMOS gives the mirror image."""
        channel = self.table.current(vgs - threshold, vds, vsb)

        # The fitted threshold shift moves the channel current only. The tunnelling follows the voltage across
        # the oxide, so the gate current takes the voltages as they are.
        length, width, fingers = (np.reshape(value, (-1,) + (1,) * (np.ndim(vgs) - 1))
                                  for value in (self.length, self.width, self.fingers))
        gate_source, gate_drain = (fingers * value for value in self.lookup.gate_current(length, width, vgs, vds, vsb))
        return np.stack([gate_drain - channel, -(gate_source + gate_drain), channel + gate_source], axis=-1)


def device_currents(nmos: Devices, pmos: Devices, factors: Factors, a: np.ndarray, b: np.ndarray, low: np.ndarray,
                    high: np.ndarray) -> tuple[np.ndarray, ...]:
    """The currents into the nodes at the drain, gate and source of MN1, MN2, MP1 and MP2, each shaped like the
    voltages with the terminals last. Every NMOS has its bulk on vss and every PMOS its well on its source."""
    gates = np.stack([b, a], axis=1)
    drains = np.stack([a, b], axis=1)
    low, high = low[:, None], high[:, None]
    nmos_current = nmos.terminals(gates - low, drains - low, np.broadcast_to(low, drains.shape), factors.nmos_threshold)
    # a PMOS drives its nodes with the currents of its mirror image turned round
    pmos_current = -pmos.terminals(high - gates, high - drains, np.zeros_like(drains), factors.pmos_threshold)
    return nmos_current[:, 0], nmos_current[:, 1], pmos_current[:, 0], pmos_current[:, 1]


def node_voltages(unknowns: np.ndarray, vdd: float) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
    """a, b, input and output of each stage from a1, b1, a2, b2, a3, b3, o1 and o2."""
    count = len(unknowns)
    a, b = unknowns[:, 0:2 * STAGES:2], unknowns[:, 1:2 * STAGES:2]
    outputs = np.concatenate([unknowns[:, 2 * STAGES:], np.full((count, 1), vdd)], axis=1)
    low = np.concatenate([np.zeros((count, 1)), outputs[:, :-1]], axis=1)
    return a, b, low, outputs


def balances(first_n, second_n, first_p, second_p) -> tuple[np.ndarray, np.ndarray]:
    """The current into each node, in the order of the unknowns, and the largest of the currents meeting there."""
    count = len(first_n)

    # the four terminals at each node
    at_a = np.stack([first_n[..., DRAIN], first_p[..., DRAIN], second_n[..., GATE], second_p[..., GATE]])
    at_b = np.stack([second_n[..., DRAIN], second_p[..., DRAIN], first_n[..., GATE], first_p[..., GATE]])
    at_outputs = np.stack([first_n[:, 1:, SOURCE], second_n[:, 1:, SOURCE], first_p[:, :-1, SOURCE],
                           second_p[:, :-1, SOURCE]])
    terminals = np.concatenate([np.stack([at_a, at_b], axis=3).reshape(4, count, -1), at_outputs], axis=2)

    return np.sum(terminals, axis=0), np.maximum(np.max(np.abs(terminals), axis=0), SMALLEST_CURRENT)


def trial_currents(nmos: Devices, pmos: Devices, factors: Factors, unknowns: np.ndarray,
                   vdd: float) -> tuple[np.ndarray, ...]:
    """The four devices' currents with trials along the second axis: the base, then a, b, and the input and
    output together moved by STEP in every stage at once. An NMOS depends on its input alone and a PMOS on its
    output alone, so the last trial gives both slopes."""
    moved = [np.repeat(value[:, None], 4, axis=1) for value in node_voltages(unknowns, vdd)]
    moved[0][:, 1] += STEP
    moved[1][:, 2] += STEP
    moved[2][:, 3] += STEP
    moved[3][:, 3] += STEP
    return device_currents(nmos, pmos, factors, *moved)


def jacobian(trials: tuple[np.ndarray, ...]) -> np.ndarray:
    """d(current into node) / d(unknown), nodes and unknowns in the same order."""
    slopes = [(value[:, 1:] - value[:, :1]) / STEP for value in trials]
    result = np.zeros((len(slopes[0]), UNKNOWNS, UNKNOWNS))
    for stage in range(STAGES):
        a, b = 2 * stage, 2 * stage + 1
        low = 2 * STAGES + stage - 1 if stage > 0 else None
        high = 2 * STAGES + stage if stage < STAGES - 1 else None

        # the nodes at the drain, gate and source of MN1, MN2, MP1 and MP2, None for vss and out
        for slope, nodes in zip(slopes, ((a, b, low), (b, a, low), (a, b, high), (b, a, high))):
            supply = nodes[SOURCE]
            for terminal, node in enumerate(nodes):
                for trial, unknown in enumerate((a, b, supply)):
                    if node is not None and unknown is not None:
                        result[:, node, unknown] += slope[:, trial, stage, terminal]
    return result


def latch_gains(slopes: np.ndarray) -> np.ndarray:
    """The loop gain of each stage's latch with its input and output held. Above 1, a and b regenerate whatever
    the node capacitances, so a balanced stage there sits on a saddle."""
    a, b = np.arange(0, 2 * STAGES, 2), np.arange(1, 2 * STAGES, 2)
    return slopes[:, a, b] * slopes[:, b, a] / (slopes[:, a, a] * slopes[:, b, b])


def latched_start(count: int, vdd: float) -> np.ndarray:
    """Every stage with a at its output and b at its input, and o1 and o2 at thirds of vdd, as the leak deck's
    second start. The stages are symmetric in a and b, so every latch direction gives the same current."""
    outputs = vdd * np.arange(1, STAGES + 1) / STAGES
    low = np.concatenate([[0.0], outputs[:-1]])
    row = np.concatenate([np.stack([outputs, low], axis=1).reshape(-1), outputs[:-1]])
    return np.tile(row, (count, 1))


def newton(nmos: Devices, pmos: Devices, factors: Factors, vdd: float,
           unknowns: np.ndarray) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """The unknowns after at most ITERATIONS damped Newton steps, the current into each node, and which
    candidates were solved. A candidate stops once it is solved, so its result does not depend on its batch."""
    count = len(unknowns)
    solved = np.zeros(count, dtype=bool)
    failed = np.zeros(count, dtype=bool)
    found = np.full((count, UNKNOWNS), np.nan)
    active = np.arange(count)
    for iteration in range(ITERATIONS + 1):
        moving = unknowns[active]
        trials = trial_currents(nmos.subset(active), pmos.subset(active), factors, moving, vdd)
        into, scale = balances(*(value[:, 0] for value in trials))
        found[active] = into
        failed[active] |= ~np.all(np.isfinite(into), axis=1) | ~np.all(np.isfinite(moving), axis=1)
        solved[active] = ~failed[active] & np.all(np.abs(into) <= TOLERANCE * scale, axis=1)

        going = ~failed[active] & ~solved[active]
        if iteration == ITERATIONS or not np.any(going):
            break
        active, moving, into = active[going], moving[going], into[going]
        slopes = jacobian(tuple(value[going] for value in trials))

        # a singular Jacobian fails its own candidate and leaves the batch's solve
        usable = np.all(np.isfinite(slopes), axis=(1, 2))
        if np.any(usable):
            usable[usable] &= np.linalg.cond(slopes[usable]) < 1e14
        failed[active[~usable]] = True
        active, moving, slopes, into = active[usable], moving[usable], slopes[usable], into[usable]
        if not len(active):
            break
        step = np.linalg.solve(slopes, -into[..., None])[..., 0]

        # damping: no voltage moves by more than LARGEST_STEP in one step
        largest = np.max(np.abs(step), axis=1)
        unknowns[active] = moving + np.minimum(1, LARGEST_STEP / np.maximum(largest, 1e-30))[:, None] * step
    return unknowns, found, solved


def solve(candidates: Candidates, nmos: lookup.Lookup, pmos: lookup.Lookup, vdd,
          factors: Factors = Factors()) -> Discharge:
    """The latched DC point of each candidate at one grid, with the drive off and out held at vdd."""
    vdd = held_vdd(vdd)
    count = len(candidates)
    chosen = (inside(nmos, candidates.nmos_length, candidates.nmos_finger_width)
              & inside(pmos, candidates.pmos_length, candidates.pmos_finger_width))
    shapes = {"current": (count,), "residuals": (count, UNKNOWNS)}
    result = {field.name: np.full(shapes.get(field.name, (count, STAGES)), np.nan)
              for field in fields(Discharge) if field.name != "status"}
    status = np.full(count, OUTSIDE, dtype=object)
    if not np.any(chosen):
        return Discharge(status=status, **result)

    within = candidates.subset(chosen)
    nmos_devices = Devices.of(nmos, within.nmos_length, within.nmos_finger_width, within.nmos_fingers)
    pmos_devices = Devices.of(pmos, within.pmos_length, within.pmos_finger_width, within.pmos_fingers)

    # a caller's np.seterr(all="raise") must not turn one candidate's overflow into a raise for the batch
    with np.errstate(all="ignore"):
        unknowns, found, solved = newton(nmos_devices, pmos_devices, factors, vdd, latched_start(len(within), vdd))
        trials = trial_currents(nmos_devices, pmos_devices, factors, unknowns, vdd)
        gains = latch_gains(jacobian(trials))
    a, b, _, high = node_voltages(unknowns, vdd)
    stage_currents = -(trials[2][:, 0, :, SOURCE] + trials[3][:, 0, :, SOURCE])

    latched = np.all(gains < 1, axis=1)
    status[chosen] = np.where(solved, np.where(latched, CONVERGED, NOT_LATCHED), NOT_CONVERGED)
    for name, value in (("current", stage_currents[:, -1]), ("a", a), ("b", b), ("outputs", high),
                        ("stage_currents", stage_currents), ("latch_gains", gains), ("residuals", found)):
        result[name][chosen] = value
    return Discharge(status=status, **result)


def candidates_of(points: list[fit.Point]) -> Candidates:
    rows = [cycle_inputs.inputs(design.from_mapping({"cell": "rectifier3", "parameters": point.parameters()},
                                                    point.name), INPUTS_CORNER) for point in points]
    return Candidates(**cycle_inputs.stack(rows))


def factors_of(fitted: dict[str, Factors], corner: str) -> Factors:
    """The discharge at a corner takes the threshold shifts fitted on the dc runs of the same corner."""
    return fitted.get(corner, Factors())


def solved_points(points: list[fit.Point], corner: str, factors: Factors = Factors(),
                  lookups: Path = lookup.WORK) -> tuple[list[fit.Point], Discharge]:
    """The points that give the simulated discharge at `corner`, and the model's discharge of each."""
    if corner not in GRIDS:
        raise ModelCheckError(f"no discharge at {corner}; the leak bench runs at {' and '.join(CORNERS)}")
    chosen = [point for point in points if f"idis_{corner}" in point.figures]
    if not chosen:
        raise ModelCheckError(f"no point gives idis_{corner}")
    grid = GRIDS[corner]
    solution = solve(candidates_of(chosen), lookup.load("nmos", grid, lookups), lookup.load("pmos", grid, lookups),
                     spice.corners()[corner].vdd, factors)
    return chosen, solution


def compared(points: list[fit.Point], corner: str, solution: Discharge) -> list[Error]:
    return [Error(point.name, corner, "idis", point.figures[f"idis_{corner}"],
                  1e9 * float(solution.current[index]) if solution.status[index] == CONVERGED else math.inf)
            for index, point in enumerate(points)]


def errors(points: list[fit.Point], corner: str, factors: Factors = Factors(),
           lookups: Path = lookup.WORK) -> list[Error]:
    """The model's discharge in nA against the simulated idis at `corner`, infinite where the model found no
    latched point."""
    chosen, solution = solved_points(points, corner, factors, lookups)
    return compared(chosen, corner, solution)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m alevolt.discharge",
                                     description="Compare the model's discharge, unfitted, with the leak bench's "
                                                 "idis on the fit and check points.")
    parser.add_argument("--fit", type=Path, default=FIT_POINTS, help="CSV of the fit points")
    parser.add_argument("--check", type=Path, default=CHECK_POINTS, help="CSV of the check points")
    parser.add_argument("--lookup", type=Path, default=lookup.WORK, help=f"folder of the lookup (default {lookup.WORK})")
    arguments = parser.parse_args(argv)
    rows = []
    try:
        for label, path in (("fit", arguments.fit), ("check", arguments.check)):
            points = fit.read_points(path)
            for corner in CORNERS:
                chosen, solution = solved_points(points, corner, Factors(), arguments.lookup)
                rows += [(label, error, solution.status[index], solution.outputs[index])
                         for index, error in enumerate(compared(chosen, corner, solution))]
    except (*ERRORS, DeviceLookupError, FitError, ModelCheckError, ModelError) as error:
        return fail(error)

    print(f"{'corner':8} {'points':6} {'count':>5} {'largest':>8} {'at point':>9} {'median':>7} {'bound':>6}  verdict")
    passed = True
    for corner in CORNERS:
        for label in ("fit", "check", "both"):
            found = [error for points, error, _, _ in rows if error.corner == corner and label in ("both", points)]
            worst = max(found, key=lambda error: error.size)
            passed &= worst.passed
            print(f"{corner:8} {label:6} {len(found):5} {worst.size:8.2f} {worst.point:>9} "
                  f"{float(np.median([error.size for error in found])):7.2f} {BOUNDS['idis']:6.1f}  "
                  f"{'pass' if worst.passed else 'MISS'}")

    print(f"\n{'points':6} {'point':>6} {'corner':8} {'simulated nA':>12} {'model nA':>9} {'ratio':>6} "
          f"{'o1 V':>6} {'o2 V':>6}  status")
    for points, error, status, outputs in rows:
        print(f"{points:6} {error.point:>6} {error.corner:8} {error.simulated:12.4g} {error.predicted:9.4g} "
              f"{error.size:6.2f} {outputs[0]:6.3f} {outputs[1]:6.3f}  {status}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
