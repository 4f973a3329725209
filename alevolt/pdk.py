"""IHP SG13G2 layers and the drawn rules that the template keeps to.

Values are in nanometres and come from "SG13G2 Layout Rules", Sections 5 and 6.11.
Where the template draws wider than the minimum, the constant says so by its name.
"""

import os
from pathlib import Path

from .errors import KitError


KIT = "ihp-sg13g2"


def kit_tech() -> Path:
    """libs.tech of the kit under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set, so the {KIT} kit cannot be found")
    folder = Path(root) / KIT / "libs.tech"
    if not folder.is_dir():
        raise KitError(f"no {KIT} kit under PDK_ROOT ({root})")
    return folder


def kit_environment() -> dict[str, str]:
    """The environment for ngspice and the kit's decks, whose start-up files find the kit through PDK."""
    return dict(os.environ, PDK=KIT)


LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "Vmim": (129, 0),
    "TopMetal2": (134, 0),
    "IND": (27, 0),
    "nSD.block": (7, 21),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "prBoundary": (189, 0),
}

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}

# drawing grid
GRID = 5

# Cont (Cnt.a to Cnt.f)
CONT = 160
CONT_SPACE = 180
ACTIV_OVER_CONT = 70
POLY_OVER_CONT = 70
CONT_TO_GATE = 110
POLY_CONT_TO_ACTIV = 140

# GatPoly (Gat.b, Gat.c)
POLY_SPACE = 180
GATE_END_CAP = 180

# Activ (Act.b)
ACTIV_SPACE = 210

# Metal1 (M1.a to M1.d) and Via1 (V1.a to V1.c1)
METAL1_SPACE = 180
METAL1_END_OVER_CONT = 50
METAL1_AREA = 90_000  # nm2

# Via1 to Via4 and Metal2 to Metal5 (V1, Vn, Mn)
VIA = 190
VIA_SPACE = 220
VIA_SIDE_ENCLOSURE = 10
VIA_END_ENCLOSURE = 50
METAL_SPACE_WIDE = 240

# TopVia1 and TopMetal1 (TV1, TM1)
TOPVIA1 = 420
TOPVIA1_SPACE = 420
METAL5_OVER_TOPVIA1 = 100
TOPMETAL1_OVER_TOPVIA1 = 420
TOPMETAL1_WIDTH = 1640
TOPMETAL1_SPACE = 1640

# MIM (MIM.b to MIM.e); Vmim is drawn at the TopVia1 size with the kit's own 0.84 um spacing
METAL5_OVER_MIM = 600
MIM_OVER_VMIM = 360
MIM_SPACE = 600
TOPMETAL1_TO_MIM = 600
VMIM_SPACE = 840

# wells and implants (NW.c, NW.e, pSD.c, pSD.c1, pSD.i)
NWELL_OVER_PACTIV = 310
NWELL_OVER_NTIE = 240
PSD_OVER_PACTIV_IN_NWELL = 180
PSD_OVER_PACTIV_IN_PWELL = 30
PSD_OVER_PFET_GATE = 300

# Latch-up (LU.a, LU.b): a tie within this distance of every diffusion
TIE_DISTANCE = 20_000
