import pytest

from alevolt import cell_characterisation as characterisation
from alevolt.cell_characterisation import CellFigures, LoadLinePoint, Made, Outcome, Run
from alevolt.errors import SimulationError

MADE = Made("python -m alevolt.cell_characterisation", "abc1234", "2026-12-26")
DIGEST = "0" * 64
SETTLE_POINTS = 0.5

PRINTED = {"vout": 0.9003, "pce": 13.03, "pin": 62.18, "rin": 2.895, "cin": 292.5, "o1": 0.3068, "o2": 0.6106,
           "iout": 37.56, "vout_change": 0.0001, "o1_change": 0.0001, "o2_change": 0.0002, "pce_change": 0.0044,
           "vout_settling": 0.005, "o1_settling": 0.0065, "o2_settling": 0.01, "cycles_run": 990.0}


def rows(points: list[LoadLinePoint]) -> list[dict[str, str]]:
    return [characterisation.point_row(point) for point in points]


def held_outcome(printed: dict[str, float], error: str = "") -> Outcome:
    return Outcome(Run("held", "tt", 0.3, 0.9), printed, error, 45.0)


def test_a_row_is_read_back_from_the_file(tmp_path):
    point = characterisation.load_line_point(held_outcome(PRINTED), SETTLE_POINTS)
    path = tmp_path / "load_lines.csv"
    characterisation.write_load_lines(path, [point], MADE, DIGEST, "designs/rectifier3.toml")

    [read] = characterisation.read_load_lines(path)
    assert characterisation.point_row(read) == characterisation.point_row(point)
    assert read.settled and read.cycles == 990
    assert read.iout == pytest.approx(37.56e-6)
    assert read.rin == pytest.approx(2895.0)
    assert read.cin == pytest.approx(292.5e-15)
    assert "# tt at 0.3 V: all 1 rows settled, made by `python -m alevolt.cell_characterisation`" in path.read_text()


def test_a_figure_missing_from_the_output_is_an_unsettled_row_with_an_empty_field(tmp_path):
    printed = {name: value for name, value in PRINTED.items() if name != "rin"}
    point = characterisation.load_line_point(held_outcome(printed), SETTLE_POINTS)
    assert point.rin is None and not point.settled

    path = tmp_path / "load_lines.csv"
    characterisation.write_load_lines(path, [point], MADE, DIGEST, "designs/rectifier3.toml")
    assert path.read_text().splitlines()[-1] == "tt,0.3,0.9,3.756e-05,6.218e-05,,2.925e-13,0.3068,0.6106,990,0"
    assert rows(characterisation.read_load_lines(path)) == rows([point])


def test_a_failed_run_keeps_what_it_printed_and_an_unsettled_one_is_marked():
    failed = characterisation.load_line_point(held_outcome(PRINTED, "ngspice exited with code 1"), SETTLE_POINTS)
    moving = characterisation.load_line_point(held_outcome({**PRINTED, "o1_settling": 100.1}), SETTLE_POINTS)
    assert not failed.settled and failed.iout == pytest.approx(37.56e-6)
    assert not moving.settled


def test_rows_of_another_corner_and_amplitude_are_kept_and_their_own_replaced(tmp_path):
    path = tmp_path / "load_lines.csv"
    first = characterisation.load_line_point(held_outcome(PRINTED), SETTLE_POINTS)
    other = LoadLinePoint("ss_cold", 0.1, 0.3, *[None] * 6, cycles=26730, settled=False)
    characterisation.write_load_lines(path, [first, other], MADE, DIGEST, "designs/rectifier3.toml")
    again = LoadLinePoint("ss_cold", 0.1, 0.6, 1e-7, 1e-6, 9e4, 2.6e-13, 0.1, 0.3, cycles=8910, settled=True)
    assert characterisation.write_load_lines(path, [again], MADE, DIGEST, "designs/rectifier3.toml") == 0
    assert rows(characterisation.read_load_lines(path)) == rows([first, again])

    # another netlist drops the earlier rows
    assert characterisation.write_load_lines(path, [again], MADE, "1" * 64, "designs/rectifier3.toml") == 2


def test_a_held_run_settles_on_its_nodes_alone_since_the_held_source_feeds_the_load():
    printed = {**PRINTED, "pce": 247.6, "pce_change": 1.13}
    assert characterisation.load_line_point(held_outcome(printed), SETTLE_POINTS).settled
    assert not characterisation.deck_settled(printed, SETTLE_POINTS)
    assert Run("held", "tt", 0.3, 1.5).parameters({})["settle_points"] == "1e+09"


LINES = ("corner,amplitude,held,iout,pin,rin,cin,o1,o2,cycles,settled\n"
         "tt,0.3,0.9,3.756e-05,6.218e-05,2895,2.925e-13,0.3068,0.6106,990,1\n")


@pytest.mark.parametrize("row, message", [
    ("tt,0.3,0.9,3.7x6e-05,6.218e-05,2895,2.925e-13,0.3068,0.6106,990,1", "gives iout as '3.7x6e-05', not a number"),
    ("tt,0.3,0.9,,6.218e-05,2895,2.925e-13,0.3068,0.6106,990,1", "row 2 has no value of iout"),
    ("tt,0.3,0.9,3.756e-05,6.218e-05,2895,2.925e-13,0.3068,0.6106,990", "row 2 has no value of settled"),
    ("tt,0.3,,,,,,,,,0", "row 2 has no value of held"),
    ("tt,0.3,0.9,3.756e-05,6.218e-05,2895,2.925e-13,0.3068,0.6106,990,yes", "gives settled as 'yes'"),
])
def test_a_garbled_or_missing_value_fails_to_read_in_one_line(tmp_path, row, message):
    path = tmp_path / "load_lines.csv"
    path.write_text(f"# generated\n{LINES}{row}\n")
    with pytest.raises(SimulationError, match=message) as raised:
        characterisation.read_load_lines(path)
    assert "\n" not in str(raised.value)


def test_the_cell_figures_are_read_back_and_a_garbled_one_refused(tmp_path):
    path = tmp_path / "cell.csv"
    rows = [(CellFigures("tt", 2.1e-12, 4.0e-9, 1.42), "unloaded output settled in 990 cycles"),
            (CellFigures("ff_hot", 2.3e-12, None, 1.46), "no discharge, the leak deck printed no idis")]
    characterisation.write_cell(path, rows, MADE, DIGEST, "designs/rectifier3.toml")
    assert characterisation.read_cell(path) == [figures for figures, _ in rows]

    path.write_text(path.read_text().replace("1.42", "1.4.2"))
    with pytest.raises(SimulationError, match="gives unloaded as '1.4.2', not a number"):
        characterisation.read_cell(path)


def test_an_unloaded_output_that_did_not_settle_is_left_empty_with_its_reading_in_the_note():
    leak = Outcome(Run("leak", "tt"), {"idis": 3.2}, "", 60.0)
    unloaded = Outcome(Run("unloaded", "tt"), {**PRINTED, "vout": 1.43, "vout_settling": 180.0,
                                                "cycles_run": 2970.0}, "", 90.0)
    figures, note = characterisation.cell_figures("tt", 2e-12, leak, unloaded, SETTLE_POINTS)
    assert figures == CellFigures("tt", 2e-12, pytest.approx(3.2e-9), None)
    assert note == "discharge at 27 C, unloaded output not settled after 2970 cycles, last 1.43 V"


@pytest.mark.parametrize("option, value", [("--held", "0.3V"), ("--amplitudes", "abc"), ("--amplitudes", "nan")])
def test_a_voltage_on_the_command_line_that_is_not_a_number_is_refused_in_one_line(capsys, option, value):
    assert characterisation.main([option, "0.1", value]) == 2
    error = capsys.readouterr().err
    assert error.startswith(f"alevolt: {option} '{value}' is not a number of volts") and error.count("\n") == 1
