"""The shortest bench of every row at the crossings of the ranges that the sign-off corners leave out,
on signoff's extracted netlist."""

import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alevolt import provenance, sample, spice  # noqa: E402
from alevolt.cli import ERRORS, fail  # noqa: E402
from alevolt.spice import Corner, SimulationError  # noqa: E402

WORK = spice.ROOT / "build" / "crossings"

# bcs is the kit's low MIM capacitance and wcs its high one
CROSSINGS = (
    Corner("ss_cold_high_mim", "ss", -40, 1.2, "wcs"),
    Corner("ff_hot_low_mim", "ff", 85, 1.2, "bcs"),
    Corner("sf_cold", "sf", -40, 1.2, "typ"),
    Corner("sf_hot", "sf", 85, 1.2, "typ"),
    Corner("fs_cold", "fs", -40, 1.2, "typ"),
    Corner("fs_hot", "fs", 85, 1.2, "typ"),
)

# The discharge row holds out at vdd, so only it takes the low supply.
LOW_SUPPLY = Corner("ff_hot_low_vdd", "ff", 85, 1.08, "wcs")


def discharge_corners(crossings=CROSSINGS, low_supply=LOW_SUPPLY) -> list[Corner]:
    """The crossings at the discharge row's fixed temperature, each process and capacitance once."""
    found: dict[tuple, Corner] = {}
    for crossing in (*crossings, low_supply):
        fixed = spice.row_corner("discharge", "tt")
        corner = replace(crossing, temp=fixed.temp)
        key = (corner.process, corner.cap, corner.vdd)
        if key not in found:
            name = crossing.name.replace("_cold", "").replace("_hot", "")
            found[key] = replace(corner, name=f"{name}_{fixed.temp:g}C")
    return list(found.values())


def dc(corner: Corner) -> str:
    printed = spice.run(sample.BENCHES / "dc.sp", corner, WORK / f"dc_{corner.name}")
    if "cycles_run" not in printed:
        raise SimulationError(f"the dc run at {corner.name} printed no cycles_run")
    verdict = "settled" if sample.settled(printed) else "not settled"
    return (f"dc    {corner.name:18} {printed['cycles_run']:4.0f} cycles  vout {printed['vout']:.4f} V  PCE {printed['pce']:6.2f} %  "
            f"moved {printed['vout_change']:.3f} mV and {printed['pce_change']:.3f} points  {verdict}")


def rise(corner: Corner) -> str:
    printed = spice.run(sample.BENCHES / "rise.sp", corner, WORK / f"rise_{corner.name}")
    if "level" not in printed:
        raise SimulationError(f"the rise run at {corner.name} printed no level")
    level = f"level {printed['level']:.4f} V, moved {printed['level_change']:.3f} mV"
    if "t90" not in printed:
        return f"rise  {corner.name:18} no t90 within the run, {level}"
    return f"rise  {corner.name:18} t90 {printed['t90']:.2f} us, {level}"


def leak(corner: Corner) -> str:
    printed = spice.run(sample.BENCHES / "leak.sp", corner, WORK / f"leak_{corner.name}")
    if "idis" not in printed:
        raise SimulationError(f"the leak run at {corner.name} printed no idis")
    return f"leak  {corner.name:18} idis {printed['idis']:.2f} nA at vdd {corner.vdd:g} V"


def main() -> int:
    workers = int(sys.argv[1]) if len(sys.argv) > 1 else 2
    runs = ([(rise, corner) for corner in CROSSINGS] + [(dc, corner) for corner in CROSSINGS]
            + [(leak, corner) for corner in discharge_corners()])
    try:
        provenance.require_signoff_run()
        with ThreadPoolExecutor(workers) as pool:
            lines = list(pool.map(lambda run: run[0](run[1]), runs))
    except ERRORS as error:
        return fail(error)
    print("\n".join(sorted(lines)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
