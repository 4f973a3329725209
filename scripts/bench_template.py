"""Median time of one template evaluation with its parasitic estimate, over 100 runs."""

import statistics
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alevolt import design, extract, template  # noqa: E402

RUNS = 100
BUDGET_MS = 10


def main() -> int:
    point = design.load(Path(__file__).resolve().parents[1] / "designs" / "rectifier3.toml")
    extract.coefficients()
    times = []
    for _ in range(RUNS):
        start = time.perf_counter()
        extract.estimate(template.build(point))
        times.append(time.perf_counter() - start)
    median = 1000 * statistics.median(times)
    print(f"template with estimate: median {median:.1f} ms over {RUNS} runs (plan's budget {BUDGET_MS} ms)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
