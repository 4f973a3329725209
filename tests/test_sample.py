from concurrent.futures import ThreadPoolExecutor

import pytest

from alevolt import design, sample
from alevolt.errors import SimulationError
from alevolt.sizing import problem


def test_points_lie_on_the_grid_and_repeat_with_their_seed():
    first, again, other = sample.points(8, 1), sample.points(8, 1), sample.points(8, 2)
    assert first == again and first != other
    for values in first:
        for name, parameter in design.PARAMETERS.items():
            assert parameter.low <= values[name] <= parameter.high
            if parameter.step is None:
                assert isinstance(values[name], int)
            else:
                assert abs(values[name] / parameter.step - round(values[name] / parameter.step)) < 1e-6


def test_hypercube_fills_every_stratum_of_each_parameter():
    values = [point["length"] for point in sample.points(10, 1)]
    low, high = design.PARAMETERS["length"].low, design.PARAMETERS["length"].high
    strata = sorted(int((value - low) / (high - low) * 10 - 1e-9) for value in values)
    assert strata == list(range(10))


STILL = {"o1": 0.4, "o1_change": 0.1, "o2": 0.8, "o2_change": 0.1}


@pytest.mark.parametrize("printed, settled", [
    ({"vout": 1.0, "vout_change": 1.99, "pce_change": 0.49}, True),
    ({"vout": 1.0, "vout_change": 2.01, "pce_change": 0.1}, False),
    ({"vout": 1.0, "vout_change": 0.1, "pce_change": 0.51}, False),
    ({"vout": 0.1, "vout_change": 0.49, "pce_change": 0.1}, True),
    ({"vout": 0.1, "vout_change": 0.51, "pce_change": 0.1}, False),
    ({"vout": 1.0, "pce_change": 0.1}, False),
    ({"vout": 1.0, "vout_change": 0.1, "pce_change": 0.1, "o1_change": 1.99}, True),
    ({"vout": 1.0, "vout_change": 0.1, "pce_change": 0.1, "o1_change": 2.01}, False),
    ({"vout": 1.0, "vout_change": 0.1, "pce_change": 0.1, "o1": 0.3, "o1_change": 1.49}, True),
    ({"vout": 1.0, "vout_change": 0.1, "pce_change": 0.1, "o1": 0.3, "o1_change": 1.51}, False),
    ({"vout": 1.0, "vout_change": 0.1, "pce_change": 0.1, "o2_change": 2.01}, False),
])
def test_settled_run_just_inside_and_just_past_each_limit(printed, settled):
    assert sample.settled({**STILL, **printed}) is settled


@pytest.mark.parametrize("missing", ["o1", "o1_change", "o2", "o2_change"])
def test_a_run_that_printed_no_move_of_o1_or_o2_is_unsettled(missing):
    printed = {"vout": 1.0, "vout_change": 0.1, "pce_change": 0.1, **STILL}
    del printed[missing]
    assert not sample.settled(printed)


def test_weak_points_count_stage_three_under_its_limit():
    rows = [{"dc_ss_cold_vout": "0.5", "dc_ss_cold_gain3": "0.199"},
            {"dc_ss_cold_vout": "0.5", "dc_ss_cold_gain3": "0.201"}, {"dc_ss_cold_gain3": ""}]
    assert sample.weak_points(rows) == 1


SETTLED_DC = {"vout": 1.0, "pce": 40.0, "pin": 25.0, "gain1": 0.4, "gain2": 0.35, "gain3": 0.25, "iout": 10.0,
              "o1": 0.4, "o2": 0.75, "vout_change": 0.1, "o1_change": 0.1, "o2_change": 0.1, "pce_change": 0.1}
MOVING = {"vout_change": 5.0, "o1_change": 5.0, "o2_change": 5.0, "pce_change": 2.0}


class Decks:
    """spice.run in place of ngspice, with the figures that each run of a test prints."""

    def __init__(self, dc_cycles=990.0, held=None, half=None):
        self.dc_cycles = dc_cycles
        self.held = held or {}
        self.half = half or {}
        self.calls = []

    def __call__(self, deck, corner, folder, parameters=None, netlist=None):
        parameters = dict(parameters or {})
        self.calls.append((deck.name, folder.name, parameters))
        if deck.name == "leak.sp":
            return {"idis": 1.0}
        if deck.name == "half.sp":
            cycles = parameters.get("cycles", "990")
            return {**SETTLED_DC, **self.half.get(cycles, {})}
        if parameters.get("hold_on") == "1":
            hold = float(parameters["hold"])
            return {**SETTLED_DC, "iout": 20 - 10 * hold, **self.held.get(folder.name, {}), "cycles_run": 990.0}
        return {**SETTLED_DC, "cycles_run": self.dc_cycles}


def simulated(monkeypatch, tmp_path, decks: Decks, **options) -> dict[str, str]:
    monkeypatch.setattr(sample.spice, "run", decks)
    values = sample.points(1, 4)[0]
    return sample.simulate("4_0", values, tmp_path, netlist=tmp_path / "estimate.spice", **options)


def test_the_sampler_gives_every_dc_run_two_retries(monkeypatch, tmp_path):
    decks = Decks()
    simulated(monkeypatch, tmp_path, decks, retries=sample.SAMPLE_RETRIES)
    dc_runs = [parameters for deck, _, parameters in decks.calls if deck == "dc.sp"]
    assert len(dc_runs) == 6 and all(parameters.get("retries") == "2" for parameters in dc_runs)


def test_without_retries_the_dc_deck_keeps_its_own(monkeypatch, tmp_path):
    decks = Decks()
    simulated(monkeypatch, tmp_path, decks)
    assert all("retries" not in parameters for deck, _, parameters in decks.calls if deck == "dc.sp")


def test_sample_asks_simulate_for_two_retries_and_the_loop_for_none(monkeypatch, tmp_path):
    asked = []

    def simulate(name, values, work, **options):
        asked.append(options)
        return {"point": name, "reasons": "", "runs": ""}

    monkeypatch.setattr(sample, "simulate", simulate)
    with ThreadPoolExecutor(1) as executor:
        sample.sample(2, 1, tmp_path, executor, progress=lambda line: None)
    problem.simulate_candidate("loop", sample.points(1, 1)[0], tmp_path, netlist=tmp_path / "estimate.spice")
    assert asked[:2] == [{"retries": 2}, {"retries": 2}]
    assert "retries" not in asked[2]


@pytest.mark.parametrize("retries, cycles, settled", [
    (None, ["990", "2970"], False), (2, ["990", "2970", "8910"], True)])
def test_half_run_retries_at_three_times_the_cycles_before(monkeypatch, tmp_path, retries, cycles, settled):
    decks = Decks(half={"990": MOVING, "2970": MOVING})
    row = simulated(monkeypatch, tmp_path, decks, retries=retries)
    assert [parameters.get("cycles", "990") for deck, _, parameters in decks.calls if deck == "half.sp"] == cycles
    assert bool(row.get("half_tt_vout")) is settled
    assert ("half_tt unsettled after 2970 cycles" in row["reasons"]) is not settled


def test_a_held_run_settles_on_o1_and_o2_alone(monkeypatch, tmp_path):
    held = {"vout_change": 50.0, "pce_change": 10.0, "o1_change": 1.99, "o2_change": 0.1}
    row = simulated(monkeypatch, tmp_path, Decks(held={"held_0.5": held}))
    assert row["reasons"] == "" and row["t90_ss_cold"]


@pytest.mark.parametrize("node", ["o1", "o2"])
def test_an_unsettled_held_run_leaves_no_t90_and_says_why(monkeypatch, tmp_path, node):
    row = simulated(monkeypatch, tmp_path, Decks(held={"held_0.5": {f"{node}_change": 2.01}}))
    assert "held_0.5 unsettled after 990 cycles" in row["reasons"]
    assert "t90_ss_cold" not in row and "held_ss_cold_0.5" not in row
    assert row["held_ss_cold_0.1"]


@pytest.mark.parametrize("cycles, runs", [(990, 1), (2970, 2), (8910, 3)])
def test_dc_runs_count_every_run_of_the_deck(monkeypatch, tmp_path, cycles, runs):
    row = simulated(monkeypatch, tmp_path, Decks(dc_cycles=cycles), retries=2)
    assert f"dc={3 * runs}" in row["runs"].split()


def test_a_run_of_cycles_off_the_retries_is_a_failure(monkeypatch, tmp_path):
    row = simulated(monkeypatch, tmp_path, Decks(dc_cycles=5940), parts=("dc",))
    assert "dc_tt failed: a run of 5940 cycles" in row["reasons"]
    assert "dc_tt_vout" not in row


def point_row(index: int, reasons: str = "", gain3: float = 0.3) -> dict[str, str]:
    figures = {f"dc_{corner}_vout": "1.0" for corner in sample.CORNERS}
    return {"point": f"1_{index}", **figures, "dc_ss_cold_gain3": f"{gain3}", "reasons": reasons}


@pytest.mark.parametrize("reasons, settled", [
    ("", {"tt": True, "ss_cold": True, "ff_hot": True}),
    ("half_tt unsettled after 8910 cycles", {"tt": True, "ss_cold": True, "ff_hot": True}),
    ("dc_tt unsettled after 8910 cycles", {"tt": False, "ss_cold": True, "ff_hot": True}),
    ("held_0.9 unsettled after 8910 cycles, so no t90", {"tt": True, "ss_cold": False, "ff_hot": True}),
    ("t90 not found: no root", {"tt": True, "ss_cold": False, "ff_hot": True}),
    ("leak_ff_hot printed no idis", {"tt": True, "ss_cold": True, "ff_hot": False}),
])
def test_a_point_is_settled_at_the_corners_whose_runs_all_settled(reasons, settled):
    row = point_row(0, reasons)
    assert {corner: sample.settled_at(row, corner) for corner in sample.CORNERS} == settled


def test_a_weak_point_must_be_settled_at_ss_cold():
    assert sample.weak_points([point_row(0, "held_0.1 failed: ngspice", 0.1), point_row(1, "", 0.1)]) == 1


def sampled(monkeypatch, tmp_path, rows: list[dict[str, str]], **options) -> list[dict[str, str]]:
    def simulate(name, values, work, **_):
        return rows[int(name.split("_")[1])]

    monkeypatch.setattr(sample, "simulate", simulate)
    with ThreadPoolExecutor(3) as executor:
        return sample.sample(2, 1, tmp_path, executor, pool=len(rows), progress=lambda line: None, workers=3,
                             **options)


def test_sample_draws_until_both_counts_hold(monkeypatch, tmp_path):
    rows = [point_row(0, "dc_tt unsettled after 8910 cycles", 0.1), point_row(1), point_row(2, "", 0.1),
            point_row(3), point_row(4, "", 0.1), point_row(5)]
    assert [row["point"] for row in sampled(monkeypatch, tmp_path, rows, weak=2, settled_least=2)] == \
        ["1_0", "1_1", "1_2"]
    assert len(sampled(monkeypatch, tmp_path, rows, weak=1, settled_least=3)) == 4


def test_sample_fails_in_one_line_when_the_pool_runs_out(monkeypatch, tmp_path):
    rows = [point_row(0, "dc_ss_cold unsettled after 8910 cycles"), point_row(1), point_row(2)]
    with pytest.raises(SimulationError, match="settled at tt 3, ss_cold 2, ff_hot 3, 3 asked for; give a larger") as raised:
        sampled(monkeypatch, tmp_path, rows, settled_least=3)
    assert "\n" not in str(raised.value)
