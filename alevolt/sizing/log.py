"""The sizing log, one row an evaluation, from which a stopped run resumes."""

from __future__ import annotations

import csv
import hashlib
import json
import os
import subprocess
from pathlib import Path

from ..errors import SizingError
from ..provenance import ROOT
from .common import NAMES, Evaluation, Outcome, Settings, key

# Files whose change can change a logged row. A resumed run must find them as the log's header names them.
LOGGED_FILES = ("benches/dc.sp", "benches/half.sp", "benches/leak.sp", "benches/rise.sp", "alevolt/template.py",
                "alevolt/extract.py", "alevolt/cycle_model.py", "alevolt/cycle_inputs.py", "alevolt/cyclecheck.py",
                "alevolt/fit.py", "alevolt/loadline.py", "alevolt/lookup.py", "data/gate_charge.csv",
                "alevolt/sizing/common.py", "alevolt/sizing/log.py", "alevolt/sizing/loop.py",
                "alevolt/sizing/problem.py", "alevolt/sample.py")
LOG_TITLE = "# alevolt size log"
# header entries that a resumed run must match; the command may differ
MATCHED = ("method", "seed", "budget", "against", "commit")


def file_digest(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def source(root: Path | None = None) -> dict[str, str]:
    """The commit of the checkout and the SHA-256 of each file that the logged rows depend on."""
    root = root or ROOT
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    found = {"commit": done.stdout.strip() if done.returncode == 0 else "unknown"}
    for name in LOGGED_FILES:
        path = root / name
        found[f"sha256 {name}"] = file_digest(path) if path.is_file() else "missing"
    return found


def header_of(settings: Settings, command: str, origin: dict[str, str], against: Path | None = None) -> dict[str, str]:
    entries = {"command": command, "method": "plain" if settings.plain else "combined", "seed": str(settings.seed),
               "budget": str(settings.budget)}
    if against is not None:
        entries["against"] = file_digest(against)
    return {**entries, **origin}


def row_check(fields: list[str]) -> str:
    return hashlib.sha256(",".join(fields).encode()).hexdigest()[:16]


class Log:
    """Every evaluation as it is made, one row a line, each with a check of its own fields. A resumed run must
    make the logged rows again in order, and takes the simulated ones from the log."""
    COLUMNS = ("index", "stage", "source", "cost", "feasible", *NAMES, "figures", "reasons", "runs", "complete",
               "check")

    def __init__(self, path: Path, settings: Settings, resume: bool = False, command: str = "alevolt size",
                 origin: dict[str, str] | None = None, against: Path | None = None):
        self.path = path
        self.header = header_of(settings, command, source() if origin is None else origin, against)
        self.recorded: list[dict[str, str]] = []
        if resume:
            logged, self.recorded = read_log(path)
            differences = [f"{name} {logged.get(name, 'none')} in the log, {value} in this run"
                           for name, value in self.header.items()
                           if (name in MATCHED or name.startswith("sha256 ")) and logged.get(name) != value]
            differences += [f"{name} in the log, not in this run" for name in logged
                            if name.startswith("sha256 ") and name not in self.header]
            if differences:
                raise SizingError(f"{path} was made by another run: " + "; ".join(differences))
        else:
            path.parent.mkdir(parents=True, exist_ok=True)
            lines = [LOG_TITLE, *(f"# {name}: {value}" for name, value in self.header.items()), ",".join(self.COLUMNS)]
            path.write_text("\n".join(lines) + "\n")

    def record(self, evaluation: Evaluation) -> None:
        row = {"index": str(evaluation.index), "stage": evaluation.stage, "source": evaluation.source,
               "cost": repr(float(evaluation.cost)), "feasible": str(int(evaluation.feasible)),
               **{name: repr(evaluation.values[name]) for name in NAMES},
               "figures": json.dumps(evaluation.figures), "reasons": "; ".join(evaluation.reasons),
               "runs": json.dumps(evaluation.runs), "complete": str(int(evaluation.complete))}
        if evaluation.index < len(self.recorded):
            logged = self.recorded[evaluation.index]
            if any(logged[name] != row[name] for name in ("stage", "source", *NAMES)):
                raise SizingError(f"{self.path}: row {evaluation.index} differs from this run; "
                                  "it was made by another version or setting")
            return
        row["check"] = row_check(list(row.values()))
        with open(self.path, "a", newline="") as stream:
            csv.writer(stream, lineterminator="\n").writerow(row.values())
            stream.flush()
            os.fsync(stream.fileno())

    def logged_outcome(self, index: int, values: dict) -> Outcome | None:
        """The outcome of a simulated row that a resumed run has already logged at `index`."""
        if index >= len(self.recorded):
            return None
        row = self.recorded[index]
        if row["source"] != "simulated" or tuple(float(row[name]) for name in NAMES) != tuple(map(float, key(values))):
            raise SizingError(f"{self.path}: row {index} differs from this run; it was made by another version "
                              "or setting")
        reasons = tuple(reason for reason in row["reasons"].split("; ") if reason)
        return Outcome(json.loads(row["figures"]), reasons, json.loads(row["runs"]))

    @property
    def resumed(self) -> int:
        return len(self.recorded)


def read_log(path: Path) -> tuple[dict[str, str], list[dict[str, str]]]:
    """The header entries and the rows of a sizing log."""
    if not path.is_file():
        raise SizingError(f"no sizing log at {path}")
    data = path.read_bytes()
    if not data:
        raise SizingError(f"{path} is empty, so it holds no sizing run")
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise SizingError(f"{path} is not UTF-8 text (byte {error.start}), so it is not a sizing log") from None
    lines = text.splitlines()
    if lines[0] != LOG_TITLE:
        raise SizingError(f"{path} is not the log of a sizing run: its first line is not '{LOG_TITLE}'")
    header, number = {}, 1
    while number < len(lines) and lines[number].startswith("# "):
        name, colon, value = lines[number][2:].partition(": ")
        if not colon:
            raise SizingError(f"{path}: header line {number + 1} cannot be read")
        header[name] = value
        number += 1
    missing = [name for name in ("command", "method", "seed", "budget", "commit") if name not in header]
    if missing:
        raise SizingError(f"{path}: the header names no {', '.join(missing)}")
    rows = []
    try:
        for fields in csv.reader(lines[number:], strict=True):
            rows.append(fields)
    except csv.Error as error:
        if len(rows) + number == len(lines) - 1:
            raise SizingError(f"{path}: the last row, {len(rows) - 1}, cannot be read ({error}); an interrupted run "
                              "can leave it cut short, so delete that line and resume again") from None
        raise SizingError(f"{path}: row {len(rows) - 1} cannot be read ({error})") from None
    if not rows or tuple(rows[0]) != Log.COLUMNS:
        raise SizingError(f"{path} does not have the columns of a sizing log")
    recorded = []
    for index, fields in enumerate(rows[1:]):
        last = index == len(rows) - 2
        if len(fields) != len(Log.COLUMNS):
            if last and (len(fields) < len(Log.COLUMNS) or not text.endswith("\n")):
                raise SizingError(f"{path}: the last row, {index}, is cut short, as an interrupted run can leave "
                                  "it; delete that line and resume again")
            raise SizingError(f"{path}: row {index} has {len(fields)} fields, not {len(Log.COLUMNS)}")
        if last and not text.endswith("\n"):
            raise SizingError(f"{path}: the last row, {index}, has no line end, as an interrupted run can leave it; "
                              "delete that line and resume again")
        row = dict(zip(Log.COLUMNS, fields))
        if row_check(fields[:-1]) != row["check"]:
            raise SizingError(f"{path}: row {index} does not match its check, so it was changed after it was written")
        try:
            if int(row["index"]) != index or row["source"] not in ("simulated", "model"):
                raise ValueError
            for name in ("figures", "runs"):
                json.loads(row[name])
            for name in (*NAMES, "cost"):
                float(row[name])
        except ValueError:
            raise SizingError(f"{path}: row {index} cannot be read") from None
        recorded.append(row)
    return header, recorded


def log_rows(path: Path) -> list[dict[str, str]]:
    return read_log(path)[1]


def reference(path: Path) -> tuple[float, int]:
    """The area of the best feasible point of a combined loop's log and all the runs it made."""
    header, rows = read_log(path)
    if header["method"] == "plain":
        raise SizingError(f"{path} is the log of plain differential evolution, not of the combined loop")
    areas = [json.loads(row["figures"]).get("area") for row in rows
             if row["stage"] == "incumbent" and row["feasible"] == "1"]
    if not areas or None in areas:
        raise SizingError(f"{path} holds no feasible point that ran the incumbent's decks")
    runs = sum(sum(json.loads(row["runs"]).values()) for row in rows)
    return min(areas), runs


def progress(path: Path) -> list[tuple[int, float | None, float | None]]:
    """After each simulated row of a log: the runs so far, and the least shortfall so far until a complete
    feasible point exists, or the least area of such points after that."""
    runs, shortfall, area, result = 0, None, None, []
    for row in log_rows(path):
        if row["source"] != "simulated":
            continue
        runs += sum(json.loads(row["runs"]).values())
        cost = float(row["cost"])
        if cost > 0 and area is None:
            shortfall = cost if shortfall is None else min(shortfall, cost)
        if row["stage"] == "incumbent" and row["feasible"] == "1":
            found = json.loads(row["figures"])["area"]
            area, shortfall = (found if area is None else min(area, found)), None
        result.append((runs, shortfall, area))
    return result
