"""Input impedance of rectifier3 at tt, at full drive and at half drive, on signoff's extracted netlist."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alevolt import provenance, spice  # noqa: E402
from alevolt.cli import ERRORS, fail  # noqa: E402

DECK = spice.ROOT / "benches" / "dc.sp"
HALF = spice.ROOT / "benches" / "half.sp"
WORK = spice.ROOT / "build" / "input_impedance"


def main() -> int:
    # The half-drive run takes the half bench's drive and its start from 0 V, and the dc bench's measures.
    half = {name: f"{spice.parameter(HALF.read_text(), name):g}" for name in ("amplitude", "precharge")}
    try:
        provenance.require_signoff_run()
        runs = {"full": spice.run(DECK, "tt", WORK / "full"), "half": spice.run(DECK, "tt", WORK / "half", half)}
    except ERRORS as error:
        return fail(error)
    print(f"{'drive':6} {'rin (kOhm)':>11} {'cin (fF)':>9} {'vout (V)':>9} {'PCE (%)':>8} {'vout move (mV)':>15}")
    for name, printed in runs.items():
        print(f"{name:6} {printed['rin']:11.3f} {printed['cin']:9.1f} {printed['vout']:9.4f} {printed['pce']:8.2f} "
              f"{printed['vout_change']:15.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
