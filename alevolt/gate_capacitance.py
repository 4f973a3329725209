"""A device check of the gate charge run that the gate charge table comes from: the large-signal gate capacitance
of one NMOS against a hand calculation of the oxide, overlap and fringe capacitance from the kit's model card.

Over the whole swing from 0 V the channel holds no inversion charge below threshold, so Qg(1.2 V) / 1.2 V lies
far under the capacitance of the oxide. The check therefore takes the step of the ramp from 0.9 to 1.2 V, where
the channel is inverted throughout. The hand calculation takes the oxide's physical thickness, so it leaves out
what holds an inverted channel's capacitance below its oxide's: the depth of the inversion charge below the
surface (the card's QMC), the depletion of the gate (NPO) and the inversion layer's own capacitance.
"""

from __future__ import annotations

import argparse
import ast
import math
import operator
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import characterise, spice
from .errors import ERRORS, DeviceTableError, KitError, SimulationError, fail
from .pdk import kit_tech
from .provenance import ROOT

WORK = ROOT / "build" / "gate_capacitance"
MODEL_CARD = "sg13g2_moslv_parm.lib"
SUBCIRCUITS = "sg13g2_moslv_mod.lib"
CORNER_LIBRARY = "cornerMOSlv.lib"

# the bias of the check: the log middle of the NMOS length box, 0.13 to 1 um, as the device table holds it
DEVICE = "nmos"
CORNER = "tt"
LENGTH = 0.37
LOW_GATE = 0.9
HIGH_GATE = 1.2
BOUND = 0.10

# PSP's permittivity of vacuum and its reference length and width
VACUUM_PERMITTIVITY = 8.8541878176e-12
REFERENCE = 1e-6

CARD_NAMES = ("toxo", "epsroxo", "toxovo", "lov", "lap", "dlq", "wot", "dwq", "lvaro", "lvarl", "lvarw", "wvaro",
              "wvarl", "wvarw", "cfrw", "swgeo", "swjunasym")
OPERATIONS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}
PAIR = re.compile(r"(\w+)\s*=\s*('[^']*'|[^\s']+)")


def evaluate(expression: str, names: dict[str, float]) -> float:
    """A card value, a number or a quoted expression of numbers, names and the four operations."""
    def value(node: ast.AST) -> float:
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATIONS:
            return OPERATIONS[type(node.op)](value(node.left), value(node.right))
        raise KitError(unreadable)

    unreadable = f"the model card's value {expression} is not arithmetic of numbers and known names"
    try:
        tree = ast.parse(expression.strip("'").strip(), mode="eval")
    except SyntaxError:
        raise KitError(unreadable) from None
    return value(tree.body)


def read(path: Path) -> str:
    if not path.is_file():
        raise KitError(f"no model card at {path}")
    return path.read_text(errors="replace")


def block(text: str, start: re.Pattern[str], path: Path) -> list[str]:
    """The line that `start` matches and the continuation lines after it."""
    lines = text.splitlines()
    first = next((index for index, line in enumerate(lines) if start.match(line)), None)
    if first is None:
        raise KitError(f"{path} has no line that matches '{start.pattern}'")
    found = [lines[first]]
    for line in lines[first + 1:]:
        if not line.startswith("+"):
            break
        found.append(line)
    return found


def card_values(models: Path, device: str, process: str) -> dict[str, float]:
    """The charge model's geometry and capacitance parameters of one lv device at one process corner."""
    corner_path = models / CORNER_LIBRARY
    corner_text = read(corner_path)
    section = re.search(rf"^\.LIB mos_{process}\s*$(.*?)^\.ENDL mos_{process}\s*$", corner_text, re.M | re.S | re.I)
    if section is None:
        raise KitError(f"{corner_path} has no section mos_{process}")
    names = {name.lower(): float(value)
             for name, value in re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", section.group(1), re.M)}

    subcircuit_path = models / SUBCIRCUITS
    subcircuit = block(read(subcircuit_path), re.compile(rf"^\.subckt sg13_lv_{device}\b", re.I), subcircuit_path)
    defaults = dict(re.findall(r"(\w+)=(\S+)", " ".join(subcircuit[1:])))
    if "pre_layout" not in defaults:
        raise KitError(f"{subcircuit_path} gives sg13_lv_{device} no default pre_layout")
    names["pre_layout"] = evaluate(defaults["pre_layout"], {})
    names["ng"] = 1.0

    card_path = models / MODEL_CARD
    card = block(read(card_path), re.compile(rf"^\.model sg13g2_lv_{device}_psp\s", re.I), card_path)
    pairs = {name.lower(): value for name, value in PAIR.findall(" ".join(line.lstrip("+") for line in card[1:]))}
    missing = [name for name in CARD_NAMES if name not in pairs]
    if missing:
        raise KitError(f"the model sg13g2_lv_{device}_psp in {card_path} has no {', '.join(missing)}")
    return {name: evaluate(pairs[name], names) for name in CARD_NAMES}


@dataclass(frozen=True)
class Hand:
    oxide: float
    overlap: float
    fringe: float

    @property
    def total(self) -> float:
        return self.oxide + self.overlap + self.fringe


def hand_capacitance(card: dict[str, float], length: float, width: float) -> Hand:
    """Oxide capacitance of the channel, overlap capacitance of source and drain and their outer fringe, in F,
    for a device of the given length and width in um, with the lengths and widths of PSP's charge model.

    At the check's bias, an NMOS at tt 1 um wide and 0.37 um long, EPSROXO 3.9 over TOXO 2.2404 nm gives
    15.41 fF/um2. The channel is W - 2 WOT + DWQ = 1 + 0.02 - 0.01 = 1.01 um wide and L - 2 LAP + DLQ =
    0.37 - 0.05885 - 0.01372 = 0.2974 um long, so its oxide holds 4.630 fF. Each overlap is 1.01 um by LOV
    29.42 nm under TOXOVO 2.2404 nm, 0.458 fF, and each outer fringe CFRW 0.2 fF/um over W + DWQ = 0.99 um,
    0.198 fF. In all 4.630 + 2 x 0.458 + 2 x 0.198 = 5.942 fF.
    """
    if card["swgeo"] != 1 or card["swjunasym"] != 0:
        raise KitError("the hand calculation takes the card's local geometry (SWGEO = 1) and a drain side like "
                       f"the source (SWJUNASYM = 0), not SWGEO = {card['swgeo']:g} and "
                       f"SWJUNASYM = {card['swjunasym']:g}")
    length, width = length * 1e-6, width * 1e-6
    permittivity = VACUUM_PERMITTIVITY * card["epsroxo"]

    # lengths and widths of the charge model
    length_variation = (card["lvaro"] * (1 + card["lvarl"] * REFERENCE / length)
                        * (1 + card["lvarw"] * REFERENCE / width))
    width_variation = (card["wvaro"] * (1 + card["wvarl"] * REFERENCE / length)
                       * (1 + card["wvarw"] * REFERENCE / width))
    channel_length = length + length_variation - 2 * card["lap"] + card["dlq"]
    channel_width = width + width_variation - 2 * card["wot"] + card["dwq"]
    fringe_width = width + width_variation + card["dwq"]

    # source and drain alike
    oxide = permittivity / card["toxo"] * channel_width * channel_length
    overlap = 2 * permittivity / card["toxovo"] * channel_width * card["lov"]
    fringe = 2 * card["cfrw"] * fringe_width / REFERENCE
    return Hand(oxide, overlap, fringe)


@dataclass(frozen=True)
class Comparison:
    simulated: float
    hand: float
    error: float
    bound: float

    @property
    def passed(self) -> bool:
        return abs(self.error) <= self.bound


def compare(simulated: float, hand: float, bound: float = BOUND) -> Comparison:
    for name, value in (("simulated", simulated), ("hand", hand)):
        if not (math.isfinite(value) and value > 0):
            raise SimulationError(f"the {name} gate capacitance is {value:g} F, not a positive number")
    return Comparison(simulated, hand, (simulated - hand) / hand, bound)


def simulated_step(work: Path, corner: spice.Corner, device: str, length: float) -> float:
    """Large-signal gate capacitance in F of the gate charge run's step from LOW_GATE to HIGH_GATE."""
    spice.run(characterise.DECK, corner, work, {"length": f"{length:g}"}, netlist=None)
    gate, charges = characterise.read_gate_charge(work / "gate_charge")
    high = characterise.large_signal_capacitance(gate, charges[device], HIGH_GATE) * HIGH_GATE
    low = characterise.large_signal_capacitance(gate, charges[device], LOW_GATE) * LOW_GATE
    return (high - low) / (HIGH_GATE - LOW_GATE)


def check(work: Path = WORK, models: Path | None = None) -> tuple[Comparison, Hand]:
    corner = spice.corners()[CORNER]
    width = spice.parameter(characterise.DECK.read_text(), "width")
    card = card_values(models or kit_tech() / "ngspice" / "models", DEVICE, corner.process)
    hand = hand_capacitance(card, LENGTH, width)
    simulated = simulated_step(work, corner, DEVICE, LENGTH)
    return compare(simulated, hand.total), hand


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m alevolt.gate_capacitance",
                                     description="Compare the simulated large-signal gate capacitance of one NMOS "
                                                 "with the kit's oxide, overlap and fringe capacitance.")
    parser.add_argument("--work", type=Path, default=WORK)
    arguments = parser.parse_args(argv)
    try:
        spice.ready(None)
        comparison, hand = check(arguments.work)
    except (*ERRORS, DeviceTableError) as error:
        return fail(error)
    width = spice.parameter(characterise.DECK.read_text(), "width")
    verdict = "pass" if comparison.passed else "MISS"
    print(f"gate capacitance of the {DEVICE} at {CORNER}, {width:g} x {LENGTH:g} um, gate {LOW_GATE:g} to "
          f"{HIGH_GATE:g} V: simulated {comparison.simulated * 1e15:.3f} fF, hand {hand.total * 1e15:.3f} fF "
          f"(oxide {hand.oxide * 1e15:.3f}, overlap {hand.overlap * 1e15:.3f}, fringe {hand.fringe * 1e15:.3f}), "
          f"error {comparison.error * 100:+.1f} % against {comparison.bound * 100:g} %: {verdict}")
    return 0 if comparison.passed else 1


if __name__ == "__main__":
    sys.exit(main())
