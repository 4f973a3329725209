import math
from pathlib import Path

import numpy as np
import pytest

from alevolt import characterise, spice
from alevolt.characterise import DeviceTableError

# the EKV threshold and the extrapolated square root of the current differed by at most 46 mV at tt
THRESHOLD_METHODS = 0.050


def ekv_curve(threshold: float = 0.4, slope_factor: float = 1.3, specific: float = 1e-6, temperature: float = 27):
    gate = np.arange(0, 1.2001, 0.005)
    ut = characterise.thermal_voltage(temperature)
    return gate, specific * np.log1p(np.exp((gate - threshold) / (2 * slope_factor * ut))) ** 2


def test_ekv_point_of_an_ekv_curve_by_hand():
    # a curve written in the EKV form gives back its own threshold, slope factor and specific current
    gate, current = ekv_curve()
    point = characterise.ekv_point(gate, current, 27)
    assert point.threshold == pytest.approx(0.4, abs=2e-3)
    assert point.slope_factor == pytest.approx(1.3, rel=0.01)
    assert point.specific_current == pytest.approx(1e-6, rel=0.05)


def test_body_effect_of_a_square_root_law():
    vsb = [0.0, 0.3, 0.6, 0.9, 1.2]
    thresholds = [0.4 + 0.3 * (math.sqrt(0.8 + value) - math.sqrt(0.8)) for value in vsb]
    gamma, phi = characterise.body_effect(vsb, thresholds)
    assert gamma == pytest.approx(0.3, rel=0.01) and phi == pytest.approx(0.8, rel=0.02)


@pytest.mark.parametrize("change, message", [
    (lambda gate, current: (gate, -current), "not positive"),
    (lambda gate, current: (gate[:5], current[:5]), "too short"),
    (lambda gate, current: (gate[:40], current[:40]), "never reaches moderate inversion"),
    (lambda gate, current: (gate, np.where(gate > 0.6, np.nan, current)), "not numbers"),
])
def test_broken_curve_fails(change, message):
    gate, current = change(*ekv_curve())
    with pytest.raises(DeviceTableError, match=message):
        characterise.ekv_point(gate, current, 27)


def test_threshold_agrees_with_the_extrapolated_square_root(tmp_path: Path, kit):
    table = characterise.load()
    corner = spice.corners()["tt"]
    for length in characterise.lengths():
        folder = tmp_path / f"tt_{length:g}"
        spice.run(characterise.DECK, corner, folder, {"length": f"{length:g}"}, netlist=None)
        gate, currents = characterise.read_curves(folder / "curves_0")
        for device in characterise.DEVICES:
            listed = table.point(device, "tt", length, 0.0).threshold
            assert listed == pytest.approx(characterise.ekv_point(gate, currents[device], 27).threshold, abs=1e-4), \
                "the committed device table is not the one that make characterise writes"
            assert abs(listed - characterise.extrapolated_threshold(gate, currents[device])) < THRESHOLD_METHODS


def test_table_interpolates_between_lengths_and_vsb():
    table = characterise.load()
    low, high = table.lengths[1], table.lengths[2]
    middle = math.sqrt(low * high)
    expected = (table.point("nmos", "tt", low, 0.3).threshold + table.point("nmos", "tt", high, 0.3).threshold) / 2
    assert table.point("nmos", "tt", middle, 0.3).threshold == pytest.approx(expected, rel=1e-6)
    first, second = table.point("nmos", "tt", low, 0.3), table.point("nmos", "tt", low, 0.6)
    assert table.point("nmos", "tt", low, 0.45).threshold == pytest.approx((first.threshold + second.threshold) / 2)


def test_table_refuses_a_length_outside_it():
    with pytest.raises(DeviceTableError, match="outside"):
        characterise.load().point("nmos", "tt", 5.0, 0.0)


def test_missing_table_fails(tmp_path: Path):
    with pytest.raises(DeviceTableError, match="no device table"):
        characterise.load(tmp_path / "absent.csv")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:-1], "every length and VSB"),
    (lambda lines: [*lines[:3], lines[3].replace("0.", "zero", 1), *lines[4:]], "not a device"),
    (lambda lines: [lines[0], "device,corner", *lines[2:]], "columns"),
])
def test_garbled_table_fails(tmp_path: Path, edit, message: str):
    lines = characterise.TABLE.read_text().splitlines()
    path = tmp_path / "table.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(DeviceTableError, match=message):
        characterise.load(path)


def test_missing_curves_fail(tmp_path: Path):
    with pytest.raises(DeviceTableError, match="no transfer curves"):
        characterise.read_curves(tmp_path / "curves_0")
    (tmp_path / "curves_0").write_text("v-sweep nmos pmos\n0 1e-9\n")
    with pytest.raises(DeviceTableError):
        characterise.read_curves(tmp_path / "curves_0")


def test_gate_charge_table_is_the_one_the_deck_gives(tmp_path: Path, kit):
    table = characterise.load_gate_charge()
    corner = spice.corners()["tt"]
    for length in characterise.lengths():
        folder = tmp_path / f"tt_{length:g}"
        spice.run(characterise.DECK, corner, folder, {"length": f"{length:g}"}, netlist=None)
        gate, charges = characterise.read_gate_charge(folder / "gate_charge")
        for device in characterise.DEVICES:
            for swing in characterise.GATE_SWINGS:
                simulated = characterise.large_signal_capacitance(gate, charges[device], swing) / length
                assert table.capacitance(device, "tt", length, swing) == pytest.approx(simulated, rel=1e-4), \
                    "the committed gate charge table is not the one that make characterise writes"


def test_gate_charge_table_interpolates_between_lengths_and_swings():
    table = characterise.load_gate_charge()
    low, high = table.lengths[1], table.lengths[2]
    middle = math.sqrt(low * high)
    expected = (table.capacitance("pmos", "ss_cold", low, 0.9) + table.capacitance("pmos", "ss_cold", high, 0.9)) / 2
    assert table.capacitance("pmos", "ss_cold", middle, 0.9) == pytest.approx(expected, rel=1e-6)
    first, second = table.capacitance("nmos", "tt", low, 0.6), table.capacitance("nmos", "tt", low, 0.9)
    assert table.capacitance("nmos", "tt", low, 0.75) == pytest.approx((first + second) / 2)


@pytest.mark.parametrize("device, corner, length, swing, message", [
    ("nmos", "tt", 0.37, 0.2, "gate swing of 0.2 V lies outside"),
    ("nmos", "tt", 5.0, 0.6, "length 5 um lies outside"),
    ("nmos", "nokit", 0.37, 0.6, "no nmos at nokit"),
])
def test_gate_charge_table_refuses_what_it_does_not_hold(device, corner, length, swing, message):
    with pytest.raises(DeviceTableError, match=message):
        characterise.load_gate_charge().capacitance(device, corner, length, swing)


def test_missing_gate_charge_table_fails(tmp_path: Path):
    with pytest.raises(DeviceTableError, match="no gate charge table"):
        characterise.load_gate_charge(tmp_path / "absent.csv")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:-1], "every length and gate swing"),
    (lambda lines: [*lines[:-1], lines[-1] + "\n" + lines[-1].replace(",1.2,", ",1.5,")], "every length and gate"),
    (lambda lines: [*lines[:3], lines[3].replace("e-1", "x-1"), *lines[4:]], "not a device"),
    (lambda lines: [*lines[:3], lines[3].rsplit(",", 1)[0] + ",", *lines[4:]], "not a device"),
    (lambda lines: [*lines[:3], lines[3].rsplit(",", 1)[0], *lines[4:]], "not a device"),
    (lambda lines: [*lines[:3], lines[3].rsplit(",", 1)[0] + ",nan", *lines[4:]], "not a positive number"),
    (lambda lines: [*lines[:3], lines[3].rsplit(",", 1)[0] + ",-1e-14", *lines[4:]], "not a positive number"),
    (lambda lines: [lines[0], lines[1].replace("gate_swing_V", "gate_V"), *lines[2:]], "columns"),
])
def test_garbled_gate_charge_table_fails_in_one_line(tmp_path: Path, edit, message: str):
    lines = characterise.GATE_CHARGE.read_text().splitlines()
    path = tmp_path / "gate_charge.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(DeviceTableError, match=message) as caught:
        characterise.load_gate_charge(path)
    assert "\n" not in str(caught.value)


RAMP = "time gate nmos pmos\n" + "".join(f"{index * 1e-9:g} {index * 0.1:g} {index * 1e-16:g} {index * 1e-16:g}\n"
                                          for index in range(13))


@pytest.mark.parametrize("text, message", [
    (RAMP.replace("1e-15", "nan"), "not numbers"),
    (RAMP.replace("1e-15", "one"), "not numbers"),
    ("time gate nmos\n0 0 0\n1 1.2 1e-15\n", "four columns"),
    ("".join(RAMP.splitlines(keepends=True)[:-1]), "not from 0 to 1.2 V"),
    (RAMP.replace(" 0.3 ", " 0.1 "), "does not rise"),
    (RAMP.replace(" 9e-16 ", " -9e-16 "), "not positive"),
])
def test_garbled_ramp_fails(tmp_path: Path, text: str, message: str):
    path = tmp_path / "gate_charge"
    path.write_text(text)
    with pytest.raises(DeviceTableError, match=message):
        gate, charges = characterise.read_gate_charge(path)
        for swing in characterise.GATE_SWINGS:
            characterise.large_signal_capacitance(gate, charges["nmos"], swing)


def test_missing_ramp_fails(tmp_path: Path):
    with pytest.raises(DeviceTableError, match="no gate charge of the ramp"):
        characterise.read_gate_charge(tmp_path / "gate_charge")
