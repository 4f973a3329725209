import importlib.util
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from alevolt import cycle_inputs, cycle_model
from alevolt.cycle_model import CONVERGED, NOT_CONVERGED

from project import ROOT, command, one_line_failure

SCRIPT = ROOT / "scripts" / "node_window.py"
specification = importlib.util.spec_from_file_location("node_window", SCRIPT)
node_window = importlib.util.module_from_spec(specification)
specification.loader.exec_module(node_window)

VOLTS_PER_FARAD = 1e12


def candidates(node_gates: list[float]) -> cycle_model.Candidates:
    count = len(node_gates)
    staged, single = np.ones((count, 3)), np.ones(count)
    return cycle_model.Candidates(coupling=1e-12 * staged, node_gates=np.outer(node_gates, [1, 1, 1]),
                                  node_other=1e-13 * staged, coupling_resistance=10 * staged,
                                  nmos_length=0.3 * single, nmos_finger_width=single, nmos_fingers=single,
                                  pmos_length=0.3 * single, pmos_finger_width=single, pmos_fingers=single)


def row(found: cycle_model.Candidates, index: int, node_gates: float) -> dict[str, np.ndarray]:
    one = {name: np.array(getattr(found, name)[[index]]) for name in cycle_inputs.KEYS}
    one["node_gates"][:] = node_gates
    return one


def test_each_candidate_stops_once_its_gains_stop_moving():
    # The gains read the node's gates in pF as volts. Candidate 0 keeps its window, candidate 1 moves to 0.2 V in
    # one pass, candidate 2 halves its way to 0.2 V on every pass and candidate 3 does not converge.
    start = candidates([0.3e-12, 0.3e-12, 0.3e-12, 0.3e-12])
    rules = {0: lambda gain: gain, 1: lambda gain: 0.2, 2: lambda gain: gain / 2 + 0.1}
    calls = []

    def solve(found):
        gains = VOLTS_PER_FARAD * found.node_gates
        status = np.array([CONVERGED] * 3 + [NOT_CONVERGED], dtype=object)
        gains[3] = np.nan
        return SimpleNamespace(gains=gains, status=status)

    def rebuild(index, gains):
        calls.append(index)
        return row(start, index, rules[index](gains[0]) / VOLTS_PER_FARAD)

    settled = node_window.settle(start, solve, rebuild)
    assert list(settled.passes) == [1, 2, node_window.PASSES, 0]
    assert list(settled.ends) == ["settled", "settled", "moving", "failed"]
    assert sorted(calls) == [0, 1, 1] + [2] * node_window.PASSES
    assert settled.candidates.node_gates[1, 0] == 0.2 / VOLTS_PER_FARAD
    assert start.node_gates[1, 0] == 0.3e-12


def test_a_gain_below_zero_reaches_the_inputs_as_zero():
    start = candidates([0.1e-12])
    received = []

    def solve(found):
        return SimpleNamespace(gains=np.array([[-0.004, 0.1, 0.2]]), status=np.array([CONVERGED], dtype=object))

    def rebuild(index, gains):
        received.append(gains)
        return row(start, index, 0.1e-12)

    assert list(node_window.settle(start, solve, rebuild).ends) == ["settled"]
    assert received == [(0.0, 0.1, 0.2)]


def test_a_missing_point_file_fails_in_one_line(tmp_path: Path):
    done = command([sys.executable, str(SCRIPT), "--fit", str(tmp_path / "missing.csv")])
    one_line_failure(done, "no sample points at")
