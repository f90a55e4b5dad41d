import errno
import fcntl
import hashlib
import json
import math
import os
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
    saturated = max(points, key=lambda item: (item.pout_dbm, -item.pav_dbm))
    return {
        "corner": bench.corner,
        "steps": steps,
        "header": digest(bench.header),
        "netlist": digest(bench.netlist),
        "drives": {"peak_pae": peak.pav_dbm, "pout_sat": saturated.pav_dbm},
        "points": [{"pav_dbm": item.pav_dbm, "periods": item.periods,
                    "pout_dbm": item.pout_dbm, "gain_db": item.gain_db,
                    "pae_pct": 100 * item.pae, "thermal": item.thermal} for item in points],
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


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{where} is {value!r}, not a number")
    return float(value)


def read(path):
    try:
        result = json.loads(read_text(path, MeasureError))
    except ValueError as error:
        raise MeasureError(f"{path} is garbled: {error}") from None
    try:
        drives = {role: number(result["drives"][role], f"the {role} drive") for role in ROLES}
        points = {}
        for item in result["points"]:
            drive = number(item["pav_dbm"], "a drive")
            points[drive] = {name: number(item[name], f"{name} at {drive:+.1f} dBm")
                             for name in ("pout_dbm", "gain_db", "pae_pct")}
            points[drive]["thermal"] = {
                str(node): number(rise, f"the rise of {node} at {drive:+.1f} dBm")
                for node, rise in item["thermal"].items()}
        facts = {name: str(result[name]) for name in ("corner", "header", "netlist")}
        steps = int(number(result["steps"], "the step"))
    except (KeyError, TypeError, AttributeError) as error:
        raise MeasureError(f"{path} lacks {error}") from None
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
