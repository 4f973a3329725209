"""Wall time of one run of each bench on the extracted cell, one core each, at one corner."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alevolt import provenance, spice  # noqa: E402
from alevolt.cli import ERRORS, fail  # noqa: E402

BENCHES = ("dc", "half", "leak", "rise")


def timed(bench: str, corner: str) -> tuple[str, float, dict[str, float]]:
    start = time.monotonic()
    printed = spice.run(spice.ROOT / "benches" / f"{bench}.sp", corner, spice.ROOT / "build" / "bench_times" / f"{bench}_{corner}")
    return bench, time.monotonic() - start, printed


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workers", type=int, default=1)
    arguments = parser.parse_args()
    try:
        provenance.require_signoff_run()
        with ThreadPoolExecutor(arguments.workers) as pool:
            results = list(pool.map(lambda bench: timed(bench, arguments.corner), BENCHES))
    except ERRORS as error:
        return fail(error)
    for bench, seconds, printed in results:
        shown = ", ".join(f"{name} = {value:.4g}" for name, value in printed.items())
        print(f"{bench:5} {arguments.corner:8} {seconds:7.1f} s   {shown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
