"""Procedural layout template of rectifier3.

Coordinates are integer nanometres. Each stage has its NMOS row at the bottom and
its PMOS row above it, flipped, so that both rows face the drain tracks between
them. The stage axis is x = 0.
"""

from __future__ import annotations

from dataclasses import dataclass, field

from .design import STAGES, Design
from .pdk import (ACTIV_OVER_CONT, CONT, CONT_SPACE, CONT_TO_GATE, GATE_END_CAP, GRID, METAL1_END_OVER_CONT,
                  METAL5_OVER_MIM, METAL5_OVER_TOPVIA1, NWELL_OVER_NTIE, NWELL_OVER_PACTIV, PSD_OVER_PACTIV_IN_PWELL,
                  PSD_OVER_PFET_GATE, TOPMETAL1_WIDTH, TOPVIA1, TOPVIA1_SPACE, VIA, VIA_END_ENCLOSURE,
                  VIA_SPACE, VMIM_SPACE)

Box = tuple[int, int, int, int]

NANOMETRES_PER_MICRON = 1000

# strips and bars
INNER_STRIP = CONT + 2 * CONT_TO_GATE
END_STRIP = CONT + CONT_TO_GATE + ACTIV_OVER_CONT
METAL1_STRIP = 210
BAR_LOW = 360
BAR_HIGH = 660
PAD = 300
END_PAD_OFFSET = 370
STRAP_HALF = 145

# tracks between the rows, in row coordinates (inner Activ edge at 0, the row grows to negative y)
TRACK_A = (955, 1755)
TRACK_B_VIA = 2205
TRACK_B_CENTRE = 2455
TRACK_B_HALF = 400
PMOS_EDGE = 2 * TRACK_B_CENTRE

# outward from the Activ edge of a row
BUS = (955, 1755)
BUS_HALF = (BUS[1] - BUS[0]) // 2
TIE = (2100, 2400)
TIE_METAL1_HALF = 130
STAGE_GAP = 1000
COUPLING_GAP = 2000

# Via1 row of the well tie, inward from the row ends
WELL_VIA_START = 500
WELL_VIA_STOP = 300
WELL_VIA_PITCH = 1000

# columns outward from the row end
LINE_INNER = 900
LINE_OUTER = 1600
LINE_WIDTH = 290
SPINE_INNER = 3000
SPINE_OUTER = 4800
SPINE_WIDTH = 1200
SPINE_BELOW_TIE = 400
TOP_STACK = 6500
COUPLING_PLATE = 8000

# smoothing capacitors
SMOOTHING_GAP = 2600
SMOOTHING_STACK_DROP = 3000
SMOOTHING_TO_TOP_STACK = 1000
JOIN_GAP = 1200
JOIN_WIDTH = 1500
VSS_STRAP_DROP = 300
WIRE4 = 600
RF_STRAP = 10_000

VIA_PAD = 400
TOPVIA1_PAD = TOPVIA1 + 2 * METAL5_OVER_TOPVIA1
TOPMETAL1_PAD = TOPMETAL1_WIDTH
TOPMETAL1_PLATE_INSET = 180
# Vmim stays 0.6 um inside the MIM, more than MIM.c asks, so that the TopMetal1 plate encloses it by 0.42 um
VMIM_INSET = 600

# layers of contacts and vias, which lie inside the shapes they join
CUT_LAYERS = frozenset({"Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "Vmim"})

# vias of the coupling stacks, in a square array
STACK_CUTS = 3

# pins
PIN = 600
PIN_INSET = 600


def nm(value: float) -> int:
    return int(round(value * NANOMETRES_PER_MICRON / GRID)) * GRID


def strip_width(design: Design, device: str) -> int:
    """Active height of every strip of one device."""
    return nm(design.finger_width)


def contact_row(start: int, stop: int) -> list[int]:
    """Left edges of contacts spread evenly over [start, stop]."""
    count = max(1, (stop - start + CONT_SPACE) // (CONT + CONT_SPACE))
    used = count * CONT + (count - 1) * CONT_SPACE
    first = start + ((stop - start - used) // 2 // GRID) * GRID
    return [first + index * (CONT + CONT_SPACE) for index in range(count)]


def cut_array(cuts: int, side: int, space: int) -> list[tuple[int, int]]:
    """Offsets of the centres of a square array of cuts about its centre."""
    pitch = side + space
    offsets = [(2 * index - (cuts - 1)) * pitch // 2 for index in range(cuts)]
    return [(column, row) for column in offsets for row in offsets]


def tie_contacts(start: int, stop: int) -> list[int]:
    """Contacts of a substrate-tie row."""
    return contact_row(start, stop)


@dataclass
class Template:
    design: Design
    shapes: list[tuple[str, Box, str | None]] = field(default_factory=list)
    labels: list[tuple[str, int, int, str]] = field(default_factory=list)
    outline: Box = (0, 0, 0, 0)
    diffusion: dict[str, list[float]] = field(default_factory=dict)
    fingers: dict[str, list[tuple[int, int, int]]] = field(default_factory=dict)
    gate_contacts: dict[str, int] = field(default_factory=dict)
    strips: dict[str, list[tuple[str, int, int, float]]] = field(default_factory=dict)
    stacks: dict[str, dict[str, int]] = field(default_factory=dict)
    cuts: bool = True

    @property
    def area_um2(self) -> float:
        x1, y1, x2, y2 = self.outline
        return (x2 - x1) * (y2 - y1) / 1e6

    def add(self, layer: str, x1: int, y1: int, x2: int, y2: int, net: str | None = None) -> None:
        if not self.cuts and layer in CUT_LAYERS:
            return
        self.shapes.append((layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)), net))

    def square(self, layer: str, x: int, y: int, side: int, net: str | None = None) -> None:
        half = side // 2
        self.add(layer, x - half, y - half, x - half + side, y - half + side, net)

    def via(self, lower: str, x: int, y: int, net: str | None = None, cuts: int = 1) -> dict[str, int]:
        """Square array of cuts x cuts vias from `lower` up one metal, with square landing pads on both metals."""
        upper, cut = {"Metal1": ("Metal2", "Via1"), "Metal2": ("Metal3", "Via2"),
                      "Metal3": ("Metal4", "Via3"), "Metal4": ("Metal5", "Via4")}[lower]
        for column, row in cut_array(cuts, VIA, VIA_SPACE):
            self.square(cut, x + column, y + row, VIA)
        pad = max(VIA_PAD, cuts * VIA + (cuts - 1) * VIA_SPACE + 2 * VIA_END_ENCLOSURE)
        self.square(lower, x, y, pad, net)
        self.square(upper, x, y, pad, net)
        return {cut: cuts * cuts}

    def stack(self, lower: str, upper: str, x: int, y: int, net: str | None = None, cuts: int = 1) -> dict[str, int]:
        order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        counts: dict[str, int] = {}
        for metal in order[order.index(lower):order.index(upper)]:
            counts.update(self.via(metal, x, y, net, cuts))
        return counts


class Row:
    """One transistor row of a stage in row coordinates, mapped to the cell on the way out."""

    def __init__(self, template: Template, kind: str, stage: int, base: int, flip: bool):
        self.template = template
        self.design = template.design
        self.kind = kind
        self.stage = stage
        self.base = base
        self.flip = flip
        design = self.design
        self.fingers = design.fingers if kind == "nmos" else design.pmos_fingers
        self.length = nm(design.length if kind == "nmos" else design.pmos_length)
        self.height = nm(design.finger_width)
        nets = design.stage_nets(stage)
        self.nets = nets
        self.source = nets["in"] if kind == "nmos" else nets["out"]
        prefix = "MN" if kind == "nmos" else "MP"
        self.devices = {1: f"{prefix}1_{stage}", 2: f"{prefix}2_{stage}"}
        self.end = self.half_width()

    def y(self, value: int) -> int:
        return self.base - value if self.flip else self.base + value

    def add(self, layer: str, x1: int, y1: int, x2: int, y2: int, net: str | None = None) -> None:
        self.template.add(layer, x1, self.y(y1), x2, self.y(y2), net)

    def half_width(self) -> int:
        return INNER_STRIP // 2 + self.fingers * self.length + (self.fingers - 1) * INNER_STRIP + END_STRIP

    def roles(self) -> list[int]:
        pairs = self.fingers // 2
        roles = [1 if (index // 2) % 2 == 0 else 2 for index in range(2 * pairs)]
        return roles + [1] * (self.fingers % 2)

    def draw(self, side: int, lines: dict[str, int]) -> None:
        """Half row on one side of the axis; the left half swaps the two devices."""
        design = self.design
        roles = self.roles()
        device = self.devices if side > 0 else {1: self.devices[2], 2: self.devices[1]}
        drain_net = {1: self.nets["a"] if side > 0 else self.nets["b"],
                     2: self.nets["b"] if side > 0 else self.nets["a"]}
        gate_net = {1: drain_net[2], 2: drain_net[1]}
        full = self.height

        def x(value: int) -> int:
            return side * value

        # gates and their Activ
        gates = []
        left = INNER_STRIP // 2
        for index, role in enumerate(roles):
            right = left + self.length
            last = index == len(roles) - 1
            height = strip_width(design, device[role])
            extension = END_STRIP if last else INNER_STRIP // 2
            self.add("Activ", x(left - INNER_STRIP // 2), -height, x(right + extension), 0)
            if role == 1:
                self.add("GatPoly", x(left), -height - GATE_END_CAP, x(right), BAR_HIGH, gate_net[role])
                stub = BAR_LOW
            else:
                self.add("GatPoly", x(left), -full - BAR_HIGH, x(right), GATE_END_CAP, gate_net[role])
                stub = full - height + BAR_LOW
            self.template.fingers.setdefault(device[role], []).append((height, self.length, stub))
            gates.append((left, right, role, height))
            left = right + INNER_STRIP

        # diffusion strips
        strips = []
        axis_height = min(gates[0][3], strip_width(design, device[2] if side > 0 else device[1]))
        if side > 0:
            strips.append((0, axis_height, "source"))
        for index, (_, right, role, height) in enumerate(gates):
            last = index == len(gates) - 1
            centre = right + INNER_STRIP // 2
            if not last:
                height = min(height, gates[index + 1][3])
            strips.append((centre, height, "drain" if index % 2 == 0 else "source", role))

        # source and drain diffusion of each device, a strip between two devices split between them
        owners_of: dict[int, list[str]] = {}
        for index, strip in enumerate(strips):
            centre, height, kind = strip[0], strip[1], strip[2]
            if centre == 0:
                width, owners, end = INNER_STRIP, [device[1], device[2]], False
            else:
                gate = index - 1 if side > 0 else index
                end = gate == len(gates) - 1
                width = END_STRIP if end else INNER_STRIP
                owners = [device[gates[gate][2]]] + ([] if end else [device[gates[gate + 1][2]]])
            owners_of[centre] = sorted(set(owners))
            share = 1.0 if len(set(owners)) == 1 else 0.5
            for owner in set(owners):
                totals = self.template.diffusion.setdefault(owner, [0.0, 0.0, 0.0, 0.0])
                offset = 0 if kind == "source" else 1
                totals[offset] += share * width * height
                totals[offset + 2] += share * (2 * width + (height if end else 0))

        drain_y = {self.nets["a"]: (TRACK_A[0] + TRACK_A[1]) // 2, self.nets["b"]: TRACK_B_VIA}
        source_y = -full - (BUS[0] + BUS[1]) // 2
        inner_pads, outer_pads = [], []
        for strip in strips:
            centre, height, kind = strip[0], strip[1], strip[2]
            tops = contact_row(-height + ACTIV_OVER_CONT, -ACTIV_OVER_CONT)
            for bottom in tops:
                self.add("Cont", x(centre - CONT // 2), bottom, x(centre + CONT // 2), bottom + CONT)
            low = tops[0] - METAL1_END_OVER_CONT
            high = tops[-1] + CONT + METAL1_END_OVER_CONT
            if kind == "source":
                net = self.source
                low = source_y - VIA // 2 - VIA_END_ENCLOSURE
                self.template.square("Via1", x(centre), self.y(source_y), VIA)
                if centre:
                    inner_pads.append(centre)
            else:
                net = drain_net[strip[3]]
                high = drain_y[net] + VIA // 2 + VIA_END_ENCLOSURE
                self.template.square("Via1", x(centre), self.y(drain_y[net]), VIA)
                outer_pads.append(centre)
            self.add("Metal1", x(centre - METAL1_STRIP // 2), low, x(centre + METAL1_STRIP // 2), high, net)
            for owner in owners_of[centre]:
                self.template.strips.setdefault(owner, []).append((net, len(tops), 1, 1 / len(owners_of[centre])))

        # gate bars with their straps
        end_pad = self.end + END_PAD_OFFSET
        for bar, pads, role in (("inner", inner_pads, 1), ("outer", outer_pads, 2)):
            if not any(gate[2] == role for gate in gates):
                continue
            low, high = (BAR_LOW, BAR_HIGH) if bar == "inner" else (-full - BAR_HIGH, -full - BAR_LOW)
            centre_y = (low + high) // 2
            first = min([gate[0] for gate in gates if gate[2] == role] + [pad - PAD // 2 for pad in pads])
            self.add("GatPoly", x(first), low, x(end_pad + PAD // 2), high, gate_net[role])
            self.template.gate_contacts[device[role]] = self.template.gate_contacts.get(device[role], 0) + len(pads) + 1
            net = gate_net[role]
            line = lines[net]
            for pad in [*pads, end_pad]:
                self.add("Cont", x(pad - CONT // 2), centre_y - CONT // 2, x(pad + CONT // 2), centre_y + CONT // 2)
                self.add("Metal1", x(pad - PAD // 2), centre_y - PAD // 2, x(pad + PAD // 2), centre_y + PAD // 2, net)
                self.template.square("Via1", x(pad), self.y(centre_y), VIA)
            strap_left = min([*pads, end_pad]) - STRAP_HALF
            self.add("Metal2", x(strap_left), centre_y - STRAP_HALF, x(line + STRAP_HALF), centre_y + STRAP_HALF, net)
            self.template.square("Via2", x(line), self.y(centre_y), VIA)

        self.add("Metal2", x(0), source_y - BUS_HALF, x(self.end), source_y + BUS_HALF, self.source)


def draw_stage(template: Template, stage: int, base: int, width: int) -> None:
    design = template.design
    nets = design.stage_nets(stage)
    height = nm(design.finger_width)
    nmos = Row(template, "nmos", stage, base, False)
    pmos = Row(template, "pmos", stage, base + PMOS_EDGE, True)

    for side in (1, -1):
        inner_net = nets["b"] if side > 0 else nets["a"]
        outer_net = nets["a"] if side > 0 else nets["b"]
        lines = {inner_net: width + LINE_INNER, outer_net: width + LINE_OUTER}
        nmos.draw(side, lines)
        pmos.draw(side, lines)

        # gate lines on Metal3
        bottom = base - height - BAR_HIGH
        top = base + PMOS_EDGE + height + BAR_HIGH
        for net, offset in lines.items():
            template.add("Metal3", side * (offset - LINE_WIDTH // 2), bottom, side * (offset + LINE_WIDTH // 2), top, net)
        a_line = lines[nets["a"]]
        pair = (VIA + VIA_SPACE) // 2
        for track in (TRACK_A, (PMOS_EDGE - TRACK_A[1], PMOS_EDGE - TRACK_A[0])):
            for offset in (-pair, pair):
                template.square("Via2", side * a_line, base + (track[0] + track[1]) // 2 + offset, VIA)
        for offset in (-pair, pair):
            template.square("Via2", side * lines[nets["b"]], base + TRACK_B_CENTRE + offset, VIA)

    # drain tracks
    outer = width + TOP_STACK
    line_edge = width + LINE_OUTER + LINE_WIDTH // 2
    template.add("Metal2", -outer - VIA_PAD // 2, base + TRACK_A[0], line_edge, base + TRACK_A[1], nets["a"])
    template.add("Metal2", -line_edge, base + PMOS_EDGE - TRACK_A[1], line_edge, base + PMOS_EDGE - TRACK_A[0],
                 nets["a"])
    template.add("Metal2", -line_edge, base + TRACK_B_CENTRE - TRACK_B_HALF,
                 outer + VIA_PAD // 2, base + TRACK_B_CENTRE + TRACK_B_HALF, nets["b"])

    # sources to their spines
    spines = spine_positions(width)
    for row, low_side in ((nmos, True), (pmos, False)):
        source_y = (BUS[0] + BUS[1]) // 2 + height
        y = base - source_y if low_side else base + PMOS_EDGE + source_y
        x = spines[row.source]
        reach = max(abs(x) + VIA_PAD // 2, row.end)
        template.add("Metal2", -reach if x < 0 else -row.end, y - BUS_HALF, reach if x > 0 else row.end, y + BUS_HALF,
                     row.source)
        template.stack("Metal2", "Metal4", x, y, row.source)

    # substrate ties beside the NMOS
    tie_low = base - height - TIE[1]
    tie_high = base - height - TIE[0]
    template.add("Activ", -nmos.end, tie_low, nmos.end, tie_high)
    template.add("pSD", -nmos.end - PSD_OVER_PACTIV_IN_PWELL, tie_low - PSD_OVER_PACTIV_IN_PWELL,
                 nmos.end + PSD_OVER_PACTIV_IN_PWELL, tie_high + PSD_OVER_PACTIV_IN_PWELL)
    tie_y = (tie_low + tie_high) // 2
    for left in tie_contacts(-nmos.end + ACTIV_OVER_CONT, nmos.end - ACTIV_OVER_CONT):
        template.add("Cont", left, tie_y - CONT // 2, left + CONT, tie_y + CONT // 2)
    vss_x = spines["vss"]
    template.add("Metal1", vss_x - VIA_PAD // 2, tie_y - TIE_METAL1_HALF, nmos.end, tie_y + TIE_METAL1_HALF, "vss")
    template.stack("Metal1", "Metal4", vss_x, tie_y, "vss")

    # well ties in the stage's own n-well
    well_low = base + PMOS_EDGE + height + TIE[0]
    well_high = base + PMOS_EDGE + height + TIE[1]
    well_y = (well_low + well_high) // 2
    template.add("Activ", -pmos.end, well_low, pmos.end, well_high)
    for left in contact_row(-pmos.end + ACTIV_OVER_CONT, pmos.end - ACTIV_OVER_CONT):
        template.add("Cont", left, well_y - CONT // 2, left + CONT, well_y + CONT // 2)
    template.add("Metal1", -pmos.end, well_y - TIE_METAL1_HALF, pmos.end, well_y + TIE_METAL1_HALF, nets["out"])
    template.add("Metal2", -pmos.end, base + PMOS_EDGE + height + BUS[0], pmos.end, well_high, nets["out"])
    for x in range(-pmos.end + WELL_VIA_START, pmos.end - WELL_VIA_STOP, WELL_VIA_PITCH):
        template.square("Via1", x, well_y, VIA)
    template.add("NWell", -pmos.end - NWELL_OVER_PACTIV, base + PMOS_EDGE - NWELL_OVER_PACTIV,
                 pmos.end + NWELL_OVER_PACTIV, well_high + NWELL_OVER_NTIE, nets["out"])
    template.add("pSD", -pmos.end - PSD_OVER_PFET_GATE, base + PMOS_EDGE - PSD_OVER_PFET_GATE,
                 pmos.end + PSD_OVER_PFET_GATE, base + PMOS_EDGE + height + PSD_OVER_PFET_GATE)


def spine_positions(width: int) -> dict[str, int]:
    return {"o1": -width - SPINE_OUTER, "vss": -width - SPINE_INNER,
            "o2": width + SPINE_INNER, "out": width + SPINE_OUTER}


def draw_mim(template: Template, x1: int, y1: int, side: int, top: str, bottom: str) -> None:
    """Square MIM with its Metal5 bottom plate and its TopMetal1 top plate over a Vmim array."""
    x2, y2 = x1 + side, y1 + side
    template.add("MIM", x1, y1, x2, y2)
    template.add("Metal5", x1 - METAL5_OVER_MIM, y1 - METAL5_OVER_MIM, x2 + METAL5_OVER_MIM, y2 + METAL5_OVER_MIM,
                 bottom)
    template.add("TopMetal1", x1 + TOPMETAL1_PLATE_INSET, y1 + TOPMETAL1_PLATE_INSET,
                 x2 - TOPMETAL1_PLATE_INSET, y2 - TOPMETAL1_PLATE_INSET, top)
    pitch = TOPVIA1 + VMIM_SPACE
    count = (side - 2 * VMIM_INSET - TOPVIA1) // pitch + 1
    start = x1 + (side - (count - 1) * pitch - TOPVIA1) // 2 // GRID * GRID
    start_y = y1 + (side - (count - 1) * pitch - TOPVIA1) // 2 // GRID * GRID
    for column in range(count):
        for row in range(count):
            x, y = start + column * pitch, start_y + row * pitch
            template.add("Vmim", x, y, x + TOPVIA1, y + TOPVIA1)


def top_stack(template: Template, x: int, y: int, net: str, cuts: int = 1, away: int = 1) -> dict[str, int]:
    """From Metal4 up to a TopMetal1 pad, with a row of TopVia1 that runs from x in the direction `away`.

    The TopVia1 row stays in the 1.64 um width of a TopMetal1 strap, because a wider pad beside the
    strap would leave a notch narrower than TopMetal1's spacing.
    """
    counts = template.via("Metal4", x, y, net, cuts)
    pitch = TOPVIA1 + TOPVIA1_SPACE
    far = x + away * (cuts - 1) * pitch
    for index in range(cuts):
        template.square("TopVia1", x + away * index * pitch, y, TOPVIA1)
    half = TOPVIA1_PAD // 2
    template.add("Metal5", min(x, far) - half, y - half, max(x, far) + half, y + half, net)
    half = TOPMETAL1_PAD // 2
    template.add("TopMetal1", min(x, far) - half, y - half, max(x, far) + half, y + half, net)
    return {**counts, "TopVia1": cuts}


def build(design: Design, cuts: bool = True) -> Template:
    """The drawing of a design point. Without cuts it holds every shape but the cut layers, which the
    estimate never reads and which are most of the shapes, for the sizing loop's evaluations."""
    template = Template(design, cuts=cuts)
    height = nm(design.finger_width)
    nmos = Row(template, "nmos", 1, 0, False)
    pmos = Row(template, "pmos", 1, 0, True)
    width = max(nmos.end, pmos.end)
    coupling = nm(design.coupling_side)
    smoothing = nm(design.smoothing_side)

    # stage pitch from the transistors or the coupling MIM, both centred on track B
    transistors = PMOS_EDGE + 2 * (height + TIE[1] + NWELL_OVER_NTIE)
    pitch = max(transistors + STAGE_GAP, coupling + COUPLING_GAP)
    centre = TRACK_B_CENTRE
    bases = [index * pitch for index in range(STAGES)]
    for stage, base in enumerate(bases, start=1):
        draw_stage(template, stage, base, width)

    # coupling MIMs, top plate on a (left) and b (right), bottom plate on rfp and rfn
    spines = spine_positions(width)
    mim_inner = width + COUPLING_PLATE + METAL5_OVER_MIM
    for stage, base in enumerate(bases, start=1):
        nets = design.stage_nets(stage)
        y1 = base + centre - coupling // 2
        for side, net, rf, track_y in ((-1, nets["a"], "rfp", (TRACK_A[0] + TRACK_A[1]) // 2),
                                       (1, nets["b"], "rfn", TRACK_B_CENTRE)):
            x1 = mim_inner if side > 0 else -mim_inner - coupling
            draw_mim(template, x1, y1, coupling, net, rf)
            stack_x = side * (width + TOP_STACK)
            counts = template.stack("Metal2", "Metal4", stack_x, base + track_y, net, STACK_CUTS)
            template.stacks[net] = {**counts, **top_stack(template, stack_x, base + track_y, net, STACK_CUTS, -side)}
            plate_edge = x1 + TOPMETAL1_PLATE_INSET if side > 0 else x1 + coupling - TOPMETAL1_PLATE_INSET
            template.add("TopMetal1", stack_x, base + track_y - TOPMETAL1_WIDTH // 2, plate_edge,
                         base + track_y + TOPMETAL1_WIDTH // 2, net)

    low = bases[0] + centre - coupling // 2 - METAL5_OVER_MIM
    high = bases[-1] + centre + coupling // 2 + METAL5_OVER_MIM
    strap = min(RF_STRAP, coupling)
    outer_plate = mim_inner + coupling + METAL5_OVER_MIM
    template.add("Metal5", -outer_plate, low, -outer_plate + strap, high, "rfp")
    template.add("Metal5", outer_plate - strap, low, outer_plate, high, "rfn")

    # smoothing MIMs above stage 3, bottom plates on vss
    stage_top = bases[-1] + centre + max(transistors // 2, coupling // 2 + METAL5_OVER_MIM)
    stack_y = stage_top + SMOOTHING_STACK_DROP
    join_low = stack_y + TOPVIA1_PAD // 2 + JOIN_GAP
    join_high = join_low + JOIN_WIDTH
    mim_y = join_high + METAL5_OVER_MIM
    offset = max(smoothing + SMOOTHING_GAP, width + TOP_STACK + SMOOTHING_TO_TOP_STACK + smoothing // 2)
    centres = {"o1": -offset, "o2": 0, "out": offset}
    for net, x in centres.items():
        x1 = x - smoothing // 2
        draw_mim(template, x1, mim_y, smoothing, net, "vss")
        template.add("TopMetal1", x - TOPMETAL1_WIDTH // 2, stack_y, x + TOPMETAL1_WIDTH // 2,
                     mim_y + TOPMETAL1_PLATE_INSET, net)
        top_stack(template, x, stack_y, net)
        spine = spines[net]
        template.add("Metal4", min(x, spine), stack_y - WIRE4 // 2, max(x, spine), stack_y + WIRE4 // 2, net)
    template.add("Metal5", -offset, join_low, offset, join_high, "vss")
    vss_x = spines["vss"]
    template.add("Metal5", vss_x - SPINE_WIDTH // 2, stack_y - VSS_STRAP_DROP, vss_x + SPINE_WIDTH // 2, join_high,
                 "vss")
    template.square("Via4", vss_x, stack_y, VIA)

    # spines
    bottom = -height - TIE[1] - SPINE_BELOW_TIE
    for net, x in spines.items():
        template.add("Metal4", x - SPINE_WIDTH // 2, bottom, x + SPINE_WIDTH // 2, stack_y + WIRE4 // 2, net)

    # pins
    for net, layer, x, y in (("vss", "Metal4", spines["vss"], bottom + PIN_INSET),
                             ("out", "Metal4", spines["out"], bottom + PIN_INSET),
                             ("rfp", "Metal5", -outer_plate + strap // 2, low + PIN_INSET),
                             ("rfn", "Metal5", outer_plate - strap // 2, low + PIN_INSET)):
        template.square(f"{layer}.pin", x, y, PIN)
        template.labels.append((f"{layer}.text", x, y, net))

    # outline, with its lower left corner moved to the origin
    boxes = [box for _, box, _ in template.shapes]
    left, bottom = min(b[0] for b in boxes), min(b[1] for b in boxes)
    template.shapes = [(layer, (b[0] - left, b[1] - bottom, b[2] - left, b[3] - bottom), net)
                       for layer, b, net in template.shapes]
    template.labels = [(layer, x - left, y - bottom, text) for layer, x, y, text in template.labels]
    template.outline = (0, 0, max(b[2] for b in boxes) - left, max(b[3] for b in boxes) - bottom)
    template.add("prBoundary", *template.outline)
    return template
