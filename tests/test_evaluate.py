import argparse
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from alevolt import evaluate, provenance, spice
from alevolt.evaluate import EvaluationError
from alevolt.sizing import common, problem
from alevolt.sizing.common import Outcome

from project import ROOT, command

SIZED = ROOT / "designs" / "rectifier3_sized.toml"
LIMITS = ROOT / "signoff" / "rectifier.limits.toml"

# the sized cell's figures in sign-off (doc/results.rst), with half-drive PCE as the estimate gives it
FIGURES = {
    "dc_tt_vout": 1.3659, "dc_ss_cold_vout": 1.1363, "dc_ff_hot_vout": 1.3654,
    "dc_tt_pce": 72.7, "dc_ss_cold_pce": 66.4, "dc_ff_hot_pce": 53.6,
    "t90_ss_cold": 8.1, "idis_tt": 2.08, "idis_ff_hot": 10.03,
    "rise_tt_t90": 3.98, "rise_ss_cold_t90": 8.29, "rise_ff_hot_t90": 2.15,
    "half_tt_vout": 0.41, "half_tt_pce": 5.3,
    **{f"dc_tt_sample{number}_vout": 1.3655 + 0.0001 * number for number in range(1, common.SAMPLES + 1)},
}


def job_of(name: str) -> str:
    if "_sample" in name:
        return "sample_" + re.search(r"sample(\d+)", name).group(1)
    if name.startswith("rise_"):
        return name.removesuffix("_t90")
    if name.startswith("idis_"):
        return "leak"
    if name.startswith("half_"):
        return "half"
    return evaluate.CANDIDATE


class Stub:
    """The loop's runs from a table of figures, with some runs failing with a reason."""

    def __init__(self, changes=None, failing=None, reasons=None):
        self.figures = {**FIGURES, **(changes or {})}
        self.failing = failing or {}
        self.reasons = reasons or {}
        self.calls = []
        self.lock = threading.Lock()

    def outcome(self, job: str) -> Outcome:
        with self.lock:
            self.calls.append(job)
        figures = {name: value for name, value in self.figures.items() if job_of(name) == job}
        if job in self.failing:
            dropped = self.failing[job]
            return Outcome({name: value for name, value in figures.items() if not name.startswith(dropped)},
                           (self.reasons[job],))
        return Outcome(figures, (self.reasons[job],) if job in self.reasons else ())

    def candidate(self, name, values, work):
        assert name == evaluate.CANDIDATE and values["fingers"] == 12
        return self.outcome(evaluate.CANDIDATE)

    def part(self, name, values, work, part):
        assert name == evaluate.INCUMBENT and part in problem.INCUMBENT_PARTS
        return self.outcome(part)

    def simulators(self) -> evaluate.Simulators:
        return evaluate.Simulators(self.candidate, self.part)


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="alevolt")
    evaluate.add_parser(top.add_subparsers(dest="command", required=True))
    return top


def evaluated(stub: Stub, tmp_path: Path, design: Path = SIZED, *options: str) -> tuple[int, list[str]]:
    arguments = parser().parse_args(["evaluate", str(design), "--work", str(tmp_path / "work"), *options])
    lines = []
    code = arguments.run(arguments, stub.simulators(), ThreadPoolExecutor(2), lines.append)
    return code, lines


def table_row(lines: list[str], name: str) -> list[str]:
    start = next(number for number, line in enumerate(lines) if line.startswith("row "))
    stop = lines.index("", start)
    found = [line.split() for line in lines[start:stop] if line.split()[:1] == [name]]
    assert len(found) == 1, "\n".join(lines)
    return found[0]


def test_the_table_of_the_sized_point_holds_every_row(tmp_path):
    stub = Stub()
    code, lines = evaluated(stub, tmp_path)
    assert code == 0, "\n".join(lines)
    header = next(line for line in lines if line.startswith("row "))
    assert header.split() == ["row", "unit", "tt", "ss_cold", "ff_hot", "worst", "at", "target", "limit", "verdict"]
    names = [row.name for row in evaluate.rows()]
    assert names == ["dc_output", "pce", "discharge", "rise", "area", "dc_output_mismatch", "pce_half"]
    assert table_row(lines, "dc_output") == ["dc_output", "V", "1.3659", "1.1363", "1.3654", "1.1363", "ss_cold",
                                             ">=", "1.1", ">=", "1", "pass"]
    assert table_row(lines, "pce")[5:7] == ["53.6", "ff_hot"]
    assert table_row(lines, "discharge") == ["discharge", "nA", "2.08", "-", "10.03", "10.03", "ff_hot", "<=", "90",
                                             "<=", "100", "pass"]
    assert table_row(lines, "rise")[5:] == ["8.29", "ss_cold", "<=", "45", "<=", "50", "pass"]
    assert table_row(lines, "area") == ["area", "um2", "24408", "template", "<=", "36000", "<=", "40000", "pass"]
    assert table_row(lines, "dc_output_mismatch") == ["dc_output_mismatch", "V", "1.3656", "1.3656", "tt", "sample",
                                                      "1", ">=", "1.1", ">=", "1", "pass"]
    assert table_row(lines, "pce_half")[2:] == ["5.3", "-", "-", "5.3", "tt", "-", ">=", "30", "miss", "(stretch)"]
    assert "dc_output_mismatch at tt, samples 1 to 8: " + " ".join(
        f"{1.3655 + 0.0001 * number:.5g}" for number in range(1, 9)) + " V" in lines
    assert "The load line at ss_cold gives a t90 of 8.1 us, against the loop's target of 45 us." in lines
    assert lines[-1] == "Every row with a limit is met, 6 of them."
    assert sorted(stub.calls) == sorted([evaluate.CANDIDATE, *problem.INCUMBENT_PARTS])


@pytest.mark.parametrize("name, value, row", [
    ("dc_ss_cold_vout", 0.9999, "dc_output"), ("dc_ff_hot_pce", 29.99, "pce"), ("idis_ff_hot", 100.01, "discharge"),
    ("rise_ss_cold_t90", 50.01, "rise"), ("dc_tt_sample5_vout", 0.9999, "dc_output_mismatch")])
def test_a_figure_just_past_its_limit_misses(tmp_path, name, value, row):
    code, lines = evaluated(Stub({name: value}), tmp_path)
    assert code == 1
    assert table_row(lines, row)[-1] == "MISS"
    assert lines[-1] == f"Missed: {row}."


@pytest.mark.parametrize("name, value, row", [
    ("dc_ss_cold_vout", 1.0, "dc_output"), ("idis_ff_hot", 100.0, "discharge"), ("rise_tt_t90", 50.0, "rise")])
def test_a_figure_at_its_limit_passes_below_the_target(tmp_path, name, value, row):
    code, lines = evaluated(Stub({name: value}), tmp_path)
    assert code == 0 and table_row(lines, row)[-1] == "pass"


def test_the_area_just_past_its_limit_misses():
    row = next(row for row in evaluate.rows() if row.name == "area")
    outcomes = {evaluate.CANDIDATE: Outcome()}
    assert evaluate.judge(row, outcomes, 40000.0).state == "pass"
    assert evaluate.judge(row, outcomes, 40000.1).state == "miss"


def test_the_stretch_row_is_printed_and_gates_nothing(tmp_path):
    code, lines = evaluated(Stub({"half_tt_pce": 31.0}), tmp_path)
    assert code == 0 and table_row(lines, "pce_half")[-2:] == ["pass", "(stretch)"]
    code, lines = evaluated(Stub(failing={"half": "half_tt"}, reasons={"half": "half_tt unsettled"}), tmp_path)
    assert code == 0
    assert table_row(lines, "pce_half")[2:4] == ["no", "figure"] and table_row(lines, "pce_half")[-2:] == \
        ["fail", "(stretch)"]
    assert "pce_half at tt: half_tt unsettled" in lines


@pytest.mark.parametrize("first, second", [(1.2, 1.1), (1.1, 1.2)])
def test_the_worst_sample_is_the_least_in_either_order(tmp_path, first, second):
    code, lines = evaluated(Stub({"dc_tt_sample3_vout": first, "dc_tt_sample6_vout": second}), tmp_path)
    worst = 3 if first < second else 6
    assert table_row(lines, "dc_output_mismatch")[2:7] == ["1.1", "1.1", "tt", "sample", str(worst)]


@pytest.mark.parametrize("tt, ff_hot", [(9.0, 12.0), (12.0, 9.0)])
def test_the_worst_rise_is_the_longest_in_either_order(tmp_path, tt, ff_hot):
    code, lines = evaluated(Stub({"rise_tt_t90": tt, "rise_ss_cold_t90": 5.0, "rise_ff_hot_t90": ff_hot}), tmp_path)
    assert table_row(lines, "rise")[5:7] == ["12", "tt" if tt > ff_hot else "ff_hot"]


def test_a_failed_run_prints_its_reason_and_fails(tmp_path):
    reason = "rise_ss_cold failed: ngspice error in run: Error: timestep too small"
    code, lines = evaluated(Stub(failing={"rise_ss_cold": "rise_ss_cold"}, reasons={"rise_ss_cold": reason}),
                            tmp_path)
    assert code == 1
    assert table_row(lines, "rise")[2:] == ["3.98", "no", "figure", "2.15", "<=", "45", "<=", "50", "FAIL"]
    assert f"rise at ss_cold: {reason}" in lines
    assert lines[-1] == "No figure for: rise."


def test_an_unsettled_dc_run_fails_every_row_that_reads_it(tmp_path):
    reason = "dc_ss_cold unsettled after 2970 cycles"
    stub = Stub(failing={evaluate.CANDIDATE: "dc_ss_cold"}, reasons={evaluate.CANDIDATE: reason})
    code, lines = evaluated(stub, tmp_path)
    assert code == 1
    assert table_row(lines, "dc_output")[-1] == "FAIL" and table_row(lines, "pce")[-1] == "FAIL"
    assert f"dc_output at ss_cold: {reason}" in lines and f"pce at ss_cold: {reason}" in lines
    assert not any("0.0" in line.split() for line in lines)


def test_a_failed_run_that_no_row_reads_still_fails(tmp_path):
    reason = "held_0.5 failed: ngspice exited with code 1 in held_0.5"
    code, lines = evaluated(Stub(reasons={evaluate.CANDIDATE: reason}), tmp_path)
    assert code == 1
    assert f"candidate: {reason}" in lines
    assert lines[-1] == "Every row with a limit is met, but a run failed, as listed above."


def test_a_missing_figure_without_a_reason_fails(tmp_path):
    stub = Stub()
    del stub.figures["idis_tt"]
    code, lines = evaluated(stub, tmp_path)
    assert code == 1 and table_row(lines, "discharge")[-1] == "FAIL"
    assert "discharge at tt: the run gave no figure and no reason" in lines


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the design file"),
    ("cell = \"rectifier3\"\n[parameters\n", "not valid TOML"),
    (SIZED.read_text().replace("fingers = 12", "fingers = 41"), "parameter 'fingers' is 41"),
])
def test_a_missing_or_garbled_design_file_fails_in_one_line(tmp_path, capsys, text, message):
    path = tmp_path / "point.toml"
    if text is not None:
        path.write_text(text)
    stub = Stub()
    code, lines = evaluated(stub, tmp_path, path)
    error = capsys.readouterr().err.strip().splitlines()
    assert code == 2 and len(error) == 1
    assert error[0].startswith(f"alevolt: {path}: ") and message in error[0]
    assert stub.calls == [] and lines == []


def test_workers_below_one_fail_in_one_line(tmp_path, capsys):
    code, _ = evaluated(Stub(), tmp_path, SIZED, "--workers", "0")
    assert code == 2 and capsys.readouterr().err == "alevolt: --workers 0 is below 1\n"


@pytest.mark.parametrize("inside", ["", "build", ".."])
def test_the_project_or_build_as_work_folder_is_refused_untouched(tmp_path, monkeypatch, capsys, inside):
    project = tmp_path / "project"
    (project / "build" / "signoff").mkdir(parents=True)
    (project / "signoff").mkdir()
    monkeypatch.setattr(evaluate, "ROOT", project)
    monkeypatch.setattr(provenance, "BUILD", project / "build")
    stub = Stub()
    work = project / inside
    code, _ = evaluated(stub, tmp_path, SIZED, "--work", str(work))
    error = capsys.readouterr().err
    assert code == 2 and error.startswith(f"alevolt: --work {work} holds the project's own files")
    assert (project / "signoff").is_dir() and (project / "build" / "signoff").is_dir() and stub.calls == []


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('figure = "leak.idis"', 'figure = "leak.idis_least"'), "which the loop's runs do not"),
    (lambda text: text.replace("samples = 8", "samples = 30"), "asks for 30 samples"),
    (lambda text: text.replace('corners = ["tt"]', 'corners = ["tt", "nokit"]'), "names corner nokit"),
    (lambda text: text.replace("max = 100", 'max = "100"'), "not a number"),
    (lambda text: text.replace("[[spec]]", "[[spec]", 1), "not valid TOML"),
])
def test_a_garbled_specification_fails(tmp_path, change, message):
    path = tmp_path / "limits.toml"
    path.write_text(change(LIMITS.read_text()))
    with pytest.raises(EvaluationError, match=message):
        evaluate.rows(path)
    with pytest.raises(EvaluationError, match="cannot read"):
        evaluate.rows(tmp_path / "missing.toml")


def test_every_argument_of_evaluate_has_help(capsys):
    with pytest.raises(SystemExit):
        parser().parse_args(["evaluate", "--help"])
    text = capsys.readouterr().out
    listed = re.findall(r"^  (\S+)(.*)$", text.split("arguments:", 1)[1], re.M)
    assert {name for name, _ in listed} >= {"design", "--extracted", "--work", "--workers", "-h,"}
    assert all(body.strip() for _, body in listed), text


def test_the_extraction_config_takes_the_views_from_the_work_folder(tmp_path):
    written = evaluate.extract_config("rectifier3", tmp_path / "views", tmp_path / "extract.toml")
    text = written.read_text()
    assert text.startswith('include = "signoff/rectifier.limits.toml"\n')
    assert f'layout = "{tmp_path}/views/gds/rectifier3.gds"' in text
    assert f'schematic = "{tmp_path}/views/spice/rectifier3.spice"' in text
    assert f'lef = ["{tmp_path}/views/lef/rectifier3.lef"]' in text and "build/" not in text
    with pytest.raises(EvaluationError, match="single cell nocell"):
        evaluate.extract_config("nocell", tmp_path / "views", tmp_path / "extract.toml")


def test_extraction_without_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(EvaluationError, match="signoff is not on PATH"):
        evaluate.extracted_netlist(str(SIZED), tmp_path / "work")


def printed(vout=1.2, change=0.1, **more):
    return {"vout": vout, "pce": 60.0, "pin": 1.0, "gain1": 0.4, "gain2": 0.4, "gain3": 0.4, "iout": 5.0,
            "o1": 0.4, "o2": 0.8, "vout_change": change, "o1_change": 0.1, "o2_change": 0.1, "pce_change": 0.1,
            "cycles_run": 2970 if change > 2 else 990, **more}


def test_the_runs_on_a_netlist_keep_the_settling_rule(tmp_path, monkeypatch):
    made = []

    def run(deck, corner, folder, parameters, netlist):
        made.append((folder.name, parameters))
        if folder.name == "dc_tt":
            return printed(cycles_run=2970)
        if folder.name == "dc_ss_cold":
            return printed(change=2.5)
        if folder.name == "dc_ff_hot":
            raise spice.SimulationError("ngspice exited with code 1 in dc_ff_hot")
        return printed()

    monkeypatch.setattr(spice, "run", run)
    found = problem.simulate_candidate("candidate", {}, tmp_path, tmp_path / "cell.spice")
    assert not [name for name, _ in made if name.startswith("dc_") and name.endswith("_long")]
    assert found.runs["dc"] == 5
    assert found.figures["dc_tt_vout"] == 1.2 and "dc_ss_cold_vout" not in found.figures
    assert found.reasons == ("dc_ss_cold unsettled after 2970 cycles",
                             "dc_ff_hot failed: ngspice exited with code 1 in dc_ff_hot")
    assert "t90_ss_cold" not in found.figures


def test_the_runs_on_a_netlist_give_the_loop_s_names(tmp_path, monkeypatch):
    def run(deck, corner, folder, parameters, netlist):
        held = float((parameters or {}).get("hold", 0))
        return printed(t90=4.0, idis=3.0, iout=20 * (1.2 - held) / 1.2)

    monkeypatch.setattr(spice, "run", run)
    names = set()
    for part in problem.INCUMBENT_PARTS:
        found = evaluate.estimate_part("incumbent", {}, tmp_path, part, tmp_path / "cell.spice")
        assert found.reasons == ()
        names |= set(found.figures)
    assert {"rise_tt_t90", "rise_ss_cold_t90", "idis_tt", "idis_ff_hot", "half_tt_pce", "dc_tt_sample8_vout"} <= names
    candidate = problem.simulate_candidate("candidate", {}, tmp_path, tmp_path / "cell.spice")
    assert candidate.reasons == () and {"dc_ff_hot_pce", "held_ss_cold_0.9", "t90_ss_cold"} <= set(candidate.figures)


def test_a_bench_that_prints_no_figure_is_a_reason(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, corner, folder, parameters, netlist: printed())
    found = evaluate.estimate_part("incumbent", {}, tmp_path, "rise_tt", tmp_path / "cell.spice")
    assert found.figures == {} and found.reasons[0].startswith("rise_tt gave no t90")
    found = evaluate.estimate_part("incumbent", {}, tmp_path, "leak", tmp_path / "cell.spice")
    assert found.reasons == ("leak_tt printed no idis", "leak_ff_hot printed no idis")


@pytest.mark.manual
def test_evaluate_runs_the_sized_point_on_ngspice(tmp_path, kit):
    done = command([sys.executable, "-m", "alevolt", "evaluate", str(SIZED), "--workers", "2",
                    "--work", str(tmp_path / "work")], PDK="ihp-sg13g2")
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    for row in evaluate.rows():
        assert len(table_row(lines, row.name)) > 3
    assert "no figure" not in done.stdout
    assert lines[-1] == "Every row with a limit is met, 6 of them."
