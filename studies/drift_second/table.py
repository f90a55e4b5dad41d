import argparse
import csv
import os
import subprocess
import sys

from shale_stack.measure import inputs

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import second  # noqa: E402

BENCH_NAMES = ("gain_25c_db", "gain_drift_db", "gain_drift_fixed_vbe_db")
SECOND_NAMES = ("s21_25c_db", "gain_drift_db", "gain_drift_fixed_vbe_db")


def write_header(folder, corner):
    return inputs.write_header(os.path.join(folder, "header.spice"), corner)


def bench_figures(folder, header, netlist):
    environment = dict(os.environ, PYTHONPATH=second.ROOT)
    run = subprocess.run([sys.executable, "-m", "shale_stack.measure", "small_signal",
                          "--out", os.path.join(folder, "bench"), "--header", header,
                          "--netlist", netlist],
                         cwd=folder, capture_output=True, text=True, env=environment)
    if run.returncode != 0:
        raise SystemExit(f"table.py: the bench failed in {folder}:\n{run.stderr}")
    found = {}
    for line in run.stdout.splitlines():
        name, sign, value = line.partition(" = ")
        if sign and name in BENCH_NAMES:
            found[name] = float(value)
    missing = [name for name in BENCH_NAMES if name not in found]
    if missing:
        raise SystemExit(f"table.py: the bench printed no {', '.join(missing)} in {folder}")
    with open(os.path.join(folder, "bench", "points.csv"), newline="") as handle:
        points = {row["point"]: row for row in csv.DictReader(handle)}
    found["vb1_75c_v"] = float(points["75C_constantIC"]["vb1_v"])
    return found


def main():
    parser = argparse.ArgumentParser(prog="table.py")
    parser.add_argument("--netlist", required=True, help="cells: hbt_stack and stack_pa")
    parser.add_argument("--out", required=True)
    parser.add_argument("--corners", default="tt,slow_hot,fast_cold")
    options = parser.parse_args()
    netlist = os.path.abspath(options.netlist)

    figure_rows, bias_rows = [], []
    for corner in options.corners.split(","):
        folder = os.path.abspath(os.path.join(options.out, corner))
        os.makedirs(folder, exist_ok=True)
        header = write_header(folder, corner)
        bench = bench_figures(folder, header, netlist)
        try:
            result = second.measure(header, netlist, os.path.join(folder, "second"))
        except (second.MeasureError, second.KitError) as error:
            raise SystemExit(f"table.py: {error}") from None
        figures = result.figures()
        for bench_name, second_name in zip(BENCH_NAMES, SECOND_NAMES):
            # the bench prints four decimals, and the sum clears a negative zero
            difference = round(figures[second_name] - bench[bench_name], 4) + 0.0
            figure_rows.append(f"| {corner} | {bench_name} | {bench[bench_name]:.4f} | "
                               f"{figures[second_name]:.4f} | {difference:+.4f} |")
        bias_rows.append(f"| {corner} | {figures['ic_q1_25c_ma']:.3f} | "
                         f"{bench['vb1_75c_v']:.6f} | {figures['vb1_75c_v']:.6f} | "
                         f"{1e3 * (figures['vb1_75c_v'] - bench['vb1_75c_v']):+.3f} |")

    print("| corner | figure | bench (dB) | second (dB) | difference (dB) |")
    print("| --- | --- | --- | --- | --- |")
    print("\n".join(figure_rows))
    print()
    print("| corner | Q1 current at 25 C (mA) | B1 at 75 C, bench (V) | B1 at 75 C, second (V) "
          "| difference (mV) |")
    print("| --- | --- | --- | --- | --- |")
    print("\n".join(bias_rows))


if __name__ == "__main__":
    main()
