"""Median time of the cycle-averaged model on a batch of candidates at the three corners, solved a corner at a
time and all three in one call, a figure that never fails on time."""

import argparse
import statistics
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alevolt import cycle_inputs, cycle_model, design, fit, lookup  # noqa: E402
from alevolt.checkmodel import FIT_POINTS  # noqa: E402
from alevolt.cli import ERRORS, fail  # noqa: E402
from alevolt.errors import DeviceLookupError, FitError, ModelError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
# The plan asks for well under this much a candidate, the template and its estimate apart.
TARGET_MS = 1.0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Time the cycle-averaged model on a batch of fit points.")
    parser.add_argument("--candidates", type=int, default=14, help="fit points in the batch (default 14)")
    parser.add_argument("--runs", type=int, default=20, help="solves to take the median of (default 20)")
    parser.add_argument("--lookup", type=Path, default=lookup.WORK, help=f"folder of the lookup (default {lookup.WORK})")
    arguments = parser.parse_args(argv)
    if arguments.candidates < 1 or arguments.runs < 1:
        parser.error("--candidates and --runs must be at least 1")
    try:
        points = fit.read_points(FIT_POINTS)[:arguments.candidates]
        batches = []
        for corner in CORNERS:
            rows = [cycle_inputs.inputs(design.from_mapping({"cell": "rectifier3", "parameters": point.parameters()},
                                                             point.name), corner) for point in points]
            batches.append((cycle_model.Candidates(**cycle_inputs.stack(rows)),
                            lookup.load("nmos", corner, arguments.lookup), lookup.load("pmos", corner, arguments.lookup)))
        groups = [(candidates, nmos, pmos, cycle_model.Factors()) for candidates, nmos, pmos in batches]
        times = {"a corner at a time": [], "all corners in one call": []}
        for _ in range(arguments.runs):
            start = time.perf_counter()
            for candidates, nmos, pmos in batches:
                cycle_model.solve(candidates, nmos, pmos)
            times["a corner at a time"].append(time.perf_counter() - start)

            start = time.perf_counter()
            cycle_model.solve_corners(groups)
            times["all corners in one call"].append(time.perf_counter() - start)
    except (*ERRORS, DeviceLookupError, FitError, ModelError) as error:
        return fail(error)

    for way, found in times.items():
        whole = statistics.median(found)
        print(f"the cycle-averaged model solves {len(points)} candidates at {len(CORNERS)} corners, {way}, in "
              f"{1000 * whole:.1f} ms, {1000 * whole / len(points):.2f} ms a candidate, the median of "
              f"{arguments.runs} runs")
    print(f"the plan asks for well under {TARGET_MS:g} ms a candidate")
    return 0


if __name__ == "__main__":
    sys.exit(main())
