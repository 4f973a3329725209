from pathlib import Path

import pytest

from alevolt import design
from alevolt.design import PARAMETERS, DesignError

from project import DESIGN


def values() -> dict:
    point = design.load(DESIGN)
    return {name: getattr(point, name) for name in PARAMETERS}


def just_past(name: str) -> list:
    parameter = PARAMETERS[name]
    step = parameter.step or 1
    low, high = parameter.low - step, parameter.high + step
    if parameter.step is None:
        return [int(low), int(high)]
    return [round(low, 2), round(high, 2)]


def test_starting_point_has_the_planned_sizes():
    point = design.load(DESIGN)
    assert (point.finger_width, point.fingers, point.pmos_fingers) == (1.0, 10, 20)
    assert (point.length, point.pmos_length) == (0.3, 0.3)
    assert (point.coupling_side, point.smoothing_side) == (40.0, 25.0)


@pytest.mark.parametrize("name", sorted(PARAMETERS))
def test_each_parameter_just_past_its_range_fails(name):
    for value in just_past(name):
        point = values()
        point[name] = value
        with pytest.raises(DesignError, match=f"parameter '{name}'.*outside its range"):
            design.from_mapping({"cell": "rectifier3", "parameters": point})


@pytest.mark.parametrize("name", sorted(PARAMETERS))
def test_each_parameter_at_its_range_ends_passes(name):
    for value in (PARAMETERS[name].low, PARAMETERS[name].high):
        point = values()
        point[name] = value
        assert getattr(design.from_mapping({"cell": "rectifier3", "parameters": point}), name) == value


def test_missing_parameter_is_named():
    point = values()
    del point["length_ratio"]
    with pytest.raises(DesignError, match="missing parameter 'length_ratio'"):
        design.from_mapping({"cell": "rectifier3", "parameters": point})


def test_unknown_parameter_is_named():
    point = values()
    point["finger_count"] = 4
    with pytest.raises(DesignError, match="unknown parameter 'finger_count'"):
        design.from_mapping({"cell": "rectifier3", "parameters": point})


def test_value_off_the_grid_fails():
    point = values()
    point["length"] = 0.305
    with pytest.raises(DesignError, match="parameter 'length'.*grid"):
        design.from_mapping({"cell": "rectifier3", "parameters": point})


def test_fractional_finger_count_fails():
    point = values()
    point["fingers"] = 10.5
    with pytest.raises(DesignError, match="parameter 'fingers'.*whole number"):
        design.from_mapping({"cell": "rectifier3", "parameters": point})


def test_text_value_fails():
    point = values()
    point["coupling_side"] = "40"
    with pytest.raises(DesignError, match="parameter 'coupling_side' must be a number"):
        design.from_mapping({"cell": "rectifier3", "parameters": point})


def test_wrong_cell_fails():
    with pytest.raises(DesignError, match="key 'cell'"):
        design.from_mapping({"cell": "rectifier2", "parameters": values()})


def test_garbled_file_fails(tmp_path: Path):
    path = tmp_path / "garbled.toml"
    path.write_text('cell = "rectifier3"\n[parameters\nfinger_width = = 1.0\n')
    with pytest.raises(DesignError, match="not valid TOML"):
        design.load(path)


def test_empty_file_fails(tmp_path: Path):
    path = tmp_path / "empty.toml"
    path.write_text("")
    with pytest.raises(DesignError, match="empty"):
        design.load(path)


def test_missing_file_fails(tmp_path: Path):
    with pytest.raises(DesignError, match="cannot read"):
        design.load(tmp_path / "absent.toml")
