import importlib.util
import sys
from pathlib import Path

import pytest

from project import ROOT, command

SCRIPT = ROOT / "scripts" / "net_resistance.py"
specification = importlib.util.spec_from_file_location("net_resistance", SCRIPT)
net_resistance = importlib.util.module_from_spec(specification)
specification.loader.exec_module(net_resistance)


def test_series_and_parallel_by_hand():
    # 10 ohm, then 30 ohm in parallel with 60 ohm, is 30 ohm from end to end
    nodes, distance = net_resistance.effective([("p", "m", 10.0), ("m", "q", 30.0), ("m", "q", 60.0)])
    assert distance[nodes.index("p"), nodes.index("q")] == pytest.approx(30.0)
    assert distance[nodes.index("q"), nodes.index("p")] == pytest.approx(30.0)


def test_mesh_of_large_resistors_is_low_between_pins():
    # a triangle of 3 ohm sides reads 2 ohm across any side, below every single resistor
    nodes, distance = net_resistance.effective([("x", "y", 3.0), ("y", "z", 3.0), ("x", "z", 3.0)])
    assert distance[nodes.index("x"), nodes.index("y")] == pytest.approx(2.0)


def netlist(tmp_path: Path, body: str) -> Path:
    path = tmp_path / "rc.spice"
    path.write_text(".subckt rectifier3 rfp rfn out vss\n" + body + ".ends\n")
    return path


def test_missing_netlist_fails(tmp_path: Path):
    done = command([sys.executable, str(SCRIPT), str(tmp_path / "absent.spice")])
    assert done.returncode == 2 and "no netlist" in done.stderr


def test_net_without_resistors_fails(tmp_path: Path):
    path = netlist(tmp_path, "X1 a1__n1 rfp cap_cmim l=40u w=40u\n")
    done = command([sys.executable, str(SCRIPT), str(path)])
    assert done.returncode == 2 and "net a1 has no resistors" in done.stderr


def test_garbled_resistor_fails(tmp_path: Path):
    path = netlist(tmp_path, "X1 a1__n1 rfp cap_cmim l=40u w=40u\nR1 a1__n1 a1__n2 many\n")
    done = command([sys.executable, str(SCRIPT), str(path)])
    assert done.returncode == 2 and "unreadable resistance" in done.stderr
