"""The dc bench at tt and ss_cold on Magic's netlists with and without wire resistance and on the estimate,
and the effect of each group of the estimate's resistors at tt."""

import argparse
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alevolt import design, extract, parasitics, provenance, spice, template  # noqa: E402
from alevolt.cli import ERRORS, fail  # noqa: E402

WORK = spice.ROOT / "build" / "wire_resistance"
DECK = spice.ROOT / "benches" / "dc.sp"
GROUPS = {"gate": ("Rgate",), "coupling stack": ("Rstack",), "diffusion strips": ("Rdrain", "Rsource")}


def without(netlist: str, prefixes: tuple[str, ...]) -> str:
    """The netlist with one group of resistors shorted, each resistor's inner node renamed to its net."""
    renamed, kept = {}, []
    for line in netlist.splitlines():
        fields = line.split()
        if fields and fields[0].startswith(prefixes):
            renamed[fields[2]] = fields[1]
        else:
            kept.append(line)
    return "\n".join(" ".join(renamed.get(field, field) for field in line.split()) for line in kept) + "\n"


def timed(name: str, netlist: Path, corner: str) -> tuple[str, str, float, dict[str, float]]:
    start = time.monotonic()
    printed = spice.run(DECK, corner, WORK / f"{name}_{corner}", netlist=netlist)
    return name, corner, time.monotonic() - start, printed


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args()
    try:
        provenance.require_views(provenance.DESIGN)
        WORK.mkdir(parents=True, exist_ok=True)
        capacitance = WORK / "magic_c.spice"
        shutil.copy(parasitics.extraction(provenance.DESIGN), capacitance)
        resistance = parasitics.rc_extraction(provenance.DESIGN)
        cell = template.build(design.load(provenance.DESIGN))
        text = extract.simulation_netlist(cell, extract.estimate(cell))
        netlists = {"Magic c": capacitance, "Magic rc": resistance, "estimate": WORK / "estimate.spice"}
        netlists["estimate"].write_text(text)
        runs = [(name, path, corner) for name, path in netlists.items() for corner in ("tt", "ss_cold")]
        for group, prefixes in GROUPS.items():
            path = WORK / f"estimate_without_{group.replace(' ', '_')}.spice"
            path.write_text(without(text, prefixes))
            runs.append((f"estimate without {group}", path, "tt"))
        with ThreadPoolExecutor(arguments.workers) as pool:
            results = list(pool.map(lambda run: timed(run[0].replace(" ", "_"), run[1], run[2]), runs))
    except ERRORS as error:
        return fail(error)
    print(f"{'netlist':34} {'corner':8} {'vout V':>8} {'pce %':>7} {'pin uW':>7} {'time s':>7}")
    for (name, _, corner), (_, _, seconds, printed) in zip(runs, results):
        print(f"{name:34} {corner:8} {printed['vout']:8.4f} {printed['pce']:7.2f} {printed['pin']:7.2f} {seconds:7.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
