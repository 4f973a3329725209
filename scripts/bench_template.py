"""Median time of one evaluation of the sizing loop's model, with the template, its estimate and the model's
inputs, and of the model's solves alone, figures that never fail on time."""

import argparse
import statistics
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alevolt import cycle_model, design, extract, lookup  # noqa: E402
from alevolt.cli import ERRORS, fail  # noqa: E402
from alevolt.errors import DeviceLookupError, DeviceTableError, ModelError  # noqa: E402
from alevolt.sizing.common import CORNERS  # noqa: E402
from alevolt.sizing.problem import RectifierModel  # noqa: E402

# The budget of one evaluation in the sizing loop, from the budgets of doc/results.rst
BUDGET_MS = 10


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Time one model evaluation with its template and estimate.")
    parser.add_argument("--runs", type=int, default=20, help="evaluations to take the median of (default 20)")
    parser.add_argument("--design", default=str(Path(__file__).resolve().parents[1] / "designs" / "rectifier3.toml"))
    parser.add_argument("--lookup", type=Path, default=lookup.WORK, help=f"folder of the lookup (default {lookup.WORK})")
    arguments = parser.parse_args(argv)
    if arguments.runs < 1:
        parser.error("--runs must be at least 1")
    try:
        point = design.load(arguments.design)
        values = {name: getattr(point, name) for name in design.PARAMETERS}
        factors = {corner: cycle_model.Factors() for corner in CORNERS}
        extract.coefficients()
        loaded = RectifierModel(arguments.lookup)
        for corner in CORNERS:
            loaded.devices(corner)
        whole, solves = [], []
        for _ in range(arguments.runs):
            model = RectifierModel(arguments.lookup)
            model.lookups = loaded.lookups
            start = time.perf_counter()
            model.inputs(values)
            middle = time.perf_counter()
            model.predict(values, factors)
            end = time.perf_counter()
            whole.append(end - start)
            solves.append(end - middle)
    except (*ERRORS, DeviceLookupError, DeviceTableError, ModelError) as error:
        return fail(error)

    print(f"one evaluation of the template, its estimate, the model's inputs and the model at {len(CORNERS)} corners "
          f"with t90 takes {1000 * statistics.median(whole):.1f} ms, the model's solves alone "
          f"{1000 * statistics.median(solves):.1f} ms, the median of {arguments.runs} runs; its budget is {BUDGET_MS} ms")
    return 0


if __name__ == "__main__":
    sys.exit(main())
