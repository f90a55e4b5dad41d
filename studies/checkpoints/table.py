import csv
import json
import os

HERE = os.path.dirname(os.path.abspath(__file__))
RUN = os.path.join(HERE, "run")
FIRST_SHOWN = {"t200": 180, "t1600": 80}    # the window that ends at the first checkpoint


def rows(name):
    with open(os.path.join(RUN, f"{name}.csv"), newline="") as handle:
        return list(csv.DictReader(handle))


windows = {}
for row in rows("windows"):
    windows.setdefault((row["step"], row["pav_dbm"]), {}).setdefault(row["run"], {})[
        int(row["first"])] = float(row["pout_dbm"])

with open(os.path.join(RUN, "bench.json")) as handle:
    own = json.load(handle)
print(f"bench at {own['pav_dbm']:+.1f} dBm: {own['pout_dbm']:.4f} dBm at {own['periods']} "
      f"periods, {own['pout_to_come_db']:.4f} dB to come")

# POUT BY WINDOW
for (step, drive), runs in windows.items():
    names = [name for name in ("plain", "resumed", "bench") if name in runs]
    print(f"\nT/{step[1:]}, {drive} dBm")
    print("| periods | " + " | ".join(f"{name} (dBm)" for name in names)
          + " | resumed - plain (dB) |" + (" bench - resumed (dB) |" if "bench" in runs else ""))
    print("| --- " * (len(names) + 2 + ("bench" in runs)) + "|")
    for first in sorted(runs["plain"]):
        if first < FIRST_SHOWN[step]:
            continue
        # the bench's run ends at the checkpoint where it settled
        cells = [f"{runs[name][first]:.4f}" if first in runs[name] else "" for name in names]
        cells.append(f"{runs['resumed'][first] - runs['plain'][first]:+.4f}")
        if "bench" in runs:
            cells.append(f"{runs['bench'][first] - runs['resumed'][first]:+.4f}"
                         if first in runs["bench"] else "")
        print(f"| {first} to {first + 20} | " + " | ".join(cells) + " |")

# SETTLING FIT AT EACH CHECKPOINT
print("\n| step | drive (dBm) | run | periods | Pout to come (dB) | MID to come (mV) |")
print("| --- " * 6 + "|")
for row in rows("fits"):
    print(f"| T/{row['step'][1:]} | {row['pav_dbm']} | {row['run']} | {row['periods']} | "
          f"{row['pout_to_come_db']} | {row['mid_to_come_mv']} |")

# TIME STEPS AFTER EACH STOP
print("\n| step | drive (dBm) | run | from (periods) | time points in one period "
      "| shortest step (of the largest) |")
print("| --- " * 6 + "|")
for row in rows("steps"):
    print(f"| T/{row['step'][1:]} | {row['pav_dbm']} | {row['run']} | {row['stop']} | "
          f"{row['points']} | {row['shortest_step']} |")

# LAST WINDOW
print("\n| step | drive (dBm) | run | periods | Pout (dBm) | gain (dB) | PAE (%) |")
print("| --- " * 7 + "|")
for row in rows("last"):
    print(f"| T/{row['step'][1:]} | {row['pav_dbm']} | {row['run']} | {row['first']} to "
          f"{row['last']} | {float(row['pout_dbm']):.4f} | {float(row['gain_db']):.4f} | "
          f"{float(row['pae_pct']):.3f} |")
