import pytest

from alevolt import design, template
from alevolt.design import PARAMETERS

from project import DESIGN, FAULTS, ROOT, gds_hashes, project_copy


def extreme_points() -> dict[str, dict]:
    base = design.load(DESIGN)
    values = {name: getattr(base, name) for name in PARAMETERS}
    points = {}
    for name, parameter in PARAMETERS.items():
        for end, value in (("low", parameter.low), ("high", parameter.high)):
            points[f"{name}_{end}"] = {**values, name: value}
    return points


@pytest.fixture(scope="module")
def clean_hashes(tmp_path_factory) -> dict[str, str]:
    return gds_hashes(ROOT, extreme_points())


@pytest.mark.parametrize("name", sorted(extreme_points()))
def test_builds_at_every_range_end(name):
    cell = template.build(design.from_mapping({"cell": "rectifier3", "parameters": extreme_points()[name]}))
    assert cell.outline[0] == cell.outline[1] == 0
    assert cell.area_um2 > 0
    assert all(0 <= box[0] <= box[2] <= cell.outline[2] and 0 <= box[1] <= box[3] <= cell.outline[3]
               for _, box, _ in cell.shapes)


@pytest.mark.parametrize("fault", FAULTS)
def test_each_fault_changes_the_gds_at_every_range_end(fault, clean_hashes, tmp_path):
    copy = project_copy(tmp_path / fault, fault)
    planted = gds_hashes(copy, extreme_points())
    same = [name for name in clean_hashes if planted[name] == clean_hashes[name]]
    assert not same


def test_fault_patches_say_they_are_deliberate():
    for fault in FAULTS:
        first = (ROOT / "tests/faults" / f"{fault}.patch").read_text().splitlines()[0]
        assert first.lower().startswith("deliberate test bug")


def test_area_follows_the_outline():
    cell = template.build(design.load(DESIGN))
    assert cell.area_um2 == cell.outline[2] * cell.outline[3] / 1e6
    assert cell.area_um2 <= 40000
