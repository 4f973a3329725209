import shutil
import subprocess
from pathlib import Path

import pytest

from alevolt import spice

from project import ROOT, deck_block

LEAK = ROOT / "benches" / "leak.sp"


def stage_lines() -> str:
    """The lines of the leak deck that turn the measured a - b of the stages into ab_min and ab_max."""
    return deck_block(LEAK, "let ab[0] = ab1\n", "print ab_min ab_max\n")


def run_stage_lines(tmp_path: Path, differences: list[float]) -> str:
    """ngspice's output of the deck's lines after a tran that measured these a - b, in stage order."""
    if shutil.which("ngspice") is None:
        pytest.fail("alevolt: ngspice is not on PATH", pytrace=False)
    measured = "".join(f"let ab{index + 1} = {value}\n" for index, value in enumerate(differences))
    deck = ("stage differences of the leak deck\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nsetplot const\n"
            "let ab = vector(3)*0\nlet found = vector(2)*0\nlet o1_end = 0.3\nlet o2_end = 0.6\n"
            f"{measured}{stage_lines()}.endc\n.end\n")
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout + done.stderr


@pytest.mark.parametrize("differences", [[0.4732, 0.3867, -0.0166], [-0.0166, 0.3867, 0.4732]])
def test_a_negative_weak_stage_is_the_weakest(tmp_path, differences):
    # ff_hot sample 73730003 of seed 7373, where the deck once printed ab_min 0.3701 = 0.3867 - 0.0166
    printed = spice.figures(run_stage_lines(tmp_path, differences))
    assert printed["ab_min"] == pytest.approx(0.0166)
    assert printed["ab_max"] == pytest.approx(0.4732)


@pytest.mark.parametrize("differences", [[-0.4732, 0.3867, 0.0166], [0.0166, 0.3867, -0.4732]])
def test_a_negative_strong_stage_is_the_strongest(tmp_path, differences):
    printed = spice.figures(run_stage_lines(tmp_path, differences))
    assert printed["ab_min"] == pytest.approx(0.0166)
    assert printed["ab_max"] == pytest.approx(0.4732)


def test_a_missing_difference_is_an_error(tmp_path):
    output = run_stage_lines(tmp_path, [0.4732, 0.3867])
    assert any(line.startswith("Error") for line in output.splitlines())
