import importlib.util
import math

import numpy as np
import pytest

from project import ROOT

from alevolt import characterise, design, template

SCRIPT = ROOT / "scripts" / "node_capacitance.py"
specification = importlib.util.spec_from_file_location("node_capacitance", SCRIPT)
node_capacitance = importlib.util.module_from_spec(specification)
specification.loader.exec_module(node_capacitance)


def cycle(amplitude: float, phase: float, offset: float = 0.0, samples: int = 128) -> np.ndarray:
    angle = 2 * np.pi * np.arange(samples) / samples
    return offset + amplitude * np.cos(angle + phase)


def test_fundamental_of_a_planted_sine():
    phasor = node_capacitance.fundamental(cycle(0.2818, 0.4, offset=0.21))
    assert abs(phasor) == pytest.approx(0.2818, rel=1e-12)
    assert np.angle(phasor) == pytest.approx(0.4, abs=1e-12)


def test_fundamental_ignores_harmonics():
    values = cycle(0.25, -1.1) + cycle(0.04, 0.3) ** 2 + cycle(0.03, 0.0)[np.arange(128) * 3 % 128]
    assert abs(node_capacitance.fundamental(values)) == pytest.approx(0.25, rel=1e-12)


@pytest.mark.parametrize("values", [np.array([0.1, np.nan] * 64), np.zeros(4), np.zeros((2, 64))])
def test_fundamental_of_a_garbled_cycle_fails(values):
    with pytest.raises(node_capacitance.SimulationError, match="no fundamental"):
        node_capacitance.fundamental(values)


def test_implied_capacitance_by_hand():
    # 2406.4 fF x (0.3 / 0.2818 - 1) = 155.42 fF
    assert node_capacitance.implied_capacitance(2406.4e-15, 0.3, 0.2818) == pytest.approx(155.42e-15, rel=1e-4)


@pytest.mark.parametrize("amplitude", [0.3 + 1e-9, 0.0, -0.1, math.nan])
def test_implied_capacitance_fails_past_its_limits(amplitude):
    with pytest.raises(node_capacitance.SimulationError, match="implies no node"):
        node_capacitance.implied_capacitance(2406.4e-15, 0.3, amplitude)


def test_implied_capacitance_just_inside_its_limit():
    assert node_capacitance.implied_capacitance(2406.4e-15, 0.3, 0.3 - 1e-9) > 0


def test_last_cycle_of_a_short_waveform_fails():
    time = np.linspace(0, 0.9e-9, 50)
    with pytest.raises(node_capacitance.SimulationError, match="less than a cycle"):
        node_capacitance.last_cycle({"time": time, "v(rfp)": time}, 1e-9)


def test_last_cycle_without_time_fails():
    with pytest.raises(node_capacitance.SimulationError, match="less than a cycle"):
        node_capacitance.last_cycle({"v(rfp)": np.zeros(10)}, 1e-9)


def test_last_cycle_samples_evenly_to_the_end():
    time = np.linspace(0, 3e-9, 3001)
    sampled = node_capacitance.last_cycle({"time": time, "v(a)": np.sin(2 * np.pi * time / 1e-9)}, 1e-9)
    assert abs(node_capacitance.fundamental(sampled["v(a)"])) == pytest.approx(1, rel=1e-4)


def test_missing_vector_fails():
    with pytest.raises(node_capacitance.SimulationError, match="no v\\(xdut.a1\\)"):
        node_capacitance.vector({"v(rfp)": np.zeros(8)}, "v(xdut.a1)")


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(node_capacitance.SimulationError, match="no raw file"):
        node_capacitance.spice.read_raw(tmp_path / "nodes.raw")


def planted_charge(per_area: float, per_width: float) -> characterise.GateCharge:
    """A table whose charge per W is exactly per_area L + per_width at every swing, normalised per W L."""
    lengths, swings = np.array([0.13, 0.22, 0.37]), np.array([0.3, 0.6, 0.9, 1.2])
    grid = (per_area * lengths[:, None] + per_width) * np.ones((1, 4)) / lengths[:, None]
    return characterise.GateCharge({("nmos", "tt"): grid}, lengths, swings)


def test_split_charge_is_exact_between_lengths_where_log_length_is_not():
    charge = planted_charge(10.0, 1.0)
    _, split = node_capacitance.charge_nodes(charge, "nmos", 0.16, split=True)
    _, logarithmic = node_capacitance.charge_nodes(charge, "nmos", 0.16, split=False)
    assert split[1:] / charge.swings == pytest.approx(np.full(4, 10.0 * 0.16 + 1.0), rel=1e-12)
    assert logarithmic[1] / 0.3 > (10.0 * 0.16 + 1.0) * 1.01


def test_split_and_log_length_agree_at_the_table_lengths():
    charge = planted_charge(10.0, 1.0)
    for length in charge.lengths:
        _, split = node_capacitance.charge_nodes(charge, "nmos", float(length), split=True)
        _, logarithmic = node_capacitance.charge_nodes(charge, "nmos", float(length), split=False)
        assert split == pytest.approx(logarithmic, rel=1e-12)


def test_split_charge_outside_the_lengths_fails():
    with pytest.raises(node_capacitance.SimulationError, match="outside the gate charge table"):
        node_capacitance.charge_nodes(planted_charge(10.0, 1.0), "nmos", 0.12, split=True)


def test_per_width_share_of_a_planted_table():
    assert node_capacitance.per_width_share(planted_charge(10.0, 1.0), "nmos", 0.16) == pytest.approx(1 / 2.6)


def test_charge_beyond_the_table_follows_its_end_steps():
    nodes, per_width = np.array([0.0, 0.3, 0.6]), np.array([0.0, 3.0, 9.0])
    charge = node_capacitance.charge_at(np.array([-0.1, 0.15, 0.7]), nodes, per_width)
    assert charge == pytest.approx([-1.0, 1.5, 11.0])


def test_clipped_template_keeps_the_poly_off_the_channel():
    point = design.load(ROOT / "designs" / "rectifier3_start.toml")
    cell = template.Template(point, shapes=[("Activ", (0, 0, 1000, 1000), None),
                                            ("GatPoly", (400, -200, 700, 1300), "a1")])
    kept = node_capacitance.clipped(cell).shapes
    poly = [box for layer, box, _ in kept if layer == "GatPoly"]
    assert sorted(poly) == [(400, -200, 700, 0), (400, 1000, 700, 1300)]
    assert cell.shapes[1][0] == "GatPoly" and len(cell.shapes) == 2


def test_charge_along_a_fixed_capacitance_follows_the_voltage():
    voltage = cycle(0.14, 0.7, offset=0.2)
    charge = node_capacitance.charge_along(np.full(128, 3e-15), voltage)
    assert node_capacitance.fundamental(charge) == pytest.approx(3e-15 * node_capacitance.fundamental(voltage),
                                                                 rel=1e-9)


def test_charge_along_a_capacitance_that_steps_at_mid_swing_gives_the_mean_in_either_order():
    voltage = cycle(0.1, 0.0)
    low_first = node_capacitance.charge_along(np.where(voltage > 0, 2e-15, 1e-15), voltage)
    high_first = node_capacitance.charge_along(np.where(voltage > 0, 1e-15, 2e-15), voltage)
    assert abs(node_capacitance.fundamental(low_first)) == pytest.approx(
        abs(node_capacitance.fundamental(high_first)), rel=0.02)
    assert abs(node_capacitance.fundamental(low_first)) == pytest.approx(1.5e-15 * 0.1, rel=0.02)
