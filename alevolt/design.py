"""Design points of rectifier3 and the devices and nets they give."""

from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from .errors import DesignError

STAGES = 3


@dataclass(frozen=True)
class Parameter:
    name: str
    low: float
    high: float
    step: float | None
    unit: str
    meaning: str

    def check(self, value: object) -> float | int:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DesignError(f"parameter '{self.name}' must be a number, got {value!r}")
        if self.step is None:
            if not isinstance(value, int) and not float(value).is_integer():
                raise DesignError(f"parameter '{self.name}' must be a whole number, got {value!r}")
            value = int(value)
        if not self.low <= value <= self.high:
            raise DesignError(f"parameter '{self.name}' is {self.quantity(value)}, "
                              f"outside its range {self.low:g} to {self.quantity(self.high)}")
        if self.step is not None:
            steps = Decimal(str(value)) / Decimal(str(self.step))
            if steps != steps.to_integral_value():
                raise DesignError(f"parameter '{self.name}' is {self.quantity(value)}, "
                                  f"not on the {self.quantity(self.step)} grid")
            value = float(value)
        return value

    def nearest(self, value: float) -> float | int:
        """The grid value nearest to `value` within the range."""
        value = min(max(value, self.low), self.high)
        if self.step is None:
            return int(round(value))
        return round(round(value / self.step) * self.step, 2)

    def quantity(self, value: float | int) -> str:
        return f"{value:g} {self.unit}" if self.unit else f"{value:g}"


# The narrowest finger is 0.6 um so that a half-width strip still holds one contact.
PARAMETERS = {one.name: one for one in (
    Parameter("finger_width", 0.6, 5.0, 0.01, "um", "active height of every strip"),
    Parameter("fingers", 1, 40, None, "", "strips of each NMOS"),
    Parameter("pmos_offset", 0, 40, None, "", "extra strips of each PMOS over the NMOS"),
    Parameter("length", 0.13, 1.0, 0.01, "um", "NMOS gate length"),
    Parameter("length_ratio", 1.0, 3.0, 0.01, "", "PMOS gate length over NMOS gate length"),
    Parameter("coupling_side", 10.0, 75.0, 0.01, "um", "side of each square coupling MIM"),
    Parameter("smoothing_side", 5.0, 75.0, 0.01, "um", "side of each square smoothing MIM"),
)}


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    terminals: tuple[str, ...]
    w: float
    l: float
    ng: int = 1

    @property
    def kind(self) -> str:
        return {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "cap_cmim": "mim"}[self.model]


@dataclass(frozen=True)
class Design:
    cell: str
    finger_width: float
    fingers: int
    pmos_offset: int
    length: float
    length_ratio: float
    coupling_side: float
    smoothing_side: float
    ports: tuple[str, ...] = ("rfp", "rfn", "out", "vss")
    devices: tuple[Device, ...] = field(init=False)

    def __post_init__(self) -> None:
        for name, parameter in PARAMETERS.items():
            parameter.check(getattr(self, name))
        object.__setattr__(self, "devices", tuple(self._devices()))

    @property
    def pmos_fingers(self) -> int:
        return self.fingers + self.pmos_offset

    @property
    def pmos_length(self) -> float:
        return round(round(self.length * self.length_ratio / 0.01) * 0.01, 2)

    def stage_nets(self, stage: int) -> dict[str, str]:
        outputs = ["o1", "o2", "out"]
        return {"a": f"a{stage}", "b": f"b{stage}",
                "in": "vss" if stage == 1 else outputs[stage - 2], "out": outputs[stage - 1]}

    @property
    def nets(self) -> tuple[str, ...]:
        inner = [net for stage in range(1, STAGES + 1) for net in (f"a{stage}", f"b{stage}")]
        return (*self.ports, *inner, "o1", "o2")

    def _devices(self):
        width_n = round(self.finger_width * self.fingers, 2)
        width_p = round(self.finger_width * self.pmos_fingers, 2)
        for stage in range(1, STAGES + 1):
            net = self.stage_nets(stage)
            a, b, low, high = net["a"], net["b"], net["in"], net["out"]
            yield Device(f"MN1_{stage}", "sg13_lv_nmos", (a, b, low, "vss"), width_n, self.length, self.fingers)
            yield Device(f"MN2_{stage}", "sg13_lv_nmos", (b, a, low, "vss"), width_n, self.length, self.fingers)
            yield Device(f"MP1_{stage}", "sg13_lv_pmos", (a, b, high, high), width_p, self.pmos_length, self.pmos_fingers)
            yield Device(f"MP2_{stage}", "sg13_lv_pmos", (b, a, high, high), width_p, self.pmos_length, self.pmos_fingers)
            yield Device(f"CC1_{stage}", "cap_cmim", (a, "rfp"), self.coupling_side, self.coupling_side)
            yield Device(f"CC2_{stage}", "cap_cmim", (b, "rfn"), self.coupling_side, self.coupling_side)
        for output in ("o1", "o2", "out"):
            yield Device(f"CS_{output}", "cap_cmim", (output, "vss"), self.smoothing_side, self.smoothing_side)


def normalised(values: dict[str, float | int]) -> list[float]:
    """Each parameter's value as a share of its range, for distances in the box."""
    return [(values[name] - parameter.low) / (parameter.high - parameter.low) for name, parameter in PARAMETERS.items()]


def from_mapping(data: dict, source: str = "design") -> Design:
    unknown = sorted(set(data) - {"cell", "parameters"})
    if unknown:
        raise DesignError(f"{source}: unknown key '{unknown[0]}'")
    if data.get("cell") != "rectifier3":
        raise DesignError(f"{source}: key 'cell' must be \"rectifier3\", got {data.get('cell')!r}")
    values = data.get("parameters")
    if not isinstance(values, dict):
        raise DesignError(f"{source}: missing table [parameters]")
    unknown = sorted(set(values) - set(PARAMETERS))
    if unknown:
        raise DesignError(f"{source}: unknown parameter '{unknown[0]}'")
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise DesignError(f"{source}: missing parameter '{missing[0]}'")
    try:
        return Design(cell="rectifier3", **{name: PARAMETERS[name].check(values[name]) for name in PARAMETERS})
    except DesignError as error:
        raise DesignError(f"{source}: {error}") from None


def load(path: str | Path) -> Design:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise DesignError(f"{path}: cannot read the design file ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise DesignError(f"{path}: not UTF-8 text (byte {error.start})") from None
    if not text.strip():
        raise DesignError(f"{path}: the design file is empty")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None
    return from_mapping(data, str(path))
