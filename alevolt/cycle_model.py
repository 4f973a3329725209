"""The cycle-averaged model of rectifier3: each stage's switches along one drive cycle, solved for many candidates
at once."""

from __future__ import annotations

import copy
from collections.abc import Sequence
from dataclasses import dataclass, fields

import numpy as np

from .design import STAGES
from .errors import ModelError
from .lookup import Lookup, positions

FREQUENCY = 900e6
FULL_DRIVE = 0.3
HALF_DRIVE = 0.15
LOAD = 100e3
PHASES = 32
ITERATIONS = 40
# a residual current below this counts as solved; the load current is 1 to 15 uA
TOLERANCE = 1e-10
STEP = 1e-5
LARGEST_STEP = 0.1
# a Jacobian whose condition number reaches this counts as singular
CONDITION = 1e14

CONVERGED = "converged"
NOT_CONVERGED = "not converged"
OUTSIDE = "outside the lookup"

PER_CANDIDATE = ("vout", "current", "load_power", "dissipation", "coupling_loss", "pce")

SINE = np.sin(2 * np.pi * np.arange(PHASES) / PHASES)
# a and b at θ and π - θ are the same, so a cycle mean needs the phases from π/2 to 3π/2 alone, each but the
# two ends counted twice
DISTINCT = np.arange(PHASES // 4, 3 * PHASES // 4 + 1)
SHARE = np.where((DISTINCT == PHASES // 4) | (DISTINCT == 3 * PHASES // 4), 1, 2) / PHASES
DISTINCT_SINE = SINE[DISTINCT]
# what the trials with Va moved and with the input and output moved add to VGS, VDS and VSB, by terminal,
# kind and trial
TRIAL_SHIFTS = STEP * np.array([[[0, 1, -1], [0, -1, 1]], [[0, 1, -1], [0, -1, 1]], [[0, 0, 1], [0, 0, 0]]])


@dataclass(frozen=True)
class Candidates:
    coupling: np.ndarray
    node_gates: np.ndarray
    node_other: np.ndarray
    coupling_resistance: np.ndarray
    nmos_length: np.ndarray
    nmos_finger_width: np.ndarray
    nmos_fingers: np.ndarray
    pmos_length: np.ndarray
    pmos_finger_width: np.ndarray
    pmos_fingers: np.ndarray

    def __post_init__(self) -> None:
        count = None
        for field in fields(self):
            value = np.asarray(getattr(self, field.name), dtype=float)
            object.__setattr__(self, field.name, value)
            staged = field.name in ("coupling", "node_gates", "node_other", "coupling_resistance")
            if value.ndim != (2 if staged else 1) or (staged and value.shape[1] != STAGES):
                raise ModelError(f"candidates: {field.name} has the shape {value.shape}, not "
                                 f"{'(n, 3)' if staged else '(n,)'}")
            if count is not None and len(value) != count:
                raise ModelError(f"candidates: {field.name} holds {len(value)} candidates, not {count}")
            count = len(value)
            if not np.all(np.isfinite(value)):
                raise ModelError(f"candidates: {field.name} holds values that are not numbers")
            if field.name in ("node_gates", "coupling_resistance"):
                if np.any(value < 0):
                    raise ModelError(f"candidates: {field.name} holds a value below zero")
            elif np.any(value <= 0):
                raise ModelError(f"candidates: {field.name} holds a value that is not above zero")

    def __len__(self) -> int:
        return len(self.nmos_length)

    def subset(self, chosen: np.ndarray) -> Candidates:
        return Candidates(**{field.name: getattr(self, field.name)[chosen] for field in fields(self)})


@dataclass(frozen=True)
class Factors:
    nmos_threshold: float = 0.0
    pmos_threshold: float = 0.0
    gate_capacitance: float = 1.0

    def __post_init__(self) -> None:
        for field in fields(self):
            if not np.isfinite(getattr(self, field.name)):
                raise ModelError(f"factors: {field.name} is not a number")
        if self.gate_capacitance <= 0:
            raise ModelError(f"factors: gate_capacitance is {self.gate_capacitance:g}, not above zero")


@dataclass(frozen=True)
class Solution:
    """Per candidate; charges are per device and cycle in the device's own sense (NMOS drain to source, PMOS
    source to drain), and current is the load current out / R or, with out held, the current it delivers."""
    status: np.ndarray
    switching: np.ndarray
    outputs: np.ndarray
    gains: np.ndarray
    vout: np.ndarray
    current: np.ndarray
    swing: np.ndarray
    nmos_forward: np.ndarray
    nmos_reverse: np.ndarray
    pmos_forward: np.ndarray
    pmos_reverse: np.ndarray
    load_power: np.ndarray
    dissipation: np.ndarray
    coupling_loss: np.ndarray
    pce: np.ndarray
    residuals: np.ndarray


class Table:
    """One kind's lookup for the length and finger width of each candidate. It finds their positions in the grid
    once, so that the Newton loop interpolates only in VGS, VDS and VSB, and gives what Lookup.current gives.
    Tables of both kinds and of several corners stack into one, which serves all their rows in one call."""

    def __init__(self, lookup: Lookup, length: np.ndarray, width: np.ndarray, fingers: np.ndarray):
        grid = lookup.grid
        values = np.ascontiguousarray(grid.values)
        il, fl = positions(np.log(grid.lengths), np.log(length))
        iw, fw = positions(-1 / grid.widths, -1 / width)
        steps = np.array(values.strides) // values.itemsize
        self.shape = values.shape
        self.axes = tuple(Axis(axis) for axis in (grid.bulk, grid.drain, grid.gate))
        self.steps = steps[2:]
        self.sources = [values.reshape(-1)]
        self.source = np.zeros(len(length), dtype=int)
        self.find_runs()
        self.starts = iw * steps[0] + il * steps[1]
        self.length_share = fl
        self.scale = np.stack([1 - fw, fw]) * width / grid.widths[np.stack([iw, iw + 1])] * fingers
        self.thermal = np.full(len(length), lookup.thermal)

        # the 32 corners of a cell, in the order they are interpolated: length, VGS, VDS, VSB and width
        order = np.indices((2,) * 5).reshape(5, -1)
        self.offsets = (steps[[1, 4, 3, 2, 0]] @ order).reshape((2,) * 5 + (1,))

    @staticmethod
    def stack(tables: Sequence[Table]) -> Table:
        """One table of the rows of all, in their order."""
        first = tables[0]
        for table in tables[1:]:
            if table.shape != first.shape or any(not np.array_equal(mine.values, theirs.values)
                                                 for mine, theirs in zip(first.axes, table.axes)):
                raise ModelError("lookups solved together must share their grid, and these differ in its shape or "
                                 "in their VSB, VDS or VGS axes")
        stacked = copy.copy(first)
        stacked.sources = [source for table in tables for source in table.sources]
        counts = np.cumsum([0] + [len(table.sources) for table in tables[:-1]])
        stacked.source = np.concatenate([table.source + count for table, count in zip(tables, counts)])
        for name in ("starts", "length_share", "thermal"):
            setattr(stacked, name, np.concatenate([getattr(table, name) for table in tables]))
        stacked.scale = np.concatenate([table.scale for table in tables], axis=1)
        stacked.find_runs()
        return stacked

    def subset(self, rows: np.ndarray) -> Table:
        chosen = copy.copy(self)
        chosen.source, chosen.starts = self.source[rows], self.starts[rows]
        chosen.length_share, chosen.thermal = self.length_share[rows], self.thermal[rows]
        chosen.scale = self.scale[:, rows]
        chosen.find_runs()
        return chosen

    def find_runs(self) -> None:
        """Where each run of rows that read one part of the table begins, and where the last ends."""
        self.edges = np.concatenate([[0], np.flatnonzero(np.diff(self.source)) + 1, [len(self.source)]])

    def current(self, vgs: np.ndarray, vds: np.ndarray, vsb: np.ndarray) -> np.ndarray:
        """The whole device's current, candidates along the first axis of the voltages."""
        shape = np.shape(vgs)
        return np.reshape(self.trials(*(np.reshape(value, (shape[0], 1, -1)) for value in (vgs, vds, vsb))), shape)

    def trials(self, vgs: np.ndarray, vds: np.ndarray, vsb: np.ndarray) -> np.ndarray:
        """The current at voltages shaped (candidate, trial, point), each trial a small step from the first.
        Where a trial lies in the same cell of the grid as the first, it interpolates in the first's corners."""
        reverse = vds < 0
        gate = np.where(reverse, vgs - vds, vgs)
        bulk = np.where(reverse, vsb + vds, vsb)
        drain = np.abs(vds)
        (ib, fb), (id_, fd), (ig, fg) = (axis.place(value) for axis, value in zip(self.axes, (bulk, drain, gate)))
        cell = self.starts[:, None, None] + ib * self.steps[0] + id_ * self.steps[1] + ig
        count, _, points = cell.shape
        corners = self.gather(self.offsets + cell[:, 0].reshape(-1), self.edges * points)
        logs = interpolate(corners.reshape(corners.shape[:5] + (count, 1, points)), self.length_share[:, None, None],
                           (fg, fd, fb))

        # the few trials that step into another cell
        moved = np.nonzero(cell != cell[:, :1])
        if len(moved[0]):
            corners = self.gather(self.offsets + cell[moved], np.searchsorted(moved[0], self.edges))
            logs[(slice(None), *moved)] = interpolate(corners, self.length_share[moved[0]],
                                                      (fg[moved], fd[moved], fb[moved]))

        np.exp(logs, out=logs)
        logs *= self.scale[:, :, None, None]
        current = logs[0] + logs[1]
        decay = np.exp(drain * (-1 / self.thermal)[:, None, None])
        current *= 1 - decay
        return np.negative(current, out=current, where=reverse)

    def gather(self, index: np.ndarray, bounds: np.ndarray) -> np.ndarray:
        """The grid values at index. Its last axis holds points of the rows in their order, and bounds gives
        where each run of rows begins along it and where the last ends."""
        if len(self.sources) == 1:
            return np.take(self.sources[0], index)
        found = np.empty(index.shape)
        for begin, end, row in zip(bounds[:-1], bounds[1:], self.edges):
            found[..., begin:end] = np.take(self.sources[self.source[row]], index[..., begin:end])
        return found


def interpolate(corners: np.ndarray, length_share: np.ndarray, fractions: tuple[np.ndarray, ...]) -> np.ndarray:
    """The log currents at both widths from the corners of their cells, over length, VGS, VDS and VSB in turn.
    Length comes first, as all trials of a candidate share it."""
    logs = corners
    for fraction in (length_share, *fractions):
        logs = logs[0] + fraction * (logs[1] - logs[0])
    return logs


class Axis:
    """One voltage axis of the grid. On an evenly spaced axis a place takes arithmetic rather than a search."""

    def __init__(self, values: np.ndarray):
        self.values = values
        self.last = len(values) - 2
        self.ramp = np.arange(len(values), dtype=float)
        self.per_volt = (len(values) - 1) / (values[-1] - values[0])
        self.even = np.max(np.abs(np.diff(values) * self.per_volt - 1)) < 1e-9

    def place(self, value: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        """The lower grid index and the fraction towards the next, with values held at the ends of the axis."""
        if self.even:
            position = (np.clip(value, self.values[0], self.values[-1]) - self.values[0]) * self.per_volt
        else:
            position = np.interp(value, self.values, self.ramp)
        # fmin rather than minimum, so that a voltage that is not a number gives a current that is not one either
        index = np.fmin(position, self.last).astype(np.intp)
        return index, position - index


def terminals(switching: np.ndarray, low: np.ndarray, high: np.ndarray, swing: np.ndarray, sine: np.ndarray,
              nmos_threshold, pmos_threshold) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """VGS, VDS and VSB of each stage's MN1 and then of its MP1 at each phase, the phases last. The bulk of
    every NMOS is vss and every PMOS has its own well on its source."""
    a = switching[..., None] + swing[..., None] * sine
    b = switching[..., None] - swing[..., None] * sine
    low, high = low[..., None], high[..., None]
    return (np.concatenate([b - low - nmos_threshold, high - b - pmos_threshold]),
            np.concatenate([a - low, high - a]),
            np.concatenate([np.broadcast_to(low, a.shape), np.zeros(a.shape)]))


@dataclass(frozen=True)
class Switches:
    nmos: Table
    pmos: Table
    factors: Factors

    def subset(self, rows: np.ndarray) -> Switches:
        return Switches(self.nmos.subset(rows), self.pmos.subset(rows), self.factors)

    def currents(self, switching: np.ndarray, low: np.ndarray, high: np.ndarray, swing: np.ndarray,
                 sine: np.ndarray = SINE) -> tuple[np.ndarray, np.ndarray]:
        """MN1's current out of a and MP1's current into a at each phase, shaped like the voltages with the
        phases last."""
        both = Table.stack([self.nmos, self.pmos])
        current = both.current(*terminals(switching, low, high, swing, sine, self.factors.nmos_threshold,
                                          self.factors.pmos_threshold))
        return current[:len(switching)], current[len(switching):]


def cycle(table: Table, switching: np.ndarray, low: np.ndarray, high: np.ndarray, swing: np.ndarray,
          thresholds: np.ndarray) -> np.ndarray:
    """MN1's and MP1's current at the distinct phases, shaped (kind, candidate, trial, stage, phase): at the
    voltages, with Va moved by STEP, and with the input and output moved by STEP. The table holds the NMOS
    rows and then the PMOS rows, and thresholds the two kinds' shifts by candidate."""
    count = len(switching)
    voltages = terminals(switching, low, high, swing, DISTINCT_SINE, thresholds[0, :, None, None],
                         thresholds[1, :, None, None])
    current = table.trials(*(np.reshape(np.reshape(value, (2, count, 1, -1)) + shift[:, None, :, None],
                                        (2 * count, 3, -1)) for value, shift in zip(voltages, TRIAL_SHIFTS)))
    return np.reshape(current, (2, count, 3, STAGES, len(DISTINCT)))


def node_voltages(unknowns: np.ndarray, held: np.ndarray | None) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Va, the input and the output of each stage, from Va1..3, o1, o2 and either out or the held current."""
    switching = unknowns[:, :STAGES]
    outputs = unknowns[:, STAGES:] if held is None else np.column_stack([unknowns[:, 3:5], held])
    low = np.concatenate([np.zeros((len(unknowns), 1)), outputs[:, :2]], axis=1)
    return switching, low, outputs


def load_current(unknowns: np.ndarray, held: np.ndarray | None) -> np.ndarray:
    return unknowns[:, 5] / LOAD if held is None else unknowns[:, 5]


def residuals(nmos: np.ndarray, pmos: np.ndarray, load: np.ndarray) -> np.ndarray:
    return np.concatenate([nmos - pmos, -2 * pmos - load[:, None]], axis=1)


def newton(table: Table, thresholds: np.ndarray, swing: np.ndarray, unknowns: np.ndarray,
           held: np.ndarray | None) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
    """The unknowns after at most ITERATIONS damped Newton steps, their residuals, which candidates failed, and
    the currents at the distinct phases where each stopped. A candidate stops moving once its residuals are
    within TOLERANCE, so its result does not depend on the batch it came in."""
    count = len(unknowns)
    failed = np.zeros(count, dtype=bool)
    found = np.full((count, 6), np.nan)
    currents = np.full((2, count, STAGES, len(DISTINCT)), np.nan)
    active = np.arange(count)
    whole = table
    for iteration in range(ITERATIONS + 1):
        moving = unknowns[active]
        fixed = None if held is None else held[active]
        switching, low, high = node_voltages(moving, fixed)
        phases = cycle(table, switching, low, high, swing[active], thresholds[:, active])
        currents[:, active] = phases[:, :, 0]
        nmos, pmos = phases @ SHARE
        residual = residuals(nmos[:, 0], pmos[:, 0], load_current(moving, fixed))
        found[active] = residual

        # a candidate stops once it is solved or has failed
        finite = np.isfinite(np.concatenate([residual, moving], axis=1)).all(axis=1)
        failed[active] = ~finite
        going = finite & (np.abs(residual).max(axis=1) > TOLERANCE)
        if iteration == ITERATIONS or not going.any():
            break
        active, moving, residual = active[going], moving[going], residual[going]
        slopes = jacobian(nmos[going], pmos[going], held)

        # a singular Jacobian fails its own candidate and leaves the batch's solve
        usable = np.isfinite(slopes).all(axis=(1, 2))
        if usable.any():
            usable[usable] = well_conditioned(slopes[usable])
        failed[active[~usable]] = True
        active, moving, slopes, residual = active[usable], moving[usable], slopes[usable], residual[usable]
        if not len(active):
            break
        step = np.linalg.solve(slopes, -residual[..., None])[..., 0]
        table = whole.subset(np.concatenate([active, active + count]))

        # damping: no voltage moves by more than LARGEST_STEP in one step
        volts = step if held is None else step[:, :5]
        largest = np.abs(volts).max(axis=1)
        unknowns[active] = moving + np.minimum(1, LARGEST_STEP / np.maximum(largest, 1e-30))[:, None] * step
    return unknowns, found, failed, currents


def jacobian(nmos: np.ndarray, pmos: np.ndarray, held: np.ndarray | None) -> np.ndarray:
    """The derivatives of the residuals by the unknowns from the cycle means of the trials, trials on the second
    axis. Stage k's Va is column k, and its input o_k-1 (none for stage 1) and its output are columns 3 to 5.
    Each stage's currents depend on its own Va, input and output alone, its NMOS on Va and the input and its
    PMOS on Va and the output, so the two moved trials give every column."""
    switching_n, input_n = (nmos[:, 1] - nmos[:, 0]) / STEP, (nmos[:, 2] - nmos[:, 0]) / STEP
    switching_p, output_p = (pmos[:, 1] - pmos[:, 0]) / STEP, (pmos[:, 2] - pmos[:, 0]) / STEP
    outputs = STAGES if held is None else STAGES - 1
    rows, columns = PLACES[outputs]
    found = np.zeros((len(nmos), 6, 6))
    found[:, rows, columns] = np.concatenate(
        [switching_n - switching_p, -2 * switching_p, input_n[:, 1:], -output_p[:, :outputs],
         -2 * output_p[:, :outputs]], axis=1)
    found[:, STAGES:, 5] -= 1 / LOAD if held is None else 1
    return found


def places(outputs: int) -> tuple[np.ndarray, np.ndarray]:
    """The rows and columns of the Jacobian's entries in the order jacobian lists them, with the first `outputs`
    stage outputs unknown."""
    stage = np.arange(STAGES)
    return (np.concatenate([stage, STAGES + stage, stage[1:], stage[:outputs], STAGES + stage[:outputs]]),
            np.concatenate([stage, stage, stage[1:] + 2, stage[:outputs] + 3, stage[:outputs] + 3]))


PLACES = {outputs: places(outputs) for outputs in (STAGES - 1, STAGES)}


def well_conditioned(matrices: np.ndarray) -> np.ndarray:
    """Whether the condition number of each matrix lies below CONDITION. The product of the Frobenius norms of
    a matrix and its inverse bounds the condition number from above and costs far less than the singular values,
    which we take only where that bound comes near the limit."""
    try:
        inverse = np.linalg.inv(matrices)
        bound = np.sqrt(np.sum(matrices ** 2, axis=(1, 2)) * np.sum(inverse ** 2, axis=(1, 2)))
    except np.linalg.LinAlgError:
        bound = np.full(len(matrices), np.inf)
    # the margin of two covers the rounding of the inverse
    found = bound < CONDITION / 2
    unsure = ~found
    if unsure.any():
        singular = np.linalg.svd(matrices[unsure], compute_uv=False)
        found[unsure] = singular[:, 0] / singular[:, -1] < CONDITION
    return found


def inside(lookup: Lookup, length: np.ndarray, width: np.ndarray) -> np.ndarray:
    grid = lookup.grid
    return ((width >= grid.widths[0]) & (width <= grid.widths[-1]) & (length >= grid.lengths[0])
            & (length <= grid.lengths[-1]))


def start(swing: np.ndarray, held: np.ndarray | None) -> np.ndarray:
    """Each stage adding 1.6 times its swing, with a and b centred between its input and output."""
    gain = 1.6 * swing
    outputs = np.cumsum(gain, axis=1)
    if held is not None:
        outputs = outputs * (held / outputs[:, -1])[:, None]
        gain = np.diff(outputs, axis=1, prepend=0)
    switching = outputs - gain / 2
    last = outputs[:, -1] if held is None else np.zeros(len(swing))
    return np.concatenate([switching, outputs[:, :2], last[:, None]], axis=1)


def solve(candidates: Candidates, nmos: Lookup, pmos: Lookup, amplitude: float = FULL_DRIVE,
          held: np.ndarray | None = None, factors: Factors = Factors()) -> Solution:
    """The steady state of each candidate at one corner, into 100 kOhm or with out held at `held`."""
    return solve_corners([(candidates, nmos, pmos, factors)], amplitude, None if held is None else [held])[0]


def solve_corners(groups: Sequence[tuple[Candidates, Lookup, Lookup, Factors]], amplitude: float = FULL_DRIVE,
                  held: Sequence[np.ndarray] | None = None) -> list[Solution]:
    """What solve gives each group of candidates with its own corner's lookups and factors, and with held one
    array of held outputs a group, from one Newton solve of all groups together."""
    if not (np.isfinite(amplitude) and amplitude > 0):
        raise ModelError(f"the drive amplitude is {amplitude!r} V, not a number above zero")
    if held is not None:
        if len(held) != len(groups):
            raise ModelError(f"{len(held)} arrays of held outputs for {len(groups)} groups of candidates")
        held = [held_outputs(value, len(candidates)) for value, (candidates, *_) in zip(held, groups)]
    chosen = [inside(nmos, candidates.nmos_length, candidates.nmos_finger_width)
              & inside(pmos, candidates.pmos_length, candidates.pmos_finger_width)
              for candidates, nmos, pmos, _ in groups]
    within = [(candidates if np.all(rows) else candidates.subset(rows), nmos, pmos, factors)
              for (candidates, nmos, pmos, factors), rows in zip(groups, chosen) if np.any(rows)]
    found = {}
    if within:
        found = evaluate(within, amplitude,
                         None if held is None else np.concatenate([value[rows] for value, rows in zip(held, chosen)]))

    # each group's share of the rows, with nothing for those outside
    solutions = []
    first = 0
    for (candidates, *_), rows in zip(groups, chosen):
        count = len(candidates)
        result = {field.name: np.full(count if field.name in PER_CANDIDATE else (count, 6)
                                      if field.name == "residuals" else (count, STAGES), np.nan)
                  for field in fields(Solution) if field.name != "status"}
        result["status"] = np.full(count, OUTSIDE, dtype=object)
        last = first + np.count_nonzero(rows)
        for name, value in found.items():
            result[name][rows] = value[first:last]
        first = last
        solutions.append(Solution(**result))
    return solutions


def held_outputs(held, count: int) -> np.ndarray:
    held = np.asarray(held, dtype=float)
    if held.shape != (count,) or not np.all(np.isfinite(held)):
        raise ModelError(f"the held outputs have the shape {held.shape} or hold values that are not numbers; "
                         f"they must be {count} numbers")
    return held


def evaluate(groups: list[tuple[Candidates, Lookup, Lookup, Factors]], amplitude: float,
             held: np.ndarray | None) -> dict[str, np.ndarray]:
    table = Table.stack([Table(nmos, candidates.nmos_length, candidates.nmos_finger_width, candidates.nmos_fingers)
                         for candidates, nmos, _, _ in groups]
                        + [Table(pmos, candidates.pmos_length, candidates.pmos_finger_width, candidates.pmos_fingers)
                           for candidates, _, pmos, _ in groups])
    coupling = np.concatenate([candidates.coupling for candidates, *_ in groups])
    resistance = np.concatenate([candidates.coupling_resistance for candidates, *_ in groups])
    node = np.concatenate([factors.gate_capacitance * candidates.node_gates + candidates.node_other
                           for candidates, _, _, factors in groups])
    swing = amplitude * coupling / (coupling + node)
    counts = [len(candidates) for candidates, *_ in groups]
    thresholds = np.repeat([[factors.nmos_threshold for *_, factors in groups],
                            [factors.pmos_threshold for *_, factors in groups]], counts, axis=1)

    # a caller's np.seterr(all="raise") must not turn one candidate's overflow into a raise for the batch
    with np.errstate(all="ignore"):
        return figures(table, thresholds, coupling, resistance, swing, amplitude, held)


def figures(table: Table, thresholds: np.ndarray, coupling: np.ndarray, resistance: np.ndarray, swing: np.ndarray,
            amplitude: float, held: np.ndarray | None) -> dict[str, np.ndarray]:
    unknowns, found, failed, (nmos_current, pmos_current) = newton(table, thresholds, swing, start(swing, held), held)
    converged = ~failed & np.all(np.abs(found) <= TOLERANCE, axis=1)

    # figures at the solution, whose currents the last Newton step left
    switching, low, high = node_voltages(unknowns, held)
    current = load_current(unknowns, held)
    period = 1 / FREQUENCY
    a = switching[..., None] + swing[..., None] * DISTINCT_SINE
    heat = (nmos_current * (a - low[..., None]) + pmos_current * (high[..., None] - a)) @ SHARE
    dissipation = 2 * np.sum(heat, axis=1)
    coupling_current = 2 * np.pi * FREQUENCY * coupling * (amplitude - swing)
    # two MIMs a stage, each carrying the fundamental, whose mean square is half its amplitude squared
    coupling_loss = np.sum(resistance * coupling_current ** 2, axis=1)
    load_power = high[:, -1] * current
    return {
        "status": np.where(converged, CONVERGED, NOT_CONVERGED).astype(object),
        "switching": switching, "outputs": high, "gains": high - low, "vout": high[:, -1], "current": current,
        "swing": swing,
        "nmos_forward": np.maximum(nmos_current, 0) @ SHARE * period,
        "nmos_reverse": np.maximum(-nmos_current, 0) @ SHARE * period,
        "pmos_forward": np.maximum(pmos_current, 0) @ SHARE * period,
        "pmos_reverse": np.maximum(-pmos_current, 0) @ SHARE * period,
        "load_power": load_power, "dissipation": dissipation, "coupling_loss": coupling_loss,
        "pce": load_power / (load_power + dissipation + coupling_loss), "residuals": found,
    }
