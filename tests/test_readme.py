import re

import pytest

from alevolt.design import PARAMETERS

from project import ROOT

README = ROOT / "README.md"


def parameter_table() -> dict[str, tuple[float, float, str, float]]:
    text = README.read_text().split("### Design parameters", 1)[1]
    rows = re.findall(r"^\| `(\w+)` \|(.*)$", text, re.M)
    table = {}
    for name, rest in rows:
        cells = [cell.strip() for cell in rest.split("|")[:3]]
        low, high = cells[0].split(" to ")
        table[name] = (float(low), float(high), cells[1], float(cells[2]))
    return table


def test_parameter_table_equals_the_design_module():
    expected = {name: (one.low, one.high, one.unit, one.step or 1) for name, one in PARAMETERS.items()}
    assert parameter_table() == expected


@pytest.mark.parametrize("name", sorted(PARAMETERS))
def test_each_parameter_has_its_meaning(name: str):
    assert f"| `{name}` |" in README.read_text()
    row = next(line for line in README.read_text().splitlines() if line.startswith(f"| `{name}` |"))
    assert row.rstrip(" |").endswith(PARAMETERS[name].meaning)


def test_readme_gives_the_sizing_command_and_says_dask_is_not_built():
    text = " ".join(README.read_text().split())
    assert "`alevolt size` sizes the cell" in text
    assert "--resume" in text and "`dask.distributed` client" in text and "planned and not built" in text


def test_readme_names_the_kit_variable():
    assert "export PDK=ihp-sg13g2" in README.read_text()


def test_readme_points_to_the_input_impedance():
    text = " ".join(README.read_text().split())
    assert "input impedance" in text and "matching network" in text and "doc/results.rst" in text


def test_clamp_figures_stand_where_the_design_review_says():
    review = " ".join((ROOT / "doc" / "design_review.rst").read_text().split())
    assert "The README says so in the paragraph below its port table" in review
    after_ports = README.read_text().split("| vss |", 1)[1].split("\n\n")[1]
    assert "clamp" in after_ports and "1.458 V" in after_ports and "35.1 uA" in after_ports
