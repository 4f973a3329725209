from pathlib import Path

import numpy as np
import pytest

from alevolt import benchcheck, loadline, spice
from alevolt.spice import SimulationError


def waveform(load_current_scale: float = 1.0) -> dict[str, np.ndarray]:
    time = np.linspace(0, 10e-9, 2001)
    drive = 0.3 * np.sin(2 * np.pi * 900e6 * time)
    out = np.full_like(time, 1.2)
    return {
        "time": time,
        "v(out)": out,
        "v(rfp)": drive,
        "v(rfn)": -drive,
        # each source delivers 0.3 V x 40 uA peak in phase, 6 uW on average
        "i(vp)": -40e-6 * np.sin(2 * np.pi * 900e6 * time),
        "i(vn)": 40e-6 * np.sin(2 * np.pi * 900e6 * time),
        "i(@rload[i])": load_current_scale * out / 100e3,
    }


def test_pce_from_waveform_matches_the_hand_figure():
    period = 1 / 900e6
    # 14.4 uW into the load over 12 uW from the sources
    assert benchcheck.pce_from_waveform(waveform(), 0, 9 * period) == pytest.approx(120.0, rel=1e-4)


def test_pce_from_waveform_follows_the_resistor_current():
    period = 1 / 900e6
    assert benchcheck.pce_from_waveform(waveform(0.5), 0, 9 * period) == pytest.approx(60.0, rel=1e-4)


def test_pce_from_waveform_needs_every_vector():
    vectors = waveform()
    del vectors["i(@rload[i])"]
    with pytest.raises(SimulationError, match="lacks"):
        benchcheck.pce_from_waveform(vectors, 0, 1e-9)


def test_pce_from_waveform_rejects_reversed_sources():
    vectors = waveform()
    vectors["i(vp)"] = -vectors["i(vp)"]
    vectors["i(vn)"] = -vectors["i(vn)"]
    with pytest.raises(SimulationError, match="no power"):
        benchcheck.pce_from_waveform(vectors, 0, 9 / 900e6)


def test_window_outside_the_run_fails():
    vectors = waveform()
    with pytest.raises(SimulationError, match="outside"):
        spice.window_mean(vectors["time"], vectors["v(out)"], 0, 20e-9)


@pytest.mark.parametrize("bench, second, passed", [(50.0, 50.99, True), (50.0, 51.01, False), (51.01, 50.0, False)])
def test_absolute_bound(bench, second, passed):
    assert benchcheck.absolute("pce", bench, second, 1.0, "points").passed is passed


@pytest.mark.parametrize("bench, second, passed", [(10.99, 10.0, True), (11.01, 10.0, False), (8.99, 10.0, False)])
def test_relative_bound(bench, second, passed):
    assert benchcheck.relative("t90", bench, second, 0.10).passed is passed


@pytest.mark.parametrize("bench, second, passed", [(3.9, 2.0, True), (4.1, 2.0, False), (2.0, 4.1, False)])
def test_factor_bound_in_both_orders(bench, second, passed):
    assert benchcheck.factor("idis", bench, second, 2.0).passed is passed


def test_factor_needs_positive_currents():
    with pytest.raises(SimulationError):
        benchcheck.factor("idis", -1.0, 2.0, 2.0)


def test_quasi_static_t90_of_a_linear_source():
    # I(V) = (Voc - V)/Rs charges C with a time constant C (Rs || R) towards Voc R/(Rs + R)
    voc, rs, r, c = 1.8, 30e3, 100e3, 100e-12
    voltages = [0.1, 0.7, 1.3]
    currents = [(voc - v) / rs for v in voltages]
    level = voc * r / (rs + r)
    tau = c * rs * r / (rs + r)
    assert loadline.quasi_static_t90(voltages, currents, c, r, level) == pytest.approx(tau * np.log(10), rel=1e-3)


def test_quasi_static_t90_needs_three_points():
    with pytest.raises(SimulationError, match="three"):
        loadline.quasi_static_t90([0.1, 0.5], [1e-5, 5e-6], 100e-12, 100e3, 1.0)


def test_quasi_static_t90_fails_when_out_cannot_reach_the_threshold():
    with pytest.raises(SimulationError, match="does not charge"):
        loadline.quasi_static_t90([0.1, 0.5, 0.9], [1e-6, 1e-6, 1e-6], 100e-12, 100e3, 1.0)


def ascii_raw(values: str, points: int = 2) -> str:
    return ("Title: test\nDate: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
            f"No. Points: {points}\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nValues:\n{values}")


def test_raw_reader(tmp_path: Path):
    path = tmp_path / "dc.raw"
    path.write_text(ascii_raw(" 0\t0.0\n\t1.0\n 1\t1e-9\n\t1.1\n"))
    vectors = spice.read_raw(path)
    assert list(vectors["v(out)"]) == [1.0, 1.1]


@pytest.mark.parametrize("text", ["", "garbage\n", ascii_raw(" 0\t0.0\n\t1.0\n 1\t1e-9\n"),
                                  ascii_raw(" 0\t0.0\n\t1.0\n 1\t1e-9\n\tnot-a-number\n")])
def test_raw_reader_rejects_broken_files(tmp_path: Path, text: str):
    path = tmp_path / "dc.raw"
    path.write_text(text)
    with pytest.raises(SimulationError):
        spice.read_raw(path)


def test_raw_reader_rejects_a_missing_file(tmp_path: Path):
    with pytest.raises(SimulationError, match="no raw file"):
        spice.read_raw(tmp_path / "absent.raw")


def test_parameters_must_exist_in_the_deck():
    with pytest.raises(SimulationError, match="no parameter 'cycle'"):
        spice.with_parameters(".param cycles = 630\n", {"cycle": "10"})


def test_parameter_reads_the_deck_value():
    assert spice.parameter(".param cycles = 630\n.param frequency = 900e6\n", "frequency") == 900e6


@pytest.mark.parametrize("deck", [".param cycles = 630\n", ".param frequency = {rate}\n", ""])
def test_parameter_fails_when_missing_or_not_a_number(deck: str):
    with pytest.raises(spice.SimulationError, match="frequency"):
        spice.parameter(deck, "frequency")


def test_figures_parse_only_name_equals_number():
    assert spice.figures("vout = 1.2e+00\nnote: vout = high\npce = 75.5\n") == {"vout": 1.2, "pce": 75.5}


def test_steady_level_of_a_linear_source():
    voltages = [0.1, 0.7, 1.3]
    currents = [(1.8 - v) / 30e3 for v in voltages]
    assert loadline.steady_level(voltages, currents, 100e3) == pytest.approx(1.8 * 100 / 130, rel=1e-6)


def test_steady_level_needs_a_crossing():
    with pytest.raises(SimulationError, match="meets the load 0 times"):
        loadline.steady_level([0.1, 0.5, 0.9], [-1e-6, -1e-6, -1e-6], 100e3)


def values_file(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_row_value(tmp_path: Path):
    path = values_file(tmp_path, "row,where,value,unit,netlist\nrise,tt,4.1,us,layout\nrise,ss_cold,7.5,us,layout\n")
    assert benchcheck.row_value(path, "rise", "ss_cold") == 7.5
    assert benchcheck.row_value(path, "rise", "tt") == 4.1


@pytest.mark.parametrize("text, message", [
    ("", "no row, where and value"),
    ("row,where,value\nrise,tt,4.1\n", "0 values"),
    ("row,where,value\nrise,ss_cold,4.1\nrise,ss_cold,4.2\n", "2 values"),
    ("row,where,value\nrise,ss_cold,fast\n", "not a number"),
])
def test_row_value_rejects_broken_values(tmp_path: Path, text: str, message: str):
    with pytest.raises(SimulationError, match=message):
        benchcheck.row_value(values_file(tmp_path, text), "rise", "ss_cold")


def test_row_value_rejects_a_missing_file(tmp_path: Path):
    with pytest.raises(SimulationError, match="no signoff values"):
        benchcheck.row_value(tmp_path / "values.csv", "rise", "ss_cold")


def hold(drift: float, stop: float = 32e-3, peak_time: float = 6e-6, width: float = 1e-6,
         points: int = 4000) -> dict[str, np.ndarray]:
    """A hold with a latching pulse, then a current and o1 and o2 that move by `drift` over the last two doublings."""
    time = np.concatenate(([0.0], np.geomspace(1e-10, stop, points)))
    pulse = 200e-9 * np.exp(-((time - peak_time) / width) ** 2)
    # the same log-linear drift in all three, so each moves by `drift` from stop/4 to stop
    slope = drift / (1 - drift) / np.log(4)
    shape = 1 + slope * np.log(np.maximum(time, stop / 4) / (stop / 4))
    scale = shape / shape[-1]
    vectors = {"time": time, "i(current)": 0.6e-9 * scale + pulse}
    for node, value in zip(benchcheck.LATCH_NODES, (0.45, 0.89, 0.45, 0.0, 0.89, 0.45, 1.2, 0.89)):
        vectors[f"v(xdut.{node})"] = value * scale if node in ("o1", "o2") else np.full_like(time, value)
    return vectors


def test_hold_moving_one_percent_over_two_doublings_is_settled():
    result = benchcheck.judge_hold("tt", hold(0.01), 32e-3)
    assert result.settled == pytest.approx(0.6e-9, rel=1e-6)
    assert result.peak == pytest.approx(200.6e-9, rel=1e-3)
    assert result.peak_time == pytest.approx(6e-6, rel=0.01)
    assert result.end_state["o2"] == pytest.approx(0.89)


def test_hold_moving_three_percent_over_two_doublings_is_unsettled():
    with pytest.raises(SimulationError, match="without settling.*moved 3"):
        benchcheck.judge_hold("tt", hold(0.03), 32e-3)


def test_hold_that_stops_short_of_its_length_fails():
    vectors = hold(0.01, stop=16e-3)
    with pytest.raises(SimulationError, match="short of its 32 ms"):
        benchcheck.judge_hold("tt", vectors, 32e-3)


def test_hold_whose_peak_comes_after_its_last_sample_fails():
    vectors = hold(0.0, peak_time=40e-3, width=10e-3)
    with pytest.raises(SimulationError, match="still rises"):
        benchcheck.judge_hold("tt", vectors, 32e-3)


def test_hold_peak_within_two_doublings_of_its_end_fails():
    vectors = hold(0.0, peak_time=10e-3, width=1e-3)
    with pytest.raises(SimulationError, match="within two doublings"):
        benchcheck.judge_hold("tt", vectors, 32e-3)


def test_hold_charge_and_settling_time_match_the_hand_figures():
    # 100 nA on the samples from 1.1 to 2.0 us, 1 nA elsewhere, sampled every 0.1 us
    time = np.linspace(0, 8e-3, 80001)
    current = np.where((time > 1.05e-6) & (time < 2.05e-6), 100e-9, 1e-9)
    vectors = {"time": time, "i(current)": current}
    for node in benchcheck.LATCH_NODES:
        vectors[f"v(xdut.{node})"] = np.full_like(time, 0.5)
    result = benchcheck.judge_hold("tt", vectors, 8e-3)
    assert result.settled_after == pytest.approx(2.1e-6)
    # from 1 ns: 1 nA to 1.0 us, two ramps of 0.1 us at 50.5 nA and 0.9 us at 100 nA
    assert result.charge == pytest.approx(1e-9 * 0.999e-6 + 2 * 50.5e-9 * 0.1e-6 + 100e-9 * 0.9e-6, rel=1e-6)
    assert result.droop == pytest.approx(result.charge / 100e-12)


@pytest.mark.parametrize("missing", ["i(current)", "v(xdut.o2)", "time"])
def test_hold_missing_a_vector_fails(missing: str):
    vectors = hold(0.01)
    del vectors[missing]
    with pytest.raises(SimulationError, match="lacks"):
        benchcheck.judge_hold("tt", vectors, 32e-3)


def test_hold_with_values_that_are_not_numbers_fails():
    vectors = hold(0.01)
    vectors["v(xdut.o1)"][100] = np.nan
    with pytest.raises(SimulationError, match="not numbers"):
        benchcheck.judge_hold("tt", vectors, 32e-3)


def test_hold_raw_that_is_garbled_fails(tmp_path: Path):
    (tmp_path / "hold.raw").write_text("Title: hold\nNo. Variables: 2\nNo. Points: 2\nValues:\n0 0\n")
    with pytest.raises(SimulationError):
        benchcheck.judge_hold("tt", spice.read_raw(tmp_path / "hold.raw"), 32e-3)


def test_hold_raw_that_is_missing_fails(tmp_path: Path):
    with pytest.raises(SimulationError, match="no raw file"):
        spice.read_raw(tmp_path / "hold.raw")


@pytest.mark.parametrize("bench, second, passed", [(1.49, 0.64, True), (0.64, 0.64, True), (0.63, 0.64, False),
                                                    (0.64, 1.49, False)])
def test_idis_at_least_the_settled_hold_in_both_orders(bench, second, passed):
    assert benchcheck.at_least("idis", bench, second, "nA").passed is passed


@pytest.mark.parametrize("settled, operating, passed", [(0.643, 0.644, True), (0.643, 1.29, False),
                                                        (1.29, 0.643, False), (3.77, 4.41, True)])
def test_hold_against_its_operating_point_in_both_orders(settled, operating, passed):
    result = benchcheck.Hold("tt", settled * 1e-9, 1e-3, 200e-9, 6e-6, 1e-12, {})
    assert benchcheck.check_hold(result, operating, 10.0)[0].passed is passed


def test_restart_gives_every_node_and_paces_the_pulse():
    text = benchcheck.restart_lines({"xdut.o1": 0.45, "xdut.x7.1": 0.39, "out": 1.32})
    assert ".ic v(xdut.x7.1)=0.39" in text and ".ic v(out)=1.32" in text
    corners = [float(value) for line in text.splitlines() if line.startswith("+ ") and line != "+ )"
               for value in line[2:].split()[0::2]]
    steps = np.diff(corners)
    assert corners[0] == 0 and corners[-1] == pytest.approx(20e-6)
    assert steps.max() == pytest.approx(2e-9) and steps[:40].max() == pytest.approx(50e-12)


def test_capacitor_instances_come_from_the_netlist(tmp_path: Path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a b\nX7 a b cap_cmim l=40u w=40u\nX8 a b a b sg13_lv_nmos w=1u l=0.3u\n.ends\n")
    assert benchcheck.capacitor_instances(netlist) == ["x7"]
    netlist.write_text(".subckt cell a b\nX8 a b a b sg13_lv_nmos w=1u l=0.3u\n.ends\n")
    with pytest.raises(SimulationError, match="no cap_cmim"):
        benchcheck.capacitor_instances(netlist)
