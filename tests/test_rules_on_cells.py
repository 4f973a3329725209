import sys
from pathlib import Path

import pytest

from alevolt import views

from project import ROOT, command

CELLS = [ROOT / "designs" / "rectifier3.toml", *sorted((ROOT / "tests" / "cases" / "extremes").glob("*.toml"))]
REQUIRED = ["--require", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


@pytest.mark.parametrize("design", CELLS, ids=[path.stem for path in CELLS])
def test_our_rule_scripts_pass_the_sized_cell_and_every_range_end(tmp_path: Path, design: Path, kit):
    views.write(str(design), str(tmp_path))
    layout = str(tmp_path / "gds" / "rectifier3.gds")
    latchup = command([sys.executable, str(ROOT / "rules" / "latchup.py"), layout])
    assert latchup.returncode == 0, latchup.stdout + latchup.stderr
    spacing = command([sys.executable, str(ROOT / "rules" / "wide_spacing.py"), layout, *REQUIRED])
    assert spacing.returncode == 0, spacing.stdout + spacing.stderr


def test_make_rules_fails_in_one_line_each_without_a_built_layout(tmp_path: Path):
    done = command(["make", "--no-print-directory", "rules", f"BUILD={tmp_path}"])
    assert done.returncode != 0
    messages = [line for line in done.stderr.splitlines() if line.startswith(("latchup:", "wide_spacing:"))]
    assert [line.split(":")[0] for line in messages] == ["latchup", "wide_spacing"], done.stderr
