"""Unloaded output of rectifier3 at ff_hot, and the current that a clamp at vdd must take there."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alevolt import provenance, spice  # noqa: E402
from alevolt.cli import ERRORS, fail  # noqa: E402

DECK = spice.ROOT / "benches" / "dc.sp"
WORK = spice.ROOT / "build" / "output_clamp"


def main() -> int:
    vdd = spice.corners()["ff_hot"].vdd
    try:
        provenance.require_signoff_run()
        unloaded = spice.run(DECK, "ff_hot", WORK / "unloaded", {"rload": "1G"})
        clamped = spice.run(DECK, "ff_hot", WORK / "clamped", {"hold": str(vdd), "hold_on": "1"})
    except ERRORS as error:
        return fail(error)
    print(f"unloaded vout at ff_hot    {unloaded['vout']:.4f} V (moved {unloaded['vout_change']:.3f} mV in the last window)")
    print(f"current into {vdd} V at ff_hot {clamped['iout']:.2f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
