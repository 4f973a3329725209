"""Effective resistance inside each switching net of Magic's netlist with wire resistance.

Magic writes each net as a mesh in which single resistors can reach megaohms while parallel paths keep
the resistance between two terminals low, so we solve the mesh instead of reading single values.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alevolt import design, parasitics  # noqa: E402
from alevolt.cli import ERRORS, fail  # noqa: E402

NETS = [net for net in parasitics.compared_nets(design.load(Path(__file__).resolve().parents[1]
                                                                / "designs" / "rectifier3.toml"))
        if net[0] in "ab"]


def read(path: Path) -> tuple[dict[str, list[tuple[str, str, float]]], dict[str, list[str]]]:
    """Resistors by net, and the device pins at each node, as '<instance>.<pin>'."""
    resistors: dict[str, list[tuple[str, str, float]]] = {}
    pins: dict[str, list[str]] = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "RX":
            continue
        if fields[0][0] == "R":
            resistors.setdefault(fields[1].split("__")[0], []).append(
                (fields[1], fields[2], parasitics.value(fields[3], line, "resistance")))
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        model, nodes = nodes[-1], nodes[:-1]
        roles = ("plate", "bottom") if model == "cap_cmim" else ("drain", "gate", "source", "bulk")
        for node, role in zip(nodes, roles):
            pins.setdefault(node, []).append(f"{fields[0]}.{role}")
    return resistors, pins


def effective(edges: list[tuple[str, str, float]]) -> tuple[list[str], np.ndarray]:
    """Node names and the matrix of two-point resistances between them."""
    nodes = sorted({node for one, other, _ in edges for node in (one, other)})
    index = {node: position for position, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for one, other, ohm in edges:
        i, j = index[one], index[other]
        laplacian[i, i] += 1 / ohm
        laplacian[j, j] += 1 / ohm
        laplacian[i, j] -= 1 / ohm
        laplacian[j, i] -= 1 / ohm
    inverse = np.linalg.pinv(laplacian)
    diagonal = np.diag(inverse)
    return nodes, diagonal[:, None] + diagonal[None, :] - 2 * inverse


def table(path: Path) -> list[str]:
    if not path.is_file():
        raise parasitics.ParasiticError(f"no netlist at {path}")
    resistors, pins = read(path)
    lines = [f"{'net':4} {'resistors':>9} {'largest':>11} {'at plate':>9} {'plate to pins':>15} {'any two pins':>13}"]
    for net in NETS:
        if net not in resistors:
            raise parasitics.ParasiticError(f"net {net} has no resistors in {path}")
        nodes, distance = effective(resistors[net])
        plate = [node for node in nodes if any(pin.endswith(".plate") for pin in pins.get(node, []))]
        if len(plate) != 1:
            raise parasitics.ParasiticError(f"net {net} has {len(plate)} coupling MIM plates in {path}")
        pinned = [position for position, node in enumerate(nodes) if pins.get(node)]
        start = nodes.index(plate[0])
        at_plate = [ohm for one, other, ohm in resistors[net] if plate[0] in (one, other)]
        reach = [distance[start, position] for position in pinned if position != start]
        worst = max(distance[i, j] for i in pinned for j in pinned)
        lines.append(f"{net:4} {len(resistors[net]):9d} {max(ohm for *_, ohm in resistors[net]):11.4g} "
                     f"{min(at_plate):9.2f} {min(reach):6.1f} to {max(reach):5.1f} {worst:13.1f}")
    return lines


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, nargs="?", default=parasitics.EXTRACTED_RC)
    arguments = parser.parse_args()
    try:
        lines = table(arguments.netlist)
    except ERRORS as error:
        return fail(error)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
