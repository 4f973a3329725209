"""Batch ngspice runs of our benches on the extracted cell, for the checks we make beside signoff."""

from __future__ import annotations

import re
import shutil
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import processes
from .errors import KitError, SimulationError
from .pdk import kit_environment, kit_tech
from .provenance import ROOT, SIGNOFF_RUN

LIMITS = ROOT / "signoff" / "rectifier.limits.toml"
SIGNOFF_NETLIST = SIGNOFF_RUN / "netlists" / "rectifier3.spice"
FIGURE = re.compile(r"^(\w+) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$")
PARAMETER = re.compile(r"^\.param (\w+) = .*$", re.M)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    cap: str
    sample: int = 0


def corners(limits: Path = LIMITS) -> dict[str, Corner]:
    data = tomllib.loads(limits.read_text())
    return {entry["name"]: Corner(entry["name"], entry["process"], entry["temp"], entry["vdd"],
                                  entry.get("cap", "typ"))
            for entry in data["corner"]}


def row_corner(row: str, name: str, limits: Path = LIMITS) -> Corner:
    """A corner with the conditions that one specification row fixes, such as the discharge row's 27 C."""
    found = [entry for entry in tomllib.loads(limits.read_text())["spec"] if entry["name"] == row]
    if len(found) != 1:
        raise SimulationError(f"{limits}: {len(found)} rows named {row}, expected one")
    at = found[0].get("at", {})
    unknown = set(at) - {"temp"}
    if unknown:
        raise SimulationError(f"{limits}: row {row} fixes {', '.join(sorted(unknown))}, which the runs cannot set")
    corner = corners(limits)[name]
    return replace(corner, temp=at.get("temp", corner.temp))


def header(corner: Corner, netlist: Path | None) -> str:
    """Model sections of the corner, with the kit's mismatch sections and a seed for a mismatch sample."""
    models = kit_tech() / "ngspice" / "models"
    mismatch = "_mismatch" if corner.sample else ""
    return "\n".join([
        f"* {corner.name}" + (f" sample {corner.sample}" if corner.sample else ""),
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}{mismatch}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}{mismatch}",
        *([f".option seed={corner.sample}"] if corner.sample else []),
        f".temp {corner.temp}",
        f".param vdd = {corner.vdd}",
        *([f".include {netlist}"] if netlist is not None else []),
        "",
    ])


def with_parameters(deck: str, parameters: dict[str, str]) -> str:
    """The deck with some of its top .param lines given new values."""
    present = set(PARAMETER.findall(deck))
    for name, value in parameters.items():
        if name not in present:
            raise SimulationError(f"the deck has no parameter '{name}'")
        deck = re.sub(rf"^\.param {name} = .*$", f".param {name} = {value}", deck, count=1, flags=re.M)
    return deck


def parameter(deck: str, name: str) -> float:
    """The value of one top .param line of a deck, which must be a plain number."""
    match = re.search(rf"^\.param {name} = (\S+)\s*$", deck, re.M)
    if match is None:
        raise SimulationError(f"the deck has no parameter '{name}'")
    try:
        return float(match.group(1))
    except ValueError:
        raise SimulationError(f"the deck's parameter '{name}' reads '{match.group(1)}', not a number") from None


def figures(output: str) -> dict[str, float]:
    result = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            result[match.group(1)] = float(match.group(2))
    return result


def ready(netlist: Path | None = SIGNOFF_NETLIST) -> None:
    """ngspice, the kit and the netlist that a run needs, if it needs one."""
    if netlist is not None and not netlist.is_file():
        raise SimulationError(f"no extracted netlist at {netlist}; run signoff run first")
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    try:
        kit_tech()
    except KitError as error:
        raise SimulationError(str(error)) from None


def circuit_of(deck: Path) -> str:
    """The lines of a deck between its title and its control section."""
    if not deck.is_file():
        raise SimulationError(f"no deck at {deck}")
    body = deck.read_text().split("\n", 1)[-1]
    match = re.search(r"^\.control\s*$", body, re.M)
    if match is None:
        raise SimulationError(f"{deck} has no control section")
    return body[:match.start()]


def run(deck: Path, corner: str | Corner, folder: Path, parameters: dict[str, str] | None = None,
        netlist: Path | None = SIGNOFF_NETLIST, circuit: Path | None = None) -> dict[str, float]:
    """Run one deck at one corner in its own folder and return the figures it printed.

    With `circuit`, the deck's lines follow the circuit of that other deck, so that a check runs its own
    control section on a bench's circuit exactly as the bench has it.
    """
    ready(netlist)
    if not deck.is_file():
        raise SimulationError(f"no deck at {deck}")
    title, body = deck.read_text().split("\n", 1)
    if circuit is not None:
        body = circuit_of(circuit) + body
    body = with_parameters(body, parameters or {})
    if isinstance(corner, str):
        corner = corners()[corner]

    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_tech() / "ngspice" / ".spiceinit", folder / ".spiceinit")
    included = netlist.resolve() if netlist is not None else None
    (folder / "run.sp").write_text(f"{title}\n{header(corner, included)}{body}")

    environment = dict(kit_environment(), OMP_NUM_THREADS="1")
    done = processes.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with code {done.returncode} in {folder}")
    for line in (done.stdout + done.stderr).splitlines():
        if line.startswith("Error") or "simulation(s) aborted" in line or "Simulation interrupted" in line:
            raise SimulationError(f"ngspice error in {folder}: {line.strip()}")
    return figures(done.stdout)


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """Vectors of an ngspice raw file written in ASCII."""
    if not path.is_file():
        raise SimulationError(f"no raw file at {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise SimulationError(f"{path} is not an ASCII raw file") from None

    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise SimulationError(f"{path}: unreadable value line '{line.strip()}'") from None
    if len(numbers) != count * points:
        raise SimulationError(f"{path}: {len(numbers)} values where {count} x {points} were announced")
    table = np.array(numbers).reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def window_mean(time: np.ndarray, values: np.ndarray, start: float, stop: float) -> float:
    """Time average over [start, stop] by the trapezoid rule on the simulator's own points."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise SimulationError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.trapezoid(samples, points) / (stop - start))
