"""Check the xschem symbol of rectifier3 against the cell's netlist, in one ngspice run of its testbench."""

import argparse
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alevolt import processes, spice  # noqa: E402
from alevolt.errors import ERRORS, SimulationError, fail  # noqa: E402
from alevolt.pdk import kit_environment, kit_tech  # noqa: E402

CELL = "rectifier3"
TESTBENCH = f"{CELL}_tb"
SYMBOLS = ROOT / "symbols"
NETLIST = ROOT / "build" / "spice" / f"{CELL}.spice"
RUN = ROOT / "build" / "symbol_check"

# out at the end of the testbench's 500 ns from 0 V. The sized cell reaches 0.32 V there at tt, and 5 mV with
# rfp and out swapped.
RISEN = 0.2

# what a run writes, removed first so that a failed run leaves nothing of an earlier one
STALE = (f"{CELL}.spice", f"{TESTBENCH}.spice", "pins.tcl", "pins.txt", ".spiceinit", "xschem.log", "ngspice.log")

XSCHEM_SECONDS = 120
NGSPICE_SECONDS = 600

# The run folder holds the netlist copy, whose path goes into Tcl in braces and into an ngspice .include line.
# Neither takes a space, brace, backslash or quote.
PLAIN_PATH = re.compile(r"[^\s{}\\\"]+")

# Tcl run by xschem after it loads the testbench, which writes each pin of each instance of the cell with its net.
PIN_REPORT = f"""\
set report [open pins.txt w]
for {{set index 0}} {{$index < [xschem get instances]}} {{incr index}} {{
  if {{[file rootname [file tail [xschem getprop instance $index cell::name]]] eq "{CELL}"}} {{
    set name [xschem getprop instance $index name]
    foreach pin [xschem instance_pins $name] {{
      puts $report "$name $pin [xschem instance_net $name $pin]"
    }}
  }}
}}
close $report
"""


def shown(path: Path) -> str:
    path = path.resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def subckt_ports(netlist: Path) -> list[str]:
    if not netlist.is_file():
        raise SimulationError(f"no cell netlist at {netlist}; run make first")
    text = re.sub(r"\n\+", " ", netlist.read_text())
    for line in text.splitlines():
        fields = line.lower().split()
        if len(fields) > 2 and fields[0] == ".subckt" and fields[1] == CELL:
            ports = []
            for field in fields[2:]:
                if "=" in field or field == "params:":
                    break
                ports.append(field)
            return ports
    raise SimulationError(f"{netlist} has no .subckt {CELL} line")


def simulation_copy(netlist: Path, folder: Path) -> Path:
    # The LVS netlist writes its devices as M and C elements, which the kit's LVS deck reads. The kit's ngspice
    # models of them are subcircuits, so the copy that the testbench includes calls each device with X.
    copy = folder / f"{CELL}.spice"
    copy.write_text(re.sub(r"^([MC])", r"X\1", netlist.read_text(), flags=re.M | re.I))
    return copy


def environment(folder: Path) -> dict[str, str]:
    # xschem reads and writes its settings under HOME/.xschem, so both tools run with a home in the run folder
    # and never see the user's.
    home = folder / "home"
    home.mkdir(exist_ok=True)
    return dict(kit_environment(), HOME=str(home), OMP_NUM_THREADS="1")


def run(command: list[str], folder: Path, seconds: int, log: str) -> subprocess.CompletedProcess:
    try:
        done = processes.run(command, cwd=folder, env=environment(folder), capture_output=True, text=True,
                             timeout=seconds)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{command[0]} took more than {seconds} s in {folder}") from None
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"{command[0]} exited with code {done.returncode}, see {folder / log}")
    return done


def netlist_testbench(symbols: Path, included: Path, folder: Path) -> tuple[list[str], dict[str, str]]:
    """The cell's call in the netlisted testbench, and the net on each pin of the cell's symbol."""
    testbench = symbols / f"{TESTBENCH}.sch"
    rcfile = symbols / "xschemrc"
    for path in (testbench, rcfile, symbols / f"{CELL}.sym"):
        if not path.is_file():
            raise SimulationError(f"no {path.name} in {symbols}")
    (folder / "pins.tcl").write_text(PIN_REPORT)

    # netlist, SPICE, quit when done, no display, no readline
    command = ["xschem", "-n", "-s", "-q", "-x", "-r",
               "--preinit", f"set RECTIFIER3_NETLIST {{{included}}}",
               "--rcfile", str(rcfile),
               "-o", str(folder), "--netlist_filename", f"{TESTBENCH}.spice",
               "--script", str(folder / "pins.tcl"),
               str(testbench)]
    run(command, folder, XSCHEM_SECONDS, "xschem.log")

    netlisted = folder / f"{TESTBENCH}.spice"
    report = folder / "pins.txt"
    if not netlisted.is_file() or not report.is_file():
        raise SimulationError(f"xschem wrote no netlist of {testbench.name}, see {folder / 'xschem.log'}")
    calls = [line.split() for line in netlisted.read_text().splitlines()
             if line[:1].lower() == "x" and line.split()[-1].lower() == CELL]
    if len(calls) != 1:
        raise SimulationError(f"the netlist of {testbench.name} calls {CELL} {len(calls)} times, expected once")
    pins = dict(line.split()[1:3] for line in report.read_text().splitlines() if len(line.split()) == 3)
    return calls[0], pins


def port_miss(call: list[str], pins: dict[str, str], ports: list[str]) -> str | None:
    """Why the call does not connect each port of the .subckt to the pin of its name, if it does not.

    The testbench names each net after the pin that it wires, so the call's nets must be the ports in order.
    """
    if sorted(pins) != sorted(ports):
        return f"the symbol's pins {' '.join(pins)} are not the ports {' '.join(ports)}"
    for pin, net in pins.items():
        if pin != net:
            return f"the testbench wires pin {pin} to net {net}"
    nets = [net.lower() for net in call[1:-1]]
    if nets != ports:
        return f"the call gives {' '.join(nets)} where the ports are {' '.join(ports)}"
    return None


def simulate(folder: Path) -> float:
    shutil.copy(kit_tech() / "ngspice" / ".spiceinit", folder / ".spiceinit")
    done = run(["ngspice", "-b", f"{TESTBENCH}.spice"], folder, NGSPICE_SECONDS, "ngspice.log")
    for line in (done.stdout + done.stderr).splitlines():
        if line.startswith("Error") or "simulation(s) aborted" in line or "Simulation interrupted" in line:
            raise SimulationError(f"ngspice error in {folder}: {line.strip()}")
    figures = spice.figures(done.stdout)
    if "vout" not in figures:
        raise SimulationError(f"ngspice printed no vout, see {folder / 'ngspice.log'}")
    return figures["vout"]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Netlist the testbench of the rectifier3 symbol with xschem, "
                                                 "run it at tt in ngspice, and check its ports and its output.")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="the cell's LVS netlist")
    parser.add_argument("--symbols", type=Path, default=SYMBOLS, help="the folder of the symbol and testbench")
    parser.add_argument("--run-dir", type=Path, default=RUN)
    arguments = parser.parse_args(argv)
    start = time.monotonic()

    try:
        ports = subckt_ports(arguments.netlist)
        for tool in ("xschem", "ngspice"):
            if shutil.which(tool) is None:
                raise SimulationError(f"{tool} is not on PATH")
        kit_tech()

        folder = arguments.run_dir.resolve()
        if not PLAIN_PATH.fullmatch(str(folder)):
            raise SimulationError(f"the run folder {folder} has a space, brace, backslash or quote in its path")
        folder.mkdir(parents=True, exist_ok=True)
        for name in STALE:
            (folder / name).unlink(missing_ok=True)
        shutil.rmtree(folder / "home" / ".xschem", ignore_errors=True)

        included = simulation_copy(arguments.netlist, folder)
        call, pins = netlist_testbench(arguments.symbols.resolve(), included, folder)
        vout = simulate(folder)
    except ERRORS as error:
        return fail(error)

    miss = port_miss(call, pins, ports)
    rose = vout > RISEN
    print(f"port order: call '{' '.join(call)}' against .subckt {CELL} {' '.join(ports)} of "
          f"{shown(arguments.netlist)}: " + (f"MISS, {miss}" if miss else "pass"))
    print(f"rise: out {vout:.3f} V at the end of the run at tt, limit {RISEN:g} V: " + ("pass" if rose else "MISS"))
    print(f"symbol check: {'pass' if rose and not miss else 'MISS'} in {time.monotonic() - start:.1f} s, "
          f"runs in {shown(folder)}")
    return 0 if rose and not miss else 1


if __name__ == "__main__":
    sys.exit(main())
