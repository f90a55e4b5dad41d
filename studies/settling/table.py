import csv
import os

HERE = os.path.dirname(os.path.abspath(__file__))
COLUMNS = ["pout_dbm", "pae_pct", "gain_db", "vce_ratio", "pout_to_come_db", "mid_to_come_mv"]


def rows(path):
    with open(path, newline="") as handle:
        return {float(row["pav_dbm"]): row for row in csv.DictReader(handle)}


print("| corner | drive (dBm) | periods | " + " | ".join(COLUMNS) + " |")
print("| --- " * (3 + len(COLUMNS)) + "|")
for corner in ("tt", "slow_hot", "fast_cold"):
    folder = os.path.join(HERE, "run", corner)
    long = rows(os.path.join(folder, "long", "sweep.csv"))
    bench = rows(os.path.join(folder, "bench.csv"))
    for drive, row in long.items():
        for source in (bench[drive], row):
            print(f"| {corner} | {drive:+.1f} | {source['periods']} | "
                  + " | ".join(source[name] for name in COLUMNS) + " |")
        shift = float(row["pout_dbm"]) - float(bench[drive]["pout_dbm"])
        print(f"| {corner} | {drive:+.1f} | change | {shift:+.3f} dB | "
              f"{float(row['pae_pct']) - float(bench[drive]['pae_pct']):+.2f} points | "
              f"{float(row['gain_db']) - float(bench[drive]['gain_db']):+.3f} dB | | | |")
