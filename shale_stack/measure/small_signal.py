"""small_signal: S21 at f0 at 25 C and at 75 C, and the Edwards-Sinsky stability factor.

benches/small_signal.cir runs stack_pa with the networks of the transient benches
between two 50 ohm ports. At 25 C, B1 is at its design voltage. At 75 C it is held
there once (fixed VBE) and then servoed until the Q1 collector current equals its
25 C value (constant IC). An sp sweep from 1 to 100 GHz follows each operating point.
"""
from dataclasses import dataclass
import math
import os
import re

import numpy as np

from ..files import read_text
from .bench import ROOT
from .large_signal import F0
from .waves import MeasureError, number_rows

DECK = os.path.join(ROOT, "benches", "small_signal.cir")
NETWORKS = os.path.join(ROOT, "benches", "networks.inc")
RUN = "sp"                          # the run's folder in the bench's folder

T_LOW, T_HIGH = 25.0, 75.0          # C, the specification's row
SP_START, SP_STOP = 1e9, 100e9      # Hz
SP_POINTS = 397                     # 0.25 GHz apart, so that f0 is a point
SERVO_MOST = 30                     # ops of the servo
SERVO_TOLERANCE = 1e-6              # in ln(IC)
HELD = 0.01                         # the Q1 current at 75 C within 1 % of its 25 C value
MOVED = 0.05                        # B1 held, 75 C must move the Q1 current at least 5 %
IC_AMPERES = (1e-7, 1.0)            # a total Q1 current outside this is no operating point

# The three operating points: the deck's name of each, its temperature, and its words
STATES = (("low", T_LOW, "25 C"), ("fixed", T_HIGH, "75 C, fixed VBE"),
          ("high", T_HIGH, "75 C, constant IC"))
PRINTED = {"ic_q1_low": "low", "vb1_low": "low", "ic_q1_fixed": "fixed",
           "vb1_fixed": "fixed", "ic_q1_high": "high", "vb1_high": "high",
           "servo_steps": "high"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([a-z_0-9]+)\s*=\s*({NUMBER})\s*$")
TEMP_LINE = re.compile(rf"^\s*Doing analysis at TEMP = ({NUMBER})\b")


def run_lines(devices):
    """point.spice after the header and cells: the networks, the ports and the settings.

    devices are the names of the Q1 devices in hbt_stack (xq1_0 and so on).
    """
    if not devices:
        raise MeasureError("no Q1 device to hold the current of")
    return [f".include {NETWORKS}",
            "* the two ports, each a 50 ohm source at its terminal of the test set",
            "VP1 ns 0 dc 0 ac 1 portnum 1 z0 50",
            "VP2 load 0 dc 0 ac 0 portnum 2 z0 50",
            ".control",
            f"set q1_devices = ( {' '.join(devices)} )",
            f"set t_low = {T_LOW:g}",
            f"set t_high = {T_HIGH:g}",
            f"set sp_points = {SP_POINTS:d}",
            f"set sp_start = {SP_START:g}",
            f"set sp_stop = {SP_STOP:g}",
            f"set servo_most = {SERVO_MOST:d}",
            f"set servo_tolerance = {SERVO_TOLERANCE:g}",
            ".endc"]


# WHAT THE RUN PRINTED
def read_log(text):
    """{name: (value, temperature)} of the printed values that the bench reads.

    Each value is taken with the temperature of the last analysis before it, so that
    a run whose temperature did not change shows it.
    """
    found = {}
    temperature = None
    for line in text.splitlines():
        match = TEMP_LINE.match(line)
        if match:
            temperature = float(match.group(1))
            continue
        match = VALUE_LINE.match(line)
        if match and match.group(1) in PRINTED:
            name = match.group(1)
            if name in found:
                raise MeasureError(f"the run printed {name} twice")
            if temperature is None:
                raise MeasureError(f"the run printed {name} before any analysis")
            found[name] = (float(match.group(2)), temperature)
    missing = [name for name in PRINTED if name not in found]
    if missing:
        raise MeasureError(f"the run printed no {', '.join(missing)}")
    return found


@dataclass
class Sweep:
    """S-parameters of one operating point: frequency (Hz) and s[k] = [[S11, S12], [S21, S22]]."""
    frequency: np.ndarray
    s: np.ndarray

    def at(self, frequency):
        index = int(np.argmin(abs(self.frequency - frequency)))
        if abs(self.frequency[index] - frequency) > 1e-6 * frequency:
            raise MeasureError(f"the sweep has no point at {frequency / 1e9:g} GHz")
        return index

    def s21_db(self, frequency=F0):
        return 20 * math.log10(abs(self.s[self.at(frequency), 1, 0]))


def read_sweep(path, points=SP_POINTS):
    """A wrdata file of s_1_1 s_2_1 s_1_2 s_2_2: for each, frequency, real and imaginary."""
    return read_sweep_text(read_text(path, MeasureError), path, points)


def read_sweep_text(text, path, points=SP_POINTS):
    rows = number_rows(text, path, 12, "four complex vectors")
    if len(rows) != points:
        raise MeasureError(f"{path}: {len(rows)} frequencies, not {points}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds values that are not finite")
    frequency = table[:, 0]
    if any(np.any(table[:, column] != frequency) for column in (3, 6, 9)):
        raise MeasureError(f"{path}: the four vectors are not on one frequency scale")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: the frequency does not rise")
    s11, s21, s12, s22 = (table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(4))
    s = np.stack([np.stack([s11, s12], axis=-1), np.stack([s21, s22], axis=-1)], axis=-2)
    return Sweep(frequency, s)


# FIGURES
def mu(s):
    """Edwards-Sinsky mu of each 2x2 matrix in s; above 1 is unconditionally stable.

    mu = (1 - |S11|^2) / (|S22 - conj(S11) D| + |S12 S21|), D = S11 S22 - S12 S21.
    """
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    below = abs(s22 - np.conj(s11) * delta) + abs(s12 * s21)
    if np.any(below == 0):
        raise MeasureError("mu is undefined where S22 - conj(S11) D and S12 S21 are both 0")
    return (1 - abs(s11) ** 2) / below


def least_mu(sweeps):
    """(mu, frequency, label) where mu is least over {label: Sweep}."""
    if not sweeps:
        raise MeasureError("no sweep to take mu from")
    best = None
    for label, sweep in sweeps.items():
        values = mu(sweep.s)
        index = int(np.argmin(values))
        if best is None or values[index] < best[0]:
            best = (float(values[index]), float(sweep.frequency[index]), label)
    return best


def check_temperatures(values):
    """Each operating point at its own temperature, as ngspice reported it."""
    temperatures = {state: temp for state, temp, _ in STATES}
    for name, state in PRINTED.items():
        wanted = temperatures[state]
        _, temperature = values[name]
        if abs(temperature - wanted) > 1e-6:
            raise MeasureError(f"{name} was taken at {temperature:g} C, not {wanted:g} C")


def check_moved(ic_low, ic_fixed):
    """B1 held, the Q1 current at 75 C must differ from that at 25 C.

    If it does not, the temperature did not reach the models, and no drift is real.
    """
    change = ic_fixed / ic_low - 1
    if abs(change) < MOVED:
        raise MeasureError(f"with B1 held, the Q1 current moved {100 * change:+.2f} % from "
                           f"{T_LOW:g} C to {T_HIGH:g} C, under the {100 * MOVED:g} % that shows "
                           "the temperature reached the models")
    return change


def check_held(ic_low, ic_high):
    """The servo must bring the Q1 current at 75 C within HELD of its 25 C value."""
    change = ic_high / ic_low - 1
    if abs(change) > HELD:
        raise MeasureError(f"the servo left the Q1 current at {T_HIGH:g} C {100 * change:+.3f} % "
                           f"off its {T_LOW:g} C value, outside {100 * HELD:g} %")
    return change


@dataclass
class Result:
    values: dict                    # name: (value, temperature) as printed
    sweeps: dict                    # state: Sweep
    emitters: int                   # of the Q1 array

    def ic_per_emitter(self, state):
        return self.values[f"ic_q1_{state}"][0] / self.emitters

    def vb1(self, state):
        return self.values[f"vb1_{state}"][0]

    def least_mu(self):
        """(mu, frequency, state) where mu is least at 25 C and at 75 C at constant IC."""
        return least_mu({state: self.sweeps[state] for state in ("low", "high")})

    def figures(self):
        low = self.sweeps["low"].s21_db()
        least, where, _ = self.least_mu()
        return {"gain_drift_db": abs(self.sweeps["high"].s21_db() - low),
                "gain_drift_fixed_vbe_db": abs(self.sweeps["fixed"].s21_db() - low),
                "gain_25c_db": low,
                "ic_q1_25c_ma": 1e3 * self.ic_per_emitter("low"),
                "ic_q1_75c_ma": 1e3 * self.ic_per_emitter("high"),
                "mu_min": least,
                "mu_min_ghz": where / 1e9}


def result_of(folder, log, emitters):
    """The Result of a finished run in folder, its log given, after every check."""
    values = read_log(log)
    check_temperatures(values)
    ic = {state: values[f"ic_q1_{state}"][0] for state, _, _ in STATES}
    for state, amperes in ic.items():
        if not IC_AMPERES[0] <= amperes <= IC_AMPERES[1]:
            raise MeasureError(f"the Q1 current of the {state} point is {amperes:g} A, outside "
                               f"{IC_AMPERES[0]:g} to {IC_AMPERES[1]:g} A")
    check_moved(ic["low"], ic["fixed"])
    check_held(ic["low"], ic["high"])
    sweeps = {state: read_sweep(os.path.join(folder, f"s_{state}.txt"))
              for state, _, _ in STATES}
    scale = sweeps["low"].frequency
    if any(not np.array_equal(sweep.frequency, scale) for sweep in sweeps.values()):
        raise MeasureError("the three sweeps are not on one frequency scale")
    if abs(scale[0] - SP_START) > 1e-6 * SP_START or abs(scale[-1] - SP_STOP) > 1e-6 * SP_STOP:
        raise MeasureError(f"the sweep runs from {scale[0] / 1e9:g} to {scale[-1] / 1e9:g} GHz, "
                           f"not {SP_START / 1e9:g} to {SP_STOP / 1e9:g} GHz")
    return Result(values, sweeps, emitters)


def measure(bench):
    devices = bench.probes()["devices_q1"]
    emitters = sum(count for _, count in devices)
    return bench.run(DECK, RUN, run_lines([name for name, _ in devices]),
                     lambda folder, stage, log: result_of(folder, log, emitters))


# TABLES
def rows(result):
    """A row for each operating point: its bias, S21 at f0, mu at f0 and its least mu."""
    table = [["point", "vb1_v", "ic_q1_ma_per_emitter", "s21_f0_db", "mu_f0", "mu_least",
              "mu_least_ghz"]]
    for state, _, words in STATES:
        sweep = result.sweeps[state]
        least, where, _ = least_mu({state: sweep})
        table.append([words.replace(", ", "_").replace(" ", ""), f"{result.vb1(state):.6f}",
                      f"{1e3 * result.ic_per_emitter(state):.4f}", f"{sweep.s21_db():.4f}",
                      f"{mu(sweep.s)[sweep.at(F0)]:.4f}", f"{least:.4f}",
                      f"{where / 1e9:.2f}"])
    return table


def s_lines(result):
    """The S-parameters at f0 of each point, to six figures, from which mu can be redone."""
    lines = []
    for state, _, words in STATES:
        sweep = result.sweeps[state]
        s = sweep.s[sweep.at(F0)]
        parts = [f"S{row + 1}{column + 1} = {complex(s[row, column]):.6g}"
                 for row in range(2) for column in range(2)]
        lines.append(f"S at {F0 / 1e9:g} GHz, {words}: " + ", ".join(parts))
    return lines


def sweep_rows(result):
    """Every frequency of the sweeps: |S21| and mu at each point, for the picture's data."""
    table = [["freq_ghz"] + [f"{name}_{state}" for state, _, _ in STATES
                             for name in ("s21_db", "mu")]]
    columns = []
    for state, _, _ in STATES:
        sweep = result.sweeps[state]
        columns += [20 * np.log10(abs(sweep.s[:, 1, 0])), mu(sweep.s)]
    frequency = result.sweeps["low"].frequency
    for index, value in enumerate(frequency):
        table.append([f"{value / 1e9:.2f}"] + [f"{column[index]:.4f}" for column in columns])
    return table
