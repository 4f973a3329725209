"""Compare one layout cell with its SPICE netlist using the IHP SG13G2 KLayout LVS deck."""

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
RUN_LVS = Path(KIT) / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
TIMEOUT_SECONDS = 1800
MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "Netlists don't match"

# run_lvs.py pastes every path into a shell command line without quoting.
SHELL_SAFE = re.compile(r"[\w./+=,@%:-]+")

EXIT_MATCH = 0
EXIT_MISMATCH = 1
EXIT_BROKEN = 2


class LvsError(Exception):
    def __init__(self, reason: str, exit_code: int = EXIT_BROKEN) -> None:
        super().__init__(reason)
        self.exit_code = exit_code


@dataclass
class Comparison:
    cell: str
    devices: int
    nets: int
    ports: int
    ambiguous_nets: int


def count(number: int, noun: str) -> str:
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def report_stem(layout: Path) -> str:
    # run_lvs.py names its outputs after the layout file name up to the first dot
    return layout.name.split(".")[0]


def parse_report(report: Path, cell: str) -> Comparison:
    if not report.is_file():
        raise LvsError(f"no LVS report at {report}")
    if report.stat().st_size == 0:
        raise LvsError(f"LVS report {report} is empty")

    # Import klayout here so that the runner itself needs the standard library alone.
    try:
        import klayout.db as db
    except ImportError:
        raise LvsError(f"klayout.db cannot be imported by {sys.executable}") from None

    database = db.LayoutVsSchematic()
    try:
        database.read(str(report))
    except RuntimeError as error:
        first_line = str(error).splitlines()[0] if str(error) else "unknown error"
        raise LvsError(f"LVS report {report} cannot be parsed: {first_line}") from None

    xref = database.xref()
    if xref is None or xref.circuit_count() == 0:
        raise LvsError(f"LVS report {report} holds no netlist comparison")

    match = db.NetlistCrossReference.Match
    match_with_warning = db.NetlistCrossReference.MatchWithWarning

    # check every circuit pair
    top = None
    for circuit in xref.each_circuit_pair():
        layout_circuit, schematic_circuit = circuit.first(), circuit.second()
        name = (layout_circuit or schematic_circuit).name
        if layout_circuit is None or schematic_circuit is None:
            side = "netlist" if schematic_circuit is None else "layout"
            raise LvsError(f"LVS mismatch: circuit {name} is missing from the {side}", EXIT_MISMATCH)
        if name.casefold() == cell.casefold():
            top = circuit

        bad_devices = sum(
            1
            for pair in xref.each_device_pair(circuit)
            if pair.first() is None or pair.second() is None or pair.status() != match
        )
        bad_nets = sum(
            1
            for pair in xref.each_net_pair(circuit)
            if pair.first() is None
            or pair.second() is None
            or pair.status() not in (match, match_with_warning)
        )
        if circuit.status() != match or bad_devices or bad_nets:
            raise LvsError(
                f"LVS mismatch in {name}: {count(bad_devices, 'device')} and {count(bad_nets, 'net')} "
                f"unmatched or different (status {circuit.status()})",
                EXIT_MISMATCH,
            )

    if top is None:
        raise LvsError(f"cell {cell} is not in LVS report {report}")

    # compare port names, which the cross-reference pairs by topology alone
    ports = 0
    for pair in xref.each_pin_pair(top):
        layout_pin, schematic_pin = pair.first(), pair.second()
        if layout_pin is None:
            raise LvsError(
                f"LVS mismatch: port {schematic_pin.expanded_name()} has no label in the layout",
                EXIT_MISMATCH,
            )
        if schematic_pin is None:
            raise LvsError(
                f"LVS mismatch: layout port {layout_pin.expanded_name()} is not in the netlist",
                EXIT_MISMATCH,
            )
        if layout_pin.expanded_name().casefold() != schematic_pin.expanded_name().casefold():
            raise LvsError(
                f"LVS mismatch: layout port {layout_pin.expanded_name()} pairs with netlist "
                f"port {schematic_pin.expanded_name()}",
                EXIT_MISMATCH,
            )
        ports += 1

    net_pairs = list(xref.each_net_pair(top))
    return Comparison(
        cell=top.first().name,
        devices=sum(1 for _ in xref.each_device_pair(top)),
        nets=len(net_pairs),
        ports=ports,
        ambiguous_nets=sum(1 for pair in net_pairs if pair.status() == match_with_warning),
    )


def check_log(log: Path) -> None:
    if not log.is_file():
        raise LvsError(f"no KLayout LVS log at {log}")
    text = log.read_text(errors="replace")
    if MISMATCH_LINE in text:
        raise LvsError(f"LVS mismatch reported in {log}", EXIT_MISMATCH)
    if MATCH_LINE not in text:
        raise LvsError(f"KLayout LVS log {log} does not state a match")


def last_error_line(output: Path) -> str:
    if not output.is_file():
        return ""
    lines = [line.strip() for line in output.read_text(errors="replace").splitlines()]
    errors = [line for line in lines if "ERROR" in line or "Error" in line]
    return errors[-1] if errors else ""


def run_lvs(layout: Path, netlist: Path, cell: str, run_dir: Path, python: str, pdk_root: str) -> Comparison:
    # inputs and tools
    if not python:
        raise LvsError("no Python for the kit deck, set PYTHON_EXE or pass --python")
    if not pdk_root:
        raise LvsError(f"PDK_ROOT is not set, so the {KIT} kit cannot be found; set it or pass --pdk-root")
    python_path = shutil.which(python)
    if python_path is None:
        raise LvsError(f"Python for the kit deck not found: {python}")
    runner = Path(pdk_root) / RUN_LVS
    if not runner.is_file():
        raise LvsError(f"kit LVS runner not found: {runner}")
    if shutil.which("klayout") is None:
        raise LvsError("klayout is not on PATH, run_lvs.py calls it by name")
    if not layout.is_file():
        raise LvsError(f"layout not found: {layout}")
    if not netlist.is_file():
        raise LvsError(f"netlist not found: {netlist}")

    layout = layout.resolve()
    netlist = netlist.resolve()
    run_dir = run_dir.resolve()
    for value in (str(layout), str(netlist), str(run_dir), cell):
        if not SHELL_SAFE.fullmatch(value):
            raise LvsError(f"run_lvs.py cannot take {value!r}, it passes names to a shell unquoted")

    # fresh outputs
    run_dir.mkdir(parents=True, exist_ok=True)
    stem = report_stem(layout)
    report = run_dir / f"{stem}.lvsdb"
    log = run_dir / f"{stem}.log"
    output = run_dir / "run_lvs.out"
    for stale in (report, log, run_dir / f"{stem}_extracted.cir", output):
        stale.unlink(missing_ok=True)

    # kit deck
    command = [
        python_path,
        str(runner),
        f"--layout={layout}",
        f"--netlist={netlist}",
        f"--topcell={cell}",
        f"--run_dir={run_dir}",
        "--run_mode=deep",
    ]
    with output.open("w") as sink:
        # Start run_lvs.py in its own process group and kill the whole group on time-out,
        # because the klayout it starts through a shell would otherwise keep running.
        process = subprocess.Popen(command, stdout=sink, stderr=subprocess.STDOUT, start_new_session=True,
                                   env=dict(os.environ, PDK=KIT, PDK_ROOT=pdk_root))
        try:
            code = process.wait(timeout=TIMEOUT_SECONDS)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise LvsError(f"run_lvs.py timed out after {TIMEOUT_SECONDS} s") from None
    if code != 0:
        detail = last_error_line(output)
        raise LvsError(f"run_lvs.py exited with code {code}" + (f": {detail}" if detail else ""))

    # The report keeps only the result of compare, which passes with unlabelled or swapped ports.
    # The kit deck also runs flag_missing_ports and states the combined result in its log, so we
    # require a match in both.
    comparison = parse_report(report, cell)
    check_log(log)
    return comparison


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Run the SG13G2 KLayout LVS deck and check its verdict.")
    parser.add_argument("--layout", type=Path, required=True, help="GDS of the cell")
    parser.add_argument("--netlist", type=Path, required=True, help="SPICE netlist of the cell")
    parser.add_argument("--cell", required=True, help="top cell name")
    parser.add_argument("--run-dir", type=Path, required=True, help="directory for the LVS outputs")
    parser.add_argument("--python", default=os.environ.get("PYTHON_EXE", ""), help="Python with klayout for the kit deck")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""), help="kit root directory")
    parser.add_argument("--point", default=None, help="design point that the layout was drawn from, named in the result")
    args = parser.parse_args(argv)

    try:
        comparison = run_lvs(args.layout, args.netlist, args.cell, args.run_dir, args.python, args.pdk_root)
    except LvsError as error:
        print(f"alevolt: {error}", file=sys.stderr)
        return error.exit_code

    ambiguous = f" ({comparison.ambiguous_nets} ambiguous)" if comparison.ambiguous_nets else ""
    print(
        f"klayout_lvs: {comparison.cell}{f' of {args.point}' if args.point else ''} matches, with {count(comparison.devices, 'device')}, "
        f"{count(comparison.nets, 'net')}{ambiguous} and {count(comparison.ports, 'port')} paired"
    )
    return EXIT_MATCH


if __name__ == "__main__":
    sys.exit(main())
