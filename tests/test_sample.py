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


@pytest.mark.parametrize("printed, settled", [
    ({"vout": 1.0, "vout_change": 1.99, "pce_change": 0.49}, True),
    ({"vout": 1.0, "vout_change": 2.01, "pce_change": 0.1}, False),
    ({"vout": 1.0, "vout_change": 0.1, "pce_change": 0.51}, False),
    ({"vout": 0.1, "vout_change": 0.49, "pce_change": 0.1}, True),
    ({"vout": 0.1, "vout_change": 0.51, "pce_change": 0.1}, False),
    ({"vout": 1.0, "pce_change": 0.1}, False),
])
def test_settled_run_just_inside_and_just_past_each_limit(printed, settled):
    assert sample.settled(printed) is settled


def test_weak_points_count_stage_three_under_its_limit():
    rows = [{"dc_ss_cold_gain3": "0.199"}, {"dc_ss_cold_gain3": "0.201"}, {"dc_ss_cold_gain3": ""}]
    assert sample.weak_points(rows) == 1
