"""Median time of one evaluation of the sizing loop's model, with the template and its estimate, and of the
equations alone, figures that never fail on time."""

import argparse
import statistics
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alevolt import characterise, design, extract, model, template  # noqa: E402
from alevolt.cli import ERRORS, fail  # noqa: E402

# The budget of one evaluation in the sizing loop, from the budgets of doc/results.rst
BUDGET_MS = 10


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Time one model evaluation with its template and estimate.")
    parser.add_argument("--runs", type=int, default=100, help="evaluations to take the median of (default 100)")
    parser.add_argument("--design", default=str(Path(__file__).resolve().parents[1] / "designs" / "rectifier3.toml"))
    arguments = parser.parse_args(argv)
    if arguments.runs < 1:
        parser.error("--runs must be at least 1")
    try:
        point = design.load(arguments.design)
        extract.coefficients()
        table = characterise.load()
        whole, equations = [], []
        for _ in range(arguments.runs):
            start = time.perf_counter()
            estimate = extract.estimate(template.build(point, cuts=False))
            middle = time.perf_counter()
            model.Model(point, estimate, table).solve("tt")
            end = time.perf_counter()
            whole.append(end - start)
            equations.append(end - middle)
    except (*ERRORS, model.ModelError, characterise.DeviceTableError) as error:
        return fail(error)

    print(f"one evaluation of the template, its estimate and the model at tt takes "
          f"{1000 * statistics.median(whole):.1f} ms, the equations alone {1000 * statistics.median(equations):.1f} ms, "
          f"the median of {arguments.runs} runs; its budget is {BUDGET_MS} ms")
    return 0


if __name__ == "__main__":
    sys.exit(main())
