"""The kit's channel and gate currents of one finger of each lv device on a grid of its terminal voltages."""

from __future__ import annotations

import argparse
import sys
import time
from concurrent.futures import as_completed
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import design, processes, spice
from .sample import commit
from .errors import ERRORS, DeviceLookupError, fail
from .provenance import ROOT

WORK = ROOT / "build" / "lookup"
KINDS = ("nmos", "pmos")
WIDTHS = (0.6, 1.0, 2.0, 5.0)
LENGTHS = 13
GATE = tuple(round(-0.8 + 0.02 * step, 2) for step in range(111))
DRAIN = (0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.15, 0.2, 0.3, 0.4, 0.55, 0.7, 0.85, 1.0, 1.2, 1.5)
BULK = tuple(round(-0.4 + 0.1 * step, 1) for step in range(20))
# ln(ids / (1 - exp(-VDS/UT))) of a current at or below this floor stands for the floor, so that a
# device that is fully off stays finite
FLOOR = 1e-30
# The gate currents change sign, so we store asinh(i / GATE_FLOOR). Well above the floor that is the log of the
# magnitude with its sign, and through zero it is linear.
GATE_FLOOR = 1e-18
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
# PSP's channel current, and its gate current into the source and into the drain. Each holds the overlap and
# gate-channel parts. We leave out the gate-bulk part, which only flows with the channel in accumulation.
QUANTITIES = ("ids", "igs", "igd")
# the stored forms of the three, in each corner's file
STORED = ("values", "gate_source", "gate_drain")


def lengths() -> list[float]:
    """Gate lengths from the shortest NMOS of the box to the longest PMOS that length_ratio allows, on a log scale."""
    length, ratio = design.PARAMETERS["length"], design.PARAMETERS["length_ratio"]
    return [round(float(value), 3) for value in np.geomspace(length.low, length.high * ratio.high, LENGTHS)]


def corners() -> dict[str, spice.Corner]:
    """The sign-off corners, and ff at 27 C for the discharge row."""
    found = dict(spice.corners())
    found["ff_27"] = replace(spice.row_corner("discharge", "ff_hot"), name="ff_27")
    return found


def thermal_voltage(temperature: float) -> float:
    return BOLTZMANN_OVER_CHARGE * (temperature + 273.15)


def deck(width: float, lengths_um: list[float], gate=GATE, drain=DRAIN, bulk=BULK) -> str:
    """A deck that sweeps one finger of every length of each kind over the grid. Every NMOS has its source at
    0 V and its bulk at -VSB, and every PMOS the mirror image, so one set of sources drives them all. The run
    writes every device's ids, then every device's igs, then every device's igd."""
    lines = ["lv devices over VGS, VDS and VSB for the lookup", "",
             "Vgn gn 0 0", "Vdn dn 0 0", "Vbn bn 0 0",
             "Egp gp 0 gn 0 -1", "Edp dp 0 dn 0 -1", "Ebp bp 0 bn 0 -1"]
    devices = []
    for kind, (drain_node, gate_node, bulk_node) in (("nmos", ("dn", "gn", "bn")), ("pmos", ("dp", "gp", "bp"))):
        for index, length in enumerate(lengths_um):
            name = f"x{kind}{index}"
            lines.append(f"{name} {drain_node} {gate_node} 0 {bulk_node} sg13_lv_{kind} w={width:g}u l={length:g}u ng=1")
            devices.append(f"@n.{name}.nsg13_lv_{kind}")
    saves = [f"{device}[{quantity}]" for quantity in QUANTITIES for device in devices]
    step = round(gate[1] - gate[0], 6)
    lines += ["", ".control", "set num_threads = 1", "set wr_singlescale", "set appendwrite", "option numdgt = 8",
              "save " + " ".join(saves)]
    for source_bulk in bulk:
        lines.append(f"alter vbn dc = {-source_bulk:g}")
        for drain_source in drain:
            lines += [f"alter vdn dc = {drain_source:g}", f"dc vgn {gate[0]:g} {gate[-1]:g} {step:g}",
                      "wrdata currents.txt " + " ".join(saves), "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Grid:
    """ln(ids / (1 - exp(-VDS/UT))) of one kind at one corner, over width, length, VSB, VDS and VGS, and in
    the same shape asinh(i / GATE_FLOOR) of the gate current into the source and into the drain."""
    kind: str
    corner: str
    temperature: float
    widths: np.ndarray
    lengths: np.ndarray
    bulk: np.ndarray
    drain: np.ndarray
    gate: np.ndarray
    values: np.ndarray
    gate_source: np.ndarray
    gate_drain: np.ndarray

    def check(self, source: str) -> None:
        axes = {"widths": self.widths, "lengths": self.lengths, "bulk": self.bulk, "drain": self.drain,
                "gate": self.gate}
        for name, axis in axes.items():
            if axis.ndim != 1 or len(axis) < 2 or not np.all(np.diff(axis) > 0):
                raise DeviceLookupError(f"{source}: the axis {name} is not a rising list of at least two values")
        shape = tuple(len(axis) for axis in axes.values())
        for name in STORED:
            values = getattr(self, name)
            if values.shape != shape:
                raise DeviceLookupError(f"{source}: the array {name} has the shape {values.shape}, not the axes'")
            if not np.all(np.isfinite(values)):
                raise DeviceLookupError(f"{source}: the array {name} holds values that are not numbers")


def read_currents(path: Path, columns: int, gate=GATE, drain=DRAIN, bulk=BULK) -> np.ndarray:
    """Every saved current, shaped (column, VSB, VDS, VGS), from the deck's appended wrdata blocks."""
    if not path.is_file():
        raise DeviceLookupError(f"no currents at {path}")
    try:
        table = np.loadtxt(path)
    except ValueError:
        raise DeviceLookupError(f"{path} holds lines that are not numbers") from None
    expected = (len(bulk) * len(drain) * len(gate), columns + 1)
    if table.shape != expected:
        raise DeviceLookupError(f"{path} holds {table.shape[0]} rows of {table.shape[1] if table.ndim == 2 else 0} "
                           f"columns, not {expected[0]} of {expected[1]}")
    if not np.allclose(table[:len(gate), 0], gate, atol=1e-6):
        raise DeviceLookupError(f"{path} does not sweep the gate over the grid")
    return table[:, 1:].T.reshape(columns, len(bulk), len(drain), len(gate))


def log_current(currents: np.ndarray, drain: np.ndarray, temperature: float) -> np.ndarray:
    factor = 1 - np.exp(-np.asarray(drain) / thermal_voltage(temperature))
    return np.log(np.maximum(currents, FLOOR) / factor[:, None])


def scaled_gate_current(currents: np.ndarray) -> np.ndarray:
    return np.arcsinh(currents / GATE_FLOOR)


def unscaled_gate_current(scaled: np.ndarray) -> np.ndarray:
    return GATE_FLOOR * np.sinh(scaled)


def sweep(folder: Path, corner: spice.Corner, width: float, lengths_um: list[float], gate=GATE, drain=DRAIN,
          bulk=BULK) -> dict[str, dict[str, np.ndarray]]:
    """The stored forms of both kinds' currents at one corner and width, each shaped (length, VSB, VDS, VGS)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run" / "currents.txt").unlink(missing_ok=True)
    text = deck(width, lengths_um, gate, drain, bulk)
    title, body = text.split("\n", 1)
    source = folder / "lookup.sp"
    source.write_text(f"{title}\n{body}")
    spice.run(source, corner, folder / "run", netlist=None)
    count = len(lengths_um)
    currents = read_currents(folder / "run" / "currents.txt", len(QUANTITIES) * 2 * count, gate, drain, bulk)
    channel, gate_source, gate_drain = np.split(currents, len(QUANTITIES))
    drain = np.array(drain)
    return {kind: {"values": log_current(channel[devices], drain, corner.temp),
                   "gate_source": scaled_gate_current(gate_source[devices]),
                   "gate_drain": scaled_gate_current(gate_drain[devices])}
            for kind, devices in (("nmos", slice(None, count)), ("pmos", slice(count, None)))}


@dataclass(frozen=True)
class Axes:
    corners: tuple[str, ...]
    widths: tuple[float, ...]
    lengths: tuple[float, ...]
    gate: tuple[float, ...]
    drain: tuple[float, ...]
    bulk: tuple[float, ...]


def full_axes() -> Axes:
    return Axes(tuple(corners()), WIDTHS, tuple(lengths()), GATE, DRAIN, BULK)


# the small lookup of the tests, made by the same sweep
FIXTURE_AXES = Axes(("tt",), (0.6, 2.0), (0.13, 0.5), tuple(round(-0.8 + 0.1 * step, 1) for step in range(23)),
                    (0.01, 0.1, 0.4, 1.0, 1.5), (-0.4, 0.0, 0.6, 1.5))


def build(work: Path = WORK, workers: int = 2, axes: Axes | None = None, runs: Path | None = None) -> list[Path]:
    """Every kind, corner and width of the axes, written as one file a kind and corner, with the runs in `runs`."""
    axes = axes or full_axes()
    runs = runs or work / "runs"
    found = {name: corners()[name] for name in axes.corners}
    results: dict[tuple[str, float], dict[str, dict[str, np.ndarray]]] = {}
    with processes.pool(workers) as pool:
        futures = {pool.submit(sweep, runs / f"{name}_w{width:g}", corner, width, list(axes.lengths),
                               axes.gate, axes.drain, axes.bulk): (name, width)
                   for name, corner in found.items() for width in axes.widths}
        for future in as_completed(futures):
            results[futures[future]] = future.result()
    made_by = f"python -m alevolt.lookup{' --fixture' if axes == FIXTURE_AXES else ''} at commit {commit()}"
    written = []
    for name, corner in found.items():
        for kind in KINDS:
            stored = {field: np.stack([results[(name, width)][kind][field]
                                       for width in axes.widths]).astype(np.float32) for field in STORED}
            path = work / f"{kind}_{name}.npz"
            np.savez(path, made_by=np.array(made_by), temperature=corner.temp, widths=np.array(axes.widths),
                     lengths=np.array(axes.lengths), bulk=np.array(axes.bulk), drain=np.array(axes.drain),
                     gate=np.array(axes.gate), **stored)
            written.append(path)
    return written


def load_grid(path: Path) -> Grid:
    kind, _, corner = path.stem.partition("_")
    if kind not in KINDS or not corner:
        raise DeviceLookupError(f"{path} is not named KIND_CORNER.npz")
    if not path.is_file():
        raise DeviceLookupError(f"no lookup at {path}; run python -m alevolt.lookup")
    try:
        with np.load(path) as data:
            grid = Grid(kind, corner, float(data["temperature"]), data["widths"], data["lengths"], data["bulk"],
                        data["drain"], data["gate"], data["values"].astype(np.float64), data["gate_source"],
                        data["gate_drain"])
    except KeyError as error:
        raise DeviceLookupError(f"{path} has no {error.args[0]}") from None
    except (OSError, ValueError) as error:
        raise DeviceLookupError(f"{path} cannot be read ({error})") from None
    grid.check(str(path))
    return grid


def positions(axis: np.ndarray, values: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """The lower grid index and the fraction towards the next, with values held at the ends of the axis."""
    held = np.clip(values, axis[0], axis[-1])
    index = np.clip(np.searchsorted(axis, held, side="right") - 1, 0, len(axis) - 2)
    return index, (held - axis[index]) / (axis[index + 1] - axis[index])


class Lookup:
    """The channel and gate currents of many devices at once, each with its own length and finger width."""

    def __init__(self, grid: Grid):
        self.grid = grid
        self.thermal = thermal_voltage(grid.temperature)

    def per_um(self, tables: tuple[np.ndarray, ...], unscaled, length, width, vgs, vds, vsb) -> tuple[np.ndarray, ...]:
        """Each table's current per um of finger width, interpolated in its stored form over log length, VSB,
        VDS and VGS, and then in the current itself over 1/W."""
        grid = self.grid
        length, width, vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float)
                                                              for value in (length, width, vgs, vds, vsb)))
        if np.any(width < grid.widths[0]) or np.any(width > grid.widths[-1]):
            raise DeviceLookupError(f"a finger width lies outside the lookup's {grid.widths[0]:g} to "
                               f"{grid.widths[-1]:g} um")
        if np.any(length < grid.lengths[0]) or np.any(length > grid.lengths[-1]):
            raise DeviceLookupError(f"a length lies outside the lookup's {grid.lengths[0]:g} to {grid.lengths[-1]:g} um")
        il, fl = positions(np.log(grid.lengths), np.log(length))
        # currents per um interpolate linearly in 1/W, which the axis runs down
        iw, fw = positions(-1 / grid.widths, -1 / width)
        (ib, fb), (id_, fd), (ig, fg) = positions(grid.bulk, vsb), positions(grid.drain, vds), positions(grid.gate, vgs)
        found = []
        for table in tables:
            per_um = 0.0
            for dw, ww in ((0, 1 - fw), (1, fw)):
                form = 0.0
                for dl, wl in ((0, 1 - fl), (1, fl)):
                    for db, wb in ((0, 1 - fb), (1, fb)):
                        for dd, wd in ((0, 1 - fd), (1, fd)):
                            for dg, wg in ((0, 1 - fg), (1, fg)):
                                form = form + wl * wb * wd * wg * table[iw + dw, il + dl, ib + db, id_ + dd, ig + dg]
                per_um = per_um + ww * unscaled(form) / grid.widths[iw + dw]
            found.append(per_um * width)
        return tuple(found)

    def forward(self, length, width, vgs, vds, vsb) -> np.ndarray:
        per_um, = self.per_um((self.grid.values,), np.exp, length, width, vgs, vds, vsb)
        return per_um * (1 - np.exp(-np.maximum(vds, 0) / self.thermal))

    def current(self, length, width, vgs, vds, vsb) -> np.ndarray:
        """ids from drain to source (for a PMOS in magnitudes, from source to drain), forward and reverse.
        Voltages beyond the grid are held at its edges."""
        reverse, vgs, vds, vsb = forward_voltages(vgs, vds, vsb)
        return np.where(reverse, -1, 1) * self.forward(length, width, vgs, vds, vsb)

    def gate_current(self, length, width, vgs, vds, vsb) -> tuple[np.ndarray, np.ndarray]:
        """The gate current into the source and into the drain (for a PMOS in the mirror image, from the source
        and from the drain into the gate), forward and reverse. Voltages beyond the grid are held at its edges."""
        reverse, vgs, vds, vsb = forward_voltages(vgs, vds, vsb)
        source, drain = self.per_um((self.grid.gate_source, self.grid.gate_drain), unscaled_gate_current, length,
                                    width, vgs, vds, vsb)
        return np.where(reverse, drain, source), np.where(reverse, source, drain)


def forward_voltages(vgs, vds, vsb) -> tuple[np.ndarray, ...]:
    """Which devices conduct in reverse, and the VGS, VDS and VSB of the grid for each."""
    vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
    reverse = vds < 0
    # with the drain below the source the two swap roles: the gate and bulk voltages count from the drain
    return reverse, np.where(reverse, vgs - vds, vgs), np.abs(vds), np.where(reverse, vsb + vds, vsb)


def load(kind: str, corner: str, work: Path = WORK) -> Lookup:
    return Lookup(load_grid(work / f"{kind}_{corner}.npz"))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m alevolt.lookup",
                                     description="Sweep one finger of each lv device and write the lookup into WORK.")
    parser.add_argument("--work", type=Path, default=WORK, help=f"folder of the lookup (default {WORK})")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at a time, one core each (default 2)")
    parser.add_argument("--fixture", action="store_true",
                        help="write the small lookup of the tests, tt only on a coarse grid, into WORK, such as "
                             "tests/cases/lookup")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        return fail(ValueError(f"--workers {arguments.workers} is below 1"))
    start = time.monotonic()
    try:
        spice.ready(None)
        if arguments.fixture:
            written = build(arguments.work, arguments.workers, FIXTURE_AXES, WORK / "fixture_runs")
        else:
            written = build(arguments.work, arguments.workers)
    except (*ERRORS, DeviceLookupError) as error:
        return fail(error)
    print(f"wrote {len(written)} files into {arguments.work} in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
