import csv
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from shale_stack.measure import bench as benches, large_signal, step_check

HERE = os.path.dirname(os.path.abspath(__file__))
RUN = os.path.join(HERE, "run")
FINER = (3200, 1600, 800, 400)    # longest first, so the slots stay busy
COLUMNS = ["steps", "role", "pav_dbm", "periods", "pout_dbm", "gain_db", "pae_pct",
           "vce_ratio", "vbc_fwd_v", "rise_q1_k", "rise_q2_k"]


def rise(point, array):
    found = [value for node, value in point.thermal.items() if f".xq{array}_" in node]
    return sum(found) / len(found)


def row(steps, role, point):
    return [steps, role, f"{point.pav_dbm:+.1f}", point.periods, f"{point.pout_dbm:.4f}",
            f"{point.gain_db:.4f}", f"{100 * point.pae:.3f}",
            f"{point.vce_q2 / point.vce_q1:.5f}", f"{point.vbc_forward:.4f}",
            f"{rise(point, 1):.3f}", f"{rise(point, 2):.3f}"]


def main():
    sweep = sys.argv[1]
    result = step_check.read(os.path.join(sweep, step_check.RESULT))
    roles = {drive: role for role, drive in result["drives"].items()}
    drives = sorted(roles)
    slots = benches.Slots(os.path.join(RUN, ".slots"))
    seconds = {}

    def bench_at(steps):
        bench = benches.Bench(os.path.join(RUN, f"t{steps}"), os.path.join(sweep, "header.spice"),
                              os.path.join(sweep, "cells.spice"), result["corner"])
        # every step shares the same slots, so no more runs than cores go at once
        bench.slots = slots
        return bench

    def measured(steps, periods, starts=None):
        bench = bench_at(steps)
        start = time.monotonic()
        points = large_signal.measure(bench, drives, periods, steps, starts=starts)
        seconds[steps] = (time.monotonic() - start, bench.seconds)
        return steps, points

    # T/200 AGAIN, FOR THE THERMAL START
    _, coarse = measured(large_signal.STEPS, large_signal.PERIODS)
    starts = {point.pav_dbm: point.thermal for point in coarse}
    for point in coarse:
        before = result["points"][point.pav_dbm]["pout_dbm"]
        print(f"T/200 at {point.pav_dbm:+.1f} dBm: {point.pout_dbm:.4f} dBm, "
              f"{before:.4f} dBm in {sweep}")

    # FINER STEPS FROM THAT STATE
    with ThreadPoolExecutor(len(FINER)) as pool:
        finer = list(pool.map(lambda steps: measured(steps, step_check.PERIODS, starts), FINER))

    rows = [COLUMNS]
    for steps, points in sorted([(large_signal.STEPS, coarse)] + finer):
        rows += [row(steps, roles[point.pav_dbm], point) for point in points]
    with open(os.path.join(RUN, "points.csv"), "w", newline="") as handle:
        csv.writer(handle).writerows(rows)
    with open(os.path.join(RUN, "time.json"), "w") as handle:
        json.dump({f"T/{steps}": {"wall_s": round(wall), "ngspice_s": round(spent)}
                   for steps, (wall, spent) in sorted(seconds.items())}, handle, indent=1)
    print(open(os.path.join(RUN, "points.csv")).read(), end="")


main()
