"""Which points of two sample CSVs of the same seed differ in their settled runs, their reasons or their figures."""

import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alevolt.cli import fail  # noqa: E402

GROUPS = ("dc_tt", "dc_ss_cold", "dc_ff_hot", "half_tt", "held_ss_cold", "t90_ss_cold", "idis")


def read(path: Path) -> dict[str, dict[str, str]]:
    try:
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path} cannot be read ({error})") from None
    rows = list(csv.DictReader(lines))
    if not rows or "point" not in rows[0] or "reasons" not in rows[0]:
        raise ValueError(f"{path} is not a sample CSV with point and reasons columns")
    return {row["point"]: row for row in rows}


def unsettled(row: dict[str, str]) -> set[str]:
    return {reason.split()[0] for reason in row["reasons"].split("; ") if "unsettled" in reason}


def compare(before: dict[str, dict[str, str]], after: dict[str, dict[str, str]]) -> list[str]:
    if set(before) != set(after):
        raise ValueError(f"the files hold other points: {', '.join(sorted(set(before) ^ set(after)))}")
    lines = []
    for point in before:
        old, new = before[point], after[point]
        changed = [group for group in GROUPS
                   if any(old.get(name, "") != new.get(name, "") for name in old if name.startswith(group))]
        now = sorted(unsettled(new) - unsettled(old))
        no_longer = sorted(unsettled(old) - unsettled(new))
        if not changed and not now and not no_longer:
            continue
        parts = [f"figures of {', '.join(changed)} differ"] if changed else []
        parts += [f"newly unsettled: {', '.join(now)}"] if now else []
        parts += [f"now settled: {', '.join(no_longer)}"] if no_longer else []
        lines.append(f"{point}: {'; '.join(parts)}")
    return lines


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("before", type=Path, help="the earlier CSV")
    parser.add_argument("after", type=Path, help="the later CSV of the same points")
    arguments = parser.parse_args()
    try:
        lines = compare(read(arguments.before), read(arguments.after))
    except ValueError as error:
        return fail(error)
    print("\n".join(lines) if lines else "no point differs")
    print(f"{len(lines)} of {len(read(arguments.before))} points differ")
    return 0


if __name__ == "__main__":
    sys.exit(main())
