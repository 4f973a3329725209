import importlib.util
from pathlib import Path

import pytest

from project import ROOT

SCRIPT = ROOT / "scripts" / "leak_samples.py"
specification = importlib.util.spec_from_file_location("leak_samples", SCRIPT)
leak_samples = importlib.util.module_from_spec(specification)
specification.loader.exec_module(leak_samples)

FIGURES = {"idis": 13.5, "idis_found": 5.6, "idis_least": 5.5, "rest_tests": 2.0, "rest_moves": 1.0}
TESTS = ["rest test of point 4: 647.848 nA to 1.11330 nA, largest move 226.642 mV",
         "rest test of point 10: 13.5463 nA to 13.8457 nA, largest move 7.69923 mV"]


def fake_run(monkeypatch, tmp_path: Path, lines: list[str], figures: dict[str, float]) -> None:
    def run(deck, corner, folder, *arguments):
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("\n".join(["Circuit: leak", *lines, ""]))
        return dict(figures)
    monkeypatch.setattr(leak_samples.spice, "run", run)


def test_resting_tests_are_read_in_order(monkeypatch, tmp_path):
    fake_run(monkeypatch, tmp_path, TESTS, FIGURES)
    printed, tests = leak_samples.leak("ff_hot", 73730015, tmp_path)
    assert printed["idis"] == 13.5
    assert tests == [(4, 647.848, 1.1133, 226.642), (10, 13.5463, 13.8457, 7.69923)]


def test_a_garbled_resting_test_fails(monkeypatch, tmp_path):
    fake_run(monkeypatch, tmp_path, [TESTS[0], "rest test of point 10: 13.5 nA to nA"], FIGURES)
    with pytest.raises(leak_samples.SimulationError, match="unread line"):
        leak_samples.leak("ff_hot", 73730015, tmp_path)


def test_a_missing_resting_test_fails(monkeypatch, tmp_path):
    fake_run(monkeypatch, tmp_path, TESTS[:1], FIGURES)
    with pytest.raises(leak_samples.SimulationError, match="logs 1 resting tests and counts 2"):
        leak_samples.leak("ff_hot", 73730015, tmp_path)


def test_a_missing_idis_fails(monkeypatch, tmp_path):
    figures = {name: value for name, value in FIGURES.items() if name != "idis"}
    fake_run(monkeypatch, tmp_path, TESTS, figures)
    with pytest.raises(leak_samples.SimulationError, match="printed no idis"):
        leak_samples.leak("ff_hot", 73730015, tmp_path)


@pytest.mark.parametrize(("test", "rests"), [
    ((4, 10.0, 10.0, 50.0), True),
    ((4, 10.0, 10.0, 50.01), False),
    ((4, 10.0, 12.5, 1.0), True),
    ((4, 10.0, 12.51, 1.0), False),
    ((4, 10.0, 7.49, 1.0), False),
])
def test_a_point_rests_within_the_deck_bounds(test, rests):
    assert leak_samples.rested(test) is rests
