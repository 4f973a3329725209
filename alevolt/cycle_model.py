"""The cycle-averaged model of rectifier3: each stage's switches along one drive cycle, solved for many candidates
at once."""

from __future__ import annotations

import copy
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
    once, so that the Newton loop interpolates only in VGS, VDS and VSB, and gives what Lookup.current gives."""

    def __init__(self, lookup: Lookup, length: np.ndarray, width: np.ndarray, fingers: np.ndarray):
        grid = lookup.grid
        self.grid = grid
        self.thermal = lookup.thermal
        self.flat = grid.values.reshape(-1)
        self.sizes = grid.values.shape
        il, fl = positions(np.log(grid.lengths), np.log(length))
        iw, fw = positions(-1 / grid.widths, -1 / width)
        widths = np.stack([iw, iw + 1], axis=1)
        corners = (widths[:, :, None] * self.sizes[1] + np.stack([il, il + 1], axis=1)[:, None, :])
        self.length_share = np.stack([1 - fl, fl], axis=1)[:, None, :]
        self.scale = np.stack([1 - fw, fw], axis=1) * width[:, None] / grid.widths[widths] * fingers[:, None]

        # where each cell's eight corners in VSB, VDS and VGS start, by candidate and width and length corner
        _, _, sizes_b, sizes_d, sizes_g = self.sizes
        step = np.arange(2)
        offsets = ((step[:, None, None] * sizes_d + step[None, :, None]) * sizes_g + step).reshape(-1)
        self.starts = offsets[:, None, None, None] + corners * (sizes_b * sizes_d * sizes_g)

    def subset(self, rows: np.ndarray) -> Table:
        chosen = copy.copy(self)
        chosen.starts, chosen.length_share = self.starts[:, rows], self.length_share[rows]
        chosen.scale = self.scale[rows]
        return chosen

    def current(self, vgs: np.ndarray, vds: np.ndarray, vsb: np.ndarray) -> np.ndarray:
        """The whole device's current, candidates along the first axis of the voltages."""
        shape = vgs.shape
        count = shape[0]
        vgs, vds, vsb = (np.reshape(value, (count, -1)) for value in (vgs, vds, vsb))
        reverse = vds < 0
        gate = np.where(reverse, vgs - vds, vgs)
        bulk = np.where(reverse, vsb + vds, vsb)
        drain = np.abs(vds)
        grid = self.grid
        (ib, fb), (id_, fd), (ig, fg) = (positions(grid.bulk, bulk), positions(grid.drain, drain),
                                         positions(grid.gate, gate))
        _, _, _, sizes_d, sizes_g = self.sizes
        inner = (ib * sizes_d + id_) * sizes_g + ig

        # all corners in one gather: voltage corner, candidate, width and length corner, point
        corners = np.take(self.flat, self.starts[..., None] + inner[:, None, None, :])
        weights = (np.stack([1 - fb, fb])[:, None, None] * np.stack([1 - fd, fd])[None, :, None]
                   * np.stack([1 - fg, fg])[None, None, :]).reshape(8, count, 1, 1, -1)
        # numpy sums over a leading axis one corner after the other, so the rounding is that of a plain loop
        logs = np.sum(weights * corners, axis=0)
        logs = np.sum(self.length_share[..., None] * logs, axis=2)
        current = np.sum(self.scale[:, :, None] * np.exp(logs), axis=1)
        current = current * (1 - np.exp(-drain / self.thermal))
        return np.reshape(np.where(reverse, -current, current), shape)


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
        phases last. The bulk of every NMOS is vss and every PMOS has its own well on its source."""
        a = switching[..., None] + swing[..., None] * sine
        b = switching[..., None] - swing[..., None] * sine
        low, high = np.broadcast_to(low[..., None], a.shape), np.broadcast_to(high[..., None], a.shape)
        nmos = self.nmos.current(b - low - self.factors.nmos_threshold, a - low, low)
        pmos = self.pmos.current(high - b - self.factors.pmos_threshold, high - a, np.zeros_like(a))
        return nmos, pmos


def node_voltages(unknowns: np.ndarray, held: np.ndarray | None) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Va, the input and the output of each stage, from Va1..3, o1, o2 and either out or the held current."""
    switching = unknowns[:, :STAGES]
    out = unknowns[:, 5] if held is None else held
    outputs = np.stack([unknowns[:, 3], unknowns[:, 4], out], axis=1)
    low = np.concatenate([np.zeros((len(unknowns), 1)), outputs[:, :2]], axis=1)
    return switching, low, outputs


def load_current(unknowns: np.ndarray, held: np.ndarray | None) -> np.ndarray:
    return unknowns[:, 5] / LOAD if held is None else unknowns[:, 5]


def means(switches: Switches, switching, low, high, swing) -> tuple[np.ndarray, np.ndarray]:
    # device 2 of each pair sees device 1's voltages half a cycle later, so its mean is device 1's
    nmos, pmos = switches.currents(switching, low, high, swing, DISTINCT_SINE)
    return nmos @ SHARE, pmos @ SHARE


def residuals(nmos: np.ndarray, pmos: np.ndarray, load: np.ndarray) -> np.ndarray:
    return np.concatenate([nmos - pmos, -2 * pmos - load[:, None]], axis=1)


def newton(switches: Switches, swing: np.ndarray, unknowns: np.ndarray,
           held: np.ndarray | None) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """The unknowns after at most ITERATIONS damped Newton steps, their residuals, and which candidates failed.
    A candidate stops moving once its residuals are within TOLERANCE, so its result does not depend on the
    batch it came in."""
    count = len(unknowns)
    failed = np.zeros(count, dtype=bool)
    found = np.full((count, 6), np.nan)
    active = np.arange(count)
    stage = np.arange(STAGES)
    for iteration in range(ITERATIONS + 1):
        moving = unknowns[active]
        switching, low, high = node_voltages(moving, None if held is None else held[active])

        # each stage's currents depend on its own Va, input and output alone, its NMOS on Va and the input and
        # its PMOS on Va and the output. The base, Va moved, and input and output moved together in every
        # stage at once give every column of the Jacobian.
        trials = np.repeat(np.stack([switching, low, high])[None], 3, axis=0)
        trials[1, 0] += STEP
        trials[2, 1:] += STEP
        nmos, pmos = means(switches.subset(active), *(np.moveaxis(trials[:, column], 0, 1) for column in range(3)),
                           swing[active, None])
        nmos, pmos = np.moveaxis(nmos, 1, 0), np.moveaxis(pmos, 1, 0)
        found[active] = residuals(nmos[0], pmos[0], load_current(moving, None if held is None else held[active]))
        failed[active] |= ~np.all(np.isfinite(found[active]), axis=1) | ~np.all(np.isfinite(moving), axis=1)

        # a candidate stops once it is solved or has failed
        going = ~failed[active] & ~np.all(np.abs(found[active]) <= TOLERANCE, axis=1)
        if iteration == ITERATIONS or not np.any(going):
            break
        active, moving, nmos, pmos = active[going], moving[going], nmos[:, going], pmos[:, going]

        # Jacobian: stage k's Va is column k, its input o_k-1 (none for stage 1) and its output columns 3 to 5
        (switching_n, input_n), (switching_p, output_p) = (nmos[1:] - nmos[0]) / STEP, (pmos[1:] - pmos[0]) / STEP
        jacobian = np.zeros((len(active), 6, 6))
        jacobian[:, stage, stage] = switching_n - switching_p
        jacobian[:, STAGES + stage, stage] = -2 * switching_p
        jacobian[:, stage[1:], stage[1:] + 2] = input_n[:, 1:]
        outputs = stage if held is None else stage[:-1]
        jacobian[:, outputs, outputs + 3] = -output_p[:, outputs]
        jacobian[:, STAGES + outputs, outputs + 3] = -2 * output_p[:, outputs]
        jacobian[:, STAGES:, 5] -= 1 / LOAD if held is None else 1

        # a singular Jacobian fails its own candidate and leaves the batch's solve
        usable = np.all(np.isfinite(jacobian), axis=(1, 2))
        if np.any(usable):
            usable[usable] &= np.linalg.cond(jacobian[usable]) < 1e14
        failed[active[~usable]] = True
        active, moving, jacobian = active[usable], moving[usable], jacobian[usable]
        if not len(active):
            break
        step = np.linalg.solve(jacobian, -found[active][..., None])[..., 0]

        # damping: no voltage moves by more than LARGEST_STEP in one step
        volts = step if held is None else step[:, :5]
        largest = np.max(np.abs(volts), axis=1)
        unknowns[active] = moving + np.minimum(1, LARGEST_STEP / np.maximum(largest, 1e-30))[:, None] * step
    return unknowns, found, failed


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
    count = len(candidates)
    if not (np.isfinite(amplitude) and amplitude > 0):
        raise ModelError(f"the drive amplitude is {amplitude!r} V, not a number above zero")
    if held is not None:
        held = np.asarray(held, dtype=float)
        if held.shape != (count,) or not np.all(np.isfinite(held)):
            raise ModelError(f"the held outputs have the shape {held.shape} or hold values that are not numbers; "
                             f"they must be {count} numbers")

    chosen = (inside(nmos, candidates.nmos_length, candidates.nmos_finger_width)
              & inside(pmos, candidates.pmos_length, candidates.pmos_finger_width))
    result = {field.name: np.full(count if field.name in PER_CANDIDATE else (count, 6) if field.name == "residuals"
                                  else (count, STAGES), np.nan)
              for field in fields(Solution) if field.name != "status"}
    status = np.full(count, OUTSIDE, dtype=object)
    if np.any(chosen):
        within = candidates.subset(chosen)
        found = evaluate(within, nmos, pmos, amplitude, None if held is None else held[chosen], factors)
        for name, value in found.items():
            if name == "status":
                status[chosen] = value
            else:
                result[name][chosen] = value
    return Solution(status=status, **result)


def evaluate(candidates: Candidates, nmos: Lookup, pmos: Lookup, amplitude: float, held: np.ndarray | None,
             factors: Factors) -> dict[str, np.ndarray]:
    switches = Switches(Table(nmos, candidates.nmos_length, candidates.nmos_finger_width, candidates.nmos_fingers),
                        Table(pmos, candidates.pmos_length, candidates.pmos_finger_width, candidates.pmos_fingers),
                        factors)
    node = factors.gate_capacitance * candidates.node_gates + candidates.node_other
    swing = amplitude * candidates.coupling / (candidates.coupling + node)

    # a caller's np.seterr(all="raise") must not turn one candidate's overflow into a raise for the batch
    with np.errstate(all="ignore"):
        return figures(candidates, switches, swing, amplitude, held)


def figures(candidates: Candidates, switches: Switches, swing: np.ndarray, amplitude: float,
            held: np.ndarray | None) -> dict[str, np.ndarray]:
    unknowns, found, failed = newton(switches, swing, start(swing, held), held)
    converged = ~failed & np.all(np.abs(found) <= TOLERANCE, axis=1)

    # figures at the solution
    switching, low, high = node_voltages(unknowns, held)
    current = load_current(unknowns, held)
    nmos_current, pmos_current = switches.currents(switching, low, high, swing)
    period = 1 / FREQUENCY
    heat = (np.mean(nmos_current * (switching[..., None] + swing[..., None] * SINE - low[..., None]), axis=-1)
            + np.mean(pmos_current * (high[..., None] - switching[..., None] - swing[..., None] * SINE), axis=-1))
    dissipation = 2 * np.sum(heat, axis=1)
    coupling_current = 2 * np.pi * FREQUENCY * candidates.coupling * (amplitude - swing)
    # two MIMs a stage, each carrying the fundamental, whose mean square is half its amplitude squared
    coupling_loss = np.sum(candidates.coupling_resistance * coupling_current ** 2, axis=1)
    load_power = high[:, -1] * current
    return {
        "status": np.where(converged, CONVERGED, NOT_CONVERGED).astype(object),
        "switching": switching, "outputs": high, "gains": high - low, "vout": high[:, -1], "current": current,
        "swing": swing,
        "nmos_forward": np.mean(np.maximum(nmos_current, 0), axis=-1) * period,
        "nmos_reverse": np.mean(np.maximum(-nmos_current, 0), axis=-1) * period,
        "pmos_forward": np.mean(np.maximum(pmos_current, 0), axis=-1) * period,
        "pmos_reverse": np.mean(np.maximum(-pmos_current, 0), axis=-1) * period,
        "load_power": load_power, "dissipation": dissipation, "coupling_loss": coupling_loss,
        "pce": load_power / (load_power + dissipation + coupling_loss), "residuals": found,
    }
