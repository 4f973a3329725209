import json
import shutil
import sys
from pathlib import Path

import pytest

from alevolt import provenance, views
from alevolt.provenance import StaleBuild

from project import DESIGN, ROOT, command, fake_tool, one_line_failure, project_copy


def point(tmp_path: Path, fingers: int = 12) -> Path:
    path = tmp_path / f"fingers_{fingers}.toml"
    path.write_text(DESIGN.read_text().replace("fingers = 10", f"fingers = {fingers}"))
    return path


def report(build: Path, gds: str | None = None, spice: str | None = None) -> Path:
    """A signoff report that names the views of build/ or the digests given."""
    record = json.loads((build / provenance.RECORD).read_text())["views"]
    inputs = {"build/gds/rectifier3.gds": gds or record["gds/rectifier3.gds"],
              "build/spice/rectifier3.spice": spice or record["spice/rectifier3.spice"]}
    path = build / "signoff" / "rectifier" / "report.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"verdict": "OPEN", "inputs": inputs}))
    return path


@pytest.fixture
def build(tmp_path: Path) -> Path:
    folder = tmp_path / "build"
    views.write(str(DESIGN), str(folder))
    return folder


def test_record_names_the_design_point(build: Path):
    record = provenance.require_views(DESIGN, build)
    assert record.hash == provenance.design_hash(views.design_module.load(DESIGN))
    assert sorted(record.views) == ["gds/rectifier3.gds", "lef/rectifier3.lef", "spice/rectifier3.spice"]


def test_hash_ignores_the_formatting_of_the_file(tmp_path: Path, build: Path):
    path = tmp_path / "spaced.toml"
    path.write_text(DESIGN.read_text().replace("fingers = 10", "fingers    =   10  # same point"))
    provenance.require_views(path, build)


def test_views_of_another_point_are_refused(tmp_path: Path, build: Path):
    with pytest.raises(StaleBuild, match=r"holds the views of .*rectifier3_start.toml .*not of .*fingers_12.toml"):
        provenance.require_views(point(tmp_path), build)


def test_a_view_changed_after_it_was_written_is_refused(build: Path):
    with (build / "gds" / "rectifier3.gds").open("ab") as handle:
        handle.write(b"\0")
    with pytest.raises(StaleBuild, match="changed after it was written"):
        provenance.require_views(DESIGN, build)


def test_a_missing_view_is_refused(build: Path):
    (build / "lef" / "rectifier3.lef").unlink()
    with pytest.raises(StaleBuild, match="rectifier3.lef is missing"):
        provenance.require_views(DESIGN, build)


@pytest.mark.parametrize("text", [None, "", "{not json", '{"design": "x"}', "[1, 2]"])
def test_a_missing_or_garbled_record_is_refused(build: Path, text: str | None):
    path = build / provenance.RECORD
    path.unlink()
    if text is not None:
        path.write_text(text)
    with pytest.raises(StaleBuild, match=provenance.RECORD):
        provenance.require_views(DESIGN, build)


def test_the_signoff_run_of_these_views_is_taken(build: Path):
    provenance.require_signoff_run(DESIGN, build, report(build))


@pytest.mark.parametrize("changed", ["gds", "spice"])
def test_a_signoff_run_of_other_views_is_refused(build: Path, changed: str):
    other = report(build, **{changed: "0" * 64})
    with pytest.raises(StaleBuild, match=f"judged another build/{changed}/rectifier3"):
        provenance.require_signoff_run(DESIGN, build, other)


@pytest.mark.parametrize("text, message", [(None, "no signoff report"), ("{}", "lists no inputs"),
                                           ("garbage", "lists no inputs"),
                                           ('{"inputs": {}}', "does not name build/gds/rectifier3.gds")])
def test_a_missing_or_garbled_signoff_report_is_refused(build: Path, text: str | None, message: str):
    path = build / "signoff" / "report.json"
    if text is not None:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    with pytest.raises(StaleBuild, match=message):
        provenance.require_signoff_run(DESIGN, build, path)


def test_check_parasitics_refuses_another_design_point(tmp_path: Path, kit):
    copy = project_copy(tmp_path / "copy", parts=("alevolt", "designs", "signoff", "benches"))
    tools = tmp_path / "tools"
    fake_tool(tools, "signoff", f'echo called > "{tmp_path}/signoff_called"\nexec "{shutil.which("signoff")}" "$@"')
    assert command([sys.executable, "-m", "alevolt", "draw"], copy).returncode == 0
    done = command([sys.executable, "-m", "alevolt", "check-parasitics", str(point(tmp_path))], copy, tools)
    one_line_failure(done, "holds the views of designs/rectifier3.toml")
    assert not (tmp_path / "signoff_called").exists()


def test_check_benches_refuses_the_signoff_run_of_another_point(tmp_path: Path, kit):
    copy = project_copy(tmp_path / "copy", parts=("alevolt", "designs", "signoff", "benches"))
    build = copy / "build"
    assert command([sys.executable, "-m", "alevolt", "draw"], copy).returncode == 0
    report(build, gds="0" * 64)
    done = command([sys.executable, "-m", "alevolt.benchcheck"], copy)
    one_line_failure(done, "judged another build/gds/rectifier3.gds")


def test_check_benches_reads_every_input_before_it_simulates(tmp_path: Path, kit):
    copy = project_copy(tmp_path / "copy", parts=("alevolt", "designs", "signoff", "benches"))
    build = copy / "build"
    assert command([sys.executable, "-m", "alevolt", "draw"], copy).returncode == 0
    report(build)
    for netlist in (build / "signoff" / "rectifier" / "netlists", build / "extracted"):
        netlist.mkdir(parents=True)
        (netlist / "rectifier3.spice").write_text(".subckt rectifier3 rfp rfn out vss\n.ends\n")
    tools = tmp_path / "tools"
    fake_tool(tools, "ngspice", f'echo called > "{tmp_path}/ngspice_called"\nexit 1')
    done = command([sys.executable, "-m", "alevolt.benchcheck"], copy, tools)
    one_line_failure(done, "no signoff values")
    assert not (tmp_path / "ngspice_called").exists()


def test_draw_without_the_kit_leaves_no_views(tmp_path: Path, build: Path):
    done = command([sys.executable, "-m", "alevolt", "draw", str(point(tmp_path)), str(build), "--estimate"],
                   unset=("PDK_ROOT",))
    one_line_failure(done, "PDK_ROOT is not set, so the ihp-sg13g2 kit cannot be found")
    assert not [path for path in build.rglob("*") if path.is_file()]


def test_a_failed_make_leaves_no_views_of_the_earlier_point(tmp_path: Path, build: Path):
    broken = point(tmp_path, fingers=41)
    done = command(["make", "--no-print-directory", "views", f"DESIGN={broken}", f"BUILD={build}"])
    assert done.returncode != 0
    assert "alevolt: " in done.stderr and "parameter 'fingers' is 41, outside its range 1 to 40" in done.stderr
    assert not [path for path in build.rglob("*") if path.is_file()]


def test_a_view_that_fails_to_write_leaves_none(tmp_path: Path, build: Path, monkeypatch: pytest.MonkeyPatch):
    def broken(template, source):
        raise OSError("disk full")

    monkeypatch.setattr(views, "lef", broken)
    with pytest.raises(OSError, match="disk full"):
        views.write(str(point(tmp_path)), str(build))
    assert not [path for path in build.rglob("*") if path.is_file()]
    assert not list(build.glob(".staging-*"))


def test_the_estimate_is_recorded_with_the_views(build: Path, kit):
    views.write(str(DESIGN), str(build), estimate=True)
    provenance.require_views(DESIGN, build, needed=("spice/rectifier3_estimate.spice",))
