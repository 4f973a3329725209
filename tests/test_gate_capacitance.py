import sys
from pathlib import Path

import pytest

from alevolt import gate_capacitance, spice
from alevolt.errors import KitError, SimulationError

from project import command, one_line_failure

# the charge model's own oxide, overlap and fringe capacitance of one device, as ngspice gives them
MODEL_CAPACITANCES = """model capacitances of one lv device
.param length = 0.37
.param width = 1
Xdevice d g 0 0 sg13_lv_nmos w={width*1e-6} l={length*1e-6} ng=1
Vgate g 0 0
Vdrain d 0 0
.control
set num_threads = 1
option numdgt = 8
op
let oxide = @n.xdevice.nsg13_lv_nmos[lp_cox]
let overlap = @n.xdevice.nsg13_lv_nmos[lp_cgov] + @n.xdevice.nsg13_lv_nmos[lp_cgovd]
let fringe = @n.xdevice.nsg13_lv_nmos[lp_cfr] + @n.xdevice.nsg13_lv_nmos[lp_cfrd]
print oxide overlap fringe
.endc
.end
"""

# a made-up kit whose model card is readable up to the fault that a test plants
CORNER_LIBRARY = """.LIB mos_tt
  .param sg13g2_lv_nmos_toxo = 1.0
.ENDL mos_tt
"""
SUBCIRCUITS = """.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 pre_layout=1
.ends
"""
MODEL_CARD = """.model sg13g2_lv_nmos_psp psp103va type = +1
+ toxo = '2e-09*sg13g2_lv_nmos_toxo' epsroxo = 3.9 toxovo = 2e-09 lov = 3e-08 lap = 3e-08
+ dlq = '-1e-08 -((1-pre_layout)*2e-08 )' wot = 0.0 dwq = 0.0 lvaro = 0.0 lvarl = 0.0 lvarw = 0.0
+ wvaro = 0.0 wvarl = 0.0 wvarw = 0.0 cfrw = '2e-16 / ng' swgeo = 1.0 swjunasym = 0.0
"""


def test_just_past_the_bound_on_both_sides():
    hand = 5e-15
    assert not gate_capacitance.compare(1.1001 * hand, hand).passed
    assert not gate_capacitance.compare(0.8999 * hand, hand).passed
    assert gate_capacitance.compare(1.0999 * hand, hand).passed
    assert gate_capacitance.compare(0.9001 * hand, hand).passed
    assert gate_capacitance.compare(0.8999 * hand, hand).error == pytest.approx(-0.1001)


@pytest.mark.parametrize("simulated", [0.0, -1e-15, float("nan"), float("inf")])
def test_a_capacitance_that_is_not_a_positive_number_fails(simulated: float):
    with pytest.raises(SimulationError, match="not a positive number"):
        gate_capacitance.compare(simulated, 5e-15)


def test_hand_calculation_of_a_made_up_card(tmp_path: Path):
    models = made_up_kit(tmp_path, MODEL_CARD)
    hand = gate_capacitance.hand_capacitance(gate_capacitance.card_values(models, "nmos", "tt"), 0.37, 1)
    permittivity = 8.8541878176e-12 * 3.9
    assert hand.oxide == pytest.approx(permittivity / 2e-9 * 1e-6 * (0.37e-6 - 2 * 3e-8 - 1e-8), rel=1e-12)
    assert hand.overlap == pytest.approx(2 * permittivity / 2e-9 * 1e-6 * 3e-8, rel=1e-12)
    assert hand.fringe == pytest.approx(4e-16, rel=1e-12)


def made_up_kit(tmp_path: Path, card: str) -> Path:
    models = tmp_path / "nokit"
    models.mkdir()
    (models / gate_capacitance.CORNER_LIBRARY).write_text(CORNER_LIBRARY)
    (models / gate_capacitance.SUBCIRCUITS).write_text(SUBCIRCUITS)
    (models / gate_capacitance.MODEL_CARD).write_text(card)
    return models


@pytest.mark.parametrize("edit, message", [
    (lambda card: card.replace("toxo = '2e-09*sg13g2_lv_nmos_toxo' ", ""), "has no toxo"),
    (lambda card: card.replace("sg13g2_lv_nmos_toxo'", "sg13g2_lv_nmos_tox'"), "not arithmetic"),
    (lambda card: card.replace("lov = 3e-08", "lov = 3e-08)"), "not arithmetic"),
    (lambda card: card.replace("swjunasym = 0.0", "swjunasym = 1.0"), "SWJUNASYM = 1"),
    (lambda card: card.replace("sg13g2_lv_nmos_psp", "sg13g2_lv_nmos_other"), "no line that matches"),
])
def test_a_card_that_cannot_be_read_fails(tmp_path: Path, edit, message: str):
    models = made_up_kit(tmp_path, edit(MODEL_CARD))
    with pytest.raises(KitError, match=message):
        gate_capacitance.hand_capacitance(gate_capacitance.card_values(models, "nmos", "tt"), 0.37, 1)


def test_a_missing_card_fails(tmp_path: Path):
    models = made_up_kit(tmp_path, MODEL_CARD)
    (models / gate_capacitance.MODEL_CARD).unlink()
    with pytest.raises(KitError, match="no model card at"):
        gate_capacitance.card_values(models, "nmos", "tt")
    with pytest.raises(KitError, match="no section mos_ff"):
        gate_capacitance.card_values(models, "nmos", "ff")


@pytest.mark.parametrize("device, corner, length", [("nmos", "tt", 0.37), ("pmos", "ss_cold", 1.05)])
def test_hand_calculation_reads_the_card_as_the_model_does(tmp_path: Path, kit, device: str, corner: str,
                                                           length: float):
    deck = tmp_path / "capacitances.sp"
    deck.write_text(MODEL_CAPACITANCES.replace("nmos", device))
    printed = spice.run(deck, corner, tmp_path / "run", {"length": f"{length:g}"}, netlist=None)
    process = spice.corners()[corner].process
    hand = gate_capacitance.hand_capacitance(
        gate_capacitance.card_values(kit / "ngspice" / "models", device, process), length, 1)
    assert hand.oxide == pytest.approx(printed["oxide"], rel=1e-5)
    assert hand.overlap == pytest.approx(printed["overlap"], rel=1e-5)
    assert hand.fringe == pytest.approx(printed["fringe"], rel=1e-5)


def test_check_on_ngspice(tmp_path: Path, kit):
    comparison, hand = gate_capacitance.check(tmp_path)
    assert comparison.hand == hand.total
    # the inversion charge's depth and the gate's depletion only lower the simulated value
    assert 0.7 * hand.total < comparison.simulated < hand.total
    assert comparison.passed == (abs(comparison.error) <= gate_capacitance.BOUND)


def test_check_prints_one_line_and_its_verdict(tmp_path: Path, kit):
    done = command([sys.executable, "-m", "alevolt.gate_capacitance", "--work", str(tmp_path)])
    assert done.returncode in (0, 1), done.stderr
    lines = done.stdout.splitlines()
    assert len(lines) == 1 and lines[0].startswith("gate capacitance of the nmos at tt")
    assert lines[0].endswith(": pass" if done.returncode == 0 else ": MISS")


def test_check_without_the_kit_fails_in_one_line():
    done = command([sys.executable, "-m", "alevolt.gate_capacitance"], unset=("PDK_ROOT",))
    one_line_failure(done, "PDK_ROOT is not set")
