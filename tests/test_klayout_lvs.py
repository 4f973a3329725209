import importlib.util
import subprocess
import sys
from pathlib import Path
from types import ModuleType

import pytest

from project import ROOT, fake_tool, one_line_failure

CASE = ROOT / "tests" / "cases" / "klayout_lvs"
SCRIPT = ROOT / "scripts" / "klayout_lvs.py"


def load(name: str, path: Path) -> ModuleType:
    spec = importlib.util.spec_from_file_location(name, path)
    assert spec is not None and spec.loader is not None
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


klayout_lvs = load("klayout_lvs", SCRIPT)
draw_cell = load("draw_cell", CASE / "draw_cell.py")

needs_kit = pytest.mark.usefixtures("kit")


@pytest.fixture(scope="module")
def layout(tmp_path_factory: pytest.TempPathFactory) -> Path:
    path = tmp_path_factory.mktemp("layout") / "inverter.gds"
    draw_cell.draw_inverter(path)
    return path


def run(layout: Path, netlist: Path, run_dir: Path, *extra: str) -> subprocess.CompletedProcess[str]:
    command = [
        sys.executable,
        str(SCRIPT),
        f"--layout={layout}",
        f"--netlist={netlist}",
        f"--cell={draw_cell.CELL_NAME}",
        f"--run-dir={run_dir}",
        *extra,
    ]
    return subprocess.run(command, capture_output=True, text=True, timeout=300)


# runs of the kit deck

@needs_kit
def test_clean_match_passes(layout: Path, tmp_path: Path) -> None:
    result = run(layout, CASE / "cell.spice", tmp_path / "lvs")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "inverter matches, with 2 devices, 4 nets and 4 ports paired" in result.stdout


@needs_kit
def test_missing_device_fails(layout: Path, tmp_path: Path) -> None:
    result = run(layout, CASE / "missing_device.spice", tmp_path / "lvs")
    one_line_failure(result, "LVS mismatch in inverter", 1)


@needs_kit
def test_swapped_port_names_fail(layout: Path, tmp_path: Path) -> None:
    # The kit cross-reference pairs these nets by topology and calls the circuit a match.
    text = (CASE / "cell.spice").read_text()
    swapped = text.replace("vss", "supply").replace("vdd", "vss").replace("supply", "vdd")
    netlist = tmp_path / "swapped.spice"
    netlist.write_text(swapped)
    result = run(layout, netlist, tmp_path / "lvs")
    one_line_failure(result, "pairs with netlist port", 1)


# inputs and tools

@needs_kit
def test_missing_layout_fails(tmp_path: Path) -> None:
    result = run(tmp_path / "absent.gds", CASE / "cell.spice", tmp_path / "lvs")
    one_line_failure(result, "layout not found", 2)


@needs_kit
def test_wrong_kit_root_fails(layout: Path, tmp_path: Path) -> None:
    result = run(layout, CASE / "cell.spice", tmp_path / "lvs", f"--pdk-root={tmp_path / 'nokit'}")
    one_line_failure(result, "kit LVS runner not found", 2)


@needs_kit
def test_crash_of_runner_fails(layout: Path, tmp_path: Path) -> None:
    python = fake_tool(tmp_path, "python", "echo 'ERROR : deck failed'\nexit 3")
    result = run(layout, CASE / "cell.spice", tmp_path / "lvs", f"--python={python}")
    one_line_failure(result, "run_lvs.py exited with code 3: ERROR : deck failed", 2)


@needs_kit
def test_runner_without_report_fails(layout: Path, tmp_path: Path) -> None:
    python = fake_tool(tmp_path, "python", "exit 0")
    result = run(layout, CASE / "cell.spice", tmp_path / "lvs", f"--python={python}")
    one_line_failure(result, "no LVS report", 2)


def test_time_out_fails(layout: Path, tmp_path: Path, monkeypatch: pytest.MonkeyPatch, kit: Path) -> None:
    python = fake_tool(tmp_path, "python", "exec sleep 60")
    monkeypatch.setattr(klayout_lvs, "TIMEOUT_SECONDS", 1)
    with pytest.raises(klayout_lvs.LvsError, match="timed out after 1 s"):
        klayout_lvs.run_lvs(
            layout, CASE / "cell.spice", draw_cell.CELL_NAME, tmp_path / "lvs", str(python), str(kit.parents[1])
        )


# report parser

def test_parser_rejects_missing_report(tmp_path: Path) -> None:
    with pytest.raises(klayout_lvs.LvsError, match="no LVS report"):
        klayout_lvs.parse_report(tmp_path / "inverter.lvsdb", "inverter")


def test_parser_rejects_empty_report(tmp_path: Path) -> None:
    report = tmp_path / "inverter.lvsdb"
    report.write_text("")
    with pytest.raises(klayout_lvs.LvsError, match="is empty"):
        klayout_lvs.parse_report(report, "inverter")


def test_parser_rejects_garbled_report(tmp_path: Path) -> None:
    report = tmp_path / "inverter.lvsdb"
    report.write_text("#%lvsdb-klayout\nJ(\n W(inverter\n garbage ] ) (\n")
    with pytest.raises(klayout_lvs.LvsError, match="cannot be parsed"):
        klayout_lvs.parse_report(report, "inverter")


def test_log_without_match_statement_fails(tmp_path: Path) -> None:
    log = tmp_path / "inverter.log"
    log.write_text("LVS Total Run time 1.0 seconds\n")
    with pytest.raises(klayout_lvs.LvsError, match="does not state a match"):
        klayout_lvs.check_log(log)
