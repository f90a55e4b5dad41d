from dataclasses import dataclass, field, fields
import math


class ParameterError(ValueError):
    def __init__(self, name, message):
        self.name = name
        self.message = message
        super().__init__(f"{name} {message}")

    def within(self, prefix):
        return ParameterError(f"{prefix}.{self.name}", self.message)


class RangeError(ParameterError):

    def __init__(self, name, value, low, high, unit=""):
        self.name = name
        self.value = value
        self.low = low
        self.high = high
        self.unit = unit
        super().__init__(name, f"= {format_value(value, unit)} is outside "
                         f"{format_value(low, unit)} to {format_value(high, unit)}")

    def within(self, prefix):
        return RangeError(f"{prefix}.{self.name}", self.value, self.low, self.high, self.unit)


PREFIXES = [(1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"),
            (1.0, ""), (1e3, "k"), (1e6, "M"), (1e9, "G")]


def format_value(value, unit=""):
    """Engineering notation with an SI prefix, such as 6.9 um or 72.5 fF."""
    if not unit or isinstance(value, int) or value == 0 or not math.isfinite(value):
        return f"{value:g}{(' ' + unit) if unit else ''}"
    scale, prefix = PREFIXES[0]
    for candidate, name in PREFIXES:
        if abs(value) >= candidate * 0.9995:
            scale, prefix = candidate, name
    return f"{value / scale:.4g} {prefix}{unit}"


def quantity(unit, low, high, default=None, integer=False):
    metadata = {"unit": unit, "low": low, "high": high, "integer": integer}
    if default is None:
        return field(metadata=metadata)
    return field(default=default, metadata=metadata)


def check_ranges(instance):
    for item in fields(instance):
        meta = item.metadata
        if "low" not in meta:
            continue
        value = getattr(instance, item.name)
        if meta["integer"]:
            if isinstance(value, bool) or not isinstance(value, int):
                raise ParameterError(item.name, f"= {value!r} is not a whole number")
        elif isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(item.name, f"= {value!r} is not a number in {meta['unit']}")
        if not (math.isfinite(value) and meta["low"] <= value <= meta["high"]):
            raise RangeError(item.name, value, meta["low"], meta["high"], meta["unit"])


# KIT LIMITS (SG13_dev PCells)
NX_MAX = 10
CMIM_MIN_SIDE = 1.14e-6
CMIM_MAX_SIDE = 1e-3
CMIM_MAX_CAPACITANCE = 8e-12
CMIM_AREA_CAPACITANCE = 1.5e-3   # F/m2
CMIM_EDGE_CAPACITANCE = 40e-12   # F/m of perimeter
RPPD_MIN_WIDTH = 0.5e-6
RPPD_MIN_LENGTH = 0.5e-6
RPPD_MAX_SIDE = 1e-3
RPPD_MAX_BENDS = 100
RPPD_SHEET = 260.0               # ohm/sq
RPPD_HEAD = 35e-6                # ohm m, each contact head
RPPD_WIDTH_GROWTH = 0.006e-6
RPPD_BEND_KAPPA = 1.85
RPPD_POLY_SPACE = 0.18e-6


@dataclass(frozen=True)
class NpnArray:
    instances: int = quantity("", 1, 64, integer=True)
    nx: int = quantity("", 1, NX_MAX, integer=True)

    def __post_init__(self):
        check_ranges(self)

    @property
    def emitters(self):
        return self.instances * self.nx


@dataclass(frozen=True)
class CapCmim:
    w: float = quantity("m", CMIM_MIN_SIDE, CMIM_MAX_SIDE)
    l: float = quantity("m", CMIM_MIN_SIDE, CMIM_MAX_SIDE)

    def __post_init__(self):
        check_ranges(self)
        if self.capacitance > CMIM_MAX_CAPACITANCE:
            raise RangeError("w*l", self.capacitance, 0.0, CMIM_MAX_CAPACITANCE, "F")

    @property
    def capacitance(self):
        """Nominal value from the kit's area and edge figures."""
        return (CMIM_AREA_CAPACITANCE * self.w * self.l
                + CMIM_EDGE_CAPACITANCE * 2 * (self.w + self.l))


@dataclass(frozen=True)
class Rppd:
    w: float = quantity("m", RPPD_MIN_WIDTH, RPPD_MAX_SIDE)
    l: float = quantity("m", RPPD_MIN_LENGTH, RPPD_MAX_SIDE)
    bends: int = quantity("", 0, RPPD_MAX_BENDS, default=0, integer=True)

    def __post_init__(self):
        check_ranges(self)

    @property
    def resistance(self):
        """Nominal value by the kit model's effective length and heads."""
        width = self.w + RPPD_WIDTH_GROWTH
        length = ((self.bends + 1) * self.l
                  + (2 / RPPD_BEND_KAPPA * width + RPPD_POLY_SPACE) * self.bends)
        return RPPD_SHEET * length / width + 2 * RPPD_HEAD / self.w


@dataclass(frozen=True)
class StackGeometry:
    ring_overlap: float = quantity("m", 0.0, 0.5e-6, default=0.5e-6)
    channel: float = quantity("m", 4e-6, 100e-6, default=14e-6)
    margin: float = quantity("m", 1e-6, 20e-6, default=2e-6)

    def __post_init__(self):
        check_ranges(self)


@dataclass(frozen=True)
class SizeTarget:
    """What size solves for. The switch figures hold only for frequencies well
    under the npn13G2's fT (300 GHz, SG13G2 Process Specification, section 3.1)."""
    f0: float = quantity("Hz", 1e9, 150e9)
    vcc: float = quantity("V", 0.5, 5.0)
    stack: int = quantity("", 1, 2, integer=True)

    def __post_init__(self):
        check_ranges(self)

    @property
    def omega(self):
        return 2 * math.pi * self.f0


@dataclass(frozen=True)
class LoadResistance:
    """The resistance that the output network presents to the stack at f0. The
    network is a low-pass L section down from the 50 ohm load."""
    r: float = quantity("ohm", 0.5, 50.0)

    def __post_init__(self):
        check_ranges(self)
