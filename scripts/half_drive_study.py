"""Attempts at the stretch row at tt: the half bench on the estimate netlists of the sized cell and of
variants, each run from 0 V and from the ideal ceiling so that the two runs bracket the settled output."""

import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alevolt import sample, spice  # noqa: E402
from alevolt.cli import ERRORS, fail  # noqa: E402
from alevolt.spice import SimulationError  # noqa: E402

WORK = spice.ROOT / "build" / "half_drive_study"
CEILING = 0.9
CYCLES = 59400

# Each variant changes the sized point's parameters or, for the bulk studies, only the netlist's bulk
# terminals. A bulk study draws no well, so it leaves out the wells' junction capacitance and leakage.
VARIANTS = {
    "sized": ({}, None),
    "fingers 6": ({"fingers": 6}, None),
    "fingers 24": ({"fingers": 24}, None),
    "coupling side 75": ({"coupling_side": 75.0}, None),
    "length 1.0": ({"length": 1.0, "length_ratio": 1.0}, None),
    "nmos bulk on stage input": ({}, "input"),
    "bulk on gate": ({}, "gate"),
}


def rebulked(text: str, bulk: str | None) -> str:
    if bulk is None:
        return text
    lines, changed = [], 0
    for line in text.splitlines():
        if "sg13_lv_" in line:
            fields = line.split()
            if len(fields) < 6 or not fields[0].startswith("X") or not fields[5].startswith("sg13_lv_"):
                raise SimulationError(f"unparsed transistor line: {line}")
            gate, source = fields[2], fields[3]
            if bulk == "gate":
                fields[4] = gate
            elif fields[5] == "sg13_lv_nmos":
                fields[4] = source
            line = " ".join(fields)
            changed += 1
        lines.append(line)
    if not changed:
        raise SimulationError("the netlist has no transistor to give a new bulk")
    return "\n".join(lines) + "\n"


def netlist(name: str, changes: dict, bulk: str | None) -> Path:
    values = tomllib.loads((spice.ROOT / "designs" / "rectifier3.toml").read_text())["parameters"]
    folder = WORK / name.replace(" ", "_")
    drawn = sample.draw("rectifier3", {**values, **changes}, folder)
    drawn.write_text(rebulked(drawn.read_text(), bulk))
    return drawn


def one(name: str, bench: str, precharge: float, drawn: Path) -> tuple[str, str, float, dict[str, float]]:
    parameters = {"cycles": str(CYCLES if bench == "half" else 990), "precharge": str(precharge)}
    folder = drawn.parent / f"{bench}_{precharge:g}"
    return name, bench, precharge, spice.run(sample.BENCHES / f"{bench}.sp", "tt", folder, parameters, drawn)


def main() -> int:
    workers = int(sys.argv[1]) if len(sys.argv) > 1 else 2
    try:
        drawn = {name: netlist(name, *variant) for name, variant in VARIANTS.items()}
        runs = [(name, bench, precharge, path) for name, path in drawn.items()
                for bench, precharge in (("half", 0.0), ("half", CEILING), ("dc", 0.8))]
        with ThreadPoolExecutor(workers) as pool:
            results = list(pool.map(lambda run: one(*run), runs))
    except ERRORS as error:
        return fail(error)

    for name, bench, precharge, printed in results:
        drive = "half" if bench == "half" else "full"
        print(f"{name:26} {drive} drive from {precharge:.1f} V  vout {printed['vout']:.4f} V  "
              f"PCE {printed['pce']:6.2f} %  input {printed['pin']:6.2f} uW  "
              f"moved {printed['vout_change']:.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
