import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from alevolt.pdk import LAYERS
from project import ROOT

SCRIPT = ROOT / "rules" / "latchup.py"
VIOLATION = re.compile(r"violation at \((-?[\d.]+), (-?[\d.]+)\) um, ([\d.]+) um from the nearest tie")
WORST = re.compile(r"worst at \((-?[\d.]+), (-?[\d.]+)\) um, ([\d.]+) um from the nearest tie")
CLEAN = re.compile(r"clean, the farthest N\+ point \((-?[\d.]+), (-?[\d.]+)\) um lies ([\d.]+) um from the nearest tie")

Box = tuple[float, float, float, float]


def draw(path: Path, activ: list[Box] = (), psd: list[Box] = (), nwell: list[Box] = (),
         metal: list[Box] = ()) -> Path:
    """A one-cell layout of boxes given in um as left, bottom, right, top."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    for name, boxes in (("Activ", activ), ("pSD", psd), ("NWell", nwell), ("Metal1", metal)):
        if boxes:
            layer = layout.layer(*LAYERS[name])
            for box in boxes:
                cell.shapes(layer).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(layout: Path, *extra: str) -> subprocess.CompletedProcess[str]:
    return subprocess.run([sys.executable, str(SCRIPT), str(layout), *extra], capture_output=True, text=True,
                          timeout=120)


def violations(done: subprocess.CompletedProcess[str]) -> list[tuple[str, str, str]]:
    assert done.returncode == 1, done.stdout + done.stderr
    return VIOLATION.findall(done.stdout)


def worst(done: subprocess.CompletedProcess[str]) -> tuple[str, str, str]:
    found = WORST.findall(done.stdout)
    assert len(found) == 1, done.stdout
    return found[0]


def clean(done: subprocess.CompletedProcess[str]) -> tuple[str, str, str]:
    assert done.returncode == 0, done.stdout + done.stderr
    found = CLEAN.findall(done.stdout)
    assert len(found) == 1, done.stdout
    return found[0]


def broken(done: subprocess.CompletedProcess[str], text: str) -> str:
    lines = done.stderr.strip().splitlines()
    assert done.returncode == 2, done.stdout + done.stderr
    assert len(lines) == 1 and lines[0].startswith("latchup: ") and text in lines[0], done.stderr
    return lines[0]


def strip(tmp_path: Path, length: float) -> Path:
    # a butted tie from -2 to 0 um and N+ from 0 um to the far end
    return draw(tmp_path / "strip.gds", activ=[(-2, 0, length, 1)], psd=[(-2, -0.5, 0, 1.5)])


# distance to the far end

def test_far_end_just_within_the_limit_passes(tmp_path):
    assert clean(run(strip(tmp_path, 19.99)))[2] == "19.990"


def test_far_end_just_past_the_limit_fails(tmp_path):
    done = run(strip(tmp_path, 20.01))
    found = violations(done)
    assert len(found) == 1
    x, y, distance = found[0]
    assert (x, distance) == ("20.010", "20.010") and y in ("0.000", "1.000")
    assert worst(done) == found[0]


def test_a_corner_alone_past_the_limit_fails(tmp_path):
    # The far edge is at most 15 um from the tie and the top edge 14 um, but the corner is sqrt(421) um away.
    layout = draw(tmp_path / "corner.gds", activ=[(0, 0, 1, 1), (1.5, 0, 16, 15)], psd=[(0, 0, 1, 1)])
    assert violations(run(layout)) == [("16.000", "15.000", "20.518")]


# ties at both ends

def test_strip_between_two_ties_within_the_limit_passes(tmp_path):
    layout = draw(tmp_path / "both.gds", activ=[(-2, 0, 41, 1)], psd=[(-2, 0, 0, 1), (39, 0, 41, 1)])
    x, _, distance = clean(run(layout))
    assert (x, distance) == ("19.500", "19.500")


def test_strip_between_two_ties_fails_in_its_middle(tmp_path):
    # The kit's deck passes this strip, since both its ends lie next to a tie.
    layout = draw(tmp_path / "both.gds", activ=[(-2, 0, 43, 1)], psd=[(-2, 0, 0, 1), (41, 0, 43, 1)])
    found = violations(run(layout))
    assert len(found) == 1
    x, _, distance = found[0]
    assert (x, distance) == ("20.500", "20.500")


def test_tie_ring_measures_from_its_inner_edge(tmp_path):
    # The centre is 15 um from the ring's inner edge and 30 um from its outer edge.
    ring = [(-30, -30, 30, -15), (-30, 15, 30, 30), (-30, -15, -15, 15), (15, -15, 30, 15)]
    layout = draw(tmp_path / "ring.gds", activ=[*ring, (-5, -5, 5, 5)], psd=ring)
    assert clean(run(layout)) == ("0.000", "0.000", "15.000")


# what is checked

def test_nplus_in_an_nwell_is_not_checked(tmp_path):
    boxes = {"activ": [(-2, 0, 5, 1), (40, 0, 50, 1)], "psd": [(-2, 0, 0, 1)]}
    assert violations(run(draw(tmp_path / "bare.gds", **boxes)))
    assert clean(run(draw(tmp_path / "nwell.gds", **boxes, nwell=[(38, -2, 52, 3)])))[2] == "5.000"


def test_nplus_without_any_tie_fails_everywhere(tmp_path):
    layout = draw(tmp_path / "untied.gds", activ=[(0, 0, 5, 1), (10, 0, 15, 1), (30, 0, 35, 1)],
                  psd=[(28, -1, 37, 2)], nwell=[(28, -1, 37, 2)])
    done = run(layout)
    assert done.returncode == 1
    assert done.stdout.count("has no tie") == 2
    assert "no substrate tie at all" in done.stdout


@pytest.mark.parametrize("flipped", [False, True])
def test_worst_of_two_violations(tmp_path, flipped):
    # N+ runs 21 um past the tie on one side and 23 um on the other.
    left, right = (24, 22) if flipped else (22, 24)
    layout = draw(tmp_path / "two.gds", activ=[(-left, 0, right, 1)], psd=[(-1, 0, 1, 1)])
    done = run(layout)
    found = violations(done)
    assert [(x, distance) for x, _, distance in found] == [(f"-{left:.3f}", f"{left - 1:.3f}"),
                                                           (f"{right:.3f}", f"{right - 1:.3f}")]
    x, _, distance = worst(done)
    assert distance == "23.000" and x == ("-24.000" if flipped else "24.000")


def test_named_cell_is_measured_in_its_own_coordinates(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    child = layout.create_cell("child")
    child.shapes(layout.layer(*LAYERS["Activ"])).insert(db.DBox(-2, 0, 21, 1))
    child.shapes(layout.layer(*LAYERS["pSD"])).insert(db.DBox(-2, 0, 0, 1))
    top = layout.create_cell("top")
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(100, 50))))
    path = tmp_path / "nested.gds"
    layout.write(str(path))

    assert [x for x, _, _ in violations(run(path))] == ["121.000"]
    assert [x for x, _, _ in violations(run(path, "--cell", "child"))] == ["21.000"]
    broken(run(path, "--cell", "absent"), "no cell absent")


# layouts that cannot be judged

def test_missing_file(tmp_path):
    broken(run(tmp_path / "absent.gds"), "no layout at")


def test_file_that_is_not_a_layout(tmp_path):
    path = tmp_path / "notes.gds"
    path.write_text("not a layout\n")
    broken(run(path), "cannot be read as a layout")


def test_file_without_a_cell(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    broken(run(path), "no cell in")


def test_layout_without_activ(tmp_path):
    broken(run(draw(tmp_path / "metal.gds", psd=[(0, 0, 1, 1)], metal=[(0, 0, 5, 5)])), "no Activ")


def test_nplus_without_any_psd(tmp_path):
    broken(run(draw(tmp_path / "nopsd.gds", activ=[(0, 0, 5, 1)])), "no pSD")
