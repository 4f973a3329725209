import math
import sys
from pathlib import Path

import numpy as np
import pytest

from alevolt import cycle_model, cyclecheck, fit, lookup
from alevolt.cycle_model import Factors
from alevolt.cyclecheck import Error

from project import ROOT, command, one_line_failure

FIXTURE = ROOT / "tests" / "cases" / "lookup"


@pytest.mark.parametrize("figure, error, passed", [
    ("vout", 0.0499, True), ("vout", 0.0501, False),
    ("gain2", 0.0299, True), ("gain2", 0.0301, False),
    ("pce", 4.99, True), ("pce", 5.01, False),
])
def test_a_figure_just_inside_and_just_past_its_bound(figure, error, passed):
    assert Error("2_0", "tt", figure, 1.0, 1.0 + error).passed is passed
    assert Error("2_0", "tt", figure, 1.0, 1.0 - error).passed is passed


def test_a_point_that_did_not_converge_misses():
    error = Error("2_0", "tt", "vout", 1.0, math.inf)
    assert error.size == math.inf and not error.passed


@pytest.mark.parametrize("sizes", [(0.01, 0.04), (0.04, 0.01)])
def test_the_largest_error_is_found_in_either_order(sizes):
    found = [Error(f"2_{index}", "tt", "vout", 1.0, 1.0 + size) for index, size in enumerate(sizes)]
    found.append(Error("2_9", "ss_cold", "vout", 1.0, 1.2))
    worst = cyclecheck.largest(found)
    assert worst[("vout", "tt")].size == pytest.approx(0.04)
    assert worst[("vout", "ss_cold")].point == "2_9"


def test_the_gains_share_one_kind():
    found = [Error("2_0", "tt", "gain1", 0.4, 0.41), Error("2_0", "tt", "gain3", 0.4, 0.43)]
    assert cyclecheck.largest(found)[("gain", "tt")].figure == "gain3"
    assert cyclecheck.median(found, "gain", "tt") == pytest.approx(0.02)


def test_a_point_without_settled_figures_is_left_out():
    full = {f"dc_tt_{name}": 1.0 for name in cyclecheck.FIGURES}
    partial = dict(full)
    del partial["dc_tt_gain3"]
    points = [fit.Point("1_0", {}, full), fit.Point("1_1", {}, partial)]
    assert [point.name for point in cyclecheck.settled(points, "tt")] == ["1_0"]
    with pytest.raises(cyclecheck.ModelCheckError, match="no point settled at ss_cold"):
        cyclecheck.prepare(points, "ss_cold")


@pytest.mark.parametrize("option", ["--fit", "--check"])
def test_check_model_names_a_missing_point_file_in_one_line(tmp_path: Path, option: str):
    done = command([sys.executable, "-m", "alevolt", "check-model", option, str(tmp_path / "missing.csv")])
    one_line_failure(done, "no sample points at")


@pytest.mark.parametrize("share, passed", [(0.199, True), (0.201, False)])
def test_t90_counts_relative_to_the_simulated_t90(share, passed):
    assert Error("2_0", "ss_cold", "t90", 10.0, 10.0 * (1 + share)).passed is passed
    assert Error("2_0", "ss_cold", "t90", 10.0, 10.0 * (1 - share)).passed is passed


def synthetic(factors: Factors) -> cyclecheck.Corner:
    """Eight candidates on the lookup fixture whose figures the model itself made with `factors`."""
    rng = np.random.default_rng(5)
    count = 8
    candidates = cycle_model.Candidates(
        coupling=np.repeat(rng.uniform(1.5e-12, 4e-12, count)[:, None], 3, axis=1),
        node_gates=np.repeat(rng.uniform(100e-15, 300e-15, count)[:, None], 3, axis=1),
        node_other=np.full((count, 3), 500e-15), coupling_resistance=np.full((count, 3), 20.0),
        nmos_length=rng.uniform(0.2, 0.5, count), nmos_finger_width=np.full(count, 1.0),
        nmos_fingers=rng.integers(6, 16, count), pmos_length=rng.uniform(0.2, 0.5, count),
        pmos_finger_width=np.full(count, 1.0), pmos_fingers=rng.integers(10, 30, count))
    nmos, pmos = lookup.load("nmos", "tt", FIXTURE), lookup.load("pmos", "tt", FIXTURE)
    solution = cycle_model.solve(candidates, nmos, pmos, factors=factors)
    assert np.all(solution.status == cycle_model.CONVERGED)
    points = []
    for index in range(count):
        figures = {"dc_tt_vout": solution.vout[index], "dc_tt_pce": 100 * solution.pce[index],
                   **{f"dc_tt_gain{stage + 1}": solution.gains[index, stage] for stage in range(3)}}
        points.append(fit.Point(f"9_{index}", {}, {name: float(value) for name, value in figures.items()}))
    return cyclecheck.Corner("tt", points, candidates, nmos, pmos)


def test_the_fit_recovers_planted_factors():
    planted = Factors(nmos_threshold=0.03, pmos_threshold=-0.02, gate_capacitance=1.2)
    found, bounded = cyclecheck.fitted(synthetic(planted))
    assert found.nmos_threshold == pytest.approx(planted.nmos_threshold, abs=2e-3)
    assert found.pmos_threshold == pytest.approx(planted.pmos_threshold, abs=2e-3)
    assert found.gate_capacitance == pytest.approx(planted.gate_capacitance, rel=0.02)
    assert bounded == []


def test_a_factor_that_ends_on_its_bound_is_reported():
    corner = synthetic(Factors(nmos_threshold=0.15))
    found, bounded = cyclecheck.fitted(corner)
    assert "nmos_threshold" in bounded
    assert found.nmos_threshold == cyclecheck.BOX[0][1]
