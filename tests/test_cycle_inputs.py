import numpy as np
import pytest

from alevolt import characterise, cycle_inputs, design, extract, spice
from alevolt.errors import DeviceTableError, KitError, ModelError, ParasiticError

from project import DESIGN

SWINGS = np.array([0.3, 0.6, 0.9, 1.2])


def planted_charge(lengths=(0.1, 0.3, 3.0), corners=("tt", "ss_cold", "ff_hot")) -> characterise.GateCharge:
    """Qg / (VG W L) that makes the charge per um of width (0.5 + 5 L) fC for every 0.3 V of swing, 1 fC at
    0.1 um and 2 fC at 0.3 um."""
    grid = np.array([[(0.5 + 5 * length) * 1e-15 * (swing / 0.3) / (swing * length) for swing in SWINGS]
                     for length in lengths])
    return characterise.GateCharge({(kind, corner): grid for kind in ("nmos", "pmos") for corner in corners},
                                   np.array(lengths), SWINGS)


def planted_estimate(point: design.Design, wiring: dict[tuple[str, str], float] | None = None,
                     stacks: dict[str, float] | None = None) -> extract.Estimate:
    estimate = extract.Estimate()
    for device in point.devices:
        if device.kind != "mim":
            estimate.devices[device.name] = {"as": 2e-12, "ad": 2e-12, "ps": 30e-6, "pd": 30e-6, "rgate": 10.0}
    for net in point.nets:
        estimate.add(net, "vss", 20e-15)
    for (one, other), farad in (wiring or {}).items():
        estimate.add(one, other, farad)
    for stage in range(1, 4):
        for side in ("a", "b"):
            estimate.stack_resistance[f"{side}{stage}"] = (stacks or {}).get(f"{side}{stage}", 3.0)
    return estimate


@pytest.fixture
def starting() -> design.Design:
    return design.load(DESIGN)


def test_keys_and_shapes(kit, starting):
    one = cycle_inputs.inputs(starting, "tt", planted_estimate(starting), planted_charge())
    assert tuple(one) == cycle_inputs.KEYS
    for name in cycle_inputs.PER_STAGE:
        assert one[name].shape == (1, 3)
    for name in set(cycle_inputs.KEYS) - set(cycle_inputs.PER_STAGE):
        assert one[name].shape == (1,)
    both = cycle_inputs.stack([one, one])
    assert both["node_gates"].shape == (2, 3)
    assert both["pmos_fingers"].shape == (2,)


def test_device_geometry(kit):
    values = {"finger_width": 2.75, "fingers": 15, "pmos_offset": 4, "length": 0.14, "length_ratio": 2.65,
              "coupling_side": 26.58, "smoothing_side": 13.53}
    point = design.from_mapping({"cell": "rectifier3", "parameters": values})
    one = cycle_inputs.inputs(point, "tt", planted_estimate(point), planted_charge())
    assert one["nmos_fingers"][0] == 15 and one["pmos_fingers"][0] == 19
    assert one["nmos_length"][0] == 0.14 and one["pmos_length"][0] == 0.37
    assert one["nmos_finger_width"][0] == one["pmos_finger_width"][0] == 2.75


def test_coupling_by_hand(kit, starting):
    # 40 um MIM at typ: 1.5 fF/um2 x 1600 um2 + 0.04 fF/um x 160 um = 2406.4 fF
    one = cycle_inputs.inputs(starting, "tt", planted_estimate(starting), planted_charge())
    assert one["coupling"] == pytest.approx(np.full((1, 3), 2406.4e-15), rel=1e-9)


def test_wiring_between_a_and_b_counts_twice(kit, starting):
    corner = spice.corners()["tt"]
    plain = planted_estimate(starting)
    between = planted_estimate(starting, {("a1", "b1"): 7e-15})
    to_ground = planted_estimate(starting, {("a1", "o2"): 7e-15})
    parts = [cycle_inputs.node_parts(starting, estimate, corner, 1, "a1", planted_charge(), 0.25, (0.5,) * 3)
             for estimate in (plain, between, to_ground)]
    assert parts[1][1] - parts[0][1] == pytest.approx(14e-15, rel=1e-9)
    assert parts[2][1] - parts[0][1] == pytest.approx(7e-15, rel=1e-9)
    assert parts[1][0] == parts[0][0]


def test_gate_charge_per_width_linear_in_length_by_hand():
    # at 0.15 um, a quarter of the way from 0.1 to 0.3 um: 1 + (2 - 1) / 4 = 1.25 fC per um at 0.3 V
    row = cycle_inputs.gate_charge_per_width(planted_charge(), "nmos", "tt", 0.15)
    assert row == pytest.approx(np.array([0, 1.25, 2.5, 3.75, 5.0]) * 1e-15, rel=1e-12)


def test_gate_charge_of_the_kit_between_two_lengths_by_hand():
    # NMOS at tt, 0.3 V: 0.13 um x 0.3 V x 10.1598 fF/um2 = 0.39623 fC/um and 0.22 um x 0.3 V x 6.76917 fF/um2
    # = 0.44677 fC/um, so a third of the way at 0.16 um gives 0.41308 fC/um
    row = cycle_inputs.gate_charge_per_width(characterise.load_gate_charge(), "nmos", "tt", 0.16)
    assert row[1] == pytest.approx(0.41308e-15, rel=1e-4)


def test_gate_capacitance_of_a_straight_charge_is_its_slope():
    # 1.25 fC per um and 0.3 V over 4 um of width
    value = cycle_inputs.gate_capacitance(planted_charge(), "nmos", "tt", 0.15, 4.0, 0.3, 0.25)
    assert value == pytest.approx(4 * 1.25e-15 / 0.3, rel=1e-9)


@pytest.mark.parametrize("length", [0.1 - 1e-6, 3.0 + 1e-6])
def test_length_just_outside_the_gate_charge_table_fails(length):
    with pytest.raises(DeviceTableError, match="outside the gate charge table") as error:
        cycle_inputs.gate_charge_per_width(planted_charge(), "pmos", "tt", length)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("length", [0.1, 3.0])
def test_length_at_the_gate_charge_table_ends_passes(length):
    assert cycle_inputs.gate_charge_per_width(planted_charge(), "pmos", "tt", length)[0] == 0


def test_point_outside_the_gate_charge_table_fails_in_one_line(kit, starting):
    narrow = planted_charge(lengths=(0.1, 0.29))
    with pytest.raises(DeviceTableError, match="0.3 um lies outside the gate charge table") as error:
        cycle_inputs.inputs(starting, "tt", planted_estimate(starting), narrow)
    assert "\n" not in str(error.value)


def test_corner_missing_from_the_gate_charge_table_fails(kit, starting):
    with pytest.raises(DeviceTableError, match="no nmos at ss_cold"):
        cycle_inputs.inputs(starting, "ss_cold", planted_estimate(starting), planted_charge(corners=("tt",)))


def test_gate_swing_past_the_table_fails():
    with pytest.raises(DeviceTableError, match="past the gate charge table"):
        cycle_inputs.gate_capacitance(planted_charge(), "nmos", "tt", 0.15, 4.0, 0.6, 0.6 + 1e-6)


@pytest.mark.parametrize("larger", ["a2", "b2"])
def test_the_larger_node_of_a_stage_stands_for_both(kit, starting, larger):
    estimate = planted_estimate(starting, {(larger, "vss"): 30e-15})
    one = cycle_inputs.inputs(starting, "tt", estimate, planted_charge())
    other = cycle_inputs.inputs(starting, "tt", planted_estimate(starting, {("a2", "vss"): 30e-15}),
                                planted_charge())
    assert one["node_other"][0, 1] == pytest.approx(other["node_other"][0, 1], rel=1e-6)
    assert one["node_other"][0, 1] > one["node_other"][0, 0] + 25e-15


@pytest.mark.parametrize("stacks", [{"a3": 5.0, "b3": 4.0}, {"a3": 4.0, "b3": 5.0}])
def test_the_larger_stack_of_a_stage_stands_for_both(kit, starting, stacks):
    one = cycle_inputs.inputs(starting, "tt", planted_estimate(starting, stacks=stacks), planted_charge())
    assert one["coupling_resistance"][0].tolist() == [3.0, 3.0, 5.0]


def test_missing_stack_fails(kit, starting):
    estimate = planted_estimate(starting)
    del estimate.stack_resistance["b2"]
    with pytest.raises(ParasiticError, match="no coupling stack on b2"):
        cycle_inputs.inputs(starting, "tt", estimate, planted_charge())


def test_missing_diffusion_fails(kit, starting):
    estimate = planted_estimate(starting)
    del estimate.devices["MP1_1"]
    with pytest.raises(ParasiticError, match="no diffusion of MP1_1"):
        cycle_inputs.inputs(starting, "tt", estimate, planted_charge())


def test_garbled_gains_and_corner_fail(kit, starting):
    for gains in [(0.5, 0.5), (0.5, -0.01, 0.5), (0.5, float("nan"), 0.5)]:
        with pytest.raises(ModelError, match="not 3 voltages"):
            cycle_inputs.inputs(starting, "tt", planted_estimate(starting), planted_charge(), gains=gains)
    with pytest.raises(ModelError, match="no corner named typ"):
        cycle_inputs.inputs(starting, "typ", planted_estimate(starting), planted_charge())


def test_a_loaded_window_takes_less_gate(kit, starting):
    charge = characterise.load_gate_charge()
    unloaded = cycle_inputs.inputs(starting, "tt", planted_estimate(starting), charge)
    loaded = cycle_inputs.inputs(starting, "tt", planted_estimate(starting), charge, gains=(0.3,) * 3)
    assert np.all(loaded["node_gates"] < unloaded["node_gates"])


def test_stack_of_wrong_candidates_fails(kit, starting):
    one = cycle_inputs.inputs(starting, "tt", planted_estimate(starting), planted_charge())
    with pytest.raises(ModelError, match="no candidates"):
        cycle_inputs.stack([])
    with pytest.raises(ModelError, match="wrong keys, 'coupling'"):
        cycle_inputs.stack([one, {name: value for name, value in one.items() if name != "coupling"}])
    with pytest.raises(ModelError, match="shape"):
        cycle_inputs.stack([one, {**one, "node_gates": one["node_gates"][0]}])


def test_describing_function_of_a_straight_charge_is_its_slope():
    assert cycle_inputs.describing(lambda voltage: 3e-15 * voltage, 0.4, 0.2) == pytest.approx(3e-15, rel=1e-12)


def test_overlap_depletes_below_its_flat_band_only(kit):
    voltage, held = cycle_inputs.overlap_table("nmos", "tt", 27.0)
    figures = cycle_inputs.card("nmos", "tt", 1)
    slope = np.gradient(held, voltage) / figures.overlap_per_width
    assert slope[np.searchsorted(voltage, 0.5)] > 0.9
    assert slope[np.searchsorted(voltage, -0.5)] < 0.9


def test_overlap_swing_past_its_grid_fails(kit, starting):
    device = starting.devices[0]
    corner = spice.corners()["tt"]
    assert cycle_inputs.overlaps(device, corner, 0.75, 0.0, True) > 0
    with pytest.raises(ParasiticError, match="past the overlap's 1.5 V"):
        cycle_inputs.overlaps(device, corner, 0.75 + 1e-6, 0.0, True)


def test_junction_forward_past_its_built_in_fails():
    charge = cycle_inputs.junction_charge(1e-3, 0.7, 0.3)
    assert charge(np.array([0.69]))[0] > 0
    with pytest.raises(ParasiticError, match="past its built-in"):
        charge(np.array([0.0, 0.7]))


@pytest.mark.parametrize("expression, value", [("2e-16 / ng", 0.5e-16),
                                               ("2.9423e-08 -((1-pre_layout)*9e-09 )", 2.9423e-8)])
def test_card_expressions(expression, value):
    assert cycle_inputs.evaluate(expression, {"ng": 4.0, "pre_layout": 1.0}) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("expression", ["ng > 0 ? 1 : 0", "width * 2", "__import__('os')", "1 +"])
def test_garbled_card_expressions_fail(expression):
    with pytest.raises(KitError, match="model card's expression"):
        cycle_inputs.evaluate(expression, {"ng": 4.0})


def test_missing_card_fails(tmp_path):
    (tmp_path / "sg13g2_moslv_parm.lib").write_text(".model sg13g2_lv_nmos_psp psp103va type = +1\n")
    (tmp_path / "cornerMOSlv.lib").write_text(".LIB mos_tt\n.ENDL mos_tt\n")
    with pytest.raises(KitError, match="no pmos model card at mos_tt"):
        cycle_inputs.card_text(tmp_path, "pmos", "tt")
    with pytest.raises(KitError, match="cannot read"):
        cycle_inputs.card_text(tmp_path / "none", "nmos", "tt")


def test_garbled_study_log_fails(tmp_path):
    log = tmp_path / "log.txt"
    log.write_text("run\npoint, length (um), node, amplitude (mV), then in fF: implied, x\n1_6, 0.14, a1, 221.9\n")
    with pytest.raises(ParasiticError, match="holds no implied node"):
        cycle_inputs.implied(log)
    log.write_text("run\nsomething else\n")
    with pytest.raises(ParasiticError, match="not a log"):
        cycle_inputs.implied(log)
    with pytest.raises(ParasiticError, match="no study log"):
        cycle_inputs.implied(tmp_path / "none.txt")
