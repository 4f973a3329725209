import shutil
import subprocess
from pathlib import Path

import pytest

from alevolt import spice

from project import ROOT, deck_block

DC = ROOT / "benches" / "dc.sp"
GOALS = {"settle_mv": 2, "settle_share": 0.005, "settle_points": 0.5}


def settling_lines() -> str:
    """The lines of the dc deck that turn the measured moves into the settling figures and the retry's test."""
    return deck_block(DC, "  * each node's move as a share of its goal", "  let moved = ")


def settling(tmp_path: Path, measured: dict[str, float]) -> dict[str, float]:
    """The deck's settling figures and its count of goals missed, for measured values and moves."""
    if shutil.which("ngspice") is None:
        pytest.fail("alevolt: ngspice is not on PATH", pytrace=False)
    given = "".join(f"let {name} = {value}\n" for name, value in {**GOALS, **measured}.items())
    deck = ("settling of the dc deck\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n"
            f"{given}{settling_lines()}print vout_settling o1_settling o2_settling moved\n.endc\n.end\n")
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    if any(line.startswith("Error") for line in (done.stdout + done.stderr).splitlines()):
        raise spice.SimulationError(done.stdout + done.stderr)
    return spice.figures(done.stdout)


def still(**changes) -> dict[str, float]:
    measured = {"vout_last": 1.2, "o1_last": 0.4, "o2_last": 0.8, "vout_change": 0.1, "o1_change": 0.1,
                "o2_change": 0.1, "pce_change": 0.1}
    measured.update(changes)
    return measured


@pytest.mark.parametrize("changes, moved", [
    ({}, 0),
    ({"vout_change": 1.99}, 0),
    ({"vout_change": 2.01}, 1),
    ({"o1_last": 0.3, "o1_change": 1.49}, 0),
    ({"o1_last": 0.3, "o1_change": 1.51}, 1),
    ({"o2_change": 2.01}, 1),
    ({"pce_change": 0.49}, 0),
    ({"pce_change": 0.51}, 1),
    ({"vout_change": 2.01, "pce_change": 0.51}, 2),
])
def test_the_retry_follows_each_goal_just_inside_and_just_past(tmp_path, changes, moved):
    printed = settling(tmp_path, still(**changes))
    assert printed["moved"] == moved


def test_the_share_of_the_goal_takes_the_tighter_part(tmp_path):
    printed = settling(tmp_path, still(o1_last=0.3, o1_change=0.75, vout_change=1.0))
    assert printed["o1_settling"] == pytest.approx(50.0)
    assert printed["vout_settling"] == pytest.approx(50.0)


def test_a_node_at_zero_never_counts_as_settled(tmp_path):
    printed = settling(tmp_path, still(o1_last=0.0, o1_change=0.0001))
    assert printed["moved"] == 1


def test_a_missing_move_is_an_error(tmp_path):
    measured = still()
    del measured["o2_change"]
    with pytest.raises(spice.SimulationError):
        settling(tmp_path, measured)
