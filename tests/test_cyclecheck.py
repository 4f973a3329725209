import math
import sys
from pathlib import Path

import pytest

from alevolt import cyclecheck, fit
from alevolt.cyclecheck import Error

from project import command, one_line_failure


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


def test_a_missing_point_file_fails_in_one_line(tmp_path: Path):
    done = command([sys.executable, "-m", "alevolt.cyclecheck", "--fit", str(tmp_path / "missing.csv")])
    one_line_failure(done, "no sample points at")


@pytest.mark.parametrize("share, passed", [(0.199, True), (0.201, False)])
def test_t90_counts_relative_to_the_simulated_t90(share, passed):
    assert Error("2_0", "ss_cold", "t90", 10.0, 10.0 * (1 + share)).passed is passed
    assert Error("2_0", "ss_cold", "t90", 10.0, 10.0 * (1 - share)).passed is passed
