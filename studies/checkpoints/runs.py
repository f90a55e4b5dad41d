import csv
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from shale_stack import spice
from shale_stack.measure import bench as benches, large_signal, step_check
from shale_stack.measure.waves import MeasureError, dbm, harmonic, read_raw

HERE = os.path.dirname(os.path.abspath(__file__))
RUN = os.path.join(HERE, "run")
ROOT = os.path.dirname(os.path.dirname(HERE))
DRIVE = 6.0                       # tt, peak PAE
LENGTH = 400                      # periods of every run
WINDOW = large_signal.WINDOW


def circuit():
    """The bench deck up to its control section, with the comments that lead into it."""
    with open(os.path.join(ROOT, large_signal.DECK)) as handle:
        lines = handle.read().splitlines()
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".control"))
    while end and (lines[end - 1].startswith("*") or not lines[end - 1].strip()):
        end -= 1
    return lines[:end]


def control(stops):
    """One tran to t_end, stopped, cleared and resumed at t_stop1 .. t_stopN."""
    lines = [".control", "set num_threads=1"]
    if stops:
        lines.append("stop when time > $&t_stop1")
    lines.append("tran $&t_max $&t_end 0 $&t_max")
    for stage in range(2, stops + 1):
        lines += ["delete all", f"stop when time > $&t_stop{stage}", "resume"]
    if stops:
        lines += ["delete all", "resume"]
    return lines + ["write wave.raw", "quit", ".endc", ".end"]


class Runner:
    def __init__(self, sweep, slots):
        self.header = os.path.join(sweep, "header.spice")
        self.netlist = os.path.join(sweep, "cells.spice")
        self.slots = slots

    def variant(self, name, lines, stops):
        folder = os.path.join(RUN, name)
        os.makedirs(folder, exist_ok=True)
        environment = spice.run_folder(folder)
        with open(os.path.join(folder, "point.spice"), "w") as handle:
            handle.write("\n".join([f".include {self.header}", f".include {self.netlist}"]
                                   + lines + [f".csparam t_end={LENGTH / large_signal.F0!r}"])
                         + "\n")
        with open(os.path.join(folder, "deck.cir"), "w") as handle:
            handle.write("\n".join(circuit() + control(stops)) + "\n")
        slot = self.slots.take()
        try:
            with open(os.path.join(folder, "ngspice.log"), "w") as log:
                subprocess.run([spice.ngspice(), "-b", "deck.cir"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                               env=environment, check=True)
        finally:
            benches.Slots.give(slot)
        with open(os.path.join(folder, "ngspice.log"), errors="replace") as handle:
            trouble = spice.trouble(handle.read().splitlines())
        if trouble is not None:
            raise MeasureError(f"ngspice in {folder}: log {trouble}")
        return read_raw(os.path.join(folder, "wave.raw"))


def windows(waves, periods):
    return [(start, dbm(large_signal.fundamental_power(waves, "v(load)", "i(vout)", start,
                                                        start + WINDOW)))
            for start in range(0, periods - WINDOW + 1, WINDOW)]


def figures(waves, first, last):
    """Pout (dBm), gain (dB) and PAE (%) over one window, with the DC power from the FFT."""
    pout = large_signal.fundamental_power(waves, "v(load)", "i(vout)", first, last)
    pin = large_signal.fundamental_power(waves, "v(ns)", "i(vin)", first, last)
    pdc = sum(-harmonic(large_signal.window_of(waves, f"v({node})", first, last)
                        * large_signal.window_of(waves, f"i({name})", first, last),
                        last - first, 0)
              for name, node in large_signal.SOURCES.items())
    return dbm(pout), dbm(pout) - dbm(pin), 100 * (pout - pin) / pdc


def after_stop(waves, stop, steps):
    """Time points and the shortest step over the period that follows a stop."""
    time = waves["time"] * large_signal.F0
    inside = time[(time >= stop) & (time <= stop + 1)]
    return len(inside), float(np.min(np.diff(inside))) * steps


def main():
    sweep = sys.argv[1]
    result = step_check.read(os.path.join(sweep, step_check.RESULT))
    slots = benches.Slots(os.path.join(RUN, ".slots"))
    runner = Runner(sweep, slots)
    bench = benches.Bench(os.path.join(RUN, "bench"), runner.header, runner.netlist,
                          result["corner"])
    bench.slots = slots
    probes = bench.probes()
    fine = step_check.STEPS

    def own():
        point, = large_signal.measure(bench, [DRIVE], keep=True)
        folder = os.path.join(bench.folder, large_signal.run_name(DRIVE))
        stage = large_signal.checkpoints(large_signal.PERIODS).index(point.periods) + 1
        return point, read_raw(os.path.join(folder, f"wave{stage}.raw"))

    # T/200 from the operating point, and T/1600 from the devices' T/200 rise
    coarse = large_signal.point_lines(DRIVE, large_signal.PERIODS, large_signal.STEPS, probes)
    cases = {("t200", DRIVE, "plain"): (coarse, 0), ("t200", DRIVE, "resumed"): (coarse, 1)}
    for drive in sorted(set(result["drives"].values())):
        lines = large_signal.point_lines(drive, step_check.PERIODS, fine, probes,
                                         result["points"][drive]["thermal"])
        cases[("t1600", drive, "plain")] = (lines, 0)
        cases[("t1600", drive, "resumed")] = (lines, 2)

    with ThreadPoolExecutor(len(cases) + 1) as pool:
        bench_run = pool.submit(own)
        futures = {case: pool.submit(runner.variant, f"{case[0]}_{case[2]}{case[1]:+05.1f}",
                                     lines, stops)
                   for case, (lines, stops) in cases.items()}
        point, bench_waves = bench_run.result()
        waves = {case: future.result() for case, future in futures.items()}

    # WINDOWS AND THE SETTLING FIT
    rows = [["step", "pav_dbm", "run", "first", "last", "pout_dbm"]]
    fits = [["step", "pav_dbm", "run", "periods", "pout_to_come_db", "mid_to_come_mv"]]
    last = [["step", "pav_dbm", "run", "first", "last", "pout_dbm", "gain_db", "pae_pct"]]
    steps_after = [["step", "pav_dbm", "run", "stop", "points", "shortest_step"]]
    runs = [(("t200", DRIVE, "bench"), bench_waves, large_signal.STEPS)] + [
        (case, found, large_signal.STEPS if case[0] == "t200" else fine)
        for case, found in waves.items()]
    for (step, drive, name), found, steps in runs:
        periods = int(round(found["time"][-1] * large_signal.F0))
        rows += [[step, f"{drive:+.1f}", name, start, start + WINDOW, f"{pout:.4f}"]
                 for start, pout in windows(found, periods)]
        last.append([step, f"{drive:+.1f}", name, periods - WINDOW, periods] + [
            f"{value:.4f}" for value in figures(found, periods - WINDOW, periods)])
        base = large_signal.PERIODS if step == "t200" else step_check.PERIODS
        for length in large_signal.checkpoints(base):
            if length <= periods:
                pout, mid = large_signal.to_come(found, length)
                fits.append([step, f"{drive:+.1f}", name, length, f"{pout:.4f}",
                             f"{mid * 1e3:.2f}"])
                stop = length + 2 / steps
                if stop < periods:
                    count, shortest = after_stop(found, stop, steps)
                    steps_after.append([step, f"{drive:+.1f}", name, f"{stop:g}", count,
                                        f"{shortest:.4g}"])

    for name, table in (("windows", rows), ("fits", fits), ("steps", steps_after),
                        ("last", last)):
        with open(os.path.join(RUN, f"{name}.csv"), "w", newline="") as handle:
            csv.writer(handle).writerows(table)
    with open(os.path.join(RUN, "bench.json"), "w") as handle:
        json.dump({"pav_dbm": point.pav_dbm, "periods": point.periods,
                   "pout_dbm": point.pout_dbm, "gain_db": point.gain_db,
                   "pae_pct": 100 * point.pae, "pout_to_come_db": point.pout_to_come_db},
                  handle, indent=1)


main()
