import hashlib
import sys
from pathlib import Path

import pytest

from alevolt import veriloga, veriloga_reference
from alevolt.veriloga import Against

from project import command, one_line_failure
from test_veriloga import CORNERS, write_data

SIGNOFF_ROWS = {"tt": (1.366, 3.98, 2.08), "ss_cold": (1.143, 8.29, 0.379), "ff_hot": (1.365, 2.15, 13.4)}


def stamp(path: Path, digest: str) -> None:
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0], f"# sha256 of Magic's netlist {digest}", *lines[1:]]) + "\n")


def loads_rows() -> list[str]:
    rows = [f"{corner},{load:g},0,1.2,990,1" for corner in CORNERS for load in (50e3, 200e3)]
    rows += [f"{corner},{load:g},{veriloga_reference.SOURCE_RESISTANCE:g},0.3,2970,1" for corner in CORNERS
             for load in veriloga_reference.SOURCE_LOADS]
    return rows


@pytest.fixture
def build(tmp_path: Path) -> dict[str, Path]:
    """An extracted netlist, the data made from it and a signoff report of it, all consistent."""
    extracted = tmp_path / "extracted" / "rectifier3.spice"
    extracted.parent.mkdir()
    extracted.write_text("* rectifier3, made up for the tests\n")
    digest = hashlib.sha256(extracted.read_bytes()).hexdigest()

    data = write_data(tmp_path / "data")
    for name in (veriloga.LOAD_LINES, veriloga.CELL):
        stamp(data / name, digest)
    (data / veriloga.LOADS_FILE).write_text("\n".join([
        "# reference outputs made up for the tests", f"# sha256 of Magic's netlist {digest}",
        ",".join(veriloga_reference.COLUMNS), *loads_rows()]) + "\n")

    signoff = tmp_path / "signoff"
    (signoff / "netlists").mkdir(parents=True)
    (signoff / "netlists" / "rectifier3.spice").write_bytes(extracted.read_bytes())
    values = ["row,where,value,unit,netlist"]
    for corner, (output, rise, discharge) in SIGNOFF_ROWS.items():
        values += [f"dc_output,{corner},{output},V,layout", f"rise,{corner},{rise},us,layout",
                   f"discharge,{corner} temp=27,{discharge},nA,layout"]
    for corner in CORNERS:
        log = signoff / "spec" / "dc" / corner / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text("vout = 1.3658670000e+00\nrin = 7.0115606612e+00\ncin = 2.9123403464e+02\n")
    (signoff / "spec" / "values.csv").write_text("\n".join(values) + "\n")
    return {"extracted": extracted, "data": data, "signoff": signoff, "work": tmp_path / "work"}


def check(build: dict[str, Path]):
    work = build["work"]
    return command([sys.executable, "-m", "alevolt.veriloga", "--check", "--data", str(build["data"]),
                    "--out", str(work / "rectifier3.va"), "--osdi", str(work / "rectifier3.osdi"),
                    "--work", str(work), "--signoff", str(build["signoff"]), "--extracted", str(build["extracted"])])


def test_the_reference_reads_every_figure(build):
    reference = veriloga.read_reference(build["signoff"], build["extracted"], build["data"], list(CORNERS))
    assert reference.dc_output["ss_cold"] == 1.143
    assert reference.rise["ff_hot"] == 2.15
    assert reference.discharge["tt"] == 2.08
    assert reference.resistance["tt"] == pytest.approx(7.0115606612)
    assert reference.capacitance["ff_hot"] == pytest.approx(291.23403464)
    assert reference.loads[("tt", 50e3, 0.0)] == 1.2
    assert reference.loads[("ff_hot", 200e3, veriloga_reference.SOURCE_RESISTANCE)] == 0.3


def test_a_stale_netlist_fails_in_one_line(build):
    build["extracted"].write_text("* rectifier3, extracted again\n")
    one_line_failure(check(build), f"{veriloga.LOADS_FILE} was made from Magic's netlist")


def test_stale_load_lines_fail_in_one_line(build):
    path = build["data"] / veriloga.LOAD_LINES
    path.write_text(path.read_text().replace("# sha256 of Magic's netlist ", "# sha256 of Magic's netlist 0"))
    one_line_failure(check(build), f"{veriloga.LOAD_LINES} was made from Magic's netlist 0")


def test_a_missing_values_row_fails_in_one_line(build):
    path = build["signoff"] / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("rise,ss_cold")))
    one_line_failure(check(build), "values.csv has no rise row at 'ss_cold'")


@pytest.mark.parametrize("log, message", [
    ("vout = 1.3658670000e+00\nrin = 7.01x\ncin = 2.9123403464e+02\n", "rin reads '7.01x', not a positive number"),
    ("vout = 1.3658670000e+00\nrin = 7.0115606612e+00\n", "prints cin 0 times, not once"),
])
def test_a_garbled_run_log_fails_in_one_line(build, log: str, message: str):
    (build["signoff"] / "spec" / "dc" / "ff_hot" / "run.log").write_text(log)
    one_line_failure(check(build), message)


@pytest.mark.parametrize("missing, message", [
    ("signoff/spec/values.csv", "no signoff values at"),
    ("signoff/spec/dc/tt/run.log", "no run log at"),
    ("data/rectifier3_loads.csv", "no data at"),
    ("extracted/rectifier3.spice", "no extracted netlist at"),
])
def test_a_missing_file_fails_in_one_line(build, missing: str, message: str):
    (build["work"].parent / missing).unlink()
    one_line_failure(check(build), message)


def test_a_missing_reference_run_fails_in_one_line(build):
    path = build["data"] / veriloga.LOADS_FILE
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("tt,50000,0,")))
    one_line_failure(check(build), "has no row for tt into 50000 Ohm through 0 Ohm")


@pytest.mark.parametrize("bound", [veriloga.LOAD_BOUND, veriloga.SOURCE_BOUND, veriloga.SIGNOFF_BOUND])
def test_the_bounds_hold_just_inside_and_fail_just_past_on_both_sides(bound: float):
    for sign in (1, -1):
        assert Against("tt", "vout", "V", 1.0 + sign * 0.99 * bound, 1.0, bound).passed
        assert not Against("tt", "vout", "V", 1.0 + sign * 1.01 * bound, 1.0, bound).passed
    assert veriloga.verdict([Against("tt", "vout", "V", 1.0 + 0.99 * bound, 1.0, bound)]) == 0
    assert veriloga.verdict([Against("tt", "vout", "V", 1.0 + 1.01 * bound, 1.0, bound)]) == 1


def test_the_worst_is_the_largest_share_of_its_bound_in_either_order():
    # 1.5 % against 2 % is 75 % of the bound, 6 % against 10 % only 60 %
    load = Against("tt", "vout into 50 kOhm", "V", 1.015, 1.0, veriloga.LOAD_BOUND)
    rise = Against("ss_cold", "t90", "us", 10.6, 10.0, veriloga.SIGNOFF_BOUND)
    assert veriloga.worst([load, rise]) is load
    assert veriloga.worst([rise, load]) is load
    assert veriloga.table([rise, load])[-1] == "worst: tt vout into 50 kOhm at 75 % of its bound"


def test_an_unsettled_reference_run_is_a_comparison_that_cannot_be_made(build):
    path = build["data"] / veriloga.LOADS_FILE
    path.write_text(path.read_text().replace("ss_cold,200000,0,1.2,990,1", "ss_cold,200000,0,1.1,2970,0"))
    reference = veriloga.read_reference(build["signoff"], build["extracted"], build["data"], list(CORNERS))
    assert reference.loads[("ss_cold", 200e3, 0.0)] is None

    unmade = Against("ss_cold", "vout into 200 kOhm", "V", 1.1, None, veriloga.LOAD_BOUND)
    missed = Against("tt", "vout into 50 kOhm", "V", 1.1, 1.0, veriloga.LOAD_BOUND)
    assert not unmade.passed
    assert unmade.line().endswith("no reference")
    assert veriloga.verdict([missed, unmade]) == 2
    assert veriloga.worst([missed, unmade]) is missed


def test_the_wrapper_puts_half_the_source_resistance_on_each_side():
    cell = ".subckt rectifier3 rfp rfn out vss\nX0 a1 b1 o1 o1 sg13_lv_pmos\n.ends rectifier3\n"
    text = veriloga_reference.wrapper(cell, 2900.0)
    assert ".subckt rectifier3_cell rfp rfn out vss o1 o2\n" in text
    assert ".ends rectifier3_cell\n" in text
    assert "Rsource_p rfp rfp_cell 1450\nRsource_n rfn rfn_cell 1450\n" in text
    assert "Xcell rfp_cell rfn_cell out vss o1 o2 rectifier3_cell\n" in text
    assert text.count(".subckt rectifier3 rfp rfn out vss") == 1
