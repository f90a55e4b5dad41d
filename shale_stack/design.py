from dataclasses import dataclass, fields
import tomllib

from .files import read_text
from .quantities import CapCmim, NpnArray, ParameterError, Rppd, StackGeometry

KIT = "ihp-sg13g2"


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Design:
    kit: str
    q1: NpnArray
    q1_ballast: Rppd
    q1_coupling: CapCmim
    q2: NpnArray
    q2_ballast: Rppd
    cb: CapCmim
    c12: CapCmim
    cmid: CapCmim
    divider_top: Rppd
    divider_bottom: Rppd
    trap: CapCmim
    geometry: StackGeometry


# TABLE LAYOUT
SECTIONS = {
    "q1": NpnArray, "q1.ballast": Rppd, "q1.coupling": CapCmim,
    "q2": NpnArray, "q2.ballast": Rppd, "q2.cb": CapCmim,
    "c12": CapCmim, "cmid": CapCmim,
    "divider.top": Rppd, "divider.bottom": Rppd,
    "trap": CapCmim, "geometry": StackGeometry,
}
OPTIONAL = {"geometry"}
TOP_KEYS = {"kit", "q1", "q2", "c12", "cmid", "divider", "trap", "geometry", "override"}


def table_at(data, path):
    node = data
    for part in path.split("."):
        if not isinstance(node, dict) or part not in node:
            return None
        node = node[part]
    return node


def build(kind, table, path):
    if not isinstance(table, dict):
        raise DesignError(f"{path} must be a table")
    names = {item.name for item in fields(kind)}
    subtables = {key for key in SECTIONS if key.startswith(path + ".")}
    subkeys = {key[len(path) + 1:].split(".")[0] for key in subtables}
    for key in table:
        if key not in names and key not in subkeys:
            raise DesignError(f"{path}.{key} is not a known entry (known: {', '.join(sorted(names))})")
    values = {key: table[key] for key in names if key in table}
    try:
        return kind(**values)
    except ParameterError as error:
        raise DesignError(str(error.within(path))) from None
    except TypeError as error:
        missing = sorted(name for name in names if name not in table)
        raise DesignError(f"{path} lacks {', '.join(missing) or 'an entry'} ({error})") from None


def apply_overrides(data, overrides):
    if not isinstance(overrides, dict):
        raise DesignError("override must be a table")
    for key, entry in overrides.items():
        if not isinstance(entry, dict) or set(entry) != {"value", "reason"}:
            raise DesignError(f"override.{key} must be {{value = ..., reason = \"...\"}}")
        if not isinstance(entry["reason"], str) or not entry["reason"].strip():
            raise DesignError(f"override.{key} gives no reason")
        section, _, name = key.rpartition(".")
        table = table_at(data, section) if section else None
        if section not in SECTIONS or not isinstance(table, dict) or name not in table:
            raise DesignError(f"override.{key} names no entry of the design")
        table[name] = entry["value"]


def parse(data):
    for key in data:
        if key not in TOP_KEYS:
            raise DesignError(f"{key} is not a known section")
    containers = {"divider": {"top", "bottom"}}
    for path, children in containers.items():
        table = data.get(path, {})
        if not isinstance(table, dict):
            raise DesignError(f"{path} must be a table")
        for key in table:
            if key not in children:
                raise DesignError(f"{path}.{key} is not a known entry (known: {', '.join(sorted(children))})")
    kit = data.get("kit")
    if kit != KIT:
        raise DesignError(f"kit = {kit!r} is not supported; the stack is drawn in {KIT!r}")
    apply_overrides(data, data.get("override", {}))
    parts = {}
    for path, kind in SECTIONS.items():
        table = table_at(data, path)
        if table is None:
            if path in OPTIONAL:
                table = {}
            else:
                raise DesignError(f"section {path} is missing")
        parts[path.replace(".", "_")] = build(kind, table, path)
    return Design(kit=kit, q1=parts["q1"], q1_ballast=parts["q1_ballast"],
                  q1_coupling=parts["q1_coupling"], q2=parts["q2"],
                  q2_ballast=parts["q2_ballast"], cb=parts["q2_cb"], c12=parts["c12"],
                  cmid=parts["cmid"], divider_top=parts["divider_top"],
                  divider_bottom=parts["divider_bottom"], trap=parts["trap"],
                  geometry=parts["geometry"])


def load(path):
    try:
        data = tomllib.loads(read_text(path, DesignError))
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None
    try:
        return parse(data)
    except DesignError as error:
        raise DesignError(f"{path}: {error}") from None
