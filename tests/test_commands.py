import re
import sys
from pathlib import Path

import pytest

from alevolt import design, spice
from alevolt.design import DesignError

from project import DESIGN, ROOT, command, fake_tool, one_line_failure, project_copy

NO_KIT = "PDK_ROOT is not set, so the ihp-sg13g2 kit cannot be found"
BENCH = ROOT / "scripts" / "bench_template.py"
CYCLE_BENCH = ROOT / "scripts" / "bench_cycle_model.py"


@pytest.fixture(params=["unset", "empty"])
def without_kit(request, tmp_path: Path) -> dict:
    """The environment changes of a machine without the kit, and the message that names it."""
    if request.param == "unset":
        return {"unset": ("PDK_ROOT",), "message": NO_KIT}
    empty = tmp_path / "empty"
    empty.mkdir()
    return {"PDK_ROOT": str(empty), "message": f"no ihp-sg13g2 kit under PDK_ROOT ({empty})"}


def run_without_kit(arguments: list[str], without_kit: dict, cwd: Path = ROOT):
    changes = {name: value for name, value in without_kit.items() if name != "message"}
    return command(arguments, cwd, **changes)


def test_bench_names_the_missing_kit(without_kit: dict):
    done = run_without_kit([sys.executable, str(BENCH), "--runs", "1"], without_kit)
    one_line_failure(done, without_kit["message"])


def test_check_parasitics_names_the_missing_kit(tmp_path: Path, without_kit: dict):
    copy = project_copy(tmp_path / "copy", parts=("alevolt", "designs", "signoff"))
    assert command([sys.executable, "-m", "alevolt", "draw"], copy).returncode == 0
    done = run_without_kit([sys.executable, "-m", "alevolt", "check-parasitics"], without_kit, copy)
    one_line_failure(done, without_kit["message"])


def test_make_test_stops_before_the_tests_without_the_kit(without_kit: dict):
    # collect only, so that a check that let the tests start would not run them inside this one
    done = run_without_kit(["make", "--no-print-directory", "test"], {**without_kit, "PYTEST_ADDOPTS": "--co"})
    assert done.returncode == 2, done.stdout + done.stderr
    assert done.stderr.splitlines()[0] == f"alevolt: {without_kit['message']}"
    assert "pytest" not in done.stdout and "collected" not in done.stdout


def test_a_test_that_needs_the_kit_fails_with_the_same_message(without_kit: dict):
    test = "tests/test_parasitics.py::test_drain_diffusion_by_hand"
    done = run_without_kit([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", test], without_kit)
    assert done.returncode == 1 and "1 failed" in done.stdout, done.stdout
    assert f"alevolt: {without_kit['message']}" in done.stdout.splitlines()
    assert "Traceback" not in done.stdout and "KitError" not in done.stdout


def test_design_file_that_is_not_utf8_fails(tmp_path: Path):
    path = tmp_path / "latin1.toml"
    path.write_bytes(DESIGN.read_bytes().replace(b"# Starting", b"# Gr\xf6\xdfe, starting"))
    with pytest.raises(DesignError, match="not UTF-8 text"):
        design.load(path)


@pytest.mark.parametrize("name, value, message", [
    ("fingers", 41, "parameter 'fingers' is 41, outside its range 1 to 40"),
    ("length_ratio", 3.01, "parameter 'length_ratio' is 3.01, outside its range 1 to 3"),
    ("length", 1.01, "parameter 'length' is 1.01 um, outside its range 0.13 to 1 um"),
    ("length", 0.305, "parameter 'length' is 0.305 um, not on the 0.01 um grid"),
])
def test_range_messages_read_cleanly(name: str, value, message: str):
    with pytest.raises(DesignError) as caught:
        design.PARAMETERS[name].check(value)
    assert str(caught.value) == message


def test_make_and_draw_report_a_bad_point_alike(tmp_path: Path):
    path = tmp_path / "bad.toml"
    path.write_text(DESIGN.read_text().replace("fingers = 10", "fingers = 41"))
    message = f"alevolt: {path}: parameter 'fingers' is 41, outside its range 1 to 40"
    drawn = command([sys.executable, "-m", "alevolt", "draw", str(path), str(tmp_path / "build")])
    made = command(["make", "--no-print-directory", "views", f"DESIGN={path}", f"BUILD={tmp_path / 'build'}"])
    assert (drawn.returncode, drawn.stderr.strip()) == (2, message)
    assert message in made.stderr.splitlines()


def test_kit_commands_set_the_kit_variable_themselves(tmp_path: Path, kit):
    """ngspice, the kit's LVS deck and signoff's extraction each see PDK=ihp-sg13g2 under PDK=nokit."""
    tools = tmp_path / "tools"
    seen = tmp_path / "seen"
    seen.mkdir()
    for tool in ("ngspice", "signoff", "python"):
        fake_tool(tools, tool, f'echo "$PDK" > "{seen}/{tool}"\nexit 1')
    copy = project_copy(tmp_path / "copy", parts=("alevolt", "designs", "signoff", "benches"))
    assert command([sys.executable, "-m", "alevolt", "draw"], copy).returncode == 0
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt rectifier3 rfp rfn out vss\n.ends\n")
    runs = [
        [sys.executable, "-c", "import sys; from pathlib import Path; from alevolt import spice; "
                               f"spice.run(spice.ROOT / 'benches' / 'dc.sp', 'tt', Path('{tmp_path}/dc'), None, "
                               f"Path('{netlist}'))"],
        [sys.executable, "-m", "alevolt", "check-parasitics"],
        [sys.executable, str(ROOT / "scripts" / "klayout_lvs.py"), f"--layout={copy}/build/gds/rectifier3.gds",
         f"--netlist={copy}/build/spice/rectifier3.spice", "--cell=rectifier3", f"--run-dir={tmp_path}/lvs",
         f"--python={tools}/python"],
    ]
    for arguments in runs:
        command(arguments, copy, tools, PDK="nokit")
    assert {tool: (seen / tool).read_text().strip() for tool in ("ngspice", "signoff", "python")} == \
        {"ngspice": "ihp-sg13g2", "signoff": "ihp-sg13g2", "python": "ihp-sg13g2"}


def test_draw_says_what_it_wrote(tmp_path: Path):
    build = tmp_path / "build"
    done = command([sys.executable, "-m", "alevolt", "draw", str(DESIGN), str(build)])
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [f"wrote {build}/{name}" for name in
                                        ("gds/rectifier3.gds", "lef/rectifier3.lef", "spice/rectifier3.spice")]


def test_every_argument_of_draw_has_help():
    done = command([sys.executable, "-m", "alevolt", "draw", "--help"])
    listed = re.findall(r"^  (\S+)(.*)$", done.stdout.split("arguments:", 1)[1], re.M)
    assert {name for name, _ in listed} >= {"design", "build", "--estimate", "-h,"}
    assert all(text.strip() for _, text in listed), done.stdout


def test_bench_prints_the_time_against_its_budget(kit):
    done = command([sys.executable, str(BENCH), "--runs", "3"])
    assert done.returncode == 0, done.stderr
    assert re.fullmatch(r"one evaluation of the template, its estimate, the model's inputs and the model at 3 "
                        r"corners with t90 takes \d+\.\d ms, the model's solves alone \d+\.\d ms, the median of 3 "
                        r"runs; its budget is 10 ms\n", done.stdout), done.stdout


def test_bench_budget_is_the_one_in_the_results():
    text = (ROOT / "doc" / "results.rst").read_text()
    assert "budget of 10 ms for one template evaluation" in " ".join(text.split())


@pytest.mark.parametrize("arguments, message", [
    (["--plain"], "--plain needs --against"),
    ([], "give --out"),
])
def test_size_refuses_missing_arguments_in_one_line(arguments: list[str], message: str):
    done = command([sys.executable, "-m", "alevolt", "size", *arguments])
    one_line_failure(done, message)


def test_size_refuses_a_missing_reference_log_in_one_line(tmp_path: Path, kit):
    done = command([sys.executable, "-m", "alevolt", "size", "--plain", "--against", str(tmp_path / "missing.csv"),
                    "--log", str(tmp_path / "plain.csv"), "--work", str(tmp_path / "runs")])
    one_line_failure(done, "no sizing log at")


def test_the_drawn_point_is_named_and_a_changed_view_fails(tmp_path: Path):
    build = tmp_path / "build"
    assert command([sys.executable, "-m", "alevolt", "draw", str(DESIGN), str(build)]).returncode == 0
    done = command([sys.executable, "-m", "alevolt.provenance", str(build)])
    assert done.returncode == 0 and done.stdout.strip() == str(DESIGN)
    with open(build / "lef" / "rectifier3.lef", "a") as stream:
        stream.write("# edited\n")
    one_line_failure(command([sys.executable, "-m", "alevolt.provenance", str(build)]), "changed after it was written")
    one_line_failure(command([sys.executable, "-m", "alevolt.provenance", str(tmp_path / "empty")]), "is missing")


@pytest.mark.parametrize("target", ["klayout-lvs", "check-parasitics", "check-benches"])
def test_the_checks_of_build_draw_nothing_and_take_the_drawn_point(target: str):
    done = command(["make", "--no-print-directory", "-n", target, "DESIGN=designs/other.toml"])
    assert done.returncode == 0, done.stderr
    assert "alevolt.views" not in done.stdout and "designs/other.toml" not in done.stdout
    assert "-m alevolt.provenance build" in done.stdout


@pytest.mark.parametrize("bench", [BENCH, CYCLE_BENCH])
def test_the_model_benches_name_a_missing_lookup(tmp_path: Path, bench: Path):
    done = command([sys.executable, str(bench), "--runs", "1", "--lookup", str(tmp_path)])
    one_line_failure(done, "no lookup at")
