import csv
import os
import sys

# The bench's T/1600 figures against full runs from the operating point, by corner
bench = sys.argv[1]
here = os.path.dirname(os.path.abspath(__file__))
print("| corner | drive (dBm) | route | periods | Pout (dBm) | gain (dB) | PAE (%) |")
print("| --- | --- | --- | --- | --- | --- | --- |")
for corner in ("tt", "slow_hot", "fast_cold"):
    with open(os.path.join(bench, "step_check", corner, "steps.csv")) as handle:
        routes = {float(row["pav_dbm"]): row for row in csv.DictReader(handle)}
    with open(os.path.join(here, "run", corner, "sweep.csv")) as handle:
        full = {float(row["pav_dbm"]): row for row in csv.DictReader(handle)}
    for drive in sorted(routes):
        row = routes[drive]
        print(f"| {corner} | {drive:+.1f} | step_check | {row['periods']} | "
              f"{float(row['pout_fine_dbm']):.3f} | {float(row['gain_fine_db']):.3f} | "
              f"{float(row['pae_fine_pct']):.2f} |")
        row = full[drive]
        print(f"| {corner} | {drive:+.1f} | from the operating point | {row['periods']} | "
              f"{row['pout_dbm']} | {row['gain_db']} | {row['pae_pct']} |")
