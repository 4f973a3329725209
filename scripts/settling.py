"""How far the dc run and the rise deck's level run move in their last window at ss_cold, at two lengths each."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alevolt import provenance, spice  # noqa: E402
from alevolt.cli import ERRORS, fail  # noqa: E402

WORK = spice.ROOT / "build" / "settling"
BENCHES = spice.ROOT / "benches"

# The rise run after a settled level is cut to 10 ns, since only the level matters here.
RUNS = (("dc", "cycles", "630"), ("dc", "cycles", "990"),
        ("rise", "level_cycles", "630"), ("rise", "level_cycles", "1350"))


def one(bench: str, parameter: str, value: str) -> str:
    folder = WORK / f"{bench}_{value}"
    try:
        printed = spice.run(BENCHES / f"{bench}.sp", "ss_cold", folder, {parameter: value, "stop_us": "0.01"}
                            if bench == "rise" else {parameter: value})
    except spice.SimulationError as error:
        printed = spice.figures((folder / "run.log").read_text()) if (folder / "run.log").is_file() else {}
        if "level" not in printed and "vout" not in printed:
            raise error
    if bench == "dc":
        return f"dc   {value:>5} cycles  vout {printed['vout']:.4f} V, moved {printed['vout_change']:.2f} mV and {printed['pce_change']:.2f} points"
    return f"rise {value:>5} cycles  level {printed['level']:.4f} V, moved {printed['level_change']:.2f} mV"


def main() -> int:
    try:
        provenance.require_signoff_run()
        with ThreadPoolExecutor(len(RUNS)) as pool:
            lines = list(pool.map(lambda run: one(*run), RUNS))
    except ERRORS as error:
        return fail(error)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
