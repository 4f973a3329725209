"""Held current of the leak deck at tt after longer and longer holds, with the stages' a - b."""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alevolt import provenance, spice  # noqa: E402
from alevolt.cli import ERRORS, fail  # noqa: E402

WORK = spice.ROOT / "build" / "leak_hold"
WAITS_NS = (1000, 2000, 4000, 6000)


def one(wait: int) -> str:
    start = time.monotonic()
    printed = spice.run(spice.ROOT / "benches" / "leak.sp", "tt", WORK / f"wait_{wait}", {"wait_ns": str(wait)})
    seconds = time.monotonic() - start
    return (f"hold {wait / 1000:.0f} us  held current {printed['idis_at_wait']:8.2f} nA  "
            f"a - b from {printed['ab_min']:.4f} to {printed['ab_max']:.4f} V  idis {printed['idis']:.3f} nA  "
            f"in the directions found {printed['idis_found']:.3f} nA  {seconds:.0f} s")


def main() -> int:
    try:
        provenance.require_signoff_run()
        with ThreadPoolExecutor(len(WAITS_NS)) as pool:
            lines = list(pool.map(one, WAITS_NS))
    except ERRORS as error:
        return fail(error)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
