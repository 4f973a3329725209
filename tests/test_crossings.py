import importlib.util
import sys
from pathlib import Path

import pytest

from project import ROOT, command, project_copy

SCRIPT = ROOT / "scripts" / "crossings.py"
specification = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(specification)
specification.loader.exec_module(crossings)


def test_discharge_crossings_hold_the_row_temperature_and_meet_once():
    corners = crossings.discharge_corners()
    assert {corner.temp for corner in corners} == {27}
    assert [(corner.process, corner.cap, corner.vdd) for corner in corners] == [
        ("ss", "wcs", 1.2), ("ff", "bcs", 1.2), ("sf", "typ", 1.2), ("fs", "typ", 1.2), ("ff", "wcs", 1.08)]


def test_rise_without_t90_is_reported_as_such(monkeypatch):
    monkeypatch.setattr(crossings.spice, "run", lambda *arguments: {"level": 1.2, "level_change": 3.5})
    assert "no t90" in crossings.rise(crossings.CROSSINGS[0])


def test_rise_without_level_fails(monkeypatch):
    monkeypatch.setattr(crossings.spice, "run", lambda *arguments: {"t90": 9.0})
    with pytest.raises(crossings.SimulationError, match="no level"):
        crossings.rise(crossings.CROSSINGS[0])


def test_leak_without_idis_fails(monkeypatch):
    monkeypatch.setattr(crossings.spice, "run", lambda *arguments: {"idis_found": 2.0})
    with pytest.raises(crossings.SimulationError, match="no idis"):
        crossings.leak(crossings.discharge_corners()[0])


def test_without_a_signoff_run_fails(tmp_path: Path):
    copy = project_copy(tmp_path, parts=("alevolt", "designs", "scripts", "signoff", "benches"))
    done = command([sys.executable, str(copy / "scripts" / "crossings.py")], cwd=copy)
    assert done.returncode == 2 and done.stderr.startswith("alevolt:") and "Traceback" not in done.stderr
