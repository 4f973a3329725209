"""The dc run at ss_cold and the half-drive run at every corner, longer than sign-off runs them, on
signoff's extracted netlist, with their moves over the last window."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alevolt import provenance, sample, spice  # noqa: E402
from alevolt.cli import ERRORS, fail  # noqa: E402

WORK = spice.ROOT / "build" / "settled_runs"
RUNS = (("dc", "ss_cold", 2970), *(("half", corner, cycles) for corner in sample.CORNERS for cycles in (2970, 5940)))


def one(bench: str, corner: str, cycles: int) -> str:
    printed = spice.run(sample.BENCHES / f"{bench}.sp", corner, WORK / f"{bench}_{corner}_{cycles}",
                        {"cycles": str(cycles)})
    verdict = "settled" if sample.settled(printed) else "not settled"
    return (f"{bench:5} {corner:8} {cycles:5} cycles  vout {printed['vout']:.4f} V  PCE {printed['pce']:6.2f} %  "
            f"moved {printed['vout_change']:.3f} mV and {printed['pce_change']:.3f} points  {verdict}")


def main() -> int:
    workers = int(sys.argv[1]) if len(sys.argv) > 1 else 2
    try:
        provenance.require_signoff_run()
        with ThreadPoolExecutor(workers) as pool:
            lines = list(pool.map(lambda run: one(*run), RUNS))
    except ERRORS as error:
        return fail(error)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
