import importlib.util
from pathlib import Path

import pytest

from project import ROOT

SCRIPT = ROOT / "scripts" / "half_drive_study.py"
specification = importlib.util.spec_from_file_location("half_drive_study", SCRIPT)
half_drive_study = importlib.util.module_from_spec(specification)
specification.loader.exec_module(half_drive_study)

NETLIST = """.subckt rectifier3 rfp rfn out vss
XMN1_2 MN1_2_d MN1_2_g o1 vss sg13_lv_nmos w=16.68u l=0.3u ng=12
XMP1_2 MP1_2_d MP1_2_g o2 o2 sg13_lv_pmos w=19.46u l=0.34u ng=14
RgateMN1_2 b2 MN1_2_g 2.672
.ends
"""


def devices(text: str) -> dict[str, list[str]]:
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("XM")}


def test_nmos_bulk_moves_to_stage_input_and_pmos_stays():
    rewritten = devices(half_drive_study.rebulked(NETLIST, "input"))
    assert rewritten["XMN1_2"][4] == "o1"
    assert rewritten["XMP1_2"][4] == "o2"


def test_every_bulk_moves_to_its_gate():
    rewritten = devices(half_drive_study.rebulked(NETLIST, "gate"))
    assert rewritten["XMN1_2"][4] == "MN1_2_g"
    assert rewritten["XMP1_2"][4] == "MP1_2_g"


def test_no_bulk_change_leaves_the_netlist():
    assert half_drive_study.rebulked(NETLIST, None) == NETLIST


def test_garbled_transistor_line_fails():
    with pytest.raises(half_drive_study.SimulationError, match="unparsed"):
        half_drive_study.rebulked(NETLIST.replace("MN1_2_d MN1_2_g o1 vss", "MN1_2_d o1"), "input")


def test_netlist_without_transistors_fails():
    with pytest.raises(half_drive_study.SimulationError, match="no transistor"):
        half_drive_study.rebulked(".subckt rectifier3 rfp rfn out vss\n.ends\n", "gate")
