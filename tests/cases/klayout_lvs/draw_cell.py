"""Draw the inverter that the KLayout LVS tests compare against cell.spice.

Coordinates are in nanometres. The NMOS has two 1.0 um fingers of 0.30 um length, with both
sources on a substrate tie, and the PMOS has one 1.0 um finger with its source on an n-well tie.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from alevolt.pdk import LAYERS  # noqa: E402

CELL_NAME = "inverter"

CONT = 160
CONT_ROWS = (70, 410, 750)
PMOS_X = 3000


def draw_inverter(path: Path) -> None:
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL_NAME)
    index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(layer: str, left: int, bottom: int, right: int, top: int) -> None:
        cell.shapes(index[layer]).insert(db.Box(left, bottom, right, top))

    def contact(left: int, bottom: int) -> None:
        box("Cont", left, bottom, left + CONT, bottom + CONT)

    # The kit deck makes ports only from text on Metal1 8/25. Text on the pin layer 8/2 is ignored.
    def pin(name: str, left: int, bottom: int, right: int, top: int) -> None:
        box("Metal1.pin", left, bottom, right, top)
        centre = db.Trans((left + right) // 2, (bottom + top) // 2)
        cell.shapes(index["Metal1.text"]).insert(db.Text(name, centre))

    # nmos with two fingers
    box("Activ", 0, 0, 1660, 1000)
    box("GatPoly", 340, -180, 640, 1180)
    box("GatPoly", 1020, -180, 1320, 1180)
    box("GatPoly", 340, 1180, 1320, 1480)
    contact(750, 1250)
    for column in (70, 750, 1430):
        for row in CONT_ROWS:
            contact(column, row)

    # substrate tie
    box("Activ", 0, -800, 1660, -500)
    box("pSD", -180, -980, 1840, -320)
    for column in (70, 750, 1430):
        contact(column, -730)

    # nmos wiring
    box("Metal1", 70, -780, 230, 960)
    box("Metal1", 1430, -780, 1590, 960)
    box("Metal1", 20, -780, 1640, -520)
    box("Metal1", 725, 20, 935, 960)
    box("Via1", 735, 400, 925, 590)

    # pmos with one finger
    box("Activ", PMOS_X, 0, PMOS_X + 980, 1000)
    box("GatPoly", PMOS_X + 340, -180, PMOS_X + 640, 1480)
    box("pSD", PMOS_X - 300, -300, PMOS_X + 1280, 1300)
    contact(PMOS_X + 410, 1250)
    for column in (70, 750):
        for row in CONT_ROWS:
            contact(PMOS_X + column, row)

    # n-well and its tie
    box("NWell", PMOS_X - 310, -1040, PMOS_X + 1290, 1310)
    box("Activ", PMOS_X, -800, PMOS_X + 980, -500)
    for column in (70, 750):
        contact(PMOS_X + column, -730)

    # pmos wiring
    box("Metal1", PMOS_X + 70, -780, PMOS_X + 230, 960)
    box("Metal1", PMOS_X + 20, -780, PMOS_X + 960, -520)
    box("Metal1", PMOS_X + 725, 20, PMOS_X + 935, 960)
    box("Via1", PMOS_X + 735, 400, PMOS_X + 925, 590)

    # shared gate and output
    box("Metal1", 650, 1200, PMOS_X + 620, 1460)
    box("Metal2", 685, 350, PMOS_X + 975, 640)

    # ports
    pin("in", 1800, 1200, 2200, 1460)
    pin("out", 725, 700, 935, 900)
    pin("vss", 300, -780, 700, -520)
    pin("vdd", PMOS_X + 300, -780, PMOS_X + 700, -520)

    layout.write(str(path))


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Write the LVS test inverter as GDS.")
    parser.add_argument("gds", type=Path)
    draw_inverter(parser.parse_args().gds)
