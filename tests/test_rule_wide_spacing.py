import importlib.util
import json
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from alevolt.pdk import LAYERS
from project import ROOT

SCRIPT = ROOT / "rules" / "wide_spacing.py"

spec = importlib.util.spec_from_file_location("wide_spacing", SCRIPT)
wide_spacing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wide_spacing)

TOPMETAL2 = (134, 0)
IND = (27, 0)

# the .e rule of each metal as width threshold, space and a neighbour width that keeps its own rules
METALS = {
    "Metal1": (0.3, 0.22, 0.16),
    "Metal2": (0.39, 0.24, 0.2),
    "Metal3": (0.39, 0.24, 0.2),
    "Metal4": (0.39, 0.24, 0.2),
    "Metal5": (0.39, 0.24, 0.2),
}


def draw(path: Path, boxes: dict[tuple[int, int], list[tuple[float, float, float, float]]],
         name: str = "TOP") -> Path:
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, shapes in boxes.items():
        index = layout.layer(*layer)
        for box in shapes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def beside(layer: tuple[int, int], width: float, space: float, run: float, neighbour: float = 0.2,
           length: float = 20.0, bottom: float = 0.0) -> dict:
    """A wide line from x = 0 and a neighbour `space` to its right over `run`, both from `bottom`."""
    return {layer: [(0, bottom, width, bottom + length),
                    (width + space, bottom + 1, width + space + neighbour, bottom + 1 + run)]}


def check(capsys: pytest.CaptureFixture, path: Path, *options: str) -> tuple[int, list[str], str]:
    code = wide_spacing.main([str(path), *options])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err


def violations(lines: list[str]) -> list[str]:
    return [line for line in lines if not line.startswith("worst of")]


def one_line_error(code: int, lines: list[str], error: str, text: str) -> None:
    assert code == 2 and not lines
    assert error.count("\n") == 1 and error.startswith("wide_spacing: ") and text in error, error


# each metal at its value

@pytest.mark.parametrize("metal", list(METALS))
def test_a_neighbour_just_inside_the_space_of_a_wide_line_fails(tmp_path, capsys, metal):
    width, space, neighbour = METALS[metal]
    path = draw(tmp_path / "cell.gds", beside(LAYERS[metal], width + 0.01, space - 0.001, 5.0, neighbour))
    code, lines, _ = check(capsys, path)
    rule = "M1.e" if metal == "Metal1" else f"M{metal[-1]}.e"
    right = width + 0.01 + space - 0.001
    assert code == 1
    assert violations(lines) == [
        f"{rule} {metal} box ({width + 0.01:.3f}, 1.000; {right:.3f}, 6.000): "
        f"space {space - 0.001:.3f} um < {space:.3f} um"]
    assert lines[-1].startswith(f"worst of 1: {rule} {metal} box") and lines[-1].endswith("short by 0.001 um")


@pytest.mark.parametrize("metal", list(METALS))
def test_a_neighbour_just_at_the_space_of_a_wide_line_passes(tmp_path, capsys, metal):
    width, space, neighbour = METALS[metal]
    path = draw(tmp_path / "cell.gds", beside(LAYERS[metal], width + 0.01, space, 5.0, neighbour))
    code, lines, _ = check(capsys, path, "--require", metal)
    others = [name for name in wide_spacing.CHECKED if name != metal]
    assert code == 0
    assert lines == [f"TOP is clean on {metal}, and has no shapes on {', '.join(others[:-1])} and {others[-1]}"]


# parallel run and width at their thresholds

@pytest.mark.parametrize("run, failing", [(0.999, False), (1.0, False), (1.001, True)])
def test_only_a_parallel_run_above_one_micron_is_checked(tmp_path, capsys, run, failing):
    path = draw(tmp_path / "cell.gds", beside(LAYERS["Metal2"], 0.4, 0.22, run))
    code, lines, _ = check(capsys, path)
    assert code == (1 if failing else 0), lines


@pytest.mark.parametrize("metal, width, failing", [("Metal1", 0.3, False), ("Metal1", 0.301, True),
                                                   ("Metal3", 0.39, False), ("Metal3", 0.391, True)])
def test_only_a_line_wider_than_the_threshold_is_wide(tmp_path, capsys, metal, width, failing):
    path = draw(tmp_path / "cell.gds", beside(LAYERS[metal], width, 0.215, 5.0))
    code, lines, _ = check(capsys, path)
    assert code == (1 if failing else 0), lines


def test_a_partly_wide_line_is_wide_only_over_its_wide_part(tmp_path, capsys):
    # wide over 0.8 um and narrow beyond, beside a long narrow neighbour
    layer = LAYERS["Metal2"]
    path = draw(tmp_path / "cell.gds", {layer: [(0, 0, 0.4, 0.8), (0.2, 0.8, 0.4, 5.0), (0.62, 0, 0.82, 5.0)]})
    code, lines, _ = check(capsys, path)
    assert code == 0, lines


# both lines wide

def test_two_wide_lines_facing_each_other_fail_once(tmp_path, capsys):
    # the kit's deck misses this pair, because its own wide side shields the neighbour
    layer = LAYERS["Metal2"]
    path = draw(tmp_path / "cell.gds", {layer: [(0, 0, 0.4, 5.0), (0.62, 0, 1.02, 5.0)]})
    code, lines, _ = check(capsys, path)
    assert code == 1
    assert violations(lines) == ["M2.e Metal2 box (0.400, 0.000; 0.620, 5.000): space 0.220 um < 0.240 um"]


def test_a_neighbour_wide_over_part_of_its_side_fails_over_the_whole_run(tmp_path, capsys):
    layer = LAYERS["Metal2"]
    path = draw(tmp_path / "cell.gds", {layer: [(0, 0, 0.4, 5.0), (0.62, 1.0, 1.02, 1.8), (0.62, 1.8, 0.82, 2.3)]})
    code, lines, _ = check(capsys, path)
    assert code == 1
    assert violations(lines) == ["M2.e Metal2 box (0.400, 1.000; 0.620, 2.300): space 0.220 um < 0.240 um"]


def test_a_line_between_shields_the_one_behind_it(tmp_path, capsys):
    layer = LAYERS["Metal1"]
    path = draw(tmp_path / "cell.gds", {layer: [(0, 0, 10.01, 20.0), (10.2, 0, 10.4, 20.0), (10.58, 0, 10.8, 20.0)]})
    code, lines, _ = check(capsys, path)
    assert code == 1
    assert violations(lines) == ["M1.e Metal1 box (10.010, 0.000; 10.200, 20.000): space 0.190 um < 0.220 um",
                                 "M1.f Metal1 box (10.010, 0.000; 10.200, 20.000): space 0.190 um < 0.600 um"]


# beyond ten microns

@pytest.mark.parametrize("metal, rule", [("Metal1", "M1.f"), ("Metal4", "M4.f")])
@pytest.mark.parametrize("space, failing", [(0.59, True), (0.6, False)])
def test_wide_lines_over_a_long_run_need_more_space(tmp_path, capsys, metal, rule, space, failing):
    path = draw(tmp_path / "cell.gds", beside(LAYERS[metal], 10.01, space, 10.01, length=12.0))
    code, lines, _ = check(capsys, path)
    if failing:
        assert code == 1
        assert violations(lines) == [f"{rule} {metal} box (10.010, 1.000; 10.600, 11.010): "
                                     "space 0.590 um < 0.600 um"]
    else:
        assert code == 0, lines


@pytest.mark.parametrize("width, run", [(10.0, 10.01), (10.01, 10.0)])
def test_ten_microns_of_width_or_run_alone_keep_the_narrow_value(tmp_path, capsys, width, run):
    path = draw(tmp_path / "cell.gds", beside(LAYERS["Metal1"], width, 0.59, run, length=12.0))
    code, lines, _ = check(capsys, path)
    assert code == 0, lines


# TopMetal2

@pytest.mark.parametrize("space, run, failing", [(4.99, 50.01, True), (5.0, 50.01, False), (4.99, 49.99, False)])
def test_topmetal2_beside_a_line_wider_than_five_microns(tmp_path, capsys, space, run, failing):
    path = draw(tmp_path / "cell.gds", beside(TOPMETAL2, 5.01, space, run, neighbour=2.0, length=60.0))
    code, lines, _ = check(capsys, path, "--require", "TopMetal2")
    if failing:
        assert code == 1
        assert violations(lines) == ["TM2.bR TopMetal2 box (5.010, 1.000; 10.000, 51.010): "
                                     "space 4.990 um < 5.000 um"]
    else:
        assert code == 0, lines


def test_topmetal2_within_ind_is_not_wide(tmp_path, capsys):
    boxes = beside(TOPMETAL2, 5.01, 4.99, 50.01, neighbour=2.0, length=60.0)
    boxes[IND] = [(-1.0, -1.0, 6.0, 61.0)]
    code, lines, _ = check(capsys, draw(tmp_path / "cell.gds", boxes))
    assert code == 0, lines


# worst violation

def two_violations(lower_space: float, upper_space: float) -> dict:
    layer = LAYERS["Metal2"]
    lower = beside(layer, 0.4, lower_space, 5.0)[layer]
    upper = beside(layer, 0.4, upper_space, 5.0, bottom=30.0)[layer]
    return {layer: lower + upper}


@pytest.mark.parametrize("lower_space, upper_space", [(0.2, 0.23), (0.23, 0.2)])
def test_the_worst_is_the_largest_shortfall(tmp_path, capsys, lower_space, upper_space):
    code, lines, _ = check(capsys, draw(tmp_path / "cell.gds", two_violations(lower_space, upper_space)))
    bottom = 1.0 if lower_space == 0.2 else 31.0
    assert code == 1 and len(violations(lines)) == 2
    assert lines[-1] == (f"worst of 2: M2.e Metal2 box (0.400, {bottom:.3f}; 0.600, {bottom + 5:.3f}): "
                         "space 0.200 um < 0.240 um, short by 0.040 um")


def test_the_worst_compares_shortfalls_across_rules(tmp_path, capsys):
    # M1.e is short by 0.02 um and M1.f by 0.4 um on the same gap
    path = draw(tmp_path / "cell.gds", beside(LAYERS["Metal1"], 10.01, 0.2, 10.01, length=12.0))
    code, lines, _ = check(capsys, path)
    assert code == 1 and len(violations(lines)) == 2
    assert lines[-1].startswith("worst of 2: M1.f") and lines[-1].endswith("short by 0.400 um")


# cells

def test_a_named_cell_is_reported_in_its_own_coordinates(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("TOP"), layout.create_cell("CHILD")
    index = layout.layer(*LAYERS["Metal2"])
    child.shapes(index).insert(db.DBox(0, 0, 0.4, 5.0))
    child.shapes(index).insert(db.DBox(0.62, 0, 0.82, 5.0))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(100.0, 50.0))))
    path = tmp_path / "cell.gds"
    layout.write(str(path))

    code, lines, _ = check(capsys, path, "--cell", "CHILD")
    assert code == 1 and violations(lines)[0].startswith("M2.e Metal2 box (0.400, 0.000; 0.620, 5.000)")
    code, lines, _ = check(capsys, path)
    assert code == 1 and violations(lines)[0].startswith("M2.e Metal2 box (100.400, 50.000; 100.620, 55.000)")


def test_a_layer_not_required_and_absent_is_not_checked(tmp_path, capsys):
    path = draw(tmp_path / "cell.gds", {LAYERS["Metal1"]: [(0, 0, 1, 1)]})
    code, lines, _ = check(capsys, path)
    assert code == 0
    assert lines == ["TOP is clean on Metal1, and has no shapes on Metal2, Metal3, Metal4, Metal5 and TopMetal2"]


# inputs that cannot be checked

def test_a_missing_file_fails_in_one_line(tmp_path, capsys):
    one_line_error(*check(capsys, tmp_path / "absent.gds"), "no layout at")


def test_a_file_that_is_not_a_layout_fails_in_one_line(tmp_path, capsys):
    path = tmp_path / "notes.gds"
    path.write_text("not a layout\n")
    one_line_error(*check(capsys, path), "cannot read")


def test_a_layout_without_cells_fails_in_one_line(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    one_line_error(*check(capsys, path), "holds no cell")


def test_a_missing_named_cell_fails_in_one_line(tmp_path, capsys):
    path = draw(tmp_path / "cell.gds", {LAYERS["Metal1"]: [(0, 0, 1, 1)]})
    one_line_error(*check(capsys, path, "--cell", "OTHER"), "has no cell OTHER")


def test_a_required_layer_without_shapes_fails_in_one_line(tmp_path, capsys):
    path = draw(tmp_path / "cell.gds", {LAYERS["Metal1"]: [(0, 0, 1, 1)]})
    one_line_error(*check(capsys, path, "--require", "Metal1", "Metal3"), "no shape on Metal3 (30/0)")


def test_the_command_line_exits_with_the_verdict(tmp_path):
    path = draw(tmp_path / "cell.gds", beside(LAYERS["Metal2"], 0.4, 0.2, 5.0))
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), "--require", "Metal2"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 1 and done.stdout.splitlines()[-1].startswith("worst of 1: M2.e"), done.stderr
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.gds")],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 2 and done.stderr == f"wide_spacing: no layout at {tmp_path / 'absent.gds'}\n"


# agreement with the kit

def test_rules_and_layers_agree_with_the_kit(kit):
    deck = kit / "klayout" / "tech" / "drc" / "rule_decks"
    found = json.loads((deck / "sg13g2_tech_default.json").read_text())["drc_rules"]
    for rule in wide_spacing.RULES:
        key = "M1" if rule.name.startswith("M1.") else "Mn" if rule.name.startswith("M") else "TM2"
        key += "_" + rule.name.split(".")[1]
        assert (found[key], found[f"{key}_w"], found[f"{key}_cr"]) == (rule.space, rule.width, rule.run), rule.name

    layers = (deck / "layers_def.drc").read_text()
    for variable, layer in (("topmetal2_drw", TOPMETAL2), ("ind_drw", IND)):
        assert re.search(rf"^{variable} = get_polygons\({layer[0]}, {layer[1]}\)", layers, re.M), variable
    assert wide_spacing.CHECKED["TopMetal2"] == TOPMETAL2 and wide_spacing.IND == IND
