"""Median time of one template evaluation with its parasitic estimate, a figure that never fails on time."""

import argparse
import statistics
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alevolt import design, extract, template  # noqa: E402
from alevolt.cli import ERRORS, fail  # noqa: E402

# The budget of one evaluation in the sizing loop, from the budgets of doc/results.rst
BUDGET_MS = 10


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Time one template evaluation with its parasitic estimate.")
    parser.add_argument("--runs", type=int, default=100, help="evaluations to take the median of (default 100)")
    parser.add_argument("--design", default=str(Path(__file__).resolve().parents[1] / "designs" / "rectifier3.toml"))
    arguments = parser.parse_args(argv)
    if arguments.runs < 1:
        parser.error("--runs must be at least 1")
    try:
        point = design.load(arguments.design)
        extract.coefficients()
        times = []
        for _ in range(arguments.runs):
            start = time.perf_counter()
            extract.estimate(template.build(point))
            times.append(time.perf_counter() - start)
    except ERRORS as error:
        return fail(error)

    median = 1000 * statistics.median(times)
    print(f"one template evaluation with its estimate takes {median:.1f} ms, the median of {arguments.runs} runs; "
          f"its budget is {BUDGET_MS} ms")
    return 0


if __name__ == "__main__":
    sys.exit(main())
