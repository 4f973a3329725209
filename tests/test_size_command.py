import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from alevolt.errors import FitFailed
from alevolt.sizing import common

from project import ROOT, command, one_line_failure

STUB = ROOT / "tests" / "stub_sizing.py"
PATHS = f"{ROOT}{os.pathsep}{ROOT / 'tests'}"


def stub_command(tmp_path: Path, *arguments: str) -> list[str]:
    return [sys.executable, str(STUB), "size", "--out", str(tmp_path / "stub.toml"), "--work", str(tmp_path / "runs"),
            *arguments]


def alive(pid: int) -> bool:
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except FileNotFoundError:
        return False
    return state not in ("Z", "X")


@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT])
def test_workers_and_their_runs_end_with_the_command(tmp_path: Path, number: int, kit):
    pids = tmp_path / "pids"
    pids.mkdir()
    environment = {**os.environ, "STUB_PIDS": str(pids), "PYTHONPATH": PATHS}
    main = subprocess.Popen(stub_command(tmp_path, "--workers", "2", "--budget", "12"), cwd=ROOT, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    try:
        deadline = time.monotonic() + 60
        while len(list(pids.glob("child_*"))) < 2 and time.monotonic() < deadline:
            time.sleep(0.2)
        assert len(list(pids.glob("child_*"))) >= 2, "the stub started no runs"
        time.sleep(0.5)
        main.send_signal(number)
        _, stderr = main.communicate(timeout=30)
    finally:
        if main.poll() is None:
            main.kill()
    assert main.returncode == 128 + number
    assert stderr.strip().splitlines()[-1] == f"alevolt: stopped by {signal.Signals(number).name}"

    started = [int(path.name.split("_")[1]) for pattern in ("worker_*", "child_*") for path in pids.glob(pattern)]
    time.sleep(3)
    assert [pid for pid in started if alive(pid)] == []


@pytest.mark.parametrize("arguments, message", [
    (["--budget", "11"], "--budget 11 is below 12"),
    (["--budget", "0"], "--budget 0 is below 12"),
    (["--budget", "-5"], "--budget -5 is below 12"),
    (["--workers", "0"], "--workers 0 is below 1"),
    (["--seed", "-1"], "--seed -1 is below 0"),
])
def test_a_budget_or_count_below_its_limit_is_refused_in_one_line(tmp_path: Path, arguments: list[str],
                                                                  message: str):
    done = command(stub_command(tmp_path, *arguments), PYTHONPATH=PATHS, STUB_PIDS=str(tmp_path))
    one_line_failure(done, message)
    assert not (tmp_path / "runs").exists()


def test_the_least_budgets_of_the_help_are_the_loop_s():
    done = command([sys.executable, "-m", "alevolt", "size", "--help"])
    text = " ".join(done.stdout.split())
    assert f"at least {common.MINIMUM_BUDGET};" in text
    assert f"a model round needs {common.Settings().least_useful}" in text


@pytest.mark.parametrize("budget, told, unused", [(12, True, True), (16, True, False), (17, False, False)])
def test_a_budget_too_small_for_a_model_round_is_named(tmp_path: Path, budget: int, told: bool, unused: bool):
    from test_synthesis import Stub, sized

    lines = []
    sizing, _ = sized(Stub(), tmp_path, common.Settings(budget=budget, seed=3, generations=4), lines=lines)
    assert any("the least that reaches a model round" in line for line in lines) == told
    assert any(line.startswith("round ") for line in lines) != told
    assert any("the model was never used" in line for line in lines) == unused
    assert (sizing.model_share() == 0) == unused


def test_a_run_whose_fit_never_succeeds_says_why_the_model_was_not_used(tmp_path: Path):
    from test_synthesis import Stub, sized

    class Unfitted(Stub):
        def fit(self, evaluations, incumbent, delta, previous):
            raise FitFailed("9 points with settled dc runs, fewer than twice the 5 factors")

    lines = []
    sized(Unfitted(), tmp_path, common.Settings(budget=40, seed=3, generations=4), lines=lines)
    assert "the model was never used: no fit (9 points with settled dc runs" in lines[-1]


def test_progress_comes_a_line_a_point_and_a_resume_counts_its_rows(tmp_path: Path, kit):
    environment = {"PYTHONPATH": PATHS, "STUB_SLEEP": "0", "STUB_PIDS": str(tmp_path)}
    first = command(stub_command(tmp_path, "--budget", "12", "--workers", "2"), **environment)
    assert first.returncode == 1, first.stderr
    points = [line for line in first.stdout.splitlines() if line.startswith("point ")]
    assert len(points) == 12
    assert points[0].startswith("point 0 (start): 1 of 12 simulated, stub; runs dc 1;")
    assert first.stderr.strip().splitlines()[-1].startswith("alevolt: no simulated point is feasible")
    assert (tmp_path / "stub.png").is_file()

    again = command(stub_command(tmp_path, "--resume", str(tmp_path / "stub.csv"), "--workers", "2"),
                    **environment)
    assert "rows taken from it" in again.stdout
    assert again.stdout.count(", from the log)") == 12


def test_the_default_folders_follow_the_name_of_the_design_point():
    from alevolt import cli

    assert cli.sizing_paths("build/size/mine.toml", None, None, None) == (
        Path("build/size/mine.toml"), Path("build/size/mine.csv"), Path("build/size/mine"))
    assert cli.sizing_paths("designs/other.toml", "logs/other.csv", "logs/other.csv", "runs") == (
        Path("designs/other.toml"), Path("logs/other.csv"), Path("runs"))
