import math
from pathlib import Path

import pytest

from alevolt import characterise, design, extract, model, template
from alevolt.characterise import DeviceTableError
from alevolt.pdk import KitError

from project import DESIGN


@pytest.fixture
def starting(kit) -> model.Model:
    point = design.load(DESIGN)
    cell = template.build(point)
    return model.Model(point, extract.estimate(cell))


def test_coupling_divider_and_pump_resistance_by_hand(starting):
    # 40 um MIM: 1.5 fF/um2 x 1600 um2 + 0.04 fF/um x 160 um = 2406.4 fF, so 1/(2 f C) = 230.87 ohm
    assert model.mim_capacitance(40, "typ") == pytest.approx(2406.4e-15, rel=1e-6)
    stage = starting.solve("tt").stages[0]
    assert stage.pump_resistance == pytest.approx(230.87, rel=1e-3)
    # a1 carries 58.79 fF of wiring and the gates of MN2_1 (3 um2 at 11.71 fF/um2) and MP2_1 (6 um2 at 10.29)
    assert stage.node_capacitance == pytest.approx((58.79 + 35.14 + 61.73) * 1e-15, rel=5e-3)
    assert stage.amplitude == pytest.approx(0.3 * 2406.4 / (2406.4 + 155.66), rel=5e-3)


def test_stage_gain_by_hand(starting):
    # 2 x 0.2818 V less 16.39 uA through 230.9 ohm and the switches, 238.5 ohm of NMOS and 494.3 of PMOS
    operation = starting.solve("tt")
    stage = operation.stages[0]
    assert stage.switch_resistance == pytest.approx(238.5 + 494.3, rel=5e-3)
    assert operation.current == pytest.approx(16.39e-6, rel=5e-3)
    assert stage.gain == pytest.approx(2 * 0.28177 - 16.39e-6 * (230.87 + 732.8), rel=5e-3)


def test_stage_three_near_threshold_has_a_finite_positive_gain(starting):
    # at ss_cold the NMOS of stage 3 sits on o2; a drive that puts its gate swing at its threshold
    operation = starting.solve("ss_cold", amplitude=0.26)
    stage = operation.stages[2]
    threshold = starting.table.point("nmos", "ss_cold", 0.3, operation.vout - stage.gain).threshold
    assert abs(2 * stage.amplitude - threshold) < 0.05
    assert math.isfinite(stage.gain) and 0 < stage.gain < 2 * stage.amplitude


def test_held_output_lies_on_the_load_line(starting):
    loaded = starting.solve("tt")
    held = starting.solve("tt", load=None, held=loaded.vout)
    assert held.current == pytest.approx(loaded.current, rel=1e-4)
    assert starting.solve("tt", load=None, held=0.5 * loaded.vout).current > loaded.current


def test_solve_that_does_not_converge_fails(starting, monkeypatch: pytest.MonkeyPatch):
    monkeypatch.setattr(model, "ITERATIONS", 2)
    with pytest.raises(model.ModelError, match="did not converge in 2 iterations"):
        starting.solve("tt")


def test_solve_needs_a_load_or_a_held_output(starting):
    with pytest.raises(model.ModelError, match="either"):
        starting.solve("tt", load=None)


def test_missing_device_table_fails(tmp_path: Path):
    point = design.load(DESIGN)
    with pytest.raises(DeviceTableError, match="no device table"):
        model.Model(point, extract.Estimate(), characterise.load(tmp_path / "absent.csv"))


def test_garbled_device_table_fails(tmp_path: Path):
    path = tmp_path / "table.csv"
    path.write_text(characterise.HEADER + "\nthreshold\n0.3\n")
    with pytest.raises(DeviceTableError, match="columns"):
        characterise.load(path)


def test_missing_mim_capacitance_fails(kit):
    model.mim_density.cache_clear()
    try:
        with pytest.raises(KitError, match="no MIM capacitance for cap_none"):
            model.mim_density("none")
    finally:
        model.mim_density.cache_clear()
