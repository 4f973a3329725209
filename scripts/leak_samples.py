"""The leak deck on mismatch samples of signoff sim at the discharge row's 27 C, with its resting tests.

Without --seed it runs the samples on which the deck before the resting test read more than 100 nA,
each with the drive-off hold and the operating point from the hold's end. With --seed it runs all 16
samples of that seed of signoff sim at the corners given, without holds.
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alevolt import benchcheck, provenance, spice  # noqa: E402
from alevolt.cli import ERRORS, fail  # noqa: E402
from alevolt.spice import SimulationError  # noqa: E402

WORK = spice.ROOT / "build" / "leak_samples"

# signoff sim numbers a sample as its seed times 10000 plus the sample's place, and that number is the
# run's .option seed, which our runs set the same way
FAILED_BEFORE = (("ff_hot", 73730015), ("ff_hot", 42420002), ("ff_hot", 42420006), ("ff_hot", 42420012),
                 ("ff_hot", 42420014), ("tt", 73730004), ("tt", 73730006), ("tt", 73730011))
SAMPLES_A_SEED = 16
LEAK_FIGURES = ("idis", "idis_found", "idis_least", "rest_tests", "rest_moves")
REST_TEST = re.compile(r"^rest test of point (\d+): (\S+) nA to (\S+) nA, largest move (\S+) mV$")


def leak(name: str, sample: int, work: Path) -> tuple[dict[str, float], list[tuple[int, float, float, float]]]:
    """The figures of the leak deck and its resting tests as (point, current, end current, largest move)."""
    corner = replace(spice.row_corner("discharge", name), sample=sample)
    folder = work / f"{name}_{sample}" / "leak"
    printed = spice.run(benchcheck.LEAK, corner, folder)
    missing = [figure for figure in LEAK_FIGURES if figure not in printed]
    if missing:
        raise SimulationError(f"the leak deck at {name} sample {sample} printed no {', '.join(missing)}")
    tests = []
    for line in (folder / "run.log").read_text().splitlines():
        if line.startswith("rest test"):
            match = REST_TEST.match(line.strip())
            if match is None:
                raise SimulationError(f"unread line in {folder / 'run.log'}: {line.strip()}")
            tests.append((int(match.group(1)), *(float(value) for value in match.group(2, 3, 4))))
    if len(tests) != printed["rest_tests"]:
        raise SimulationError(f"{folder / 'run.log'} logs {len(tests)} resting tests and counts "
                              f"{printed['rest_tests']:.0f}")
    return printed, tests


def hold(name: str, sample: int, work: Path) -> tuple[benchcheck.Hold, float]:
    corner = replace(spice.row_corner("discharge", name), sample=sample)
    folder = work / f"{name}_{sample}"
    found = benchcheck.run_hold(folder, corner, spice.SIGNOFF_NETLIST)
    operating = benchcheck.operating_point(folder / "operating_point", corner, found.end_state,
                                           spice.SIGNOFF_NETLIST)
    return found, operating


def rested(test: tuple[int, float, float, float]) -> bool:
    deck = benchcheck.LEAK.read_text()
    _, current, end, move = test
    bound = spice.parameter(deck, "rest_share") * abs(current)
    return move <= spice.parameter(deck, "rest_mv") and abs(end - current) <= bound


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--workers", type=int, default=4, help="ngspice runs at a time, one folder and thread each")
    parser.add_argument("--seed", type=int, help="seed of signoff sim whose 16 samples to run")
    parser.add_argument("--corner", action="append", choices=("tt", "ff_hot", "ss_cold"),
                        help="corner of the samples of --seed, repeated for more")
    arguments = parser.parse_args()
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")
    if (arguments.seed is None) != (arguments.corner is None):
        parser.error("--seed and --corner go together")
    if arguments.seed is not None and not 0 < arguments.seed < 100000:
        parser.error("--seed must lie between 1 and 99999")
    if arguments.seed is None:
        samples, holding, work = FAILED_BEFORE, True, WORK / "failed_before"
    else:
        samples = tuple((name, arguments.seed * 10000 + place) for name in arguments.corner
                        for place in range(1, SAMPLES_A_SEED + 1))
        holding, work = False, WORK / f"seed_{arguments.seed}"

    try:
        provenance.require_signoff_run()
        spice.ready()
        with ThreadPoolExecutor(arguments.workers) as pool:
            leaks = {sample: pool.submit(leak, *sample, work) for sample in samples}
            holds = {sample: pool.submit(hold, *sample, work) for sample in samples} if holding else {}
            leaks = {sample: future.result() for sample, future in leaks.items()}
            holds = {sample: future.result() for sample, future in holds.items()}
    except ERRORS as error:
        return fail(error)

    for sample in samples:
        printed, tests = leaks[sample]
        print(f"{sample[0]} sample {sample[1]}: idis {printed['idis']:.4g} nA, found {printed['idis_found']:.4g} nA, "
              f"least {printed['idis_least']:.4g} nA, {printed['rest_tests']:.0f} resting tests, "
              f"{printed['rest_moves']:.0f} moved")
        for point, current, end, move in tests:
            print(f"  point {point}: {current:.4g} nA to {end:.4g} nA in the transient, largest move {move:.4g} mV")
        if sample in holds:
            found, operating = holds[sample]
            print(f"  {found.line()}, operating point from its end {operating:.4g} nA")

    tests = [test for printed, found in leaks.values() for test in found]
    resting = [test for test in tests if rested(test)]
    moving = [test for test in tests if not rested(test)]
    if resting:
        print(f"resting points: largest move {max(test[3] for test in resting):.4g} mV, largest change of current "
              f"{100 * max(abs(test[2] / test[1] - 1) for test in resting):.3g} %")
    if moving:
        print(f"points that moved: least move {min(test[3] for test in moving):.4g} mV, least change of current "
              f"{100 * min(abs(test[2] / test[1] - 1) for test in moving):.3g} %, greatest current "
              f"{max(test[1] for test in moving):.4g} nA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
