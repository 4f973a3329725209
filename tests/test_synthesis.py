import re
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from alevolt import cycle_model, design, fit
from alevolt.errors import NoFeasiblePoint, SizingError
from alevolt.sizing import common, loop, problem
from alevolt.sizing.common import Evaluation, Outcome, Problem, Settings
from alevolt.sizing.log import Log, log_rows, progress, reference, source
from alevolt.sizing.loop import Sizing

SETTINGS = Settings(budget=40, seed=3, generations=4)


def unit(values):
    return dict(zip(design.PARAMETERS, design.normalised(values)))


def truth(values):
    """An analytic stand-in for the runs: vout rises with the finger width, area with the coupling MIM."""
    share = unit(values)
    vout = 0.8 + 0.6 * share["finger_width"] + 0.2 * share["coupling_side"]
    figures = {f"dc_{corner}_{name}": value for corner in common.CORNERS
               for name, value in (("vout", vout), ("pce", 40.0))}
    figures["t90_ss_cold"] = 10.0
    return figures


def area(values):
    share = unit(values)
    return 15000 + 25000 * share["coupling_side"] + 10000 * share["finger_width"] + 100 * share["length"]


class Stub:
    def __init__(self, vout_offset=0.0, optimistic=None, failing=None, wrong=0.0):
        self.vout_offset = vout_offset
        self.optimistic = optimistic
        self.failing = failing
        self.wrong = wrong
        self.calls = {}
        self.lock = threading.Lock()

    def candidate(self, name, values, work):
        with self.lock:
            self.calls[common.key(values)] = self.calls.get(common.key(values), 0) + 1
        if self.failing is not None and self.failing(values):
            return Outcome({}, ("dc_tt failed: ngspice error in point",), {"dc": 1})
        figures = truth(values)
        for corner in common.CORNERS:
            figures[f"dc_{corner}_vout"] += self.vout_offset
        return Outcome(figures, (), {"dc": 3, "held": 3})

    def incumbent(self, name, values, work, part):
        if part == "rise":
            return Outcome({f"rise_{corner}_t90": 12.0 for corner in common.CORNERS}, (), {"rise": 3})
        if part == "leak":
            return Outcome({"idis_tt": 5.0, "idis_ff_hot": 20.0}, (), {"leak": 2})
        vout = truth(values)["dc_tt_vout"] + self.vout_offset
        figures = {f"dc_tt_sample{sample}_vout": vout for sample in range(1, common.SAMPLES + 1)}
        return Outcome(figures, (), {"mismatch": common.SAMPLES})

    def fit(self, evaluations, incumbent, delta, previous):
        def predict(values):
            figures = truth(values)
            for name in figures:
                if name.endswith("_vout"):
                    figures[name] += self.vout_offset + self.wrong
            if self.optimistic is not None and self.optimistic(values):
                figures = {name: (1.5 if name.endswith("_vout") else value) for name, value in figures.items()}
                return Outcome({**figures, **self.derive(values, figures), "area": 5000.0})
            return Outcome({**figures, **self.derive(values, figures)})
        return predict, None

    def derive(self, values, figures):
        return {"area": area(values), "ci_minutes": 30.0}

    def problem(self):
        return Problem(self.candidate, self.incumbent, ("rise", "leak", "mismatch"), self.fit, self.derive)


def sized(stub, tmp_path, settings=SETTINGS, resume=False, lines=None, name="log.csv"):
    lines = [] if lines is None else lines
    log = Log(tmp_path / name, settings, resume)
    with ThreadPoolExecutor(2) as executor:
        sizing = Sizing(stub.problem(), executor, tmp_path / "runs", log, settings, lines.append)
        try:
            return sizing, sizing.run()
        except NoFeasiblePoint:
            return sizing, None


def evaluation(figures, complete=True, reasons=()):
    values = design.from_mapping({"cell": "rectifier3", "parameters": {
        "finger_width": 1.0, "fingers": 10, "pmos_offset": 10, "length": 0.3, "length_ratio": 1.0,
        "coupling_side": 40.0, "smoothing_side": 25.0}})
    values = {name: getattr(values, name) for name in design.PARAMETERS}
    return Evaluation(0, "test", "simulated", values, figures, reasons, complete=complete)


def passing():
    figures = truth({"finger_width": 5.0, "fingers": 1, "pmos_offset": 0, "length": 0.13, "length_ratio": 1.0,
                     "coupling_side": 10.0, "smoothing_side": 5.0})
    figures.update({"area": 20000.0, "ci_minutes": 30.0, "idis_tt": 5.0, "idis_ff_hot": 5.0})
    figures.update({f"rise_{corner}_t90": 10.0 for corner in common.CORNERS})
    figures.update({f"dc_tt_sample{sample}_vout": 1.2 for sample in range(1, common.SAMPLES + 1)})
    return figures


@pytest.mark.parametrize("name, value", [
    ("dc_ss_cold_vout", 1.0999), ("dc_tt_pce", 32.99), ("idis_ff_hot", 90.01), ("rise_tt_t90", 45.01),
    ("t90_ss_cold", 45.01), ("area", 36000.1), ("ci_minutes", 54.01), ("dc_tt_sample5_vout", 1.0999)])
def test_a_figure_just_past_its_target_is_infeasible(name, value):
    figures = passing()
    assert evaluation(figures).feasible
    figures[name] = value
    assert not evaluation(figures).feasible
    assert evaluation(figures).shortfall > 0


@pytest.mark.parametrize("name, value", [("dc_ss_cold_vout", 1.10), ("area", 36000.0), ("idis_tt", 90.0)])
def test_a_figure_at_its_target_is_feasible(name, value):
    figures = passing()
    figures[name] = value
    assert evaluation(figures).feasible


def test_a_missing_figure_or_a_failed_run_is_infeasible():
    figures = passing()
    del figures["idis_tt"]
    assert not evaluation(figures).feasible
    assert not evaluation(passing(), reasons=("leak_tt failed: ngspice error",)).feasible
    assert evaluation(passing(), complete=False).feasible


def test_feasible_ranks_before_smaller_infeasible_in_both_orders():
    larger = evaluation({**passing(), "area": 30000.0})
    smaller = evaluation({**passing(), "area": 16000.0, "dc_ss_cold_vout": 1.05})
    assert min([larger, smaller], key=Evaluation.rank) is larger
    assert min([smaller, larger], key=Evaluation.rank) is larger


def test_smaller_shortfall_then_smaller_area_then_higher_half_pce_rank_first_in_both_orders():
    near = evaluation({**passing(), "dc_ss_cold_vout": 1.09})
    far = evaluation({**passing(), "dc_ss_cold_vout": 1.00, "area": 10000.0})
    assert min([near, far], key=Evaluation.rank) is near and min([far, near], key=Evaluation.rank) is near
    small = evaluation({**passing(), "area": 20000.0})
    large = evaluation({**passing(), "area": 20001.0})
    assert min([small, large], key=Evaluation.rank) is small and min([large, small], key=Evaluation.rank) is small
    better = evaluation({**passing(), "half_tt_pce": 12.0})
    worse = evaluation({**passing(), "half_tt_pce": 11.0})
    unsettled = evaluation(passing())
    for order in ([better, worse, unsettled], [unsettled, worse, better]):
        assert min(order, key=Evaluation.rank) is better


def test_the_loop_returns_a_feasible_simulated_point(tmp_path):
    sizing, best = sized(Stub(), tmp_path)
    assert best is not None and best.feasible and best.complete and best.source == "simulated"
    assert best.figures["dc_tt_vout"] >= common.VOUT_TARGET
    assert best.figures["area"] < 25000


def test_an_optimistic_model_point_is_simulated_and_never_returned(tmp_path):
    def corner(values):
        share = unit(values)
        return share["finger_width"] < 0.3 and share["coupling_side"] < 0.3

    stub = Stub(optimistic=corner)
    sizing, best = sized(stub, tmp_path)
    assert any(corner(evaluation.values) for evaluation in sizing.evaluations if evaluation.source == "model")
    assert any(corner(evaluation.values) for evaluation in sizing.cache.values())
    assert best is not None and not corner(best.values)


def test_counts_hold_and_most_evaluations_are_on_the_model(tmp_path):
    lines = []
    sizing, best = sized(Stub(), tmp_path, lines=lines)
    assert sizing.candidates <= SETTINGS.budget
    assert sizing.model_share() >= 0.75
    complete = sum(evaluation.complete for evaluation in sizing.cache.values())
    assert sizing.runs() == {"dc": 3 * sizing.candidates, "held": 3 * sizing.candidates, "leak": 2 * complete,
                             "mismatch": common.SAMPLES * complete, "rise": 3 * complete}
    assert any(line.startswith("generation ") for line in lines)


def test_a_cached_point_is_simulated_once(tmp_path):
    stub = Stub()
    values = common.snap(np.full(len(design.PARAMETERS), 0.5))
    log = Log(tmp_path / "log.csv", SETTINGS)
    with ThreadPoolExecutor(2) as executor:
        sizing = Sizing(stub.problem(), executor, tmp_path, log, SETTINGS, lambda line: None)
        sizing.simulate([values, values], "test")
        sizing.simulate([values], "test")
    assert stub.calls == {common.key(values): 1}
    assert sizing.candidates == 1


def test_delta_never_drops_below_its_floor(tmp_path):
    lines = []
    sizing, _ = sized(Stub(wrong=0.5), tmp_path, lines=lines)
    deltas = [float(found) for found in re.findall(r"delta ([0-9.]+)", "\n".join(lines))]
    assert any("a miss" in line for line in lines)
    assert deltas and min(deltas) >= round(fit.grid_floor(), 4)


def test_the_same_seed_gives_the_same_result_twice(tmp_path):
    first, one = sized(Stub(), tmp_path, name="one.csv")
    second, two = sized(Stub(), tmp_path, name="two.csv")
    assert one.values == two.values
    assert (tmp_path / "one.csv").read_text() == (tmp_path / "two.csv").read_text()


def test_a_failed_run_is_infeasible_with_its_reason(tmp_path):
    def failing(values):
        return unit(values)["finger_width"] > 0.8

    sizing, best = sized(Stub(failing=failing), tmp_path)
    failed = [evaluation for evaluation in sizing.cache.values() if failing(evaluation.values)]
    assert failed and all(not evaluation.feasible for evaluation in failed)
    assert all("dc_tt failed" in "; ".join(common.misses_of(evaluation)) for evaluation in failed)
    assert best is not None and not failing(best.values)


def test_an_interrupted_log_resumes_to_the_same_result(tmp_path):
    whole, best = sized(Stub(), tmp_path, name="whole.csv")
    text = (tmp_path / "whole.csv").read_text()
    lines = text.splitlines(keepends=True)
    simulated = [number for number, line in enumerate(lines) if ",simulated," in line]
    cut = simulated[len(simulated) // 2] + 1
    (tmp_path / "cut.csv").write_text("".join(lines[:cut]))

    stub = Stub()
    resumed, again = sized(stub, tmp_path, resume=True, name="cut.csv")
    assert again.values == best.values
    assert (tmp_path / "cut.csv").read_text() == text
    rows = cut - first_row(lines)
    logged = {common.key(evaluation.values) for evaluation in whole.evaluations[:rows]
              if evaluation.source == "simulated"}
    assert not logged & set(stub.calls)


def first_row(lines):
    return next(number for number, line in enumerate(lines) if line.startswith("index,")) + 1


def whole_log(tmp_path):
    sized(Stub(), tmp_path)
    return (tmp_path / "log.csv").read_text()


def resumed(tmp_path, text, settings=SETTINGS):
    path = tmp_path / "bad.csv"
    path.write_bytes(text) if isinstance(text, bytes) else path.write_text(text)
    return Log(path, settings, resume=True)


def edited(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


def test_a_log_resumes_under_its_own_header(tmp_path):
    log = resumed(tmp_path, whole_log(tmp_path))
    assert log.resumed > 0


@pytest.mark.parametrize("settings, message", [
    (Settings(budget=40, seed=4, generations=4), "seed 3 in the log, 4 in this run"),
    (Settings(budget=41, seed=3, generations=4), "budget 40 in the log, 41 in this run"),
])
def test_a_log_of_another_seed_or_budget_names_both(tmp_path, settings, message):
    with pytest.raises(SizingError, match=message):
        resumed(tmp_path, whole_log(tmp_path), settings)


def test_a_log_of_another_commit_or_file_names_what_differs(tmp_path):
    text = whole_log(tmp_path)
    commit = source()["commit"]
    with pytest.raises(SizingError, match=f"commit 0000000 in the log, {commit} in this run"):
        resumed(tmp_path, edited(text, f"# commit: {commit}", "# commit: 0000000"))
    digest = source()["sha256 benches/leak.sp"]
    with pytest.raises(SizingError, match="sha256 benches/leak.sp 0+ in the log"):
        resumed(tmp_path, edited(text, digest, "0" * 64))


def test_a_log_with_edited_figures_is_refused(tmp_path):
    text = whole_log(tmp_path)
    lines = text.splitlines(keepends=True)
    row = first_row(lines) + 2
    assert '""dc_tt_vout"": ' in lines[row]
    lines[row] = re.sub(r'""dc_tt_vout"": [-0-9.e]+', '""dc_tt_vout"": 1.5', lines[row])
    with pytest.raises(SizingError, match="row 2 does not match its check"):
        resumed(tmp_path, "".join(lines))


def test_a_truncated_last_row_is_named_with_the_advice_to_drop_it(tmp_path):
    text = whole_log(tmp_path)
    lines = text.splitlines(keepends=True)
    last = len(lines) - first_row(lines) - 1
    for cut in (30, len(lines[-1]) - 1):
        with pytest.raises(SizingError, match=f"the last row, {last}, .*delete that line and resume again"):
            resumed(tmp_path, "".join(lines[:-1]) + lines[-1][:cut])


@pytest.mark.parametrize("content, message", [
    ("", "is empty"),
    (b"# alevolt size log\n# command: \xff\n", "is not UTF-8 text"),
    ("point,vout\n1,2\n", "first line is not '# alevolt size log'"),
])
def test_an_empty_non_utf8_or_foreign_log_is_refused(tmp_path, content, message):
    with pytest.raises(SizingError, match=message):
        resumed(tmp_path, content)


def test_a_garbled_row_or_a_missing_log_fails(tmp_path):
    lines = whole_log(tmp_path).splitlines()
    row = first_row(lines) + 3
    lines[row] = lines[row].replace(",", ";", 3)
    with pytest.raises(SizingError, match="row 3"):
        resumed(tmp_path, "\n".join(lines) + "\n")
    with pytest.raises(SizingError, match="no sizing log"):
        Log(tmp_path / "missing.csv", SETTINGS, resume=True)


def test_no_feasible_point_exits_non_zero_and_writes_no_design(tmp_path):
    lines = []
    log = Log(tmp_path / "log.csv", SETTINGS)
    with ThreadPoolExecutor(2) as executor, pytest.raises(NoFeasiblePoint, match="no simulated point"):
        loop.size(Stub(vout_offset=-0.5).problem(), SETTINGS, executor, tmp_path / "runs", log,
                       tmp_path / "sized.toml", "made by a test", tmp_path / "cost.png", lines.append)
    assert not (tmp_path / "sized.toml").exists()
    assert (tmp_path / "cost.png").read_bytes()[:4] == b"\x89PNG"
    assert lines[-1] == f"wrote {tmp_path / 'cost.png'}"


def test_a_feasible_run_writes_its_design_and_plot(tmp_path):
    log = Log(tmp_path / "log.csv", SETTINGS)
    with ThreadPoolExecutor(2) as executor:
        loop.size(Stub().problem(), SETTINGS, executor, tmp_path / "runs", log, tmp_path / "sized.toml",
                       "Made by alevolt size --seed 3", tmp_path / "cost.png", lambda line: None)
    assert (tmp_path / "sized.toml").read_text().startswith("# Made by alevolt size --seed 3\n")
    assert design.load(tmp_path / "sized.toml").cell == "rectifier3"
    assert (tmp_path / "cost.png").read_bytes()[:4] == b"\x89PNG"


def test_predicted_ci_time_of_the_first_layout_is_the_timed_run():
    values = {"fingers": 10, "pmos_offset": 10}
    minutes = problem.ci_minutes(values, {"rise_tt_t90": 4.2375, "rise_ss_cold_t90": 8.7120,
                                            "rise_ff_hot_t90": 2.1948})
    assert minutes == pytest.approx(2358 / 60, rel=0.01)
    doubled = problem.ci_minutes({"fingers": 20, "pmos_offset": 20}, {"t90_ss_cold": 8.7120})
    assert doubled > minutes + 20
    assert problem.ci_minutes(values, {}) is None


def test_a_row_of_the_runs_becomes_figures_reasons_and_counts():
    row = {"point": "point_3", "finger_width": "1", "dc_tt_vout": "1.25", "dc_tt_pce": "", "t90_ss_cold": "5.5",
           "reasons": "dc_ss_cold unsettled after 2970 cycles; held_0.5 failed: ngspice error",
           "runs": "dc=4 held=2"}
    found = problem.outcome_of(row)
    assert found.figures == {"dc_tt_vout": 1.25, "t90_ss_cold": 5.5}
    assert found.reasons == ("dc_ss_cold unsettled after 2970 cycles", "held_0.5 failed: ngspice error")
    assert found.runs == {"dc": 4, "held": 2}
    assert problem.outcome_of({"point": "point_4", "reasons": "", "runs": ""}) == Outcome()
    with pytest.raises(ValueError):
        problem.outcome_of({"point": "point_5", "dc_tt_vout": "1.2 V", "reasons": "", "runs": ""})


def test_a_mismatch_sample_reads_the_kit_mismatch_sections_with_its_seed(kit):
    from dataclasses import replace

    from alevolt import spice
    typical = spice.header(spice.corners()["tt"], None)
    sampled = spice.header(replace(spice.corners()["tt"], sample=3), None)
    assert "mos_tt\n" in typical and "mismatch" not in typical and "seed" not in typical
    assert "mos_tt_mismatch\n" in sampled and "cap_typ_mismatch\n" in sampled and ".option seed=3\n" in sampled


def test_the_model_predicts_every_candidate_figure_of_the_starting_size(kit):
    equations = problem.RectifierModel()
    values = {name: getattr(design.load("designs/rectifier3_start.toml"), name) for name in design.PARAMETERS}
    factors = {corner: cycle_model.Factors() for corner in common.CORNERS}
    found = equations.predict(values, factors)
    assert set(common.CANDIDATE_FIGURES) <= set(found.figures) and found.reasons == ()
    assert found.figures["area"] == pytest.approx(19817.9, abs=0.1)
    assert found.figures["dc_tt_vout"] > found.figures["dc_ss_cold_vout"] > 0


def test_a_candidate_that_the_model_cannot_solve_ranks_last(kit, monkeypatch):
    equations = problem.RectifierModel()
    start = {name: getattr(design.load("designs/rectifier3_start.toml"), name) for name in design.PARAMETERS}
    batch = [start, {**start, "fingers": start["fingers"] + 4}, {**start, "coupling_side": 30.0},
             {**start, "length": 0.4}]
    factors = {corner: cycle_model.Factors() for corner in common.CORNERS}
    solved = [equations.predict(values, factors) for values in batch]

    # a deliberate fault: the candidate with 0.4 um channels gets no Newton step at all
    solve, steps = cycle_model.solve_corners, cycle_model.ITERATIONS

    def planted(groups, *arguments, **options):
        cycle_model.ITERATIONS = 0 if any(np.any(group[0].nmos_length == 0.4) for group in groups) else steps
        try:
            return solve(groups, *arguments, **options)
        finally:
            cycle_model.ITERATIONS = steps

    monkeypatch.setattr(cycle_model, "solve_corners", planted)
    found = [equations.predict(values, factors) for values in batch]
    assert [one.figures for one in found[:3]] == [one.figures for one in solved[:3]]
    assert found[3].reasons and "dc_tt_vout" not in found[3].figures
    shortfalls = [Evaluation(index, "model", "model", values, one.figures, one.reasons).shortfall
                  for index, (values, one) in enumerate(zip(batch, found))]
    assert shortfalls[3] == max(shortfalls) > max(shortfalls[:3])


def test_numpy_figures_give_a_readable_log(tmp_path):
    log = Log(tmp_path / "log.csv", SETTINGS)
    figures = {name: np.float64(value) for name, value in passing().items()}
    log.record(Evaluation(0, "model", "model", evaluation({}).values, figures))
    rows = log_rows(tmp_path / "log.csv")
    assert float(rows[0]["cost"]) == pytest.approx(20000 / common.AREA_TARGET - 1)


def plain_run(tmp_path, area, runs, name="plain.csv"):
    settings = Settings(budget=10 * runs, seed=3, plain=True)
    log = Log(tmp_path / name, settings)
    with ThreadPoolExecutor(2) as executor:
        sizing = Sizing(Stub().problem(), executor, tmp_path / "runs", log, settings, lambda line: None)
        return sizing, sizing.plain(area, runs)


def test_plain_evolution_stops_at_the_first_feasible_point_within_two_percent(tmp_path):
    sizing, found = plain_run(tmp_path, area=22000.0, runs=1000)
    assert found.reached is not None and found.runs_spent == found.reached == found.batches[-1]
    close = [evaluation for evaluation in sizing.cache.values() if found.close_enough(evaluation)]
    assert close and all(evaluation.index >= found.batch_starts[-1] for evaluation in close)


def test_plain_evolution_stops_at_ten_times_the_runs():
    found = loop.Plain(area=1000.0, runs=30)
    assert found.limit == 300


def test_plain_evolution_that_never_gets_there_stops_after_the_batch_that_passes_the_limit(tmp_path):
    _, found = plain_run(tmp_path, area=1000.0, runs=30)
    assert found.reached is None and found.ratio() == "more than 10"
    assert found.batches[-2] < 300 <= found.batches[-1] == found.runs_spent


def test_a_point_just_past_two_percent_does_not_count():
    found = loop.Plain(area=20000.0, runs=100)
    inside = evaluation({**passing(), "area": 20400.0})
    past = evaluation({**passing(), "area": 20401.0})
    assert found.close_enough(inside) and not found.close_enough(past)
    assert not found.close_enough(evaluation({**passing(), "area": 20000.0, "idis_tt": 95.0}))


def test_ratio_of_unequal_counts_in_both_orders():
    assert loop.ratio(300, 100) == "3.00"
    assert loop.ratio(100, 300) == "0.33"
    assert loop.ratio(None, 100) == "more than 10"
    with pytest.raises(SizingError):
        loop.ratio(10, 0)


def test_the_reference_is_the_least_feasible_area_and_every_run_of_the_log(tmp_path):
    sizing, best = sized(Stub(), tmp_path)
    area, runs = reference(tmp_path / "log.csv")
    assert area == pytest.approx(best.figures["area"])
    assert runs == sum(sizing.runs().values())


def test_a_missing_garbled_plain_or_infeasible_reference_log_fails(tmp_path):
    with pytest.raises(SizingError, match="no sizing log"):
        reference(tmp_path / "missing.csv")
    sized(Stub(), tmp_path)
    lines = (tmp_path / "log.csv").read_text().splitlines()
    row = first_row(lines) + 2
    (tmp_path / "garbled.csv").write_text("\n".join([*lines[:row], lines[row][:40], *lines[row + 1:]]) + "\n")
    with pytest.raises(SizingError, match="row 2"):
        reference(tmp_path / "garbled.csv")
    plain_run(tmp_path, area=1000.0, runs=10, name="plain.csv")
    with pytest.raises(SizingError, match="plain"):
        reference(tmp_path / "plain.csv")
    log = Log(tmp_path / "short.csv", SETTINGS)
    with ThreadPoolExecutor(2) as executor, pytest.raises(NoFeasiblePoint):
        loop.size(Stub(vout_offset=-0.5).problem(), SETTINGS, executor, tmp_path / "runs", log,
                       tmp_path / "short.toml", "made by a test", None, lambda line: None)
    with pytest.raises(SizingError, match="no feasible point"):
        reference(tmp_path / "short.csv")


def test_progress_gives_the_shortfall_until_the_first_feasible_point_and_then_the_area(tmp_path):
    sizing, best = sized(Stub(), tmp_path)
    steps = progress(tmp_path / "log.csv")
    area, runs = reference(tmp_path / "log.csv")
    assert steps[-1] == (runs, None, area)
    first = next(number for number, (_, _, found) in enumerate(steps) if found is not None)
    assert all(shortfall is None for _, shortfall, _ in steps[first:])
    assert [found for _, _, found in steps[first:]] == sorted((found for _, _, found in steps[first:]), reverse=True)
    with pytest.raises(SizingError, match="no sizing log"):
        progress(tmp_path / "missing.csv")


@pytest.mark.parametrize("dropped, hit", [(None, True), ("predicted", False), ("simulated", False), ("both", True)])
def test_a_figure_that_only_the_model_or_only_the_run_gives_is_a_miss(dropped, hit):
    simulated = passing()
    predicted = {name: value + 0.01 for name, value in simulated.items() if name in loop.PREDICTED}
    if dropped in ("predicted", "both"):
        del predicted["dc_ss_cold_vout"]
    if dropped in ("simulated", "both"):
        del simulated["dc_ss_cold_vout"]
    assert Sizing.within(Outcome(predicted), evaluation(simulated)) is hit


@pytest.mark.parametrize("error, hit", [(0.0499, True), (0.0501, False)])
def test_a_prediction_just_inside_and_just_past_the_vout_bound(error, hit):
    simulated = passing()
    predicted = {name: simulated[name] for name in loop.PREDICTED}
    predicted["dc_tt_vout"] += error
    assert Sizing.within(Outcome(predicted), evaluation(simulated)) is hit
