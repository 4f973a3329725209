"""The Verilog-A model of rectifier3 for the chips that reuse the cell, written from the characterisation of the
extracted cell, compiled by OpenVAF and checked in ngspice."""

from __future__ import annotations

import argparse
import csv
import hashlib
import math
import re
import shutil
import sys
import textwrap
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicHermiteSpline, PchipInterpolator

from . import processes, spice
from .errors import ERRORS, SimulationError, StaleBuild, fail
from .pdk import kit_environment
from .provenance import ROOT
from .veriloga_reference import COLUMNS as LOADS_COLUMNS
from .veriloga_reference import SOURCE_LOADS, SOURCE_RESISTANCE

DATA = ROOT / "data"
LOAD_LINES = "rectifier3_load_lines.csv"
CELL = "rectifier3_cell.csv"
LOADS_FILE = "rectifier3_loads.csv"
SOURCE = ROOT / "veriloga" / "rectifier3.va"
WORK = ROOT / "build" / "veriloga"
OSDI = WORK / "rectifier3.osdi"
DECKS = ROOT / "benches" / "veriloga"
DC_DECK = ROOT / "benches" / "dc.sp"

LOAD_LINE_COLUMNS = ("corner", "amplitude", "held", "iout", "pin", "rin", "cin", "o1", "o2", "cycles", "settled")
CELL_COLUMNS = ("corner", "output_capacitance", "discharge", "unloaded")

# Amplitudes and held voltages closer than this are the same grid point.
GRID_DIGITS = 6

# Below this envelope the scaled held voltage is taken at this envelope. The load current is then scaled by
# at most 1e-5, so the floor only keeps the division finite.
ENVELOPE_FLOOR = 1e-6

# The envelope's root of the mean square p is p / sqrt(p + e^2) with this e, which reads 5e-6 low at full drive
# and keeps the slope finite at p = 0.
SMOOTHING = 1e-3

LOADS = (50e3, 100e3, 200e3)
RISE_LOAD = 100e3
RISE_CAPACITANCE = 100e-12

# bounds of the model against its own data
GRID_BOUND = 1e-4
VOUT_BOUND = 2e-3
INPUT_BOUND = 0.01
T90_BOUND = 0.02

# bounds of the model against the transistor level
LOAD_BOUND = 0.02
SOURCE_BOUND = 0.03
SIGNOFF_BOUND = 0.10

NETLIST_LINE = re.compile(r"^# sha256 of Magic's netlist (\w+)\s*$")
LOG_FIGURE = re.compile(r"^(\w+) = (\S*)\s*$")

ANSI = re.compile(r"\x1b\[[0-9;]*m")


class VerilogAError(RuntimeError):
    pass


@dataclass(frozen=True)
class Curve:
    """A monotone cubic through knots, with the slopes that scipy's PCHIP gives them, held at its end values
    outside them."""
    knots: tuple[float, ...]
    values: tuple[float, ...]
    slopes: tuple[float, ...]

    @classmethod
    def through(cls, knots: list[float], values: list[float]) -> Curve:
        slopes = PchipInterpolator(knots, values).derivative()(knots)
        return cls(tuple(knots), tuple(values), tuple(float(slope) for slope in slopes))

    def at(self, x: float | np.ndarray) -> float | np.ndarray:
        spline = CubicHermiteSpline(self.knots, self.values, self.slopes)
        return spline(np.clip(x, self.knots[0], self.knots[-1]))


@dataclass(frozen=True)
class Line:
    """A load line at one amplitude, output current in held voltage, and the input it draws in output current."""
    amplitude: float
    output: Curve
    conductance: Curve
    capacitance: Curve


@dataclass(frozen=True)
class CornerData:
    name: str
    lines: tuple[Line, ...]
    output_capacitance: float
    discharge: float
    unloaded: float | None
    vdd: float
    left_out: tuple[float, ...]

    def full(self, drive: float) -> Line:
        return next(line for line in self.lines if line.amplitude == drive)


@dataclass(frozen=True)
class Model:
    corners: tuple[CornerData, ...]
    drive: float
    hashes: dict[str, str]


def full_drive() -> float:
    if not DC_DECK.is_file():
        raise VerilogAError(f"no dc deck at {DC_DECK}, which gives the full drive")
    return spice.parameter(DC_DECK.read_text(), "amplitude")


def shown(path: Path) -> str:
    path = path.resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_rows(path: Path, columns: tuple[str, ...]) -> list[tuple[int, dict[str, str]]]:
    """The rows of a data file after its comment lines, each with its line number."""
    if not path.is_file():
        raise VerilogAError(f"no data at {shown(path)}")
    numbered = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
                if line.strip() and not line.startswith("#")]
    if not numbered or tuple(field.strip() for field in next(csv.reader([numbered[0][1]]))) != columns:
        raise VerilogAError(f"{shown(path)} does not have the columns {','.join(columns)}")
    rows = []
    for number, line in numbered[1:]:
        fields = [field.strip() for field in next(csv.reader([line]))]
        if len(fields) != len(columns):
            raise VerilogAError(f"{shown(path)} line {number} has {len(fields)} fields for {len(columns)} columns")
        rows.append((number, dict(zip(columns, fields))))
    return rows


def value(path: Path, number: int, row: dict[str, str], column: str, positive: bool = False) -> float:
    text = row[column]
    try:
        result = float(text)
    except ValueError:
        result = math.nan
    if not math.isfinite(result):
        raise VerilogAError(f"{shown(path)} line {number}: {column} reads '{text}', not a number")
    if positive and result <= 0:
        raise VerilogAError(f"{shown(path)} line {number}: {column} reads {text}, not a positive number")
    return result


def settled_rows(path: Path, names: list[str]) -> dict[tuple[str, float], dict[float, dict[str, float]]]:
    """The settled rows of the load lines by corner and amplitude, then by held voltage.

    An unsettled row may leave its figures empty, but what it gives must be numbers.
    """
    lines: dict[tuple[str, float], dict[float, dict[str, float]]] = {}
    for number, row in read_rows(path, LOAD_LINE_COLUMNS):
        if row["corner"] not in names:
            raise VerilogAError(f"{shown(path)} line {number}: corner '{row['corner']}' is not one of "
                                f"{', '.join(names)}")
        if row["settled"] not in ("0", "1"):
            raise VerilogAError(f"{shown(path)} line {number}: settled reads '{row['settled']}', not 1 or 0")
        settled = row["settled"] == "1"
        numbers = {column: value(path, number, row, column, positive=column in ("amplitude", "pin", "rin", "cin"))
                   for column in LOAD_LINE_COLUMNS[1:-1]
                   if settled or column in ("amplitude", "held") or row[column]}
        if not settled:
            continue
        amplitude = round(numbers["amplitude"], GRID_DIGITS)
        held = round(numbers["held"], GRID_DIGITS)
        line = lines.setdefault((row["corner"], amplitude), {})
        if held in line:
            raise VerilogAError(f"{shown(path)} line {number}: a second settled row at {row['corner']}, "
                                f"{amplitude:g} V and held {held:g} V")
        line[held] = numbers
    return lines


def cell_rows(path: Path, names: list[str]) -> dict[str, dict[str, float | None]]:
    """The output capacitance, discharge and unloaded output of each corner. The unloaded output may be empty."""
    cells: dict[str, dict[str, float | None]] = {}
    for number, row in read_rows(path, CELL_COLUMNS):
        if row["corner"] not in names:
            raise VerilogAError(f"{shown(path)} line {number}: corner '{row['corner']}' is not one of "
                                f"{', '.join(names)}")
        if row["corner"] in cells:
            raise VerilogAError(f"{shown(path)} line {number}: a second row for {row['corner']}")
        discharge = value(path, number, row, "discharge")
        if discharge < 0:
            raise VerilogAError(f"{shown(path)} line {number}: discharge reads {row['discharge']}, a current out "
                                f"of the cell into out")
        cells[row["corner"]] = {
            "output_capacitance": value(path, number, row, "output_capacitance", positive=True),
            "discharge": discharge,
            "unloaded": value(path, number, row, "unloaded", positive=True) if row["unloaded"] else None,
        }
    missing = [name for name in names if name not in cells]
    if missing:
        raise VerilogAError(f"{shown(path)} has no row for {', '.join(missing)}")
    return cells


def make_line(corner: str, amplitude: float, rows: dict[float, dict[str, float]], unloaded: float | None) -> Line:
    """One load line, with the unloaded output as a knot of zero current when it is given."""
    held = sorted(rows)
    iout = [rows[point]["iout"] for point in held]
    falls = next((index for index in range(len(held) - 1) if iout[index + 1] >= iout[index]), None)
    if falls is not None:
        raise VerilogAError(f"the settled load line at {corner} and {amplitude:g} V does not fall from held "
                            f"{held[falls]:g} to {held[falls + 1]:g} V ({iout[falls]:g} to {iout[falls + 1]:g} A)")

    # The input is tabled in the output current, which rises as held falls.
    order = held[::-1]
    currents = [rows[point]["iout"] for point in order]
    conductance = Curve.through(currents, [rows[point]["pin"] / (2 * amplitude ** 2) for point in order])
    capacitance = Curve.through(currents, [rows[point]["cin"] for point in order])

    knots = list(zip(held, iout))
    if unloaded is not None and all(abs(unloaded - point) > 10 ** -GRID_DIGITS for point in held):
        knots = sorted([*knots, (unloaded, 0.0)])
        if any(later >= earlier for (_, earlier), (_, later) in zip(knots, knots[1:])):
            raise VerilogAError(f"the unloaded output of {unloaded:g} V at {corner} does not lie where its "
                                f"full-drive load line crosses zero")
    output = Curve.through([point for point, _ in knots], [current for _, current in knots])
    return Line(amplitude, output, conductance, capacitance)


def load(data: Path = DATA) -> Model:
    """The settled characterisation of every corner of the specification, checked for what the model needs."""
    corners = spice.corners()
    names = list(corners)
    drive = round(full_drive(), GRID_DIGITS)
    lines = settled_rows(data / LOAD_LINES, names)
    cells = cell_rows(data / CELL, names)

    result = []
    for name in names:
        amplitudes = sorted(amplitude for corner, amplitude in lines if corner == name)
        if len(lines.get((name, drive), {})) < 2:
            raise VerilogAError(f"{name} has no settled load line at the full drive of {drive:g} V in "
                                f"{shown(data / LOAD_LINES)}")
        kept = tuple(make_line(name, amplitude, lines[(name, amplitude)],
                               cells[name]["unloaded"] if amplitude == drive else None)
                     for amplitude in amplitudes if len(lines[(name, amplitude)]) >= 2)
        left_out = tuple(amplitude for amplitude in amplitudes if len(lines[(name, amplitude)]) < 2)
        result.append(CornerData(name, kept, cells[name]["output_capacitance"], cells[name]["discharge"],
                                 cells[name]["unloaded"], corners[name].vdd, left_out))
    hashes = {shown(data / file): hashlib.sha256((data / file).read_bytes()).hexdigest()
              for file in (LOAD_LINES, CELL)}
    return Model(tuple(result), drive, hashes)


def knot_count(model: Model) -> int:
    return max(len(curve.knots) for corner in model.corners for line in corner.lines
               for curve in (line.output, line.conductance))


def real(number: float) -> str:
    """A Verilog-A real literal that reads back as the same double."""
    text = repr(float(number))
    return text if any(mark in text for mark in ".e") else text + ".0"


def amplitude_list(corner: CornerData) -> str:
    return ", ".join(f"{line.amplitude:g}" for line in corner.lines) + " V"


def comment(text: str) -> list[str]:
    return textwrap.wrap(text, 112, initial_indent="// ", subsequent_indent="// ")


def header(model: Model) -> list[str]:
    lists = {corner.name: amplitude_list(corner) for corner in model.corners}
    if len(set(lists.values())) == 1:
        characterised = f"Load lines were characterised at {next(iter(lists.values()))} at every corner."
    else:
        characterised = "Load lines were characterised at " + "; ".join(
            f"{amplitudes} at {name}" for name, amplitudes in lists.items()) + "."
    paragraphs = [
        "The parameter corner selects " + ", ".join(f"{index} {corner.name}"
                                                    for index, corner in enumerate(model.corners)) + ".",
        characterised,
        *(f"At {corner.name}, " + ", ".join(f"{amplitude:g}" for amplitude in corner.left_out)
          + " V had fewer than two settled rows and are left out." for corner in model.corners if corner.left_out),
        "The full-drive line of each corner has the unloaded output as a knot of zero current.",
        *(f"At {corner.name} the data give no unloaded output, so its full-drive line ends at its last held "
          "voltage." for corner in model.corners if corner.unloaded is None),
        "Below the lowest characterised amplitude of a corner, its load line is scaled with the amplitude, held "
        "voltages and currents alike, and the input conductance and capacitance are those of the scaled point, so "
        "the input power falls with the square of the amplitude.",
    ]
    if all(len(corner.lines) == 1 for corner in model.corners):
        paragraphs.append("Only the full drive is characterised, so every smaller amplitude comes from that "
                          "scaling. The switches' thresholds do not scale, so the model overstates the output "
                          "below the full drive.")
    paragraphs.append("Above the highest characterised amplitude, and outside the held voltages and output "
                      "currents of each line, the model takes the values at the end of the grid.")
    lines = [
        "// rectifier3, a behavioural model of the three-stage CCDD rectifier for ngspice through OpenVAF",
        "// This file is generated by python -m alevolt.veriloga from the characterisation of the extracted cell.",
        "// Do not edit it. Change the data or the generator and generate it again.",
        *(f"// {path} sha256 {digest}" for path, digest in model.hashes.items()),
    ]
    for paragraph in paragraphs:
        lines += ["//", *comment(paragraph)]
    return lines


def parameters(model: Model) -> list[str]:
    lines = []
    for corner in model.corners:
        name = corner.name
        lines += ["", f"    // {name}",
                  f"    parameter real {name}_output_capacitance = {real(corner.output_capacitance)};",
                  f"    parameter real {name}_discharge = {real(corner.discharge)};",
                  f"    parameter real {name}_vdd = {real(corner.vdd)};"]
        for number, line in enumerate(corner.lines, 1):
            prefix = f"{name}_{number}"
            lines.append(f"    parameter real {prefix}_amplitude = {real(line.amplitude)};")
            for curve, along, field in ((line.output, "held", "iout"), (line.conductance, "input_iout", "conductance"),
                                        (line.capacitance, "input_iout", "capacitance")):
                named = [(along, curve.knots), (field, curve.values), (f"{field}_slope", curve.slopes)]
                if curve is line.capacitance:
                    named = named[1:]
                lines += [f"    parameter real {prefix}_{quantity}_{index} = {real(point)};"
                          for quantity, points in named for index, point in enumerate(points, 1)]
    return lines


def functions(count: int) -> list[str]:
    names = [f"{kind}{index}" for kind in "xyd" for index in range(1, count + 1)]
    body = ["            if (x <= x1)", "                curve = y1;"]
    for index in range(1, count):
        body += [f"            else if (x < x{index + 1})",
                 f"                curve = hermite(x, x{index}, x{index + 1}, y{index}, y{index + 1}, d{index}, "
                 f"d{index + 1});"]
    body += ["            else", f"                curve = y{count};"]
    return [
        "",
        "    // the cubic between two knots from their values and slopes",
        "    analog function real hermite;",
        "        input x, x1, x2, y1, y2, d1, d2;",
        "        real x, x1, x2, y1, y2, d1, d2, h, t;",
        "        begin",
        "            h = x2 - x1;",
        "            t = (x - x1) / h;",
        "            hermite = (1 + 2 * t) * (1 - t) * (1 - t) * y1 + t * (1 - t) * (1 - t) * h * d1",
        "                + t * t * (3 - 2 * t) * y2 - t * t * (1 - t) * h * d2;",
        "        end",
        "    endfunction",
        "",
        "    // A monotone cubic through the knots, held at the end values outside them. A table of fewer knots",
        "    // repeats its last one, whose branch is then never taken.",
        "    analog function real curve;",
        *wrapped(f"        input x, {', '.join(names)};"),
        *wrapped(f"        real x, {', '.join(names)};"),
        "        begin",
        *body,
        "        end",
        "    endfunction",
    ]


def call(x: str, prefix: str, along: str, field: str, size: int, count: int) -> str:
    indices = [min(index, size) for index in range(1, count + 1)]
    arguments = [f"{prefix}_{name}_{index}" for name in (along, field, f"{field}_slope") for index in indices]
    return f"curve({x}, {', '.join(arguments)})"


def wrapped(line: str, width: int = 112) -> list[str]:
    """A long statement over several lines, its continuation indented by a further eight spaces."""
    indent = " " * (len(line) - len(line.lstrip()))
    return textwrap.wrap(line.strip(), width, initial_indent=indent, subsequent_indent=indent + " " * 8,
                         break_long_words=False, break_on_hyphens=False)


def corner_block(corner: CornerData, count: int) -> list[str]:
    name = corner.name
    pad = " " * 12

    def line_at(number: int, x: str) -> str:
        line = corner.lines[number - 1]
        return call(x, f"{name}_{number}", "held", "iout", len(line.output.knots), count)

    def input_at(number: int, x: str, field: str) -> str:
        line = corner.lines[number - 1]
        return call(x, f"{name}_{number}", "input_iout", field, len(line.conductance.knots), count)

    lowest = f"{name}_1_amplitude"
    block = [
        f"{pad}output_capacitance = {name}_output_capacitance;",
        f"{pad}scale = min(amplitude / {lowest}, 1.0);",
        f"{pad}discharge = (1 - scale) * {name}_discharge * V(out, vss) / {name}_vdd;",
        f"{pad}if (amplitude < {lowest}) begin",
        f"{pad}    held = V(out, vss) * {lowest} / max(amplitude, {ENVELOPE_FLOOR!r});",
        f"{pad}    line_current = {line_at(1, 'held')};",
        f"{pad}    load = scale * line_current;",
        f"{pad}    conductance = {input_at(1, 'line_current', 'conductance')};",
        f"{pad}    capacitance = {input_at(1, 'line_current', 'capacitance')};",
    ]
    for number in range(1, len(corner.lines)):
        low, high = f"{name}_{number}_amplitude", f"{name}_{number + 1}_amplitude"
        block += [
            f"{pad}end else if (amplitude < {high}) begin",
            f"{pad}    weight = (amplitude - {low}) / ({high} - {low});",
            f"{pad}    load = (1 - weight) * {line_at(number, 'V(out, vss)')}",
            f"{pad}        + weight * {line_at(number + 1, 'V(out, vss)')};",
        ]
        for field in ("conductance", "capacitance"):
            block += [f"{pad}    {field} = (1 - weight) * {input_at(number, 'load', field)}",
                      f"{pad}        + weight * {input_at(number + 1, 'load', field)};"]
    top = len(corner.lines)
    block += [
        f"{pad}end else begin",
        f"{pad}    load = {line_at(top, 'V(out, vss)')};",
        f"{pad}    conductance = {input_at(top, 'load', 'conductance')};",
        f"{pad}    capacitance = {input_at(top, 'load', 'capacitance')};",
        f"{pad}end",
    ]
    return [part for line in block for part in wrapped(line)]


def source(model: Model) -> str:
    count = knot_count(model)
    last = len(model.corners) - 1
    lines = [
        *header(model),
        "",
        "`include \"disciplines.vams\"",
        "",
        "module rectifier3(rfp, rfn, out, vss);",
        "    inout rfp, rfn, out, vss;",
        "    electrical rfp, rfn, out, vss;",
        "    electrical square, filtered, mean_square;",
        "",
        "    // " + ", ".join(f"{index} {corner.name}" for index, corner in enumerate(model.corners)),
        f"    (* type=\"instance\" *) parameter integer corner = 0 from [0:{last}];",
        "    parameter real envelope_time = 5e-9 from (0:inf);",
        *parameters(model),
        "",
        "    (* desc=\"envelope, the amplitude of each RF port\", units=\"V\" *) real amplitude;",
        "    (* desc=\"load current into out\", units=\"A\" *) real load;",
        "    (* desc=\"discharge current from out\", units=\"A\" *) real discharge;",
        "    (* desc=\"differential input conductance\", units=\"S\" *) real conductance;",
        "    (* desc=\"differential input capacitance\", units=\"F\" *) real capacitance;",
        "    real drive, scale, held, weight, line_current, output_capacitance;",
        *functions(count),
        "",
        "    analog begin",
        "        drive = V(rfp, rfn);",
        "",
        "        // envelope",
        "        // Two first-order stages of half envelope_time each filter the square of the drive, so the",
        "        // ripple at twice the drive frequency stays below 0.1 %. Half a sinusoid's mean square is its",
        "        // amplitude per side squared, and the root is taken as p / sqrt(p + e^2), whose slope stays",
        "        // finite with the drive off.",
        "        // The square has a node of its own with no capacitance. With the square on the filter's node,",
        "        // ngspice took the first Newton step of each time step as converged, and its linearised square",
        "        // read the mean 2 % low at a 50 ps step.",
        "        I(square, vss) <+ V(square, vss) - drive * drive / 2;",
        "        I(filtered, vss) <+ V(filtered, vss) - V(square, vss);",
        "        I(filtered, vss) <+ ddt(envelope_time / 2 * V(filtered, vss));",
        "        I(mean_square, vss) <+ V(mean_square, vss) - V(filtered, vss);",
        "        I(mean_square, vss) <+ ddt(envelope_time / 2 * V(mean_square, vss));",
        *wrapped(f"        amplitude = max(V(mean_square, vss), 0) / sqrt(max(V(mean_square, vss), 0) + {SMOOTHING!r} "
                 f"* {SMOOTHING!r});"),
        "",
        "        // load line, discharge and input of the corner",
    ]
    for index, corner in enumerate(model.corners):
        opening = "if" if index == 0 else "end else if"
        lines += [f"        {opening} (corner == {index}) begin", *corner_block(corner, count)]
    lines += [
        "        end",
        "",
        "        // ports",
        "        I(rfp, rfn) <+ conductance * drive + ddt(capacitance * drive);",
        "        I(out, vss) <+ -load + discharge + ddt(output_capacitance * V(out, vss));",
        "    end",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def generate(data: Path = DATA, out: Path = SOURCE) -> Model:
    model = load(data)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(source(model))
    return model


def compile_model(va: Path = SOURCE, osdi: Path = OSDI) -> float:
    """Compile the model with OpenVAF and return the seconds it took."""
    if not va.is_file():
        raise VerilogAError(f"no Verilog-A source at {shown(va)}")
    if shutil.which("openvaf") is None:
        raise VerilogAError("openvaf is not on PATH")
    osdi.parent.mkdir(parents=True, exist_ok=True)
    osdi.unlink(missing_ok=True)
    start = time.monotonic()
    done = processes.run(["openvaf", "-o", str(osdi), str(va)], capture_output=True, text=True)
    seconds = time.monotonic() - start
    if done.returncode != 0 or not osdi.is_file():
        raise VerilogAError(f"OpenVAF could not compile {shown(va)}: {compiler_error(done.stdout + done.stderr)}")
    return seconds


def compiler_error(output: str) -> str:
    """OpenVAF's first error and its place in one line."""
    lines = [line.strip() for line in ANSI.sub("", output).splitlines()]
    start = next((index for index, line in enumerate(lines) if line.startswith("error")), None)
    if start is None:
        return next((line for line in lines if line), "no message")
    message = [lines[start].removeprefix("error:").strip()]
    place = ""
    for line in lines[start + 1:]:
        if line.startswith("-->"):
            place = " at " + line.removeprefix("-->").strip()
            break
        if not line or line.startswith("error"):
            break
        message.append(line)
    return " ".join(message) + place


def simulate(deck: str, folder: Path, osdi: Path) -> dict[str, float]:
    """Run one deck in its own folder, with the model loaded by the folder's .spiceinit, and return its figures."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    if not osdi.is_file():
        raise VerilogAError(f"no compiled model at {shown(osdi)}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi '{osdi.resolve()}'\n")
    (folder / "run.sp").write_text(deck)
    environment = dict(kit_environment(), OMP_NUM_THREADS="1")
    done = processes.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with code {done.returncode} in {shown(folder)}")
    for line in output.splitlines():
        if line.startswith("Error") or "simulation(s) aborted" in line or "Simulation interrupted" in line:
            raise SimulationError(f"ngspice error in {shown(folder)}: {line.strip()}")
    return spice.figures(done.stdout)


def bench(name: str, parameters: dict[str, str]) -> str:
    deck = DECKS / f"{name}.sp"
    if not deck.is_file():
        raise SimulationError(f"no deck at {shown(deck)}")
    return spice.with_parameters(deck.read_text(), parameters)


def mean_square(amplitude: float) -> float:
    """The mean square over 2 at which the model's envelope reads `amplitude` exactly."""
    return (amplitude ** 2 + math.sqrt(amplitude ** 4 + 4 * amplitude ** 2 * SMOOTHING ** 2)) / 2


FIELDS = ("load", "discharge", "conductance", "capacitance", "held_current")


def operating_points(points: list[tuple[int, float, float]], folder: Path, osdi: Path) -> list[dict[str, float]]:
    """The model's load and discharge currents, input conductance and capacitance, and the current into the source
    that holds out, each at a corner's index, an envelope and a held output.

    The drive is the steady difference whose envelope equals the amplitude, so an operating point reads the
    interpolation without the ripple of a transient.
    """
    lines = ["operating points of the rectifier3 model", ".model rectifier3_model rectifier3"]
    names = []
    for number, (corner, amplitude, held) in enumerate(points):
        half = math.sqrt(2 * mean_square(amplitude)) / 2
        lines += [f"Ndut{number} rfp{number} rfn{number} out{number} 0 rectifier3_model corner={corner}",
                  f"Vp{number} rfp{number} 0 {half!r}",
                  f"Vn{number} rfn{number} 0 {-half!r}",
                  f"Vheld{number} out{number} 0 {held!r}"]
        names.append([f"{field}_{number}" for field in FIELDS])
    lines += [".control", "set num_threads = 1", "option numdgt = 12", "op"]
    for number, fields in enumerate(names):
        lines += [f"let {name} = @ndut{number}[{field}]" for name, field in zip(fields, FIELDS[:-1])]
        lines += [f"let {fields[-1]} = i(vheld{number})", f"print {' '.join(fields)}"]
    lines += [".endc", ".end", ""]
    printed = simulate("\n".join(lines), folder, osdi)
    try:
        return [{field.rsplit("_", 1)[0]: printed[field] for field in fields} for fields in names]
    except KeyError as missing:
        raise SimulationError(f"the operating points in {shown(folder)} printed no {missing}") from None


@dataclass(frozen=True)
class Comparison:
    label: str
    model: float
    expected: float
    bound: float

    @property
    def error(self) -> float:
        return abs(self.model - self.expected) / abs(self.expected)

    @property
    def passed(self) -> bool:
        return self.error <= self.bound


def grid_error(model: Model, folder: Path, osdi: Path) -> tuple[int, float]:
    """The largest error of the compiled model at the knots of every line, each of load current, conductance
    and capacitance against its knot, the current over the line's largest, and of the discharge at vdd with the
    drive off."""
    points, expected = [], []
    for index, corner in enumerate(model.corners):
        for line in corner.lines:
            largest = max(abs(current) for current in line.output.values)
            for held, current in zip(line.output.knots, line.output.values):
                points.append((index, line.amplitude, held))
                expected.append((current, largest, float(line.conductance.at(current)),
                                 float(line.capacitance.at(current))))
        points.append((index, 0.0, corner.vdd))
        expected.append((-corner.discharge, None, None, None))
    measured = operating_points(points, folder, osdi)
    worst = 0.0
    for (current, largest, conductance, capacitance), result in zip(expected, measured):
        if largest is None:
            worst = max(worst, abs(result["held_current"] - current) / max(abs(current), 1e-15))
            continue
        worst = max(worst, abs(result["load"] - current) / largest, abs(result["held_current"] - current) / largest,
                    abs(result["conductance"] - conductance) / conductance,
                    abs(result["capacitance"] - capacitance) / capacitance)
    return len(points), worst


def line_output(line: Line, load: float) -> float:
    """The output where the load line meets a load resistor."""
    top = line.output.knots[-1]

    def excess(voltage: float) -> float:
        return float(line.output.at(voltage)) - voltage / load

    if excess(0.0) <= 0 or excess(top) >= 0:
        raise VerilogAError(f"the load line at {line.amplitude:g} V does not meet {load / 1e3:g} kOhm between 0 and "
                            f"{top:g} V")
    low, high = 0.0, top
    while high - low > 1e-9:
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    return (low + high) / 2


def line_rise(line: Line, capacitance: float, load: float, fraction: float) -> float:
    """The time to `fraction` of the steady output from 0 V, integrating C dV/dt = I(V) - V/R along the line."""
    level = line_output(line, load)
    voltages = np.linspace(0.0, fraction * level, 20001)
    rates = (line.output.at(voltages) - voltages / load) / capacitance
    return float(np.trapezoid(1 / rates, voltages))


def check(model: Model, corner_name: str, osdi: Path, work: Path) -> tuple[list[str], bool]:
    """The compiled model at its knots, and at full drive into three loads and in the rise, against its own data."""
    names = [corner.name for corner in model.corners]
    if corner_name not in names:
        raise VerilogAError(f"no corner '{corner_name}'; the model has {', '.join(names)}")
    index = names.index(corner_name)
    corner = model.corners[index]
    line = corner.full(model.drive)
    report, passed = [], True

    count, worst = grid_error(model, work / "grid", osdi)
    verdict = worst <= GRID_BOUND
    passed &= verdict
    report.append(f"the model at the {count - len(names)} knots of the load lines and the discharge at vdd of "
                  f"{len(names)} corners: largest error {worst:.1e} against {GRID_BOUND:g}: "
                  f"{'pass' if verdict else 'MISS'}")

    for load in LOADS:
        printed = simulate(bench("load", {"corner": str(index), "rload": f"{load:g}"}),
                           work / f"load_{corner_name}_{load / 1e3:g}k", osdi)
        if "vout" not in printed or "pin" not in printed:
            raise SimulationError(f"the load run at {corner_name} into {load / 1e3:g} kOhm printed no vout or pin")
        vout = Comparison("vout", printed["vout"], line_output(line, load), VOUT_BOUND)
        current = vout.expected / load
        conductance = float(line.conductance.at(current))
        resistance = Comparison("input", (2 * model.drive) ** 2 / (2 * printed["pin"]), 1 / conductance,
                                INPUT_BOUND)
        verdict = vout.passed and resistance.passed
        passed &= verdict
        report.append(f"{corner_name} at full drive into {load / 1e3:g} kOhm: vout {vout.model:.4f} V against "
                      f"{vout.expected:.4f} V on the load line, input {resistance.model / 1e3:.3f} against "
                      f"{resistance.expected / 1e3:.3f} kOhm, pce {printed.get('pce', math.nan):.1f} %: "
                      f"{'pass' if verdict else 'MISS'}")

    start = time.monotonic()
    printed = simulate(bench("rise", {"corner": str(index)}), work / f"rise_{corner_name}", osdi)
    seconds = time.monotonic() - start
    if "t90" not in printed:
        raise SimulationError(f"the rise run at {corner_name} printed no t90")
    deck = bench("rise", {})
    fraction = spice.parameter(deck, "fraction")
    rise = Comparison("t90", printed["t90"] * 1e-6,
                      line_rise(line, corner.output_capacitance + RISE_CAPACITANCE, RISE_LOAD, fraction), T90_BOUND)
    passed &= rise.passed
    report.append(f"{corner_name} rise into 100 pF with 100 kOhm: t90 {rise.model * 1e6:.3f} us against "
                  f"{rise.expected * 1e6:.3f} us along the load line, the run in {seconds:.1f} s of one core: "
                  f"{'pass' if rise.passed else 'MISS'}")
    return report, passed


@dataclass(frozen=True)
class Reference:
    """The transistor-level figures of each corner: signoff's report, what its dc run printed, and our runs
    into other loads and through the source resistance, where None marks a run that did not settle."""
    dc_output: dict[str, float]
    rise: dict[str, float]
    discharge: dict[str, float]
    resistance: dict[str, float]
    capacitance: dict[str, float]
    loads: dict[tuple[str, float, float], float | None]


@dataclass(frozen=True)
class Against:
    """One figure of the model against the transistor level, in the unit shown."""
    corner: str
    figure: str
    unit: str
    model: float
    reference: float | None
    bound: float

    @property
    def error(self) -> float:
        return abs(self.model - self.reference) / abs(self.reference)

    @property
    def share(self) -> float:
        return self.error / self.bound

    @property
    def passed(self) -> bool:
        return self.reference is not None and self.error <= self.bound

    def line(self) -> str:
        if self.reference is None:
            return (f"{self.corner:8} {self.figure:36} {self.model:10.4f} {'unsettled':>10} {self.unit:5} "
                    f"{'':>8} {100 * self.bound:5.0f} %  no reference")
        return (f"{self.corner:8} {self.figure:36} {self.model:10.4f} {self.reference:10.4f} {self.unit:5} "
                f"{100 * self.error:6.2f} % {100 * self.bound:5.0f} %  {'pass' if self.passed else 'MISS'}")


def netlist_named(path: Path) -> str:
    """The sha256 of Magic's netlist that a data file names in its header."""
    if not path.is_file():
        raise VerilogAError(f"no data at {shown(path)}")
    found = [match.group(1) for match in map(NETLIST_LINE.match, path.read_text().splitlines()) if match]
    if len(found) != 1:
        raise VerilogAError(f"{shown(path)} names Magic's netlist {len(found)} times, not once")
    return found[0]


def require_netlist(extracted: Path, files: list[Path]) -> str:
    """The sha256 of the extracted netlist, which every file must name."""
    if not extracted.is_file():
        raise VerilogAError(f"no extracted netlist at {shown(extracted)}")
    digest = hashlib.sha256(extracted.read_bytes()).hexdigest()
    for path in files:
        named = netlist_named(path)
        if named != digest:
            raise StaleBuild(f"{shown(path)} was made from Magic's netlist {named[:12]}, not {digest[:12]} of "
                             f"{shown(extracted)}; characterise the cell again")
    return digest


def read_loads(path: Path, names: list[str]) -> dict[tuple[str, float, float], float | None]:
    """The output of each corner, load and source resistance, None where the run did not settle."""
    loads: dict[tuple[str, float, float], float | None] = {}
    for number, row in read_rows(path, LOADS_COLUMNS):
        if row["corner"] not in names:
            raise VerilogAError(f"{shown(path)} line {number}: corner '{row['corner']}' is not one of "
                                f"{', '.join(names)}")
        if row["settled"] not in ("0", "1"):
            raise VerilogAError(f"{shown(path)} line {number}: settled reads '{row['settled']}', not 1 or 0")
        key = (row["corner"], value(path, number, row, "rload", positive=True), value(path, number, row, "rsource"))
        if key in loads:
            raise VerilogAError(f"{shown(path)} line {number}: a second row for {key[0]} into {key[1]:g} Ohm "
                                f"through {key[2]:g} Ohm")
        loads[key] = value(path, number, row, "vout", positive=True) if row["settled"] == "1" else None
    return loads


def signoff_values(path: Path) -> dict[tuple[str, str], tuple[str, str]]:
    """The value and unit of each row and place of signoff's values.csv."""
    if not path.is_file():
        raise VerilogAError(f"no signoff values at {shown(path)}")
    reader = csv.DictReader(path.read_text().splitlines())
    if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
        raise VerilogAError(f"{shown(path)} does not have the columns row, where, value and unit")
    return {(entry["row"], entry["where"]): (entry["value"], entry["unit"]) for entry in reader}


def signoff_figure(path: Path, values: dict[tuple[str, str], tuple[str, str]], row: str, where: str,
                   unit: str) -> float:
    if (row, where) not in values:
        raise VerilogAError(f"{shown(path)} has no {row} row at '{where}'")
    text, given = values[(row, where)]
    if given != unit:
        raise VerilogAError(f"{shown(path)}: {row} at '{where}' is in '{given}', not {unit}")
    try:
        result = float(text)
    except (TypeError, ValueError):
        result = math.nan
    if not math.isfinite(result) or result <= 0:
        raise VerilogAError(f"{shown(path)}: {row} at '{where}' reads '{text}', not a positive number")
    return result


def logged_figure(path: Path, name: str) -> float:
    """A figure that a deck printed once into its run.log."""
    if not path.is_file():
        raise VerilogAError(f"no run log at {shown(path)}")
    found = [match.group(2) for match in map(LOG_FIGURE.match, path.read_text().splitlines())
             if match and match.group(1) == name]
    if len(found) != 1:
        raise VerilogAError(f"{shown(path)} prints {name} {len(found)} times, not once")
    try:
        result = float(found[0])
    except ValueError:
        result = math.nan
    if not math.isfinite(result) or result <= 0:
        raise VerilogAError(f"{shown(path)}: {name} reads '{found[0]}', not a positive number")
    return result


def read_reference(signoff: Path, extracted: Path, data: Path, names: list[str]) -> Reference:
    """Every transistor-level figure of the comparison, with the data bound to the extracted netlist."""
    digest = require_netlist(extracted, [data / LOADS_FILE, data / LOAD_LINES, data / CELL])
    netlist = signoff / "netlists" / "rectifier3.spice"
    if not netlist.is_file():
        raise VerilogAError(f"no signoff netlist at {shown(netlist)}")
    if hashlib.sha256(netlist.read_bytes()).hexdigest() != digest:
        raise StaleBuild(f"signoff's netlist {shown(netlist)} is not {shown(extracted)}; run signoff run and "
                         f"make check-parasitics on the same views")

    path = signoff / "spec" / "values.csv"
    values = signoff_values(path)
    figures: dict[str, dict[str, float]] = {name: {} for name in ("dc_output", "rise", "discharge", "resistance",
                                                                  "capacitance")}
    for corner in names:
        temperature = spice.row_corner("discharge", corner).temp
        figures["dc_output"][corner] = signoff_figure(path, values, "dc_output", corner, "V")
        figures["rise"][corner] = signoff_figure(path, values, "rise", corner, "us")
        figures["discharge"][corner] = signoff_figure(path, values, "discharge", f"{corner} temp={temperature:g}",
                                                      "nA")
        log = signoff / "spec" / "dc" / corner / "run.log"
        figures["resistance"][corner] = logged_figure(log, "rin")
        figures["capacitance"][corner] = logged_figure(log, "cin")

    loads = read_loads(data / LOADS_FILE, names)
    needed = [(corner, load, 0.0) for corner in names for load in LOADS if load != RISE_LOAD]
    needed += [(corner, load, SOURCE_RESISTANCE) for corner in names for load in SOURCE_LOADS]
    missing = [key for key in needed if key not in loads]
    if missing:
        corner, load, source = missing[0]
        raise VerilogAError(f"{shown(data / LOADS_FILE)} has no row for {corner} into {load:g} Ohm through "
                            f"{source:g} Ohm, and {len(missing) - 1} more are missing")
    return Reference(**figures, loads=loads)


def reference_runs(model: Model, osdi: Path, work: Path, workers: int) -> dict[tuple[str, str, float], dict]:
    """The model's runs at every corner: into each load, through the source resistance into each, and the rise."""
    jobs = {}
    for index, corner in enumerate(model.corners):
        for load in LOADS:
            jobs[(corner.name, "load", load)] = (bench("load", {"corner": str(index), "rload": f"{load:g}"}),
                                                 work / f"{corner.name}_load_{load / 1e3:g}k")
        for load in SOURCE_LOADS:
            jobs[(corner.name, "source", load)] = (
                bench("source", {"corner": str(index), "rload": f"{load:g}", "rsource": f"{SOURCE_RESISTANCE:g}"}),
                work / f"{corner.name}_source_{load / 1e3:g}k")
        jobs[(corner.name, "rise", RISE_LOAD)] = (bench("rise", {"corner": str(index)}), work / f"{corner.name}_rise")
    with processes.pool(workers) as executor:
        futures = {key: executor.submit(simulate, deck, folder, osdi) for key, (deck, folder) in jobs.items()}
        printed = {key: future.result() for key, future in futures.items()}
    for (corner, kind, load), figures in printed.items():
        wanted = ("t90",) if kind == "rise" else ("vout", "rin", "cin") if kind == "load" else ("vout",)
        absent = [name for name in wanted if name not in figures]
        if absent:
            raise SimulationError(f"the model's {kind} run at {corner} into {load / 1e3:g} kOhm printed no "
                                  f"{absent[0]}")
    return printed


def against_reference(model: Model, reference: Reference, printed: dict[tuple[str, str, float], dict],
                      discharges: list[float]) -> list[Against]:
    source = f"{SOURCE_RESISTANCE / 1e3:g} kOhm"
    result = []
    for corner, discharge in zip(model.corners, discharges):
        name = corner.name
        for load in LOADS:
            expected = reference.dc_output[name] if load == RISE_LOAD else reference.loads[(name, load, 0.0)]
            result.append(Against(name, f"vout into {load / 1e3:g} kOhm", "V", printed[(name, "load", load)]["vout"],
                                  expected, LOAD_BOUND))
        for load in SOURCE_LOADS:
            result.append(Against(name, f"vout through {source} into {load / 1e3:g} kOhm", "V",
                                  printed[(name, "source", load)]["vout"],
                                  reference.loads[(name, load, SOURCE_RESISTANCE)], SOURCE_BOUND))
        result.append(Against(name, "t90 into 100 pF with 100 kOhm", "us", printed[(name, "rise", RISE_LOAD)]["t90"],
                              reference.rise[name], SIGNOFF_BOUND))
        result.append(Against(name, "discharge at vdd, drive off", "nA", discharge * 1e9, reference.discharge[name],
                              SIGNOFF_BOUND))
        at_load = printed[(name, "load", RISE_LOAD)]
        result.append(Against(name, "input resistance into 100 kOhm", "kOhm", at_load["rin"],
                              reference.resistance[name], SIGNOFF_BOUND))
        result.append(Against(name, "input capacitance into 100 kOhm", "fF", at_load["cin"],
                              reference.capacitance[name], SIGNOFF_BOUND))
    return result


def worst(rows: list[Against]) -> Against | None:
    compared = [row for row in rows if row.reference is not None]
    return max(compared, key=lambda row: row.share) if compared else None


def verdict(rows: list[Against]) -> int:
    """2 when a comparison cannot be made, 1 when a bound is exceeded, else 0."""
    if any(row.reference is None for row in rows):
        return 2
    return 0 if all(row.passed for row in rows) else 1


def table(rows: list[Against]) -> list[str]:
    lines = [f"{'corner':8} {'figure':36} {'model':>10} {'reference':>10} {'unit':5} {'error':>8} {'bound':>7}  "
             "verdict", *(row.line() for row in rows)]
    found = worst(rows)
    if found is not None:
        lines.append(f"worst: {found.corner} {found.figure} at {100 * found.share:.0f} % of its bound")
    return lines


def check_reference(model: Model, reference: Reference, osdi: Path, work: Path,
                    workers: int) -> tuple[list[str], list[Against]]:
    """The model at every corner against the transistor level, each figure in one line."""
    start = time.monotonic()
    printed = reference_runs(model, osdi, work, workers)
    points = [(index, 0.0, corner.vdd) for index, corner in enumerate(model.corners)]
    discharges = [-result["held_current"] for result in operating_points(points, work / "discharge", osdi)]
    rows = against_reference(model, reference, printed, discharges)
    lines = table(rows)
    lines.append(f"the model's {len(printed) + 1} runs took {time.monotonic() - start:.0f} s on {workers} workers")
    return lines, rows


def require_current(model: Model, out: Path) -> None:
    if not out.is_file():
        raise StaleBuild(f"no Verilog-A source at {shown(out)}; run python -m alevolt.veriloga")
    if out.read_text() != source(model):
        raise StaleBuild(f"{shown(out)} is not what the data give; run python -m alevolt.veriloga")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m alevolt.veriloga",
                                     description="Write the Verilog-A model of rectifier3 from the cell's "
                                                 "characterisation, or compile and check it.")
    parser.add_argument("--data", type=Path, default=DATA, help="folder of the two data files")
    parser.add_argument("--out", type=Path, default=SOURCE, help="the Verilog-A source")
    parser.add_argument("--osdi", type=Path, default=OSDI, help="the compiled model")
    parser.add_argument("--compile", action="store_true", help="compile the source with OpenVAF and stop")
    parser.add_argument("--check", action="store_true",
                        help="check that the source is what the data give, compile it, and run it at its knots, "
                             "into three loads and in the rise")
    parser.add_argument("--corner", default="tt", help="the corner of the load and rise runs of --check")
    parser.add_argument("--work", type=Path, default=WORK, help="folder of the runs of --check")
    parser.add_argument("--signoff", type=Path,
                        help="with --check and --extracted, signoff's report folder, against whose figures and our "
                             "transistor-level runs the model is also run at every corner")
    parser.add_argument("--extracted", type=Path, help="Magic's netlist of the cell, which the data must name")
    parser.add_argument("--workers", type=int, default=4, help="ngspice runs at a time against the transistor level")
    arguments = parser.parse_args(argv)
    try:
        if (arguments.signoff is None) != (arguments.extracted is None):
            raise VerilogAError("--signoff and --extracted must be given together")
        if arguments.signoff is not None and not arguments.check:
            raise VerilogAError("--signoff and --extracted go with --check")
        if arguments.workers < 1:
            raise VerilogAError(f"--workers {arguments.workers} is below 1")
        if arguments.compile:
            seconds = compile_model(arguments.out, arguments.osdi)
            print(f"compiled {shown(arguments.out)} into {shown(arguments.osdi)} in {seconds:.1f} s")
            return 0
        if not arguments.check:
            model = generate(arguments.data, arguments.out)
            print(f"wrote {shown(arguments.out)}, " + "; ".join(f"{corner.name} at {amplitude_list(corner)}"
                                                              for corner in model.corners))
            return 0
        model = load(arguments.data)
        reference = None
        if arguments.signoff is not None:
            reference = read_reference(arguments.signoff, arguments.extracted, arguments.data,
                                       [corner.name for corner in model.corners])
        require_current(model, arguments.out)
        seconds = compile_model(arguments.out, arguments.osdi)
        print(f"compiled {shown(arguments.out)} into {shown(arguments.osdi)} in {seconds:.1f} s")
        report, passed = check(model, arguments.corner, arguments.osdi, arguments.work)
        print("\n".join(report), flush=True)
        status = 0 if passed else 1
        if reference is not None:
            print(f"\nthe model against the transistor level, with {SOURCE_RESISTANCE / 1e3:g} kOhm of source "
                  f"resistance split between the RF sides:")
            lines, rows = check_reference(model, reference, arguments.osdi, arguments.work / "reference",
                                          arguments.workers)
            print("\n".join(lines))
            unmade = [row for row in rows if row.reference is None]
            if unmade:
                raise VerilogAError(f"{len(unmade)} comparisons cannot be made, since their runs in "
                                    f"{shown(arguments.data / LOADS_FILE)} did not settle, the first "
                                    f"{unmade[0].corner} {unmade[0].figure}")
            status = max(status, verdict(rows))
    except (*ERRORS, VerilogAError) as error:
        return fail(error)
    return status


if __name__ == "__main__":
    sys.exit(main())
