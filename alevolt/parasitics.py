"""Comparison of the in-loop wiring capacitance with Magic's extraction, net by net."""

from __future__ import annotations

import json
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import design as design_module
from . import extract, provenance, template
from .errors import ParasiticError
from .pdk import kit_environment, kit_tech
from .spice import ROOT

EXTRACTED = provenance.BUILD / "extracted" / "rectifier3.spice"
EXTRACTED_RC = provenance.BUILD / "extracted" / "rectifier3_rc.spice"
RC_CONFIG = provenance.BUILD / "check_parasitics" / "rc.toml"
LAYOUT = "gds/rectifier3.gds"
RELATIVE_BOUND = 0.20
ABSOLUTE_BOUND = 2e-15
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([fpnua]?)f?$", re.I)


@dataclass(frozen=True)
class Row:
    net: str
    magic: float
    estimate: float

    @property
    def error(self) -> float:
        return self.estimate - self.magic

    @property
    def bound(self) -> float:
        return max(RELATIVE_BOUND * self.magic, ABSOLUTE_BOUND)

    @property
    def passed(self) -> bool:
        return abs(self.error) <= self.bound


def compared_nets(design: design_module.Design) -> list[str]:
    stages = [net for stage in range(1, design_module.STAGES + 1) for net in (f"a{stage}", f"b{stage}")]
    return [*stages, "o1", "o2", "out", "rfp", "rfn"]


def value(text: str, line: str, kind: str = "capacitance") -> float:
    match = NUMBER.match(text)
    if match is None:
        raise ParasiticError(f"unreadable {kind} in: {line.strip()}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2).lower(), 1.0)


def extracted_totals(path: Path) -> dict[str, float]:
    """Sum of the extracted capacitance on each net, from every capacitor that is not a MIM device."""
    if not path.is_file():
        raise ParasiticError(f"no extracted netlist at {path}")
    totals: dict[str, float] = {}
    capacitors = 0
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith(("*", "+", ".")):
            continue
        fields = line.split()
        if fields[0][0] in "Cc":
            if len(fields) < 4:
                raise ParasiticError(f"unreadable capacitor line: {line.strip()}")
            farad = value(fields[3], line)
            for net in fields[1:3]:
                totals[net] = totals.get(net, 0.0) + farad
            capacitors += 1
        elif fields[0][0] not in "XxMmRr":
            raise ParasiticError(f"unexpected line in the extracted netlist: {line.strip()}")
    if capacitors == 0:
        raise ParasiticError(f"{path} holds no wiring capacitance")
    return totals


def compare(estimate: dict[str, float], magic: dict[str, float], nets: list[str]) -> list[Row]:
    rows = []
    for net in nets:
        if net not in magic:
            raise ParasiticError(f"net {net} is not in the extracted netlist")
        if net not in estimate:
            raise ParasiticError(f"net {net} is not in the estimate")
        rows.append(Row(net, magic[net], estimate[net]))
    return rows


def worst(rows: list[Row]) -> Row:
    return max(rows, key=lambda row: abs(row.error) / row.bound)


def table(rows: list[Row]) -> str:
    lines = [f"{'net':6} {'Magic fF':>9} {'estimate fF':>12} {'error fF':>9} {'error %':>8} {'bound fF':>9}  verdict"]
    for row in rows:
        lines.append(f"{row.net:6} {row.magic * 1e15:9.2f} {row.estimate * 1e15:12.2f} {row.error * 1e15:9.2f} "
                     f"{100 * row.error / row.magic:8.1f} {row.bound * 1e15:9.2f}  {'pass' if row.passed else 'MISS'}")
    return "\n".join(lines)


def extraction(design_path: Path, config: str = "signoff/rectifier.toml", build: Path = provenance.BUILD) -> Path:
    """Magic's extraction of the views in build/, which must be those of the named design point."""
    kit_tech()
    record = provenance.require_views(design_path, build)
    point = design_module.load(design_path)
    EXTRACTED.unlink(missing_ok=True)
    done = subprocess.run(["signoff", "extract", str(config), point.cell], cwd=ROOT, capture_output=True, text=True,
                          env=kit_environment())
    if done.returncode != 0:
        lines = (done.stdout + done.stderr).strip().splitlines()
        raise ParasiticError(f"signoff extract failed: {lines[-1] if lines else f'exit code {done.returncode}'}")
    if not EXTRACTED.is_file():
        raise ParasiticError(f"signoff extract wrote no netlist at {EXTRACTED}")
    if provenance.file_hash(build / LAYOUT) != record.views[LAYOUT]:
        raise ParasiticError(f"{build / LAYOUT} changed while it was extracted; run the check again")
    return EXTRACTED


def rc_config(cell: str, config: Path = ROOT / "signoff" / "rectifier.toml", written: Path = RC_CONFIG) -> Path:
    """A configuration with only the limits and the cell of `config`, with wire resistance extracted too."""
    data = tomllib.loads(config.read_text())
    found = [entry for entry in data.get("cell", []) if entry.get("name") == cell]
    if len(found) != 1 or "include" not in data:
        raise ParasiticError(f"{config} has no include and single cell {cell}")
    entry = {**found[0], "parasitics": "rc"}
    lines = [f"include = {toml_value(data['include'])}", "", "[[cell]]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in entry.items()]
    written.parent.mkdir(parents=True, exist_ok=True)
    written.write_text("\n".join(lines) + "\n")
    return written


def toml_value(value: object) -> str:
    # a JSON string, number or list of them is also TOML
    if isinstance(value, bool) or not isinstance(value, (str, int, float, list)):
        raise ParasiticError(f"cannot write {value!r} into a configuration")
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return json.dumps(value)


def rc_extraction(design_path: Path, build: Path = provenance.BUILD) -> Path:
    """Magic's extraction of the views in build/ with wire resistance, kept beside the capacitance-only one."""
    point = design_module.load(design_path)
    kept = EXTRACTED.read_bytes() if EXTRACTED.is_file() else None
    EXTRACTED_RC.unlink(missing_ok=True)
    extracted = extraction(design_path, str(rc_config(point.cell).relative_to(ROOT)), build)
    resistors = [line for line in extracted.read_text().splitlines() if line[:1] in "Rr"]
    if not resistors:
        raise ParasiticError(f"signoff extract wrote no wire resistance into {extracted}")
    extracted.replace(EXTRACTED_RC)
    if kept is not None:
        EXTRACTED.write_bytes(kept)
    return EXTRACTED_RC


def check(design_path: Path, config: str = "signoff/rectifier.toml") -> list[Row]:
    extracted = extraction(design_path, config)
    point = design_module.load(design_path)
    result = extract.estimate(template.build(point, cuts=False))
    nets = compared_nets(point)
    estimate = {net: result.net_total(net) for net in nets}
    return compare(estimate, extracted_totals(extracted), nets)
