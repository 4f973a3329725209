"""The errors of our commands, and the one line in which they report them."""

from __future__ import annotations

import signal
import sys


class DesignError(ValueError):
    pass


class KitError(RuntimeError):
    pass


class ParasiticError(RuntimeError):
    pass


class SimulationError(RuntimeError):
    pass


class StaleBuild(RuntimeError):
    pass


class Stopped(Exception):
    def __init__(self, number: int):
        super().__init__(f"stopped by {signal.Signals(number).name}")
        self.number = number


class SizingError(RuntimeError):
    pass


class NoFeasiblePoint(SizingError):
    pass


class FitFailed(RuntimeError):
    pass


class DeviceTableError(RuntimeError):
    pass


class FitError(RuntimeError):
    pass


class ModelError(RuntimeError):
    pass


class ModelCheckError(RuntimeError):
    pass


class EvaluationError(RuntimeError):
    pass


class DeviceLookupError(RuntimeError):
    pass


# Every command reports these in one line and exits with 2, the code for a run that could not be judged, or
# with 128 and the signal's number when it was stopped.
ERRORS = (DesignError, KitError, ParasiticError, SimulationError, StaleBuild, OSError, Stopped)


def fail(error: Exception) -> int:
    print(f"alevolt: {error}", file=sys.stderr)
    if isinstance(error, Stopped):
        return 128 + error.number
    return 2
