import json
import sys
import tomllib
from pathlib import Path

import pytest

from alevolt import cli, design, extract, parasitics, template
from alevolt.parasitics import ParasiticError, Row
from alevolt.pdk import KitError, kit_tech
from alevolt.spice import SimulationError

from project import DESIGN, ROOT, command, fake_tool, project_copy


def test_relative_bound_just_inside_and_just_past():
    assert Row("a1", 50e-15, 59.9e-15).passed
    assert not Row("a1", 50e-15, 60.1e-15).passed
    assert not Row("a1", 50e-15, 39.9e-15).passed


def test_absolute_bound_for_small_nets():
    assert Row("o1", 5e-15, 6.9e-15).passed
    assert not Row("o1", 5e-15, 7.1e-15).passed


@pytest.mark.parametrize("order", [("a1", "b1"), ("b1", "a1")])
def test_worst_net_whichever_order(order):
    rows = {"a1": Row("a1", 50e-15, 51e-15), "b1": Row("b1", 50e-15, 58e-15)}
    assert parasitics.worst([rows[name] for name in order]).net == "b1"


def netlist(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "rectifier3.spice"
    path.write_text(text)
    return path


def test_extracted_totals(tmp_path: Path):
    path = netlist(tmp_path, ".subckt rectifier3 rfp rfn out vss\nX0 a1 b1 vss vss sg13_lv_nmos w=1u l=0.3u\n"
                             "Cw0 a1 b1 2e-15\nCw1 a1 vss 3f\nX1 a1 rfp cap_cmim l=40u w=40u\n.ends\n")
    totals = parasitics.extracted_totals(path)
    assert totals["a1"] == pytest.approx(5e-15)
    assert totals["b1"] == pytest.approx(2e-15)


@pytest.mark.parametrize("text, message", [
    ("", "no wiring capacitance"),
    (".subckt rectifier3 a\nCw0 a1 b1 two\n.ends\n", "unreadable capacitance"),
    (".subckt rectifier3 a\nCw0 a1\n.ends\n", "unreadable capacitor line"),
    (".subckt rectifier3 a\n%%garbage\n.ends\n", "unexpected line"),
])
def test_broken_extraction_fails(tmp_path: Path, text: str, message: str):
    with pytest.raises(ParasiticError, match=message):
        parasitics.extracted_totals(netlist(tmp_path, text))


def test_missing_extraction_fails(tmp_path: Path):
    with pytest.raises(ParasiticError, match="no extracted netlist"):
        parasitics.extracted_totals(tmp_path / "absent.spice")


def test_missing_net_fails():
    with pytest.raises(ParasiticError, match="net o2 is not in the extracted netlist"):
        parasitics.compare({"o1": 1e-15, "o2": 1e-15}, {"o1": 1e-15}, ["o1", "o2"])


def test_plate_to_substrate_by_hand(kit):
    # a lone 10 x 20 um Metal5 plate: 200 um2 at 7.136 aF/um2 and 60 um of edge at 27.527 aF/um
    cell = template.Template(design.load(DESIGN))
    cell.add("Metal5", 0, 0, 10_000, 20_000, "rfp")
    result = extract.estimate(cell)
    assert result.capacitance[("rfp", "vss")] == pytest.approx((200 * 7.136 + 60 * 27.527) * 1e-18, rel=1e-6)


def test_overlap_goes_to_the_net_below(kit):
    # Metal2 over Metal1 of another net couples at 67.225 aF/um2 and not to the substrate
    cell = template.Template(design.load(DESIGN))
    cell.add("Metal1", 0, 0, 10_000, 10_000, "a1")
    cell.add("Metal2", 0, 0, 10_000, 10_000, "b1")
    result = extract.estimate(cell)
    assert result.capacitance[("a1", "b1")] == pytest.approx(100 * 67.225e-18, rel=1e-6)
    assert result.capacitance[("b1", "vss")] == pytest.approx(40 * 34.798e-18, rel=1e-6)


def test_drain_diffusion_by_hand(kit):
    # each NMOS of the starting size has 5 drain strips of 0.38 x 1.0 um
    result = extract.estimate(template.build(design.load(DESIGN)))
    assert result.devices["MN1_1"]["ad"] == pytest.approx(5 * 0.38e-12, rel=1e-6)
    assert result.devices["MN1_1"]["pd"] == pytest.approx(5 * 2 * 0.38e-6, rel=1e-6)


def coefficients_of(tmp_path: Path, monkeypatch: pytest.MonkeyPatch, extraction: str, message: str) -> None:
    """Read the coefficients from a kit whose Magic extraction file is `extraction`, which must fail."""
    magic = tmp_path / "ihp-sg13g2" / "libs.tech" / "magic"
    magic.mkdir(parents=True)
    (magic / "ihp-sg13g2-extract.tech").write_text(extraction)
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "cornerRES.lib").write_text(".param rsh_rsil = 7.0\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    extract.coefficients.cache_clear()
    try:
        with pytest.raises(KitError, match=message):
            extract.coefficients()
    finally:
        extract.coefficients.cache_clear()


def test_missing_coefficients_fail(tmp_path: Path, monkeypatch: pytest.MonkeyPatch):
    coefficients_of(tmp_path, monkeypatch, "extract\nvariants ()\n defaultareacap allm1 metal1 35\nvariants *\nend\n",
                    "no capacitance")


def test_gate_resistance_by_hand(kit):
    # ten fingers of 1.0 um at 0.30 um with 0.36 um of poly to their bar, 7 ohm per square,
    # in parallel with 12 poly contacts of 15 ohm
    result = extract.estimate(template.build(design.load(DESIGN)))
    finger = 7.0 * (1.0 / 3 + 0.36) / 0.30
    assert result.devices["MN1_1"]["rgate"] == pytest.approx(finger / 10 + 15.0 / 12, rel=1e-6)


def test_missing_kit_file_fails(tmp_path: Path, monkeypatch: pytest.MonkeyPatch):
    (tmp_path / "ihp-sg13g2" / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    extract.coefficients.cache_clear()
    try:
        with pytest.raises(KitError, match="cannot read"):
            extract.coefficients()
    finally:
        extract.coefficients.cache_clear()


def test_unset_kit_fails(monkeypatch: pytest.MonkeyPatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit_tech()


def test_coupling_stack_resistance_by_hand(kit):
    # three levels of 3 x 3 vias of 9 ohm and a row of three TopVia1 of 2.2 ohm, from Magic's nominal values
    result = extract.estimate(template.build(design.load(DESIGN)))
    assert result.stack_resistance["a1"] == pytest.approx(3 * 9.0 / 9 + 2.2 / 3, rel=1e-6)


def test_drain_strip_resistance_by_hand(kit):
    # five drain strips of MN1_1 on a1, each three diffusion contacts of 17 ohm and one Via1 of 9 ohm
    result = extract.estimate(template.build(design.load(DESIGN)))
    assert result.diffusion_resistance["MN1_1"]["a1"] == pytest.approx((17.0 / 3 + 9.0) / 5, rel=1e-6)


def test_netlist_puts_the_resistors_in_series(kit):
    cell = template.build(design.load(DESIGN))
    text = extract.simulation_netlist(cell, extract.estimate(cell))
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "XR"}
    assert lines["XMN1_1"][1:5] == ["MN1_1_d", "MN1_1_g", "vss", "vss"]
    assert lines["RdrainMN1_1"][1:3] == ["a1", "MN1_1_d"]
    assert lines["RgateMN1_1"][1:3] == ["b1", "MN1_1_g"]
    assert lines["XCC1_1"][1:3] == ["CC1_1_plate", "rfp"]
    assert lines["RstackCC1_1"][1:3] == ["a1", "CC1_1_plate"]
    assert float(lines["RstackCC1_1"][3]) == pytest.approx(3.733, rel=1e-3)


def test_missing_cut_resistance_fails(tmp_path: Path, monkeypatch: pytest.MonkeyPatch, kit):
    tech = (kit / "magic" / "ihp-sg13g2-extract.tech").read_text()
    without_via3 = "\n".join(line for line in tech.splitlines() if not line.strip().startswith("contact via3"))
    coefficients_of(tmp_path, monkeypatch, without_via3, "no resistance for Via3")


def test_rc_configuration_keeps_the_cell_and_adds_resistance(tmp_path: Path):
    written = parasitics.rc_config("rectifier3", written=tmp_path / "rc.toml")
    data = tomllib.loads(written.read_text())
    assert data["include"] == "signoff/rectifier.limits.toml"
    assert data["cell"] == [{**tomllib.loads((ROOT / "signoff" / "rectifier.toml").read_text())["cell"][0],
                             "parasitics": "rc"}]


def test_rc_configuration_needs_the_cell(tmp_path: Path):
    with pytest.raises(ParasiticError, match="single cell rectifier9"):
        parasitics.rc_config("rectifier9", written=tmp_path / "rc.toml")


@pytest.mark.parametrize("estimate, magic, passed", [
    ({"vout": 1.3000, "pce": 73.0}, {"vout": 1.3199, "pce": 74.99}, (True, True)),
    ({"vout": 1.3000, "pce": 73.0}, {"vout": 1.3201, "pce": 75.01}, (False, False)),
    ({"vout": 1.3201, "pce": 75.01}, {"vout": 1.3000, "pce": 73.0}, (False, False)),
])
def test_effect_bounds_just_inside_and_just_past(estimate, magic, passed):
    assert tuple(row[4] for row in cli.compare_effect(estimate, magic)) == passed


def test_effect_without_a_figure_fails():
    with pytest.raises(SimulationError, match="no pce"):
        cli.compare_effect({"vout": 1.3}, {"vout": 1.3, "pce": 70.0})


@pytest.mark.parametrize("body, message", [
    ("", "wrote no netlist"),
    ("printf '.subckt rectifier3 rfp rfn out vss\\nCw0 a1 vss 1f\\n.ends\\n' > build/extracted/rectifier3.spice",
     "no wire resistance"),
    ("echo 'extract: no such cell' >&2; exit 3", "signoff extract failed: extract: no such cell"),
])
def test_rc_extraction_fails_without_a_resistive_netlist(tmp_path: Path, body: str, message: str, kit):
    copy = project_copy(tmp_path / "copy", parts=("alevolt", "designs", "signoff"))
    tools = tmp_path / "tools"
    fake_tool(tools, "signoff", f"mkdir -p build/extracted\n{body}")
    assert command([sys.executable, "-m", "alevolt", "draw"], copy).returncode == 0
    done = command([sys.executable, "-c", "from pathlib import Path; from alevolt import parasitics; "
                                          "parasitics.rc_extraction(Path('designs/rectifier3.toml'))"], copy, tools)
    assert done.returncode != 0 and message in done.stderr, done.stderr


@pytest.mark.parametrize("cuts", [True, False])
def test_estimate_is_unchanged_at_every_recorded_point(kit, cuts: bool):
    # tests/cases/record_estimate.py wrote the record before the estimate was made faster
    recorded = json.loads((ROOT / "tests" / "cases" / "estimate.json").read_text())["points"]
    points = {path.stem: path for path in [DESIGN, *sorted((ROOT / "tests" / "cases" / "extremes").glob("*.toml"))]}
    assert sorted(recorded) == sorted(points)
    for name, path in points.items():
        found = extract.estimate(template.build(design.load(path), cuts=cuts))
        expected = recorded[name]
        capacitance = {f"{one} {other}": farad for (one, other), farad in found.capacitance.items()}
        assert capacitance.keys() == expected["capacitance"].keys(), name
        for pair, farad in capacitance.items():
            assert farad == pytest.approx(expected["capacitance"][pair], rel=1e-9, abs=1e-24), (name, pair)
        for device, figures in expected["devices"].items():
            assert found.devices[device] == pytest.approx(figures, rel=1e-12), (name, device)
        assert found.stack_resistance == pytest.approx(expected["stack_resistance"], rel=1e-12)
        for device, nets in expected["diffusion_resistance"].items():
            assert found.diffusion_resistance[device] == pytest.approx(nets, rel=1e-12), (name, device)
