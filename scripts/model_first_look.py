"""The dc bench on the estimate netlist beside the unfitted model, at five design points and every corner."""

import argparse
import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alevolt import design, extract, model, spice, template  # noqa: E402
from alevolt.cli import ERRORS, fail  # noqa: E402
from alevolt.characterise import DeviceTableError  # noqa: E402

WORK = spice.ROOT / "build" / "model_first_look"
DECK = spice.ROOT / "benches" / "dc.sp"
CORNERS = ("tt", "ss_cold", "ff_hot")
CHANGES = {"starting size": {}, "fingers 20, pmos_offset 20": {"fingers": 20, "pmos_offset": 20},
           "length 0.6": {"length": 0.6}, "coupling_side 20": {"coupling_side": 20.0},
           "finger_width 2.5, coupling_side 60": {"finger_width": 2.5, "coupling_side": 60.0}}
FIGURES = ("gain1", "gain2", "gain3", "vout", "pce")


def point(name: str) -> design.Design:
    return dataclasses.replace(design.load(spice.ROOT / "designs" / "rectifier3_start.toml"),
                               **CHANGES[name])


def simulated(name: str, corner: str) -> dict[str, float]:
    cell = template.build(point(name), cuts=False)
    folder = WORK / f"{name.replace(' ', '_').replace(',', '')}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "estimate.spice"
    netlist.write_text(extract.simulation_netlist(cell, extract.estimate(cell)))
    return spice.run(DECK, corner, folder, netlist=netlist)


def predicted(name: str) -> dict[str, dict[str, float]]:
    cell = template.build(point(name), cuts=False)
    equations = model.Model(point(name), extract.estimate(cell))
    return {corner: equations.figures(corner) for corner in CORNERS}


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args()
    runs = [(name, corner) for name in CHANGES for corner in CORNERS]
    try:
        with ThreadPoolExecutor(arguments.workers) as pool:
            runs_done = list(pool.map(lambda run: simulated(*run), runs))
        models = {name: predicted(name) for name in CHANGES}
    except (*ERRORS, model.ModelError, DeviceTableError) as error:
        return fail(error)
    print(f"{'point':36} {'corner':8} " + " ".join(f"{name + ' sim/model':>21}" for name in FIGURES))
    for (name, corner), printed in zip(runs, runs_done):
        cells = [f"{printed[figure]:10.4g}/{models[name][corner][figure]:<10.4g}" for figure in FIGURES]
        print(f"{name:36} {corner:8} " + " ".join(cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
