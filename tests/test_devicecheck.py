import math

import numpy as np
import pytest

from alevolt import design, devicecheck, provenance, sample
from alevolt.devicecheck import Charge, Comparison
from alevolt.errors import DeviceLookupError

PERIOD = 1 / 900e6


def test_the_charge_of_a_sine_is_its_amplitude_over_pi_each_way():
    phases = np.arange(devicecheck.PHASES) / devicecheck.PHASES
    found = devicecheck.charge(2e-5 * np.sin(2 * math.pi * phases), PERIOD)
    assert found.forward == pytest.approx(2e-5 * PERIOD / math.pi, rel=0.01)
    assert found.reverse == pytest.approx(found.forward, rel=1e-9)
    assert found.peak == pytest.approx(2e-5, rel=1e-9)


@pytest.mark.parametrize("share, passed", [(0.0499, True), (0.0501, False)])
def test_a_charge_just_inside_and_just_past_its_bound(share, passed):
    simulated = Charge(8e-15, 2e-15, 5e-5)
    predicted = Charge(8e-15 + share * 10e-15, 2e-15, 5e-5)
    forward, reverse, peak = devicecheck.compare_charge("device", simulated, predicted)
    assert forward.passed is passed and reverse.passed and peak.passed


@pytest.mark.parametrize("share, passed", [(0.0499, True), (0.0501, False)])
def test_a_peak_just_inside_and_just_past_its_bound(share, passed):
    simulated = Charge(8e-15, 2e-15, 5e-5)
    predicted = Charge(8e-15, 2e-15, 5e-5 * (1 - share))
    assert devicecheck.compare_charge("device", simulated, predicted)[2].passed is passed


@pytest.mark.parametrize("share, passed", [(0.0099, True), (0.0101, False)])
def test_a_finger_sum_just_inside_and_just_past_its_bound(share, passed):
    comparison = Comparison("fingers", 1e-3, 1e-3 * (1 + share), share, devicecheck.FINGERS_BOUND, "A")
    assert comparison.passed is passed


def test_a_device_that_carries_nothing_cannot_be_judged():
    with pytest.raises(DeviceLookupError, match="carries no current"):
        devicecheck.compare_charge("device", Charge(0.0, 0.0, 0.0), Charge(1e-15, 0.0, 1e-6))


@pytest.mark.parametrize("errors", [(0.01, 0.03), (0.03, 0.01)])
def test_the_worst_is_the_largest_share_of_its_bound_in_either_order(errors):
    comparisons = [Comparison(f"c{index}", 1.0, 1.0 + error, error, 0.05, "C") for index, error in enumerate(errors)]
    comparisons.append(Comparison("fingers", 1.0, 1.005, 0.005, 0.01, "A"))
    assert devicecheck.worst(comparisons).error == 0.03


def test_the_cell_s_switches_are_read_with_their_ports(tmp_path):
    netlist = sample.draw("start", provenance.parameters(design.load(devicecheck.START)), tmp_path)
    found = devicecheck.devices(netlist)
    assert len(found) == 12 and {device.kind for device in found} == {"nmos", "pmos"}
    assert all(device.finger_width == pytest.approx(1.0) for device in found)
    port = next(device for device in found if device.source == "vss")
    assert port.node("vss") == "v(vss)" and port.node(port.drain).startswith("v(xdut.")


def test_a_netlist_without_switches_fails(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt cell a b\nR1 a b 1k\n.ends cell\n")
    with pytest.raises(DeviceLookupError, match="no sg13_lv"):
        devicecheck.devices(tmp_path / "cell.spice")


def test_a_waveform_shorter_than_a_cycle_or_without_a_device_fails():
    time = np.linspace(0, 0.9 * PERIOD, 50)
    with pytest.raises(DeviceLookupError, match="less than a cycle"):
        devicecheck.phase_samples({"time": time, "v(a)": time}, PERIOD)
    device = devicecheck.Device("XMN1_1", "nmos", "d", "g", "vss", "vss", 10.0, 0.3, 10, ("vss",))
    with pytest.raises(DeviceLookupError, match="holds no"):
        devicecheck.bias(device, {"v(xdut.d)": np.zeros(4), "v(xdut.g)": np.zeros(4), "v(vss)": np.zeros(4)})


def test_the_direction_of_the_channel_current_follows_vds():
    device = devicecheck.Device("XMP1_1", "pmos", "d", "g", "o1", "o1", 20.0, 0.3, 20)
    sampled = {"v(xdut.d)": np.array([0.2, 0.6]), "v(xdut.g)": np.array([0.0, 0.0]),
               "v(xdut.o1)": np.array([0.4, 0.4]), f"i({device.current_vector()})": np.array([3e-6, 2e-6])}
    vgs, vds, vsb, current = devicecheck.bias(device, sampled)
    assert np.allclose(vgs, 0.4) and np.allclose(vds, [0.2, -0.2]) and np.allclose(vsb, 0)
    assert np.allclose(current, [3e-6, -2e-6])


@pytest.mark.parametrize("difference, passed", [(0.0099, True), (0.0101, False)])
def test_the_model_s_va_just_inside_and_just_past_its_bound(difference, passed):
    comparison = Comparison("model tt stage 1 Va", 0.23, 0.23 + difference, difference,
                            devicecheck.MODEL_SWITCHING_BOUND, "V", absolute=True)
    assert comparison.passed is passed
    assert f"{1000 * difference:8.2f} m" in comparison.line()
