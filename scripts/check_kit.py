"""Stop make test in one line, before the tests, when ngspice or the kit is missing."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alevolt import spice  # noqa: E402


def main() -> int:
    try:
        spice.ready(None)
    except spice.SimulationError as error:
        print(f"alevolt: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
