"""The drive-off hold at its drift step and at 100 ns, at tt and ff_hot, compared at doublings of time."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alevolt import benchcheck, provenance, spice  # noqa: E402
from alevolt.cli import ERRORS, fail  # noqa: E402

WORK = spice.ROOT / "build" / "hold_step"
CORNERS = ("tt", "ff_hot")
FINE_STEP_NS = 100
SERIES = ("i(current)", "v(xdut.o1)", "v(xdut.o2)")


def hold(name: str, step_ns: float, hold_ms: float) -> tuple[dict[str, np.ndarray], float]:
    corner = spice.row_corner("discharge", name)
    state = benchcheck.switch_off_state(WORK / f"{name}_{step_ns:g}ns" / "switch_off", corner, spice.SIGNOFF_NETLIST)
    start = time.monotonic()
    vectors = benchcheck.restart(WORK / f"{name}_{step_ns:g}ns" / "hold", corner, spice.SIGNOFF_NETLIST, state,
                                 parameters={"drift_step_ns": f"{step_ns:g}", "hold_ms": f"{hold_ms:g}"})
    return vectors, time.monotonic() - start


def table(name: str, coarse: tuple, fine: tuple, coarse_ns: float, hold_ms: float) -> str:
    (wide, wide_seconds), (narrow, narrow_seconds) = coarse, fine
    lines = [f"{name}: hold of {hold_ms:g} ms in {wide_seconds:.0f} s at {coarse_ns:g} ns "
             f"and {narrow_seconds:.0f} s at {FINE_STEP_NS} ns"]
    moments = [hold_ms * 1e-3 / 2 ** power for power in range(8, -1, -1)]
    worst = 0.0
    for moment in moments:
        cells = []
        for vector in SERIES:
            first = np.interp(moment, wide["time"], wide[vector])
            second = np.interp(moment, narrow["time"], narrow[vector])
            worst = max(worst, abs(first / second - 1))
            cells.append(f"{vector} {first:.6g} against {second:.6g}")
        lines.append(f"  {1e3 * moment:8.4g} ms  " + "  ".join(cells))
    lines.append(f"  largest relative difference {100 * worst:.3g} %")
    return "\n".join(lines)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ms", type=float, default=32, help="length of each hold in ms")
    arguments = parser.parse_args()
    coarse_ns = spice.parameter(benchcheck.HOLD.read_text(), "drift_step_ns")
    runs = [(name, step) for name in CORNERS for step in (coarse_ns, FINE_STEP_NS)]
    try:
        provenance.require_signoff_run()
        with ThreadPoolExecutor(len(runs)) as pool:
            results = dict(zip(runs, pool.map(lambda run: hold(run[0], run[1], arguments.ms), runs)))
    except ERRORS as error:
        return fail(error)
    for name in CORNERS:
        print(table(name, results[(name, coarse_ns)], results[(name, FINE_STEP_NS)], coarse_ns, arguments.ms))
    return 0


if __name__ == "__main__":
    sys.exit(main())
