import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from project import ROOT, command, fake_tool, one_line_failure

SCRIPT = ROOT / "scripts" / "symbol_check.py"
# the committed netlist, so that the tests judge the symbol whatever build/ holds
NETLIST = ROOT / "netlist" / "rectifier3.spice"

needs_kit = pytest.mark.usefixtures("kit")


def check(tmp_path: Path, symbols: Path = ROOT / "symbols", netlist: Path = NETLIST, tools: Path | None = None,
          **variables: str) -> subprocess.CompletedProcess[str]:
    arguments = [sys.executable, str(SCRIPT), f"--netlist={netlist}", f"--symbols={symbols}",
                 f"--run-dir={tmp_path / 'run'}"]
    return command(arguments, tools=tools, **variables)


def symbols_copy(tmp_path: Path, fault: str | None = None) -> Path:
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "symbols", copy / "symbols")
    if fault:
        patch = ROOT / "tests" / "faults" / f"{fault}.patch"
        subprocess.run(["patch", "-p1", "--quiet", "-d", str(copy), "-i", str(patch)], check=True)
    return copy / "symbols"


def misses(done: subprocess.CompletedProcess[str]) -> list[str]:
    assert done.returncode == 1, done.stdout + done.stderr
    return [line for line in done.stdout.splitlines() if "MISS" in line and not line.startswith("symbol check:")]


@needs_kit
def test_check_passes_on_the_committed_symbol_and_leaves_home_alone(tmp_path: Path):
    home = tmp_path / "home"
    home.mkdir()
    done = check(tmp_path, HOME=str(home))
    assert done.returncode == 0, done.stdout + done.stderr
    assert "call 'x1 rfp rfn out vss rectifier3' against .subckt rectifier3 rfp rfn out vss" in done.stdout
    assert re.search(r"^rise: out [\d.]+ V at the end of the run at tt, limit 0.2 V: pass$", done.stdout, re.M)
    assert re.search(r"^symbol check: pass in [\d.]+ s", done.stdout, re.M)
    assert not list(home.iterdir())


@needs_kit
def test_swapped_pins_fail_the_port_order_and_the_rise(tmp_path: Path):
    done = check(tmp_path, symbols_copy(tmp_path, "symbol_swapped_pins"))
    found = misses(done)
    assert len(found) == 2, done.stdout
    assert "call 'x1 out rfn rfp vss rectifier3'" in found[0]
    assert found[0].endswith("MISS, the call gives out rfn rfp vss where the ports are rfp rfn out vss")
    assert found[1].startswith("rise: ")


@needs_kit
def test_renamed_pin_fails_in_one_line(tmp_path: Path):
    symbols = symbols_copy(tmp_path)
    symbol = symbols / "rectifier3.sym"
    text = symbol.read_text()
    assert text.count("{name=rfp ") == 1
    symbol.write_text(text.replace("{name=rfp ", "{name=rfin "))

    found = misses(check(tmp_path, symbols))
    assert len(found) == 1
    assert found[0].endswith("MISS, the symbol's pins rfin rfn out vss are not the ports rfp rfn out vss")


def test_missing_cell_netlist_fails_in_one_line(tmp_path: Path):
    missing = tmp_path / "rectifier3.spice"
    one_line_failure(check(tmp_path, netlist=missing), f"no cell netlist at {missing}")


def test_missing_xschem_fails_in_one_line(tmp_path: Path):
    tools = tmp_path / "tools"
    fake_tool(tools, "ngspice", "exit 0")
    one_line_failure(check(tmp_path, PATH=str(tools)), "xschem is not on PATH")


@needs_kit
def test_missing_figure_fails_in_one_line(tmp_path: Path):
    tools = tmp_path / "tools"
    fake_tool(tools, "ngspice", "echo 'Note: nothing simulated'")
    one_line_failure(check(tmp_path, tools=tools), "ngspice printed no vout")
