import csv
import os

HERE = os.path.dirname(os.path.abspath(__file__))
FIGURES = (("pout_dbm", "Pout (dBm)", "{:.3f}"), ("vce_ratio", "VCE ratio", "{:.4f}"))

with open(os.path.join(HERE, "run", "points.csv"), newline="") as handle:
    rows = list(csv.DictReader(handle))
drives = sorted({row["pav_dbm"] for row in rows}, key=float)
at = {(row["pav_dbm"], int(row["steps"])): row for row in rows}
steps = sorted({int(row["steps"]) for row in rows})

# FIGURES BY STEP
print("| drive (dBm) | role | step | periods | Pout (dBm) | VCE ratio | gain (dB) | PAE (%) "
      "| forward VBC (V) | Q2 rise (K) |")
print("| --- " * 10 + "|")
for drive in drives:
    for step in steps:
        row = at[(drive, step)]
        print(f"| {drive} | {row['role']} | T/{step} | {row['periods']} | "
              f"{float(row['pout_dbm']):.3f} | {float(row['vce_ratio']):.4f} | "
              f"{float(row['gain_db']):.3f} | {float(row['pae_pct']):.2f} | "
              f"{float(row['vbc_fwd_v']):.3f} | {float(row['rise_q2_k']):.2f} |")

# SHIFTS AGAINST A PURE 1/h ERROR
# A figure r(N) = r0 + c N at N = T/h steps a period gives a ratio of 3/7 and its
# intercept r0 from either pair.
print()
print("| drive (dBm) | figure | T/200 to T/800 | T/200 to T/1600 | ratio (1/h: 0.429) "
      "| r0 from T/200, T/1600 | r0 from T/200, T/800 | T/3200, 1/h line | T/3200, run |")
print("| --- " * 9 + "|")
for drive in drives:
    for name, label, form in FIGURES:
        value = {step: float(at[(drive, step)][name]) for step in steps}
        early, late = value[800] - value[200], value[1600] - value[200]
        line = value[200] + late * (3200 - 200) / (1600 - 200)
        cells = [f"{early:+.4f}", f"{late:+.4f}", f"{early / late:.3f}"] + [
            form.format(cell) for cell in (value[200] - late / 7, value[200] - early / 3, line,
                                           value.get(3200, float("nan")))]
        print(f"| {drive} | {label} | " + " | ".join(cells) + " |")

# SHIFT OF EACH HALVING OF THE STEP
# Each halving moves a pure 1/h error twice as far as the one before.
print()
print("| drive (dBm) | figure | " + " | ".join(f"T/{a} to T/{b}" for a, b in zip(steps, steps[1:]))
      + " |")
print("| --- " * (1 + len(steps)) + "|")
for drive in drives:
    for name, label, _ in FIGURES:
        value = [float(at[(drive, step)][name]) for step in steps]
        print(f"| {drive} | {label} | "
              + " | ".join(f"{b - a:+.4f}" for a, b in zip(value, value[1:])) + " |")
