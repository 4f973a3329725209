"""A stand-in for the rectifier's problem whose every run is a sleeping child, for tests of how runs end."""

import os
import sys
from pathlib import Path

import alevolt.sizing.problem
from alevolt import cli, processes
from alevolt.errors import FitFailed
from alevolt.sizing.common import Outcome, Problem

PIDS = Path(os.environ["STUB_PIDS"])


def candidate(name, values, work):
    (PIDS / f"worker_{os.getpid()}").touch()
    processes.run(["sh", "-c", f"echo $$ > {PIDS}/child_$$; exec sleep {os.environ.get('STUB_SLEEP', '60')}"])
    return Outcome({}, ("stub",), {"dc": 1})


def incumbent(name, values, work, part):
    return Outcome({}, ("stub",), {part: 1})


def fit(evaluations, incumbent, delta, previous):
    raise FitFailed("a stub has no model")


def derive(values, figures):
    return {"area": 20000.0}


def problem():
    return Problem(candidate, incumbent, ("rise",), fit, derive)


if __name__ == "__main__":
    alevolt.sizing.problem.rectifier_problem = problem
    sys.exit(cli.main(sys.argv[1:]))
