import pytest

from alevolt import design, sample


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
    rows = [{"dc_ss_cold_gain3": "0.199"}, {"dc_ss_cold_gain3": "0.201"}, {"dc_ss_cold_gain3": ""}]
    assert sample.weak_points(rows) == 1
