import time
from dataclasses import fields, replace

import numpy as np
import pytest

from alevolt import cycle_model, lookup
from alevolt.cycle_model import CONVERGED, NOT_CONVERGED, OUTSIDE, Factors
from alevolt.errors import ModelError

from project import COUPLING, ROOT, candidates

FIXTURE = ROOT / "tests" / "cases" / "lookup"


@pytest.fixture(scope="module")
def devices() -> tuple[lookup.Lookup, lookup.Lookup]:
    return lookup.load("nmos", "tt", FIXTURE), lookup.load("pmos", "tt", FIXTURE)


def switches(devices, factors: Factors = Factors()) -> cycle_model.Switches:
    nmos, pmos = devices
    return cycle_model.Switches(cycle_model.Table(nmos, np.array([0.3]), np.array([1.0]), np.array([10])),
                                cycle_model.Table(pmos, np.array([0.3]), np.array([1.0]), np.array([20])), factors)


@pytest.mark.parametrize("factors", [Factors(), Factors(nmos_threshold=0.05, pmos_threshold=-0.03)])
def test_the_currents_of_one_stage_follow_the_lookup_at_its_phases(devices, factors):
    nmos, pmos = devices
    switching, low, high, swing = 0.46, 0.30, 0.58, 0.22
    found_n, found_p = switches(devices, factors).currents(np.array([[switching]]), np.array([[low]]),
                                                           np.array([[high]]), np.array([[swing]]))
    for phase in (0, 5, 13, 24):
        theta = 2 * np.pi * phase / 32
        a, b = switching + swing * np.sin(theta), switching - swing * np.sin(theta)
        hand_n = 10 * float(nmos.current(0.3, 1.0, b - low - factors.nmos_threshold, a - low, low))
        hand_p = 20 * float(pmos.current(0.3, 1.0, high - b - factors.pmos_threshold, high - a, 0.0))
        assert found_n[0, 0, phase] == pytest.approx(hand_n, rel=1e-9)
        assert found_p[0, 0, phase] == pytest.approx(hand_p, rel=1e-9)

        # MN2 and MP2 (drain b, gate a) at this phase carry what device 1 carries half a cycle later
        second_n = 10 * float(nmos.current(0.3, 1.0, a - low - factors.nmos_threshold, b - low, low))
        second_p = 20 * float(pmos.current(0.3, 1.0, high - a - factors.pmos_threshold, high - b, 0.0))
        assert found_n[0, 0, (phase + 16) % 32] == pytest.approx(second_n, rel=1e-9)
        assert found_p[0, 0, (phase + 16) % 32] == pytest.approx(second_p, rel=1e-9)


def test_the_cycle_means_take_all_32_phases(devices):
    voltages = (np.array([[0.46, 0.2, 0.5]]), np.array([[0.30, 0.0, 0.4]]), np.array([[0.58, 0.35, 0.7]]),
                np.array([[0.22, 0.25, 0.2]]))
    every_n, every_p = switches(devices).currents(*voltages)
    both = cycle_model.Table.stack([switches(devices).nmos, switches(devices).pmos])
    mean_n, mean_p = cycle_model.cycle(both, *voltages, np.zeros((2, 1)))[:, :, 0] @ cycle_model.SHARE
    assert np.allclose(mean_n, every_n.mean(axis=-1), rtol=1e-12, atol=0)
    assert np.allclose(mean_p, every_p.mean(axis=-1), rtol=1e-12, atol=0)


def test_a_trial_that_steps_into_the_next_cell_takes_that_cells_current(devices):
    # the fixture's grid has VGS lines 0.1 V apart and a VDS line at 0.1 V
    nmos, _ = devices
    table = cycle_model.Table(nmos, np.array([0.3]), np.array([1.0]), np.array([10]))
    vgs = np.array([[[0.3 - 4e-6, 0.25]] * 3]) + np.array([0, 1e-5, -1e-5])[None, :, None]
    vds = np.array([[[0.4, 0.1 - 4e-6]] * 3]) + np.array([0, 1e-5, 1e-5])[None, :, None]
    vsb = np.full(vgs.shape, 0.2)
    found = table.trials(vgs, vds, vsb)
    for trial in range(3):
        alone = table.current(vgs[:, trial], vds[:, trial], vsb[:, trial])
        assert np.allclose(found[:, trial], alone, rtol=1e-12, atol=0)
        assert np.allclose(found[0, trial], 10 * nmos.current(0.3, 1.0, vgs[0, trial], vds[0, trial], 0.2), rtol=1e-9)


def test_the_current_conducts_both_ways_over_a_cycle(devices):
    found_n, found_p = switches(devices).currents(np.array([[0.46]]), np.array([[0.30]]), np.array([[0.58]]),
                                                  np.array([[0.22]]))
    for current in (found_n, found_p):
        assert np.max(current) > 0 > np.min(current)


def test_the_solution_meets_its_equations(devices):
    sizes = candidates(2, nmos_fingers=[10, 4], pmos_fingers=[20, 6], pmos_length=[0.3, 0.45])
    solution = cycle_model.solve(sizes, *devices)
    assert list(solution.status) == [CONVERGED, CONVERGED]
    assert np.all(np.abs(solution.residuals) <= cycle_model.TOLERANCE)
    assert np.allclose(solution.current, solution.vout / cycle_model.LOAD, rtol=1e-12)
    assert np.all(solution.vout > 0.2) and np.all(np.diff(solution.outputs, axis=1) > 0)
    assert np.allclose(solution.gains.sum(axis=1), solution.vout)

    # two PMOS carry the load charge into each output, and a's NMOS charge matches its PMOS charge
    load_charge = solution.current / cycle_model.FREQUENCY
    into_output = 2 * (solution.pmos_reverse - solution.pmos_forward)
    assert np.allclose(into_output, load_charge[:, None], rtol=1e-4)
    assert np.allclose(solution.nmos_reverse - solution.nmos_forward, solution.pmos_reverse - solution.pmos_forward,
                       rtol=1e-4)


def test_the_swing_and_the_losses_follow_their_hand_calculation(devices):
    sizes = candidates(1)
    factors = Factors(gate_capacitance=1.5)
    solution = cycle_model.solve(sizes, *devices, factors=factors)
    swing = 0.3 * COUPLING / (COUPLING + 1.5 * 200e-15 + 600e-15)
    assert np.allclose(solution.swing, swing, rtol=1e-12)
    loss = 3 * 20.0 * (2 * np.pi * 900e6 * COUPLING * (0.3 - swing)) ** 2
    assert solution.coupling_loss[0] == pytest.approx(loss, rel=1e-12)
    power = solution.vout[0] ** 2 / 100e3
    assert solution.load_power[0] == pytest.approx(power, rel=1e-9)
    assert solution.pce[0] == pytest.approx(power / (power + solution.dissipation[0] + loss), rel=1e-12)

    # device 2 of each pair dissipates what device 1 does
    low = np.concatenate([[0.0], solution.outputs[0, :2]])
    nmos, pmos = switches(devices).currents(solution.switching, low[None], solution.outputs, solution.swing)
    theta = 2 * np.pi * np.arange(32) / 32
    a = solution.switching[0, :, None] + solution.swing[0, :, None] * np.sin(theta)
    heat = np.mean(nmos[0] * (a - low[:, None]) + pmos[0] * (solution.outputs[0, :, None] - a), axis=1)
    assert solution.dissipation[0] == pytest.approx(2 * np.sum(heat), rel=1e-9)
    assert np.all(heat > 0)


def test_each_factor_moves_the_output_its_own_way(devices):
    sizes = candidates(1)
    plain = cycle_model.solve(sizes, *devices).vout[0]
    for factors in (Factors(nmos_threshold=0.05), Factors(pmos_threshold=0.05), Factors(gate_capacitance=2.0)):
        assert cycle_model.solve(sizes, *devices, factors=factors).vout[0] < plain
    assert cycle_model.solve(sizes, *devices, factors=Factors(nmos_threshold=-0.05)).vout[0] > plain


def test_half_drive_gives_a_lower_output(devices):
    sizes = candidates(1)
    full = cycle_model.solve(sizes, *devices)
    half = cycle_model.solve(sizes, *devices, amplitude=cycle_model.HALF_DRIVE)
    assert half.status[0] == CONVERGED and half.vout[0] < full.vout[0]


@pytest.mark.parametrize("held", [[0.3, 0.6], [0.6, 0.3]])
def test_the_load_line_gives_more_current_at_the_lower_output(devices, held):
    solution = cycle_model.solve(candidates(2), *devices, held=np.array(held))
    assert list(solution.status) == [CONVERGED, CONVERGED]
    assert np.all(np.abs(solution.residuals) <= cycle_model.TOLERANCE)
    assert np.array_equal(solution.vout, held)
    lower = int(np.argmin(held))
    assert solution.current[lower] > solution.current[1 - lower] > 0


def test_the_load_line_through_the_free_output_gives_its_load_current(devices):
    free = cycle_model.solve(candidates(1), *devices)
    held = cycle_model.solve(candidates(1), *devices, held=free.vout)
    assert held.current[0] == pytest.approx(free.vout[0] / cycle_model.LOAD, rel=1e-4)
    assert np.allclose(held.outputs, free.outputs, atol=1e-5)


@pytest.mark.parametrize("name, value", [("nmos_finger_width", 2.01), ("pmos_finger_width", 0.59),
                                         ("nmos_length", 0.129), ("pmos_length", 0.51)])
def test_a_candidate_just_outside_the_lookup_gets_its_status(devices, name, value):
    sizes = candidates(3, **{name: [0.3 if "length" in name else 1.0, value, 0.3 if "length" in name else 1.0]})
    solution = cycle_model.solve(sizes, *devices)
    assert list(solution.status) == [CONVERGED, OUTSIDE, CONVERGED]
    assert np.isnan(solution.vout[1]) and np.all(np.isfinite(solution.vout[[0, 2]]))


@pytest.mark.parametrize("name, value", [("nmos_finger_width", 2.0), ("nmos_finger_width", 0.6),
                                         ("pmos_length", 0.5), ("nmos_length", 0.13)])
def test_a_candidate_on_the_edge_of_the_lookup_is_solved(devices, name, value):
    solution = cycle_model.solve(candidates(1, **{name: [value]}), *devices)
    assert solution.status[0] == CONVERGED


def test_every_candidate_outside_the_lookup_leaves_no_solve(devices):
    solution = cycle_model.solve(candidates(2, nmos_length=[0.05, 2.0]), *devices)
    assert list(solution.status) == [OUTSIDE, OUTSIDE] and np.all(np.isnan(solution.pce))


@pytest.mark.parametrize("fault", ["not numbers", "singular"])
def test_a_failed_jacobian_stays_with_its_own_candidate(devices, monkeypatch, fault):
    sizes = candidates(4, nmos_finger_width=[1.0, 5.0, 1.0, 1.5], nmos_fingers=[10, 10, 10, 6],
                       coupling=np.array([[1.0], [1.0], [0.8], [1.0]]) * np.full((4, 3), COUPLING))
    alone = [cycle_model.solve(sizes.subset(np.array([index])), *devices) for index in (0, 3)]
    planted_swing = 0.3 * 0.8 * COUPLING / (0.8 * COUPLING + 800e-15)
    cycle = cycle_model.cycle

    # the third candidate, known by its smaller coupling MIM, gets currents that are not numbers or that
    # no voltage moves
    def planted(table, switching, low, high, swing, thresholds):
        phases = cycle(table, switching, low, high, swing, thresholds)
        chosen = np.isclose(swing[:, 0], planted_swing, rtol=1e-9)
        if fault == "not numbers":
            phases[0, chosen] = np.nan
        else:
            phases[:, chosen] = 1e-6
        return phases

    monkeypatch.setattr(cycle_model, "cycle", planted)
    solution = cycle_model.solve(sizes, *devices)
    assert list(solution.status) == [CONVERGED, OUTSIDE, NOT_CONVERGED, CONVERGED]
    for index, single in zip((0, 3), alone):
        assert solution.vout[index] == pytest.approx(single.vout[0], rel=1e-12)
        assert solution.pce[index] == pytest.approx(single.pce[0], rel=1e-12)


def corner_groups(devices) -> list[tuple]:
    nmos, pmos = devices
    return [(candidates(2, nmos_fingers=[10, 4], pmos_length=[0.3, 0.45]), nmos, pmos, Factors()),
            (candidates(3, pmos_fingers=[20, 8, 30]), nmos, pmos,
             Factors(nmos_threshold=0.04, pmos_threshold=-0.02, gate_capacitance=1.3))]


def assert_same(found: cycle_model.Solution, alone: cycle_model.Solution) -> None:
    for field in fields(cycle_model.Solution):
        if field.name == "status":
            assert list(getattr(found, field.name)) == list(getattr(alone, field.name))
        else:
            np.testing.assert_allclose(getattr(found, field.name), getattr(alone, field.name), rtol=1e-12, atol=0)


@pytest.mark.parametrize("held", [None, [np.array([0.5, 0.4]), np.array([0.3, 0.6, 0.5])]])
def test_a_solve_of_several_corners_gives_each_group_its_own_solve(devices, held):
    groups = corner_groups(devices)
    together = cycle_model.solve_corners(groups, held=held)
    assert len(together) == len(groups)
    for index, (found, (sizes, nmos, pmos, factors)) in enumerate(zip(together, groups)):
        alone = cycle_model.solve(sizes, nmos, pmos, held=None if held is None else held[index], factors=factors)
        assert np.all(alone.status == CONVERGED)
        assert_same(found, alone)


def test_a_candidate_outside_the_lookup_in_one_group_leaves_the_others_solved(devices):
    nmos, pmos = devices
    groups = corner_groups(devices)
    groups[0] = (candidates(2, nmos_finger_width=[1.0, 5.0]), nmos, pmos, Factors())
    groups.append((candidates(1, pmos_length=[0.6]), nmos, pmos, Factors()))
    first, second, third = cycle_model.solve_corners(groups)
    assert list(first.status) == [CONVERGED, OUTSIDE] and list(third.status) == [OUTSIDE]
    assert np.isnan(first.pce[1]) and np.isnan(third.pce[0])
    assert_same(second, cycle_model.solve(*groups[1][:3], factors=groups[1][3]))
    assert first.vout[0] == pytest.approx(cycle_model.solve(candidates(1), nmos, pmos).vout[0], rel=1e-12)


def test_lookups_of_other_voltage_axes_are_not_solved_together(devices):
    nmos, pmos = devices
    shifted = lookup.Lookup(replace(nmos.grid, gate=nmos.grid.gate + 0.05))
    with pytest.raises(ModelError, match="axes"):
        cycle_model.solve_corners([(candidates(1), nmos, pmos, Factors()), (candidates(1), shifted, pmos, Factors())])


def test_a_solve_of_several_corners_takes_one_array_of_held_outputs_a_group(devices):
    with pytest.raises(ModelError, match="held outputs for 2 groups"):
        cycle_model.solve_corners(corner_groups(devices), held=[np.array([0.5, 0.4])])


def test_a_candidate_that_needs_more_steps_than_the_count_is_not_converged(devices, monkeypatch):
    monkeypatch.setattr(cycle_model, "ITERATIONS", 1)
    solution = cycle_model.solve(candidates(2), *devices)
    assert list(solution.status) == [NOT_CONVERGED, NOT_CONVERGED]
    assert np.all(np.isfinite(solution.vout))


@pytest.mark.parametrize("changes, message", [
    ({"coupling": np.full((2, 2), COUPLING)}, "shape"),
    ({"nmos_length": np.full(3, 0.3)}, "holds 3 candidates"),
    ({"node_other": [[600e-15, np.nan, 600e-15]] * 2}, "not numbers"),
    ({"nmos_fingers": [10, 0]}, "not above zero"),
    ({"node_gates": [[0, 0, -1e-18]] * 2}, "below zero"),
])
def test_garbled_candidates_fail(changes, message):
    with pytest.raises(ModelError, match=message):
        candidates(2, **changes)


def test_a_gate_share_of_zero_is_taken(devices):
    assert cycle_model.solve(candidates(1, node_gates=[[0, 0, 0]]), *devices).status[0] == CONVERGED


@pytest.mark.parametrize("arguments, message", [
    ({"amplitude": 0.0}, "amplitude"),
    ({"amplitude": float("nan")}, "amplitude"),
    ({"held": np.array([0.5])}, "held"),
    ({"held": np.array([0.5, np.inf])}, "held"),
])
def test_garbled_drive_or_held_outputs_fail(devices, arguments, message):
    with pytest.raises(ModelError, match=message):
        cycle_model.solve(candidates(2), *devices, **arguments)


@pytest.mark.parametrize("changes, message", [({"gate_capacitance": 0.0}, "gate_capacitance"),
                                              ({"nmos_threshold": float("nan")}, "nmos_threshold")])
def test_garbled_factors_fail(changes, message):
    with pytest.raises(ModelError, match=message):
        Factors(**changes)


def test_fourteen_candidates_on_the_full_lookup():
    nmos, pmos = lookup.load("nmos", "tt"), lookup.load("pmos", "tt")
    rng = np.random.default_rng(1)
    count = 14
    length = rng.uniform(0.13, 0.6, count)
    width = rng.uniform(0.6, 5.0, count)
    fingers = rng.integers(2, 20, count)
    sizes = candidates(count, coupling=np.repeat(rng.uniform(0.3e-12, 5e-12, count)[:, None], 3, axis=1),
                       nmos_length=length, nmos_finger_width=width, nmos_fingers=fingers,
                       pmos_length=length * rng.uniform(1.0, 3.0, count), pmos_finger_width=width,
                       pmos_fingers=fingers + rng.integers(0, 20, count))
    start = time.perf_counter()
    solution = cycle_model.solve(sizes, nmos, pmos)
    elapsed = time.perf_counter() - start
    print(f"solve of {count} candidates took {1e3 * elapsed:.1f} ms, {1e3 * elapsed / count:.2f} ms a candidate")
    assert np.all(solution.status == CONVERGED)
