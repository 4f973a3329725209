"""The best feasible area, or the shortfall before the first feasible point, against ngspice runs, for
logs of the combined loop and of plain differential evolution."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alevolt.errors import SizingError  # noqa: E402
from alevolt.sizing.log import progress  # noqa: E402

COMMITTED = Path(__file__).resolve().parents[1] / "doc" / "logs" / "sizing"


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="*",
                        help="LABEL=LOG, one for each run (default every log in doc/logs/sizing, labelled by its name)")
    parser.add_argument("--out", required=True, help="PNG to write")
    arguments = parser.parse_args()
    entries = arguments.logs or [f"{path.stem}={path}" for path in sorted(COMMITTED.glob("*.csv"))]
    if not entries:
        print(f"alevolt: no sizing logs in {COMMITTED}", file=sys.stderr)
        return 2

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(7, 6), sharex=True)
    try:
        for entry in entries:
            label, path = entry.split("=", 1)
            points = progress(Path(path))
            style = "-" if label.startswith("combined") else "--"
            upper.step([runs for runs, _, _ in points], [shortfall for _, shortfall, _ in points], style,
                       where="post", label=label)
            lower.step([runs for runs, _, _ in points], [area for _, _, area in points], style, where="post",
                       label=label)
    except (SizingError, ValueError) as error:
        print(f"alevolt: {error}", file=sys.stderr)
        return 2
    upper.set_yscale("log")
    upper.set_ylabel("least shortfall")
    lower.set_ylabel("best feasible area (um2)")
    lower.set_xlabel("ngspice runs")
    lower.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=120)
    return 0


if __name__ == "__main__":
    sys.exit(main())
