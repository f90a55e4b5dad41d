import argparse
from dataclasses import dataclass
import math
import os
import re
import sys

import numpy as np

from shale_stack import spice
from shale_stack.files import read_text
from shale_stack.kit import KitError
from shale_stack.measure.waves import MeasureError, number_rows

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
NETWORKS = os.path.join(ROOT, "benches", "networks.inc")

F0 = 45e9                               # Hz
T_LOW, T_HIGH = 25.0, 75.0              # C
SWEEP = (0.78, 0.95, 0.001)             # V, B1 at 75 C: start, stop, step
HELD = 1e-3                             # the 75 C Q1 current within 0.1 % of the 25 C one
MOVED = 0.05                            # B1 held, 75 C must move the Q1 current at least 5 %

TEMP_LINE = re.compile(r"^\s*\.temp\b", re.IGNORECASE)
ANALYSIS_TEMP = re.compile(r"^\s*Doing analysis at TEMP = (\S+)")


# INPUTS
def q1_devices(netlist):
    """The Q1 instances of hbt_stack (xq1_0 and so on) with their emitter counts."""
    text = read_text(netlist, MeasureError).lower()
    core = re.search(r"^\.subckt\s+hbt_stack\b(.*?)^\.ends", text, re.M | re.S)
    if core is None:
        raise MeasureError(f"{netlist} holds no hbt_stack")
    devices = re.findall(r"^(xq1_\d+)\s[^\n]*\bnpn13g2\b[^\n]*\bnx\s*=\s*(\d+)", core.group(1),
                         re.M)
    if not devices:
        raise MeasureError(f"{netlist}: hbt_stack holds no Q1 device (XQ1_N of npn13G2)")
    return [(name, int(emitters)) for name, emitters in devices]


def header_lines(header):
    """The header without its .temp, which each deck sets for itself."""
    lines = read_text(header, MeasureError).splitlines()
    return [line for line in lines if not TEMP_LINE.match(line)]


# DECKS
def deck(title, header, netlist, temperature, control, vb1=None):
    """A plain deck at one temperature: the corner, the block, the source and load."""
    lines = [f"* {title}"] + header_lines(header)
    lines += [f".include {os.path.abspath(netlist)}", f".include {NETWORKS}"]
    if vb1 is not None:
        # ngspice takes the last .param of a name, so this overrides networks.inc.
        # The op prints v(vb1), and the value is checked on the way back.
        lines.append(f".param vb1={vb1:.9f}")
    lines += [f".temp {temperature:g}",
              "VSRC src 0 dc 0 ac 1",
              "RSRC src ns 50",
              "RLOAD load 0 50",
              ".control",
              "set num_threads=1",
              "set numdgt=10",
              *control,
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def device_current(name):
    return f"@q.xdut.xcore.{name}.qnpn13g2[ic]"


def op_lines(devices):
    lines = ["op", "let vb1_bias = v(vb1)"]
    lines += [f"let ic_{name} = {device_current(name)}" for name, _ in devices]
    lines.append("print vb1_bias " + " ".join(f"ic_{name}" for name, _ in devices))
    return lines


def ac_lines():
    return [f"ac lin 1 {F0:g} {F0:g}",
            "let s21 = 2 * v(load) / v(src)",
            "let s21_re = real(s21)",
            "let s21_im = imag(s21)",
            "let ac_hz = real(frequency)",
            "print s21_re s21_im ac_hz"]


def dc_lines(devices, sweep=SWEEP):
    # Only what is saved is kept, so the sweep comes after the ac analysis.
    currents = " ".join(device_current(name) for name, _ in devices)
    start, stop, step = sweep
    return [f"save {currents}",
            f"dc vb1 {start:g} {stop:g} {step:g}",
            f"wrdata sweep.txt {currents}"]


# READING
def analysis_temperatures(log):
    found = []
    for line in log.splitlines():
        match = ANALYSIS_TEMP.match(line)
        if match:
            try:
                found.append(float(match.group(1)))
            except ValueError:
                raise MeasureError(f"unreadable temperature line {line.strip()!r}") from None
    return found


def check_temperature(log, temperature, source):
    found = analysis_temperatures(log)
    if not found:
        raise MeasureError(f"{source} reports no analysis temperature")
    wrong = [value for value in found if abs(value - temperature) > 1e-6]
    if wrong:
        raise MeasureError(f"{source} ran at {wrong[0]:g} C, not {temperature:g} C")


def values_of(log, names, source):
    try:
        return spice.parse_values(log, names, source)
    except spice.SpiceError as error:
        raise MeasureError(str(error)) from None


@dataclass
class Point:
    vb1: float                          # V, as ngspice saw it
    ic_q1: float                        # A, summed over the Q1 devices
    s21: complex                        # 2 V(load) / V(src) at F0

    @property
    def s21_db(self):
        return 20 * math.log10(abs(self.s21))


def point_of(log, devices, source):
    names = ["vb1_bias"] + [f"ic_{name}" for name, _ in devices] + ["s21_re", "s21_im", "ac_hz"]
    values = values_of(log, names, source)
    if abs(values["ac_hz"] - F0) > 1e-6 * F0:
        raise MeasureError(f"{source}: the ac point is at {values['ac_hz']:g} Hz, not {F0:g} Hz")
    ic_q1 = sum(values[f"ic_{name}"] for name, _ in devices)
    if not ic_q1 > 0:
        raise MeasureError(f"{source}: the Q1 current is {ic_q1:g} A")
    return Point(values["vb1_bias"], ic_q1, complex(values["s21_re"], values["s21_im"]))


def read_sweep(path, count):
    """B1 voltages and the summed Q1 current from the wrdata file of count devices."""
    rows = number_rows(read_text(path, MeasureError), path, 2 * count, f"{count} devices")
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} sweep points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds values that are not finite")
    voltages = table[:, 0]
    if np.any(table[:, 0::2] != voltages[:, None]):
        raise MeasureError(f"{path}: the devices are not on one voltage scale")
    return voltages, table[:, 1::2].sum(axis=1)


# BIAS
def bias_for(voltages, currents, target):
    """The B1 voltage at which the current reaches target, linear in ln(IC).

    Raises MeasureError when the sweep does not reach target or the current does not
    rise with B1 throughout.
    """
    voltages = np.asarray(voltages, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if voltages.shape != currents.shape or voltages.ndim != 1 or len(voltages) < 2:
        raise MeasureError("the sweep needs at least two points, each a voltage and a current")
    if not target > 0:
        raise MeasureError(f"the target Q1 current is {target:g} A")
    if np.any(np.diff(voltages) <= 0):
        raise MeasureError("the B1 voltage of the sweep does not rise")
    if np.any(currents <= 0):
        raise MeasureError("the sweep holds a Q1 current that is not positive")
    logs = np.log(currents)
    if np.any(np.diff(logs) <= 0):
        raise MeasureError("the Q1 current does not rise with B1 over the whole sweep")
    goal = math.log(target)
    if not logs[0] <= goal <= logs[-1]:
        raise MeasureError(f"the sweep from {voltages[0]:g} to {voltages[-1]:g} V gives "
                           f"{currents[0]:.6g} to {currents[-1]:.6g} A of Q1 current and never "
                           f"reaches the {target:.6g} A wanted")
    return float(np.interp(goal, logs, voltages))


# RUN
@dataclass
class Result:
    low: Point                          # 25 C, B1 at its design voltage
    fixed: Point                        # 75 C, B1 held
    high: Point                         # 75 C, B1 from the sweep
    vb1_found: float                    # V, as interpolated
    emitters: int

    def figures(self):
        return {"ic_q1_25c_ma": 1e3 * self.low.ic_q1,
                "ic_q1_25c_ma_per_emitter": 1e3 * self.low.ic_q1 / self.emitters,
                "ic_q1_75c_ma": 1e3 * self.high.ic_q1,
                "vb1_25c_v": self.low.vb1,
                "vb1_75c_v": self.vb1_found,
                "s21_25c_db": self.low.s21_db,
                "s21_75c_fixed_vbe_db": self.fixed.s21_db,
                "s21_75c_db": self.high.s21_db,
                "gain_drift_db": abs(self.high.s21_db - self.low.s21_db),
                "gain_drift_fixed_vbe_db": abs(self.fixed.s21_db - self.low.s21_db)}


def run_one(out, name, text):
    folder = os.path.join(out, name)
    os.makedirs(folder, exist_ok=True)
    try:
        return folder, spice.run_deck(text, folder, name)
    except spice.SpiceError as error:
        raise MeasureError(str(error)) from None


def measure(header, netlist, out, sweep=SWEEP):
    out = os.path.abspath(out)
    devices = q1_devices(netlist)
    emitters = sum(count for _, count in devices)

    # 25 C
    folder, log = run_one(out, "low", deck("drift_second: 25 C, B1 at its design voltage",
                                           header, netlist, T_LOW,
                                           op_lines(devices) + ac_lines()))
    check_temperature(log, T_LOW, folder)
    low = point_of(log, devices, folder)

    # 75 C, B1 held, then swept
    folder, log = run_one(out, "sweep", deck("drift_second: 75 C, B1 held and swept",
                                             header, netlist, T_HIGH,
                                             op_lines(devices) + ac_lines()
                                             + dc_lines(devices, sweep)))
    check_temperature(log, T_HIGH, folder)
    fixed = point_of(log, devices, folder)
    if abs(fixed.vb1 - low.vb1) > 1e-9:
        raise MeasureError(f"B1 is {fixed.vb1:g} V at 75 C held, not the {low.vb1:g} V of 25 C")
    change = fixed.ic_q1 / low.ic_q1 - 1
    if abs(change) < MOVED:
        raise MeasureError(f"with B1 held, the Q1 current moved {100 * change:+.2f} % from 25 C "
                           f"to 75 C, too little to show that the temperature was applied")
    voltages, currents = read_sweep(os.path.join(folder, "sweep.txt"), len(devices))
    vb1 = bias_for(voltages, currents, low.ic_q1)

    # 75 C, B1 found
    folder, log = run_one(out, "high", deck("drift_second: 75 C, B1 from the sweep",
                                            header, netlist, T_HIGH,
                                            op_lines(devices) + ac_lines(), vb1=vb1))
    check_temperature(log, T_HIGH, folder)
    high = point_of(log, devices, folder)
    if abs(high.vb1 - vb1) > 1e-8:
        raise MeasureError(f"{folder}: B1 is {high.vb1:.9f} V, not the {vb1:.9f} V asked for")
    held = high.ic_q1 / low.ic_q1 - 1
    if abs(held) > HELD:
        raise MeasureError(f"at {vb1:.6f} V the Q1 current at 75 C is {100 * held:+.4f} % off "
                           f"its 25 C value, outside {100 * HELD:g} %")
    return Result(low, fixed, high, vb1, emitters)


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="second.py", description="S21 drift from 25 C to 75 C at constant Q1 current, "
        "from plain decks and an ac analysis")
    parser.add_argument("--header", required=True, help="corner header (models, .temp, supplies)")
    parser.add_argument("--netlist", required=True, help="cells: hbt_stack and stack_pa")
    parser.add_argument("--out", required=True, help="folder for the three runs")
    options = parser.parse_args(arguments)
    try:
        result = measure(options.header, options.netlist, options.out)
    except (MeasureError, KitError) as error:
        print(f"second.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.figures().items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
