import errno
import fcntl
import hashlib
import json
import math
import os
import re
import time

from ..files import read_text, text_writer, write_all
from . import large_signal
from .waves import MeasureError

STEPS = 1600
PERIODS = 100                     # to the first checkpoint; the runs start near their state
RESULT = "result.json"
RUNNING = "running.lock"
GRACE = 60.0                      # s that large_signal may take to start
POLL = 2.0                        # s
ROLES = ("peak_pae", "pout_sat")


# WHAT LARGE_SIGNAL FOUND
def digest(path):
    """Of a SPICE file's lines, comments aside; signoff heads each bench's copy with its name."""
    lines = [line.rstrip() for line in read_text(path, MeasureError).splitlines()
             if not line.lstrip().startswith("*")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def found(bench, points, steps):
    """What step_check needs of a sweep: the two drives and their figures."""
    peak = large_signal.peak_pae(points)
    saturated = large_signal.saturated(points)
    return {
        "corner": bench.corner,
        "steps": steps,
        "header": digest(bench.header),
        "netlist": digest(bench.netlist),
        "drives": {"peak_pae": peak.pav_dbm, "pout_sat": saturated.pav_dbm},
        "points": [{"pav_dbm": item.pav_dbm, "periods": item.periods,
                    "pout_dbm": item.pout_dbm, "gain_db": item.gain_db,
                    "pae_pct": 100 * item.pae, "vce_ratio": item.vce_q2 / item.vce_q1,
                    "thermal": item.thermal} for item in points],
    }


class Running:
    """Held by large_signal for as long as it runs, so that step_check can wait for it."""

    def __init__(self, folder):
        self.path = os.path.join(folder, RUNNING)

    def __enter__(self):
        self.handle = open(self.path, "a")
        fcntl.flock(self.handle, fcntl.LOCK_EX)
        # a result of an earlier run in the same folder must not be read as this one's
        try:
            os.remove(os.path.join(os.path.dirname(self.path), RESULT))
        except FileNotFoundError:
            pass
        return self

    def __exit__(self, *exception):
        fcntl.flock(self.handle, fcntl.LOCK_UN)
        self.handle.close()


def running(folder):
    try:
        handle = open(os.path.join(folder, RUNNING))
    except FileNotFoundError:
        return False
    with handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_SH | fcntl.LOCK_NB)
        except OSError as error:
            if error.errno in (errno.EAGAIN, errno.EACCES):
                return True
            raise
        fcntl.flock(handle, fcntl.LOCK_UN)
        return False


def writer(result):
    return text_writer(json.dumps(result, indent=1))


def write(folder, result):
    write_all([(os.path.join(folder, RESULT), writer(result))])


# WHAT A RESULT MAY HOLD
# The bounds of the figures are loose, so that only what no run of this bench can give
# is refused.
DRIVES_DBM = (large_signal.LOWEST, large_signal.HIGHEST)
POUT_DBM = (-50.0, 30.0)          # 1 W needs over 0.5 A at 1.5 V, past ICMAX in every emitter
GAIN_DB = (-40.0, 40.0)
# PAE cannot pass 100 %, because the power added comes from the supplies. It falls below zero
# where less comes out than goes in, but 200 mW at the top drive against the tens of mW
# that the stage draws under drive stays far above -1000 %.
PAE_PCT = (-1000.0, 100.0)
# Each half of the stack peaks at no less than its mean. The divider at B2 holds MID near
# 0.5 V and the choke holds RFOUT at VCC, so both peaks are 0.5 V or more, and on a swing of
# a few volts neither comes near twenty times the other.
VCE_RATIO = (0.05, 20.0)
# A mean self-heating rise can dip only just below zero, and 200 K over the 75 C corner
# is far past any junction temperature that the card describes.
RISE_K = (-1.0, 200.0)
FIRST_PERIODS = 8 * large_signal.GROUP            # the least that --periods takes
LAST_PERIODS = 8 * large_signal.MOST_PERIODS      # its last checkpoint
NODE = re.compile(r"v\(xdut\.xcore\.xq[12]_\d+\.t\)")    # as Bench.probes names them
DIGEST = re.compile(r"[0-9a-f]{64}")


def shown(value):
    text = repr(value)
    return text if len(text) <= 40 else text[:36] + " ..."


class Repeated(ValueError):
    pass


def unique(pairs):
    seen = set()
    for key, _ in pairs:
        if key in seen:
            raise Repeated(f"{shown(key)} is given twice in one object")
        seen.add(key)
    return dict(pairs)


def number(value, where):
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        try:
            if math.isfinite(value):
                return float(value)
        except OverflowError:
            pass
    raise MeasureError(f"{where} is {shown(value)}, not a number")


def within(value, bounds, unit, where):
    value = number(value, where)
    low, high = bounds
    unit = f" {unit}" if unit else ""
    if not low <= value <= high:
        raise MeasureError(f"{where} is {value!r}{unit}, outside {low:g} to {high:g}{unit}")
    return value


def whole(value, low, high, where):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise MeasureError(f"{where} is {shown(value)}, not a whole number from {low} to {high}")
    return value


def shaped(value, kind, where):
    if not isinstance(value, kind):
        name = "a list" if kind is list else "an object"
        raise MeasureError(f"{where} is {shown(value)}, not {name}")
    if not value:
        raise MeasureError(f"{where} is empty")
    return value


def entry(mapping, key, where):
    if key not in mapping:
        raise MeasureError(f"{where} lacks {key!r}")
    return mapping[key]


def run_of(item, where):
    drive = within(entry(item, "pav_dbm", where), DRIVES_DBM, "dBm", f"{where}.pav_dbm")
    periods = entry(item, "periods", where)
    whole(periods, FIRST_PERIODS, LAST_PERIODS, f"{where}.periods")
    if periods % large_signal.GROUP:
        raise MeasureError(f"{where}.periods is {periods}, not a whole number of "
                           f"{large_signal.GROUP}-period groups")
    figures = {name: within(entry(item, name, where), bounds, unit, f"{where}.{name}")
               for name, bounds, unit in (("pout_dbm", POUT_DBM, "dBm"),
                                          ("gain_db", GAIN_DB, "dB"),
                                          ("pae_pct", PAE_PCT, "%"),
                                          ("vce_ratio", VCE_RATIO, ""))}
    thermal = shaped(entry(item, "thermal", where), dict, f"{where}.thermal")
    for node in thermal:
        if not NODE.fullmatch(node):
            raise MeasureError(f"{where}.thermal names {shown(node)}, not a device's thermal "
                               "node v(xdut.xcore.xqN_M.t)")
    figures["thermal"] = {node: within(rise, RISE_K, "K", f"{where}.thermal[{node!r}]")
                          for node, rise in thermal.items()}
    return drive, figures


def read(path):
    """large_signal's result file, refused as a whole where any field is not one it writes."""
    try:
        result = json.loads(read_text(path, MeasureError), object_pairs_hook=unique)
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path} is garbled: {error.msg} at line {error.lineno} "
                           f"column {error.colno}") from None
    except Repeated as error:
        raise MeasureError(f"{path} is garbled: {error}") from None
    except ValueError:
        raise MeasureError(f"{path} is garbled: it holds a number too long to read") from None
    except RecursionError:
        raise MeasureError(f"{path} is garbled: it nests too deep to read") from None
    if not isinstance(result, dict):
        raise MeasureError(f"{path} holds {shown(result)}, not an object")

    # run
    steps = whole(entry(result, "steps", path), 1, large_signal.MOST_STEPS, f"{path}: steps")
    corner = entry(result, "corner", path)
    if not isinstance(corner, str) or not corner or not corner.isprintable():
        raise MeasureError(f"{path}: corner is {shown(corner)}, not a corner name")
    facts = {"corner": corner}
    for name in ("header", "netlist"):
        value = entry(result, name, path)
        if not isinstance(value, str) or not DIGEST.fullmatch(value):
            raise MeasureError(f"{path}: {name} is {shown(value)}, not a sha256 digest "
                               "(64 lower-case hex digits)")
        facts[name] = value

    # drives
    named = shaped(entry(result, "drives", path), dict, f"{path}: drives")
    drives = {role: within(entry(named, role, f"{path}: drives"), DRIVES_DBM, "dBm",
                           f"{path}: drives.{role}") for role in ROLES}

    # points
    points = {}
    nodes = None
    for index, item in enumerate(shaped(entry(result, "points", path), list,
                                        f"{path}: points")):
        where = f"{path}: points[{index}]"
        shaped(item, dict, where)
        drive, figures = run_of(item, where)
        if drive in points:
            raise MeasureError(f"{where}.pav_dbm is {drive!r} dBm, a drive run twice")
        if nodes is None:
            nodes = set(figures["thermal"])
        elif set(figures["thermal"]) != nodes:
            raise MeasureError(f"{where}.thermal holds other nodes than points[0].thermal")
        points[drive] = figures
    for role, drive in drives.items():
        if drive not in points:
            raise MeasureError(f"{path}: the {role} drive {drive:+.1f} dBm has no run")
    return dict(facts, steps=steps, drives=drives, points=points)


def wait_for(folder, grace=None, poll=None, clock=time.monotonic, sleep=time.sleep):
    """large_signal's result in folder, once its run there has ended.

    A folder where no run holds the lock and no result appears within grace fails.
    """
    grace = GRACE if grace is None else grace
    poll = POLL if poll is None else poll
    idle_since = None
    while True:
        if running(folder):
            idle_since = None
        elif os.path.isfile(os.path.join(folder, RESULT)):
            return read(os.path.join(folder, RESULT))
        else:
            idle_since = clock() if idle_since is None else idle_since
            if clock() - idle_since > grace:
                raise MeasureError(f"large_signal left no result in {folder}; step_check "
                                   "reruns the drives that it found at the same corner, so "
                                   "the two must run together")
        sleep(poll)


def sweep_folder(folder):
    """large_signal's run folder beside step_check's, in the same signoff run."""
    corner = os.path.basename(os.path.normpath(folder))
    return os.path.join(os.path.dirname(os.path.dirname(os.path.normpath(folder))),
                        "large_signal", corner)


# THE SHIFTS
def shifts(before, after):
    """Largest absolute change of Pout or gain (dB), and of PAE (points).

    before and after map a drive to its pout_dbm, gain_db and pae_pct.
    """
    if not before or set(before) != set(after):
        raise MeasureError(f"drives {sorted(before)} at the first step and {sorted(after)} "
                           "at the second do not match")
    level = max(max(abs(after[drive]["pout_dbm"] - before[drive]["pout_dbm"]),
                    abs(after[drive]["gain_db"] - before[drive]["gain_db"]))
                for drive in before)
    pae = max(abs(after[drive]["pae_pct"] - before[drive]["pae_pct"]) for drive in before)
    return level, pae


def vce_ratios(result, points, steps=STEPS):
    """The VCE ratio at the drive of peak PAE at steps, its shift from large_signal's, and
    large_signal's taken past its step error.

    The step error is taken to grow as 1/h, so that at T/200 it is a seventh of the
    shift to T/1600 and lies on the side away from it. A core that does not follow that law
    gets no estimate of its converged ratio from this figure.
    """
    drive = result["drives"]["peak_pae"]
    coarse = result["points"][drive]["vce_ratio"]
    item = {point.pav_dbm: point for point in points}[drive]
    fine = item.vce_q2 / item.vce_q1
    error = (fine - coarse) * result["steps"] / (steps - result["steps"])
    return {"vce_ratio_fine": fine, "step_shift_ratio": abs(fine - coarse),
            "vce_ratio_extrapolated": coarse - error}


def figures_of(point):
    return {"pout_dbm": point.pout_dbm, "gain_db": point.gain_db, "pae_pct": 100 * point.pae}


def check(bench, result, periods=PERIODS, steps=STEPS):
    """The found drives again at steps; the points and the two shifts.

    Each run starts with its devices at the temperatures of the settled run that it
    checks, because the thermal nodes settle over about 250 periods.
    """
    for name, own in (("header", bench.header), ("netlist", bench.netlist)):
        if result[name] != digest(own):
            raise MeasureError(f"large_signal ran another {name} than {own}")
    if result["corner"] != bench.corner:
        raise MeasureError(f"large_signal ran corner {result['corner']}, not {bench.corner}")
    if steps <= result["steps"]:
        raise MeasureError(f"T/{steps} is no finer than large_signal's T/{result['steps']}")
    drives = sorted(set(result["drives"].values()))
    starts = {drive: result["points"][drive]["thermal"] for drive in drives}
    points = large_signal.measure(bench, drives, periods, steps, starts=starts)
    after = {item.pav_dbm: figures_of(item) for item in points}
    before = {drive: {name: result["points"][drive][name]
                      for name in ("pout_dbm", "gain_db", "pae_pct")} for drive in drives}
    return points, shifts(before, after)
