import math
import os
import re
import tomllib

from ..files import read_text
from .bench import ROOT
from .waves import MeasureError

LIMITS = os.path.join(ROOT, "signoff", "stack_pa.limits.toml")
CONFIGURATION = os.path.join(ROOT, "signoff", "stack_pa.toml")
LIBRARIES = ("hbt", "cap", "res")          # cornerHBT.lib hbt_X and so on
INDUCTOR = "inductor_q15.lib"
CELLS = ("hbt_stack", "stack_pa")


class Refused(MeasureError):
    """A bad argument or input file, found before anything is made or run."""


def toml_of(path):
    try:
        return tomllib.loads(read_text(path, MeasureError))
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path} is garbled ({error})") from None


def edges(bench, path=CONFIGURATION):
    """{figure: [bounds]} of every row on a figure that bench prints, its includes too."""
    data = toml_of(path)
    rows = list(data.get("spec", []))
    include = data.get("include")
    if include is not None:
        if not isinstance(include, str):
            raise MeasureError(f"{path}: include is {include!r}, not a file name")
        rows += toml_of(os.path.join(ROOT, include)).get("spec", [])
    found = {}
    for row in rows:
        bench_name, _, figure = str(row.get("figure", "")).partition(".")
        if bench_name != bench:
            continue
        for key in ("min", "max"):
            if key in row:
                value = row[key]
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise MeasureError(f"{path}: the {key} of {row.get('name', figure)} is "
                                       f"{value!r}, not a number")
                found.setdefault(figure, []).append(float(value))
    return found


def corners(path=LIMITS):
    """{name: settings} of the specification's corners, as the header must give them."""
    data = toml_of(path)
    found = {}
    for corner in data.get("corner", []):
        try:
            found[corner["name"]] = {
                **{library: corner.get(library, "typ") for library in LIBRARIES},
                "temp": float(corner["temp"]),
                "vdd": float(corner["vdd"]),
                "vdd_lv": float(corner.get("params", {})["vdd_lv"]),
            }
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"{path}: corner {corner.get('name', '?')} lacks its library "
                               "corners, temp, vdd or vdd_lv") from None
    if not found:
        raise MeasureError(f"{path} names no corner")
    return found


# HEADER
def write_header(path, corner, known=None):
    """A header for a corner of the specification, as signoff writes it."""
    from ..kit import pdk_root

    wanted = (corners() if known is None else known)[corner]
    models = os.path.join(pdk_root(), "libs.tech", "ngspice", "models")
    lines = [f"* {corner}"]
    lines += [f".lib {models}/corner{library.upper()}.lib {library}_{wanted[library]}"
              for library in LIBRARIES]
    lines += [f".temp {wanted['temp']:g}", f".param vdd={wanted['vdd']:g}",
              f".param vdd_lv={wanted['vdd_lv']:g}",
              f'.include "{ROOT}/models/{INDUCTOR}"']
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def settings(path):
    """What a header sets: the library corners, .temp, vdd and vdd_lv.

    The header must hold each exactly once, and the inductor model too.
    """
    text = read_text(path, MeasureError).lower()
    found = {}
    for library in LIBRARIES:
        names = re.findall(rf"^\s*\.lib\s+\S*corner{library}\.lib\"?\s+{library}_(\w+)\s*$",
                           text, re.M)
        if len(names) != 1:
            raise Refused(f"--header {path} has {len(names)} .lib lines of "
                               f"corner{library.upper()}.lib, not one")
        found[library] = names[0]
    for name, pattern in (("temp", r"^\s*\.temp\s+(\S+)\s*$"),
                          ("vdd", r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$"),
                          ("vdd_lv", r"^\s*\.param\s+vdd_lv\s*=\s*(\S+)\s*$")):
        values = re.findall(pattern, text, re.M)
        label = ".temp" if name == "temp" else f".param {name}"
        if len(values) != 1:
            raise Refused(f"--header {path} has {len(values)} {label} lines, not one")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise Refused(f"--header {path}: {label} {values[0]} is not a number") from None
        if not math.isfinite(found[name]):
            raise Refused(f"--header {path}: {label} {values[0]} is not a number")
    if not re.search(rf"^\s*\.include\s+\S*{re.escape(INDUCTOR)}\"?\s*$", text, re.M):
        raise Refused(f"--header {path} does not include models/{INDUCTOR}")
    return found


def corner_of(header, label=None, known=None):
    """The specification corner that the header sets up; label, if given, must be it."""
    known = corners() if known is None else known
    found = settings(header)
    matches = [name for name, wanted in known.items()
               if all(found[key] == value for key, value in wanted.items())]
    described = (f"hbt_{found['hbt']}, cap_{found['cap']}, res_{found['res']}, "
                 f"{found['temp']:g} C, vdd {found['vdd']:g} V, vdd_lv {found['vdd_lv']:g} V")
    if label is not None and label not in known:
        raise Refused(f"--corner {label} is not a corner of the specification "
                           f"({', '.join(known)})")
    if not matches:
        raise Refused(f"--header {header} sets up {described}, which is no corner of the "
                           f"specification ({', '.join(known)})")
    if label is not None and label not in matches:
        raise Refused(f"--corner {label} does not agree with --header {header}, which sets "
                           f"up {matches[0]} ({described})")
    return label or matches[0]


# NETLIST
def check_netlist(path):
    text = read_text(path, MeasureError)
    for cell in CELLS:
        if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.M | re.I):
            raise Refused(f"--netlist {path} holds no .subckt {cell}; it needs both "
                               f"{' and '.join(CELLS)}")
