"""In-loop parasitic estimate from the template's shapes, with Magic's own coefficients.

The 2.5-D model follows Magic's extraction rules in simplified form. Each net's area on a layer couples to
the nearest conductor of another net below it, or to the substrate or its n-well, and its edges add the
layer's fringe to the substrate. Facing edges of two nets on one layer couple with the layer's sidewall
value over their separation. Diffusion and the gates over it are the devices' own, so they carry none.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from .design import STAGES
from .errors import KitError
from .pdk import KIT, kit_tech
from .template import Template

# Magic's type groups and our layers, from the substrate up
LAYERS = (("allpoly", "GatPoly"), ("allm1", "Metal1"), ("allm2", "Metal2"), ("allm3", "Metal3"),
          ("allm4", "Metal4"), ("allm5", "Metal5"), ("allm6", "TopMetal1"))
SIDEWALL_HALO = 1000
SUBSTRATE = "vss"


# Magic's contact types and our cut layers
CUTS = (("alldiffcont", "Cont"), ("via1", "Via1"), ("via2", "Via2"), ("via3", "Via3"), ("via4", "Via4"),
        ("via5", "TopVia1"))


@dataclass(frozen=True)
class Coefficients:
    """Nominal values in aF/um2, aF/um and um, the gate's sheet and contact resistances and each cut's, in ohm."""
    area: dict[str, float]
    perimeter: dict[str, float]
    sidewall: dict[str, tuple[float, float]]
    overlap: dict[tuple[str, str], float]
    poly_sheet: float
    poly_contact: float
    cut: dict[str, float]


@lru_cache(maxsize=1)
def coefficients() -> Coefficients:
    try:
        text = (kit_tech() / "magic" / "ihp-sg13g2-extract.tech").read_text()
        corners = (kit_tech() / "ngspice" / "models" / "cornerRES.lib").read_text()
    except OSError as error:
        raise KitError(f"cannot read the {KIT} kit's {Path(error.filename).name}") from None
    section = re.search(r"^variants \(\)\s*$(.*?)^variants ", text, re.M | re.S)
    if section is None:
        raise KitError("Magic's extraction file has no nominal capacitance section")
    nominal = section.group(1)
    groups = dict(LAYERS)
    area, perimeter, sidewall, overlap = {}, {}, {}, {}
    for line in nominal.splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[0].startswith("#"):
            continue
        kind, types = fields[0], fields[1].split(",")[0]
        if types not in groups:
            continue
        layer = groups[types]
        if kind == "defaultareacap":
            area[layer] = float(fields[3])
        elif kind == "defaultperimeter":
            perimeter[layer] = float(fields[3])
        elif kind == "defaultsidewall":
            sidewall[layer] = (float(fields[3]), float(fields[4]))
        elif kind == "defaultoverlap" and fields[3] in groups:
            overlap[(layer, groups[fields[3]])] = float(fields[5])
    missing = [layer for _, layer in LAYERS if layer not in area or layer not in perimeter or layer not in sidewall]
    if missing:
        raise KitError(f"Magic's extraction file gives no capacitance for {', '.join(missing)}")

    # The first value of each contact is the nominal one. Magic gives contact resistance in milliohm.
    contact = re.search(r"^\s*contact\s+pc\s+(\d+)", text, re.M)
    sheet = re.search(r"\.param\s+rsh_rsil\s*=\s*([\d.]+)", corners)
    if contact is None or sheet is None:
        raise KitError(f"the {KIT} kit's files give no poly sheet or poly contact resistance")
    cut = {}
    for kind, layer in CUTS:
        found = re.search(rf"^\s*contact\s+{kind}\s+(\d+)\s*$", text, re.M)
        if found is None:
            raise KitError(f"Magic's extraction file gives no resistance for {layer}")
        cut[layer] = int(found.group(1)) / 1000
    return Coefficients(area, perimeter, sidewall, overlap, float(sheet.group(1)), int(contact.group(1)) / 1000, cut)


@dataclass
class Estimate:
    devices: dict[str, dict[str, float]] = field(default_factory=dict)
    capacitance: dict[tuple[str, str], float] = field(default_factory=dict)
    diffusion_resistance: dict[str, dict[str, float]] = field(default_factory=dict)
    stack_resistance: dict[str, float] = field(default_factory=dict)

    def add(self, one: str, other: str, farad: float) -> None:
        if one == other or farad <= 0:
            return
        key = tuple(sorted((one, other)))
        self.capacitance[key] = self.capacitance.get(key, 0.0) + farad

    def net_total(self, net: str) -> float:
        return sum(value for pair, value in self.capacitance.items() if net in pair)


def regions(template: Template) -> dict[str, dict[str, db.Region]]:
    """Merged shapes of each net on each conductor layer, and the n-wells by net."""
    wanted = {layer for _, layer in LAYERS} | {"NWell", "MIM"}
    result: dict[str, dict[str, db.Region]] = {layer: {} for layer in wanted}
    for layer, box, net in template.shapes:
        if layer in wanted:
            result[layer].setdefault(net or "", db.Region()).insert(db.Box(*box))
    for nets in result.values():
        for region in nets.values():
            region.merge()
    return result


def estimate(template: Template) -> Estimate:
    values = coefficients()
    shapes = regions(template)
    result = Estimate()
    layers = [layer for _, layer in LAYERS]
    mim = db.Region()
    for region in shapes["MIM"].values():
        mim += region

    # Bounding boxes skip the pairs of shapes that cannot touch, which changes no figure.
    boxes = {layer: {net: region.bbox() for net, region in nets.items()} for layer, nets in shapes.items()}
    for level, layer in enumerate(layers):
        for net, region in shapes[layer].items():
            # Over a MIM the top plate is the capacitor itself.
            exposed = region - mim if layer == "TopMetal1" else region.dup()
            frame = boxes[layer][net]

            # area to the nearest conductor below, else to the well or substrate
            for lower in reversed(layers[:level]):
                covered = db.Region()
                for other, below in shapes[lower].items():
                    if not frame.overlaps(boxes[lower][other]):
                        continue
                    overlap = exposed & below
                    if not overlap.is_empty():
                        result.add(net, other, overlap.area() * 1e-6 * values.overlap.get((layer, lower), 0.0) * 1e-18)
                        covered += overlap
                if not covered.is_empty():
                    exposed -= covered
            for well, body in shapes["NWell"].items():
                if not frame.overlaps(boxes["NWell"][well]):
                    continue
                inside = exposed & body
                result.add(net, well, inside.area() * 1e-6 * values.area[layer] * 1e-18)
                exposed -= inside
            result.add(net, SUBSTRATE, exposed.area() * 1e-6 * values.area[layer] * 1e-18)

            # fringe of the net's edges
            result.add(net, SUBSTRATE, region.perimeter() * 1e-3 * values.perimeter[layer] * 1e-18)

        # sidewall between facing edges of two nets
        names = sorted(shapes[layer])
        value, offset = values.sidewall[layer]
        for index, one in enumerate(names):
            reach = boxes[layer][one].enlarged(SIDEWALL_HALO, SIDEWALL_HALO)
            for other in names[index + 1:]:
                if not reach.overlaps(boxes[layer][other]):
                    continue
                pairs = shapes[layer][one].separation_check(shapes[layer][other], SIDEWALL_HALO, False,
                                                            db.Metrics.Projection)
                total = 0.0
                for pair in pairs.each():
                    length = min(pair.first.length(), pair.second.length()) * 1e-3
                    total += value * length / (pair.distance() * 1e-3 + offset)
                result.add(one, other, total * 1e-18)

    for device, (source_area, drain_area, source_perimeter, drain_perimeter) in template.diffusion.items():
        fingers = template.fingers[device]
        per_finger = [values.poly_sheet * (height / 3 + stub) / length for height, length, stub in fingers]
        gate = 1 / sum(1 / resistance for resistance in per_finger)
        gate += values.poly_contact / template.gate_contacts[device]
        result.devices[device] = {"as": source_area * 1e-18, "ad": drain_area * 1e-18,
                                  "ps": source_perimeter * 1e-9, "pd": drain_perimeter * 1e-9, "rgate": gate}

    # each strip through its contacts and Via1, a strip shared by two devices half to each
    for device, strips in template.strips.items():
        conductance: dict[str, float] = {}
        for net, contacts, vias, share in strips:
            strip = values.cut["Cont"] / contacts + values.cut["Via1"] / vias
            conductance[net] = conductance.get(net, 0.0) + share / strip
        result.diffusion_resistance[device] = {net: 1 / total for net, total in conductance.items()}

    # the via stack between each coupling MIM's top plate and the drain track
    for net, counts in template.stacks.items():
        result.stack_resistance[net] = sum(values.cut[layer] / count for layer, count in counts.items())
    return result


def simulation_netlist(template: Template, estimate: Estimate) -> str:
    """Devices and nets from the Design, with the estimated diffusion, wiring capacitance and resistance.

    Each transistor's gate and its diffusion on a switching net sit behind their own resistors, and each
    coupling MIM's top plate behind its via stack.
    """
    design = template.design
    switching = {net for stage in range(1, STAGES + 1) for role, net in design.stage_nets(stage).items()
                 if role in ("a", "b")}
    lines = [f"* {design.cell} with the in-loop parasitic estimate",
             "* Generated by alevolt.extract from the design point and its layout template. Do not edit.",
             f".subckt {design.cell} {' '.join(design.ports)}"]
    resistors = []
    for device in design.devices:
        if device.kind == "mim":
            plate, bottom = device.terminals
            if plate in estimate.stack_resistance:
                resistors.append((f"Rstack{device.name}", plate, f"{device.name}_plate",
                                  estimate.stack_resistance[plate]))
                plate = f"{device.name}_plate"
            lines.append(f"X{device.name} {plate} {bottom} cap_cmim w={device.w:g}u l={device.l:g}u")
            continue
        drain, gate, source, bulk = device.terminals
        nodes = []
        for role, net in (("drain", drain), ("source", source)):
            if net in switching:
                node = f"{device.name}_{role[0]}"
                resistors.append((f"R{role}{device.name}", net, node,
                                  estimate.diffusion_resistance[device.name][net]))
                net = node
            nodes.append(net)
        geometry = estimate.devices[device.name]
        resistors.append((f"Rgate{device.name}", gate, f"{device.name}_g", geometry["rgate"]))
        lines.append(f"X{device.name} {nodes[0]} {device.name}_g {nodes[1]} {bulk} {device.model} "
                     f"w={device.w:g}u l={device.l:g}u ng={device.ng} as={geometry['as']:.4g} ad={geometry['ad']:.4g} "
                     f"ps={geometry['ps']:.4g} pd={geometry['pd']:.4g}")
    lines += [f"{name} {one} {other} {ohm:.4g}" for name, one, other, ohm in resistors]
    for index, ((one, other), farad) in enumerate(sorted(estimate.capacitance.items())):
        lines.append(f"Cw{index} {one} {other} {farad:.4g}")
    lines.append(f".ends {design.cell}")
    return "\n".join(lines) + "\n"
