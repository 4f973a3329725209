"""The design point that the views in build/ and the signoff run on them were made from."""

from __future__ import annotations

import argparse
import hashlib
import json
import sys
from dataclasses import dataclass
from pathlib import Path

from . import design as design_module
from .design import Design
from .errors import DesignError, StaleBuild, fail

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "rectifier3.toml"
BUILD = ROOT / "build"
RECORD = "design_point.json"
SIGNOFF_RUN = BUILD / "signoff" / "rectifier"


def parameters(design: Design) -> dict[str, float | int]:
    return {name: getattr(design, name) for name in design_module.PARAMETERS}


def design_hash(design: Design) -> str:
    """SHA-256 of the cell and its checked parameters, so that formatting of the file does not count."""
    text = json.dumps({"cell": design.cell, "parameters": parameters(design)}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


def file_hash(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def view_files(cell: str, estimate: bool = True) -> list[str]:
    names = [f"gds/{cell}.gds", f"lef/{cell}.lef", f"spice/{cell}.spice"]
    return names + [f"spice/{cell}_estimate.spice"] if estimate else names


def clear(build: Path, cell: str = "rectifier3") -> None:
    """Remove the record and every view of the cell, so that a failed build leaves none of an older point."""
    (build / RECORD).unlink(missing_ok=True)
    for name in view_files(cell):
        (build / name).unlink(missing_ok=True)


def write_record(build: Path, source: str, design: Design, views: list[str]) -> Path:
    record = {"design": source, "cell": design.cell, "hash": design_hash(design), "parameters": parameters(design),
              "views": {name: file_hash(build / name) for name in views}}
    path = build / RECORD
    staged = path.with_suffix(".part")
    staged.write_text(json.dumps(record, indent=1) + "\n")
    staged.replace(path)
    return path


@dataclass(frozen=True)
class Record:
    design: str
    hash: str
    views: dict[str, str]


def read_record(build: Path) -> Record:
    path = build / RECORD
    if not path.is_file():
        raise StaleBuild(f"{path} is missing, so the design point of the views in {build} is unknown; run make")
    try:
        data = json.loads(path.read_text())
        return Record(str(data["design"]), str(data["hash"]), dict(data["views"]))
    except (ValueError, KeyError, TypeError):
        raise StaleBuild(f"{path} is not a record of a design point; run make") from None


def require_views(design_path: str | Path, build: Path = BUILD, needed: tuple[str, ...] = ()) -> Record:
    """The record of build/, which must hold the views of the named design point, unchanged since they were written."""
    design = design_module.load(design_path)
    record = read_record(build)
    wanted = design_hash(design)
    if record.hash != wanted:
        raise StaleBuild(f"{build} holds the views of {record.design} (design point {record.hash[:12]}), "
                         f"not of {design_path} ({wanted[:12]}); run make DESIGN={design_path}")
    for name in needed:
        if name not in record.views:
            raise StaleBuild(f"{build} has no {name} of {design_path}; run alevolt draw with it")
    for name, digest in record.views.items():
        path = build / name
        if not path.is_file():
            raise StaleBuild(f"{path} is missing; run make DESIGN={design_path}")
        if file_hash(path) != digest:
            raise StaleBuild(f"{path} changed after it was written for {record.design}; run make DESIGN={design_path}")
    return record


def require_signoff_run(design_path: str | Path = DESIGN, build: Path = BUILD,
                        report: Path = SIGNOFF_RUN / "report.json") -> Record:
    """The record of build/, after checking that the last signoff run judged exactly these views."""
    record = require_views(design_path, build)
    if not report.is_file():
        raise StaleBuild(f"no signoff report at {report}; run signoff run first")
    try:
        inputs = json.loads(report.read_text())["inputs"]
        if not isinstance(inputs, dict):
            raise TypeError
    except (ValueError, KeyError, TypeError):
        raise StaleBuild(f"{report} lists no inputs of the signoff run") from None
    for name in ("gds/rectifier3.gds", "spice/rectifier3.spice"):
        judged = inputs.get(f"build/{name}")
        if judged is None:
            raise StaleBuild(f"{report} does not name build/{name} among its inputs")
        if judged != record.views.get(name):
            raise StaleBuild(f"the last signoff run judged another build/{name} than that of {design_path}; "
                             "run signoff run again")
    return record


def drawn(build: Path = BUILD) -> str:
    """The design point whose views build/ holds, after checking that they are as it wrote them."""
    record = read_record(build)
    require_views(record.design, build)
    return record.design


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m alevolt.provenance",
                                     description="Print the design point whose views BUILD holds.")
    parser.add_argument("build", nargs="?", default=str(BUILD), help="folder of the views (default build)")
    arguments = parser.parse_args(argv)
    try:
        print(drawn(Path(arguments.build)))
    except (StaleBuild, DesignError, OSError) as error:
        return fail(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
