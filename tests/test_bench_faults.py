"""Planted copies of the benches that a second simulation, or the deck itself, must catch."""

import json
import shutil
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from alevolt import benchcheck, design, provenance, sample, spice
from alevolt.design import DesignError
from alevolt.provenance import StaleBuild
from alevolt.spice import SimulationError

from project import CELL, ROOT, project_copy

pytestmark = [pytest.mark.slow, pytest.mark.usefixtures("kit", "signed_off")]

# how closely a restart must follow the continuous run over its first 2 us
RESTART_CURRENT = 0.001
RESTART_VOLTAGE = 0.3e-3

# ff_hot samples of signoff sim's seeds 7373 and 4242 whose points solve to a saddle of about 647 nA,
# the second with starts at full precision and the first only with starts rounded to six digits
ROUNDED_SADDLE = 73730015
SADDLE = 42420006


@pytest.fixture
def signed_off() -> None:
    """These tests read the figures and the netlist of the last signoff run, which must be of our views."""
    try:
        provenance.require_signoff_run(CELL)
    except (StaleBuild, DesignError) as error:
        pytest.fail(f"alevolt: {error}", pytrace=False)


@pytest.fixture(scope="module")
def estimate(tmp_path_factory) -> Path:
    """The estimate netlist of the signed-off point. A planted fault whose only question is whether our check
    catches it runs on this netlist, which simulates faster than Magic's per-finger one."""
    point = design.load(CELL)
    return sample.draw("estimate", provenance.parameters(point), tmp_path_factory.mktemp("estimate"))


@pytest.fixture
def held() -> tuple[benchcheck.Hold, float]:
    """The hold at tt and its operating point from the check that make check-benches runs first."""
    try:
        return benchcheck.load_hold(benchcheck.WORK / "hold_tt")
    except (StaleBuild, OSError) as error:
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


def test_waveform_check_passes_the_deck_on_the_estimate(tmp_path: Path, estimate: Path):
    assert not caught(lambda: benchcheck.check_waveform(tmp_path / "work", ROOT / "benches" / "dc.sp", estimate))


def test_waveform_check_catches_the_source_sign(tmp_path: Path, estimate: Path):
    benches = planted(tmp_path, "dc_source_sign")
    assert caught(lambda: benchcheck.check_waveform(tmp_path / "work", benches / "dc.sp", estimate))


def test_waveform_check_catches_the_load_resistance(tmp_path: Path, estimate: Path):
    benches = planted(tmp_path, "dc_load_resistance")
    assert caught(lambda: benchcheck.check_waveform(tmp_path / "work", benches / "dc.sp", estimate))


@pytest.mark.xfail(strict=True, reason="both steps run the same wrong arithmetic, so a finer step cannot see it")
def test_step_check_catches_the_source_sign(tmp_path: Path, estimate: Path):
    benches = planted(tmp_path, "dc_source_sign")
    assert caught(lambda: benchcheck.check_step(tmp_path / "work", benches / "dc.sp", estimate))


def test_t90_check_catches_the_load_resistance(tmp_path: Path, estimate: Path):
    vout = benchcheck.row_value(benchcheck.VALUES, "dc_output", "ss_cold")
    second = benchcheck.quasi_static_rise(tmp_path / "held", vout, netlist=estimate)
    sound = spice.run(ROOT / "benches" / "rise.sp", "ss_cold", tmp_path / "rise", netlist=estimate)
    assert not caught(lambda: benchcheck.check_t90(sound["t90"], second))
    benches = planted(tmp_path, "rise_load_resistance")
    printed = spice.run(benches / "rise.sp", "ss_cold", tmp_path / "planted", netlist=estimate)
    assert caught(lambda: benchcheck.check_t90(printed["t90"], second))


def test_hold_check_catches_the_current_sign(tmp_path: Path, held):
    benches = planted(tmp_path, "leak_current_sign")
    printed = spice.run(benches / "leak.sp", spice.row_corner("discharge", "tt"), tmp_path / "leak")
    hold, operating = held
    assert caught(lambda: benchcheck.check_hold(hold, operating, printed["idis"]))


def test_hold_check_catches_operating_points_without_nodeset(tmp_path: Path, held):
    benches = planted(tmp_path, "leak_nodeset_removed")
    hold, _ = held
    corner = spice.row_corner("discharge", "tt")
    operating = benchcheck.operating_point(tmp_path / "op", corner, hold.end_state, spice.SIGNOFF_NETLIST,
                                           benches / "leak.sp")
    idis = benchcheck.row_value(benchcheck.VALUES, "discharge", "tt temp=27")
    assert caught(lambda: benchcheck.check_hold(hold, operating, idis))


def test_leak_prints_no_idis_when_an_operating_point_fails(tmp_path: Path):
    benches = planted(tmp_path, "leak_operating_point_skipped")
    with pytest.raises(SimulationError):
        spice.run(benches / "leak.sp", "tt", tmp_path / "leak", {"drive_cycles": "45", "wait_ns": "200"})
    printed = spice.figures((tmp_path / "leak" / "run.log").read_text())
    assert "ab_min" in printed
    assert "idis" not in printed


def discharge_limit() -> float:
    rows = tomllib.loads((ROOT / "signoff" / "rectifier.limits.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "discharge")


def leak_sample(benches: Path, sample: int, folder: Path) -> dict[str, float]:
    corner = replace(spice.row_corner("discharge", "ff_hot"), sample=sample)
    return spice.run(benches / "leak.sp", corner, folder)


def test_leak_rests_past_the_saddle(tmp_path: Path):
    printed = leak_sample(ROOT / "benches", SADDLE, tmp_path / "leak")
    assert printed["rest_moves"] >= 1
    assert printed["idis"] <= discharge_limit()


def test_leak_without_the_resting_test_counts_the_saddle(tmp_path: Path):
    benches = planted(tmp_path, "leak_resting_test_skipped")
    printed = leak_sample(benches, SADDLE, tmp_path / "leak")
    assert printed["rest_tests"] == 0
    assert printed["idis"] > discharge_limit()


def test_leak_rests_past_the_saddle_of_rounded_starts(tmp_path: Path):
    benches = planted(tmp_path, "leak_starts_rounded")
    printed = leak_sample(benches, ROUNDED_SADDLE, tmp_path / "leak")
    assert printed["rest_moves"] >= 1
    assert printed["idis"] <= discharge_limit()


def fidelity(restarted: dict[str, np.ndarray], continuous: dict[str, np.ndarray]) -> tuple[float, float]:
    """Largest relative error of the current and largest error of o1 and o2 in volts, at 1 and 2 us."""
    moments = (1e-6, 2e-6)
    since = continuous["time"] - continuous["time"][0]
    current = max(abs(np.interp(moment, restarted["time"], restarted["i(current)"])
                      / np.interp(moment, since, continuous["i(current)"]) - 1) for moment in moments)
    voltage = max(abs(np.interp(moment, restarted["time"], restarted[name]) - np.interp(moment, since, continuous[name]))
                  for moment in moments for name in ("v(xdut.o1)", "v(xdut.o2)"))
    return current, voltage


def test_restart_follows_the_continuous_run_and_needs_each_mim_node(tmp_path: Path):
    corner = spice.row_corner("discharge", "tt")
    netlist = spice.SIGNOFF_NETLIST
    leak = ROOT / "benches" / "leak.sp"
    short = {"hold_ms": "0.002"}
    spice.run(ROOT / "tests" / "cases" / "leak_continuous.sp", corner, tmp_path / "continuous", netlist=netlist,
              circuit=leak)
    continuous = spice.read_raw(tmp_path / "continuous" / "continuous.raw")
    state = benchcheck.switch_off_state(tmp_path / "switch_off", corner, netlist)
    restarted = benchcheck.restart(tmp_path / "restart", corner, netlist, state, parameters=short)

    copy = project_copy(tmp_path / "copy", "hold_without_mim_nodes", parts=("alevolt", "benches", "signoff"))
    code = ("import json, sys\nfrom pathlib import Path\nfrom alevolt import benchcheck, spice\n"
            "folder, netlist, short = sys.argv[1], sys.argv[2], json.loads(sys.argv[3])\n"
            "benchcheck.restart(Path(folder), spice.row_corner('discharge', 'tt'), Path(netlist),\n"
            "                   json.loads(sys.stdin.read()), parameters=short)\n")
    subprocess.run([sys.executable, "-c", code, str(tmp_path / "planted"), str(netlist), json.dumps(short)],
                   cwd=copy, input=json.dumps(state), text=True, check=True, capture_output=True)
    planted_restart = spice.read_raw(tmp_path / "planted" / "hold.raw")

    # every node given: 0.04 % and 0.08 mV in our run; each MIM's internal node left out: 0.3 % and 0.8 mV
    current, voltage = fidelity(restarted, continuous)
    assert current < RESTART_CURRENT and voltage < RESTART_VOLTAGE
    current, voltage = fidelity(planted_restart, continuous)
    assert current > RESTART_CURRENT or voltage > RESTART_VOLTAGE
