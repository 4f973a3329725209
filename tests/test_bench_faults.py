"""Planted copies of the benches that a second simulation, or the deck itself, must catch."""

import shutil
import subprocess
from pathlib import Path

import pytest

from alevolt import benchcheck, provenance, spice
from alevolt.design import DesignError
from alevolt.provenance import StaleBuild
from alevolt.spice import SimulationError

from project import DESIGN, ROOT

pytestmark = [pytest.mark.slow, pytest.mark.usefixtures("kit", "signed_off")]


@pytest.fixture
def signed_off() -> None:
    """These tests read the figures and the netlist of the last signoff run, which must be of our views."""
    try:
        provenance.require_signoff_run(DESIGN)
    except (StaleBuild, DesignError) as error:
        pytest.fail(f"alevolt: {error}", pytrace=False)


def planted(tmp_path: Path, fault: str) -> Path:
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "benches", copy / "benches")
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    subprocess.run(["patch", "-p1", "--quiet", "-d", str(copy), "-i", str(patch)], check=True)
    return copy / "benches"


def caught(check) -> bool:
    try:
        comparisons = check()
    except SimulationError:
        return True
    if isinstance(comparisons, benchcheck.Comparison):
        comparisons = [comparisons]
    return not all(comparison.passed for comparison in comparisons)


def quasi_static(folder: Path) -> float:
    vout = benchcheck.row_value(benchcheck.VALUES, "dc_output", "ss_cold")
    return benchcheck.quasi_static_rise(folder, vout)


def test_waveform_check_catches_the_source_sign(tmp_path: Path):
    benches = planted(tmp_path, "dc_source_sign")
    assert caught(lambda: benchcheck.check_waveform(tmp_path / "work", benches / "dc.sp"))


def test_waveform_check_catches_the_load_resistance(tmp_path: Path):
    benches = planted(tmp_path, "dc_load_resistance")
    assert caught(lambda: benchcheck.check_waveform(tmp_path / "work", benches / "dc.sp"))


@pytest.mark.xfail(strict=True, reason="both steps run the same wrong arithmetic, so a finer step cannot see it")
def test_step_check_catches_the_source_sign(tmp_path: Path):
    benches = planted(tmp_path, "dc_source_sign")
    assert caught(lambda: benchcheck.check_step(tmp_path / "work", benches / "dc.sp"))


def test_t90_check_catches_the_load_resistance(tmp_path: Path):
    benches = planted(tmp_path, "rise_load_resistance")
    printed = spice.run(benches / "rise.sp", "ss_cold", tmp_path / "rise")
    assert caught(lambda: benchcheck.check_t90(printed["t90"], quasi_static(tmp_path / "held")))


def test_idis_check_catches_the_current_sign(tmp_path: Path):
    benches = planted(tmp_path, "leak_current_sign")
    printed = spice.run(benches / "leak.sp", "tt", tmp_path / "leak")
    assert caught(lambda: benchcheck.check_idis(tmp_path / "work", printed["idis"]))


def test_leak_prints_no_idis_when_an_operating_point_fails(tmp_path: Path):
    benches = planted(tmp_path, "leak_operating_point_skipped")
    with pytest.raises(SimulationError):
        spice.run(benches / "leak.sp", "tt", tmp_path / "leak", {"drive_cycles": "45", "wait_ns": "200"})
    printed = spice.figures((tmp_path / "leak" / "run.log").read_text())
    assert "ab_min" in printed
    assert "idis" not in printed


def test_symmetric_start_reads_the_higher_discharge(tmp_path: Path):
    latched = spice.run(ROOT / "benches" / "checks" / "leak_op.sp", "tt", tmp_path / "latched", {"state": "1"})
    symmetric = spice.run(ROOT / "benches" / "checks" / "leak_op.sp", "tt", tmp_path / "symmetric", {"state": "0"})
    assert symmetric["idis"] > 10 * latched["idis"]
