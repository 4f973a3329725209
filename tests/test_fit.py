from pathlib import Path

import pytest

from alevolt import checkmodel, fit, sample
from alevolt.cyclecheck import Error


def test_delta_never_drops_below_its_floor():
    points = [fit.Point(f"1_{index}", {name: float(value) for name, value in values.items()}, {})
              for index, values in enumerate(sample.points(20, 3))]
    chosen, radius = fit.neighbours(points, points[0], 0.0, 10)
    assert radius >= fit.grid_floor()
    assert len(chosen) >= 10


@pytest.mark.parametrize("figure, inside, past", [
    ("vout", 0.0499, 0.0501), ("gain1", 0.0299, 0.0301), ("pce", 4.99, 5.01)])
def test_absolute_bounds_just_inside_and_just_past(figure, inside, past):
    assert Error("p", "tt", figure, 1.0, 1.0 + inside).passed
    assert not Error("p", "tt", figure, 1.0, 1.0 + past).passed
    assert not Error("p", "tt", figure, 1.0 + past, 1.0).passed


def test_t90_bound_just_inside_and_just_past():
    assert Error("p", "ss_cold", "t90", 10.0, 11.99).passed
    assert not Error("p", "ss_cold", "t90", 10.0, 12.01).passed
    assert not Error("p", "ss_cold", "t90", 10.0, 7.99).passed


def test_discharge_factor_in_both_orders():
    assert Error("p", "tt", "idis", 1.0, 1.99).passed
    assert not Error("p", "tt", "idis", 1.0, 2.01).passed
    assert not Error("p", "tt", "idis", 2.01, 1.0).passed
    assert not Error("p", "tt", "idis", 1.0, -1.0).passed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_error_whichever_order(order):
    errors = [Error("a", "tt", "gain1", 0.40, 0.41), Error("b", "tt", "gain3", 0.40, 0.43)]
    chosen = checkmodel.largest([errors[index] for index in order])
    assert chosen[("gain", "tt")].point == "b"


def written(tmp_path: Path, rows: list[dict[str, str]]) -> Path:
    path = tmp_path / "points.csv"
    sample.write(rows, path, seed=1)
    return path


def row(**figures: str) -> dict[str, str]:
    values = {name: f"{value:g}" for name, value in sample.points(1, 4)[0].items()}
    return {"point": "4_0", **values, **figures, "reasons": ""}


def test_points_read_back(tmp_path: Path):
    points = fit.read_points(written(tmp_path, [row(dc_tt_vout="1.3")]))
    assert points[0].figures == {"dc_tt_vout": 1.3}


def test_missing_points_fail(tmp_path: Path):
    with pytest.raises(fit.FitError, match="no sample points"):
        fit.read_points(tmp_path / "absent.csv")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("dc_tt_vout", "dc_tt_volts"), "columns"),
    (lambda text: text.rstrip("\n").rsplit(",", 3)[0] + "\n", "too few"),
    (lambda text: text.replace(",1.3,", ",one,"), "not a number"),
    (lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "no points"),
])
def test_garbled_or_truncated_points_fail(tmp_path: Path, edit, message: str):
    path = written(tmp_path, [row(dc_tt_vout="1.3")])
    path.write_text(edit(path.read_text()))
    with pytest.raises(fit.FitError, match=message):
        fit.read_points(path)


def test_points_of_other_decks_fail(tmp_path: Path):
    path = written(tmp_path, [row(dc_tt_vout="1.3")])
    path.write_text(path.read_text().replace(sample.hashes()["benches/dc.sp"], "0" * 64))
    with pytest.raises(checkmodel.ModelCheckError, match="benches/dc.sp.*run alevolt sample again"):
        checkmodel.current_hashes(path)


SS_COLD = {"dc_ss_cold_vout": "0.9", "held_ss_cold_0.1": "30", "held_ss_cold_0.5": "20", "t90_ss_cold": "8"}


@pytest.mark.parametrize("reasons, kept", [
    ("", {"dc_tt_vout", "dc_ss_cold_vout", "held_ss_cold_0.1", "held_ss_cold_0.5", "t90_ss_cold", "idis_tt"}),
    ("dc_ss_cold unsettled after 8910 cycles", {"dc_tt_vout", "idis_tt"}),
    ("held_0.5 unsettled after 8910 cycles, so no t90", {"dc_tt_vout", "dc_ss_cold_vout", "held_ss_cold_0.1",
                                                          "idis_tt"}),
    ("dc_tt unsettled after 8910 cycles; leak_tt printed no idis", {"dc_ss_cold_vout", "held_ss_cold_0.1",
                                                                     "held_ss_cold_0.5", "t90_ss_cold"}),
    ("t90 not found: no root", {"dc_tt_vout", "dc_ss_cold_vout", "held_ss_cold_0.1", "held_ss_cold_0.5",
                                "idis_tt"}),
    ("not drawn: off the grid", set()),
])
def test_figures_of_a_run_named_in_the_reasons_are_left_out(tmp_path: Path, reasons, kept):
    figures = row(dc_tt_vout="1.3", idis_tt="20", **SS_COLD)
    path = written(tmp_path, [{**figures, "reasons": reasons}])
    assert set(fit.read_points(path)[0].figures) == kept


def test_a_reason_for_a_run_that_sample_does_not_make_fails(tmp_path: Path):
    path = written(tmp_path, [{**row(dc_tt_vout="1.3"), "reasons": "rise_tt failed: no t90"}])
    with pytest.raises(fit.FitError, match="point 4_0 gives a reason for a run that alevolt sample does not make"):
        fit.read_points(path)


def test_resimulation_gives_the_dc_run_the_retries_of_the_sample(monkeypatch, tmp_path: Path):
    asked = []

    def simulate(name, values, work, **options):
        asked.append(options)
        return {"dc_tt_vout": "1.3", "dc_tt_pce": "40", "reasons": ""}

    monkeypatch.setattr(sample, "simulate", simulate)
    point = fit.Point("2_0", {}, {"dc_tt_vout": 1.3, "dc_tt_pce": 40.0})
    assert checkmodel.resimulate([point], 1, tmp_path) == ["2_0"]
    assert asked == [{"corners": ("tt",), "parts": ("dc",), "retries": sample.SAMPLE_RETRIES}]
