import numpy as np
import pytest

from alevolt import discharge, fit, lookup
from alevolt.cycle_model import CONVERGED, NOT_CONVERGED, OUTSIDE, Factors, Table
from alevolt.discharge import NOT_LATCHED
from alevolt.errors import ModelCheckError, ModelError

from project import ROOT, candidates

FIXTURE = ROOT / "tests" / "cases" / "lookup"
VDD = 1.2


@pytest.fixture(scope="module")
def devices() -> tuple[lookup.Lookup, lookup.Lookup]:
    return lookup.load("nmos", "tt", FIXTURE), lookup.load("pmos", "tt", FIXTURE)


MIXED = {"nmos_fingers": [10, 4, 30], "pmos_fingers": [20, 6, 10], "pmos_length": [0.3, 0.45, 0.2]}


@pytest.mark.parametrize("factors", [Factors(), Factors(nmos_threshold=0.04, pmos_threshold=-0.03)])
def test_the_balance_of_stage_2_follows_the_lookup(devices, factors):
    nmos, pmos = devices
    a1, b1, a2, b2, a3, b3, o1, o2 = unknowns = np.array([0.37, 0.03, 0.78, 0.42, 1.19, 0.81, 0.40, 0.80])
    kinds = (discharge.Devices.of(nmos, np.array([0.3]), np.array([1.0]), np.array([10])),
             discharge.Devices.of(pmos, np.array([0.3]), np.array([1.0]), np.array([20])))
    found, _ = discharge.balances(*discharge.device_currents(*kinds, factors,
                                                             *discharge.node_voltages(unknowns[None], VDD)))

    # the channel current, then the gate current into the source and into the drain
    def nmos_currents(gate, drain, source):
        voltages = (gate - source, drain - source, source)
        channel = nmos.current(0.3, 1.0, voltages[0] - factors.nmos_threshold, *voltages[1:])
        return [10 * float(value) for value in (channel, *nmos.gate_current(0.3, 1.0, *voltages))]

    # the mirror image: the gate current comes from the source and from the drain
    def pmos_currents(gate, drain, source):
        voltages = (source - gate, source - drain, 0.0)
        channel = pmos.current(0.3, 1.0, voltages[0] - factors.pmos_threshold, *voltages[1:])
        return [20 * float(value) for value in (channel, *pmos.gate_current(0.3, 1.0, *voltages))]

    first_n, second_n = nmos_currents(b2, a2, o1), nmos_currents(a2, b2, o1)
    first_p, second_p = pmos_currents(b2, a2, o2), pmos_currents(a2, b2, o2)
    into_a2 = (first_p[0] - first_p[2] - first_n[0] + first_n[2] + second_p[1] + second_p[2]
               - second_n[1] - second_n[2])
    into_b2 = (second_p[0] - second_p[2] - second_n[0] + second_n[2] + first_p[1] + first_p[2]
               - first_n[1] - first_n[2])
    assert found[0, 2] == pytest.approx(into_a2, rel=1e-9)
    assert found[0, 3] == pytest.approx(into_b2, rel=1e-9)

    # o1 feeds stage 2's NMOS sources and stage 1's PMOS sources
    stage_1 = [pmos_currents(b1, a1, o1), pmos_currents(a1, b1, o1)]
    into_o1 = sum(device[0] + device[1] for device in (first_n, second_n)) - sum(device[0] + device[1]
                                                                                for device in stage_1)
    assert found[0, 6] == pytest.approx(into_o1, rel=1e-9)
    assert into_a2 != pytest.approx(first_p[0] - first_n[0], rel=1e-6)


def test_the_same_current_flows_through_every_stage(devices):
    solution = discharge.solve(candidates(3, **MIXED), *devices, VDD)
    assert list(solution.status) == [CONVERGED] * 3
    assert np.allclose(solution.stage_currents, solution.current[:, None], rtol=1e-6, atol=0)
    assert np.all(solution.current > 0) and np.all(np.diff(solution.outputs, axis=1) > 0)
    assert np.all(np.abs(solution.a - solution.b)[:, -1] > 0.7)


def test_a_candidate_just_outside_the_lookup_gets_its_status(devices):
    sizes = candidates(3, nmos_length=[0.3, 0.129, 0.3], pmos_finger_width=[1.0, 1.0, 2.01])
    solution = discharge.solve(sizes, *devices, VDD)
    assert list(solution.status) == [CONVERGED, OUTSIDE, OUTSIDE]
    assert np.all(np.isnan(solution.current[1:]))


def test_a_failed_candidate_leaves_the_others_as_they_are_alone(devices, monkeypatch):
    sizes = candidates(3, **MIXED)
    alone = [discharge.solve(sizes.subset(np.array([index])), *devices, VDD) for index in (0, 2)]
    latched = discharge.latched_start

    def planted(count, vdd):
        start = latched(count, vdd)
        start[1] = np.nan
        return start

    monkeypatch.setattr(discharge, "latched_start", planted)
    solution = discharge.solve(sizes, *devices, VDD)
    assert list(solution.status) == [CONVERGED, NOT_CONVERGED, CONVERGED]
    for index, one in zip((0, 2), alone):
        assert solution.current[index] == pytest.approx(one.current[0], rel=1e-12)
        assert np.allclose(solution.outputs[index], one.outputs[0], rtol=1e-12, atol=0)


def test_too_few_steps_leave_every_candidate_not_converged(devices, monkeypatch):
    monkeypatch.setattr(discharge, "ITERATIONS", 0)
    assert list(discharge.solve(candidates(2), *devices, VDD).status) == [NOT_CONVERGED] * 2


def test_a_start_with_a_and_b_together_ends_on_the_saddle(devices, monkeypatch):
    monkeypatch.setattr(discharge, "latched_start", lambda count, vdd: np.tile(
        [0.2, 0.2, 0.6, 0.6, 1.0, 1.0, 0.4, 0.8], (count, 1)))
    solution = discharge.solve(candidates(1), *devices, VDD)
    assert solution.status[0] == NOT_LATCHED
    assert np.all(solution.latch_gains > 1)


@pytest.mark.parametrize("vdd", [None, "high", float("nan"), -1.2])
def test_a_garbled_vdd_fails_in_one_line(devices, vdd):
    with pytest.raises(ModelError, match="vdd is") as raised:
        discharge.solve(candidates(1), *devices, vdd)
    assert "\n" not in str(raised.value)


def test_a_point_gives_its_discharge_against_the_simulated_one(devices):
    values = {"finger_width": 1.5, "fingers": 10, "pmos_offset": 10, "length": 0.2, "length_ratio": 2.0,
              "coupling_side": 30.0, "smoothing_side": 20.0}
    points = [fit.Point("1_0", values, {"idis_tt": 2.0}), fit.Point("1_1", values, {})]
    found = discharge.errors(points, "tt", lookups=FIXTURE)
    model = 1e9 * discharge.solve(discharge.candidates_of(points[:1]), *devices, VDD).current[0]
    assert [error.point for error in found] == ["1_0"]
    assert found[0].predicted == pytest.approx(model, rel=1e-12)
    with pytest.raises(ModelCheckError, match="no discharge at ss_cold"):
        discharge.errors(points, "ss_cold", lookups=FIXTURE)
