import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from alevolt.cycle_model import Candidates

ROOT = Path(__file__).resolve().parents[1]
# the hand-picked starting size, whose figures the tests pin, and the cell that make builds
DESIGN = ROOT / "designs" / "rectifier3_start.toml"
CELL = ROOT / "designs" / "rectifier3.toml"
FAULTS = ("undersized_switch", "swapped_cross_couple", "cut_spacing")


def project_copy(folder: Path, fault: str | None = None, parts: tuple[str, ...] = ("alevolt", "designs")) -> Path:
    """Some folders of the project in `folder`, with a fault patch applied when one is named."""
    for part in parts:
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    if fault:
        patch = ROOT / "tests" / "faults" / f"{fault}.patch"
        subprocess.run(["patch", "-p1", "--quiet", "-d", str(folder), "-i", str(patch)], check=True)
    return folder


def gds_hashes(folder: Path, points: dict[str, dict]) -> dict[str, str]:
    """SHA-256 of the GDS written by the package in `folder` at each design point."""
    code = """
import hashlib, json, sys, tempfile
import klayout.db as db
from alevolt import design, template, views
points = json.loads(sys.stdin.read())
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
result = {}
with tempfile.TemporaryDirectory() as folder:
    for name, values in points.items():
        cell = template.build(design.from_mapping({"cell": "rectifier3", "parameters": values}))
        path = folder + "/cell.gds"
        views.layout(cell).write(path, options)
        result[name] = hashlib.sha256(open(path, "rb").read()).hexdigest()
print(json.dumps(result))
"""
    done = subprocess.run([sys.executable, "-c", code], cwd=folder, input=json.dumps(points),
                          capture_output=True, text=True, check=True)
    return json.loads(done.stdout)


def fake_tool(folder: Path, name: str, body: str) -> Path:
    """A shell script called `name` in `folder`, which a test puts first on PATH in place of a real tool."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return path


def command(arguments: list[str], cwd: Path = ROOT, tools: Path | None = None, unset: tuple[str, ...] = (),
            **variables: str) -> subprocess.CompletedProcess[str]:
    """One of our commands in a subprocess, with fake tools first on PATH and some variables changed."""
    environment = {name: value for name, value in os.environ.items() if name not in unset}
    environment.update(variables)
    if tools is not None:
        environment["PATH"] = f"{tools}{os.pathsep}{environment['PATH']}"
    return subprocess.run(arguments, cwd=cwd, env=environment, capture_output=True, text=True, timeout=600)


def one_line_failure(done: subprocess.CompletedProcess[str], text: str, code: int = 2) -> str:
    """The single stderr line of a command that failed with `code`, after checking that it holds `text`."""
    lines = done.stderr.strip().splitlines()
    assert done.returncode == code, f"exit code {done.returncode}\n{done.stdout}{done.stderr}"
    assert len(lines) == 1, done.stderr
    assert lines[0].startswith("alevolt: ") and text in lines[0], lines[0]
    return lines[0]


def deck_block(deck: Path, first: str, last: str) -> str:
    """The lines of a deck from the one that starts with `first` up to the one that starts with `last`, which
    the block holds too, so that a test can run a deck's own arithmetic on values of its choice."""
    text = deck.read_text()
    start = text.find(first)
    end = text.find(last, max(start, 0))
    if start < 0 or end < 0:
        pytest.fail(f"{deck} has no block from '{first.strip()}' to '{last.strip()}'")
    return text[start:text.index("\n", end) + 1]


COUPLING = 2.4064e-12


def candidates(count: int = 1, **changes) -> Candidates:
    """Candidates of the cycle-averaged model at a small size, each input of every one as given in `changes`."""
    values = {"coupling": np.full((count, 3), COUPLING), "node_gates": np.full((count, 3), 200e-15),
              "node_other": np.full((count, 3), 600e-15), "coupling_resistance": np.full((count, 3), 20.0),
              "nmos_length": np.full(count, 0.3), "nmos_finger_width": np.full(count, 1.0),
              "nmos_fingers": np.full(count, 10), "pmos_length": np.full(count, 0.3),
              "pmos_finger_width": np.full(count, 1.0), "pmos_fingers": np.full(count, 20)}
    values.update({name: np.asarray(value, dtype=float) for name, value in changes.items()})
    return Candidates(**values)

