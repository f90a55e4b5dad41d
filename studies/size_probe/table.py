#!/usr/bin/env python3
import math
from pathlib import Path

RUNS = Path(__file__).resolve().parent / "run"
LEVELS = [-5, -2, 1, 3, 5, 7, 9, 12]
REST = {"i(vfeed)": ("core current", 1e3, "mA"), "v(mid)": ("MID", 1, "V"),
        "v(x1.b1_0)": ("Q1 base b1_0", 1, "V"), "v(x1.b2_0)": ("Q2 base b2_0", 1, "V")}


def read(name, part="final"):
    path = RUNS / name / f"{part}.txt"
    if not path.exists():
        return None
    return {k: float(v) for k, v in (item.split("=") for item in path.read_text().split())}


def rest_point(name):
    """The operating point that the deck prints before its transient."""
    path = RUNS / name / "ngspice.log"
    if not path.exists():
        return None
    values = {}
    for line in path.read_text().splitlines():
        key, sign, value = line.partition(" = ")
        if sign and key in REST:
            values[key] = float(value)
    missing = [key for key in REST if key not in values]
    if missing:
        raise SystemExit(f"{path}: no operating point for {', '.join(missing)}")
    return values


def seconds(name):
    return float((RUNS / name / "seconds").read_text())


def row(cells):
    return "| " + " | ".join(cells) + " |"


def sweep_table(prefix):
    header = ["Pav (dBm)", "Pin (dBm)", "Pout (dBm)", "Gain (dB)", "Pdc (mW)", "PAE (%)",
              "CE (%)", "Idc (mA)", "VCE2/VCE1 pk", "VCE1 + VCE2 pk (V)", "VCB1/BVCBO",
              "VCB2/BVCBO",
              "dPout 300-320 (dB)", "Run (s)"]
    lines = [row(header), row(["---"] * len(header))]
    for level in LEVELS:
        name = f"{prefix}_{level}"
        final, early = read(name), read(name, "early")
        if final is None:
            continue
        settle = 10 * math.log10(early["pout_mw"] / final["pout_mw"])
        lines.append(row([
            f"{level:+d}", f"{final['pin_dbm']:.2f}", f"{final['pout_dbm']:.2f}",
            f"{final['gain_db']:.2f}", f"{final['pdc_mw']:.1f}", f"{final['pae_pct']:.1f}",
            f"{final['ce_pct']:.1f}", f"{final['idc_ma']:.1f}", f"{final['vce_ratio']:.2f}",
            f"{final['vce1_pk'] + final['vce2_pk']:.2f}", f"{final['vcb1_frac']:.2f}", f"{final['vcb2_frac']:.2f}", f"{settle:+.3f}",
            f"{seconds(name):.0f}"]))
    return "\n".join(lines)


def network_table(prefix):
    header = ["Pav (dBm)", "Z at OUT (ohm)", "Network eff. (%)", "Feed loss (mW)",
              "Z at IN (ohm)", "MID dc (V)", "b1_0 dc (V)"]
    lines = [row(header), row(["---"] * len(header))]
    for level in LEVELS:
        final = read(f"{prefix}_{level}")
        if final is None:
            continue
        lines.append(row([
            f"{level:+d}", f"{final['zstack_re']:.1f} {final['zstack_im']:+.1f}j",
            f"{final['net_eff_pct']:.1f}", f"{final['feed_loss_mw']:.2f}",
            f"{final['zin_re']:.1f} {final['zin_im']:+.1f}j", f"{final['mid_dc']:.3f}",
            f"{final['b1_dc']:.3f}"]))
    return "\n".join(lines)


def tune_table():
    names = [("tune_c200f", "series C 200 fF"), ("tune_c1p", "series C 1 pF"),
             ("tune_l15p", "series L 15 pH"), ("tune_l30p", "series L 30 pH"),
             ("tune_l45p", "series L 45 pH"), ("tune_l60p", "series L 60 pH"),
             ("tune_l90p", "series L 90 pH")]
    header = ["Element", "Pin (dBm)", "Pout (dBm)", "PAE (%)", "Z at IN (ohm)"]
    lines = [row(header), row(["---"] * len(header))]
    for name, label in names:
        final = read(name)
        if final is None:
            continue
        lines.append(row([label, f"{final['pin_dbm']:.2f}", f"{final['pout_dbm']:.2f}",
                          f"{final['pae_pct']:.1f}",
                          f"{final['zin_re']:.1f} {final['zin_im']:+.1f}j"]))
    return "\n".join(lines)


def step_table():
    header = ["Max step", "Pin (dBm)", "Pout (dBm)", "PAE (%)", "Idc (mA)", "VCE2/VCE1 pk",
              "b1_0 dc (V)", "Run (s)"]
    lines = [row(header), row(["---"] * len(header))]
    for steps in [200, 400, 800, 1600, 3200, 6400]:
        name = f"step_{steps}"
        final = read(name)
        if final is None:
            continue
        lines.append(row([f"T/{steps}", f"{final['pin_dbm']:.2f}", f"{final['pout_dbm']:.2f}",
                          f"{final['pae_pct']:.1f}", f"{final['idc_ma']:.1f}",
                          f"{final['vce_ratio']:.2f}", f"{final['b1_dc']:.3f}",
                          f"{seconds(name):.0f}"]))
    return "\n".join(lines)


def main():
    print("## Input element at Pav = +4 dBm, T/200\n")
    print(tune_table())
    rest = rest_point("sweep_7")
    if rest is not None:
        print("\n## Rest point, the operating point before the transient of sweep_7\n")
        for key, (label, scale, unit) in REST.items():
            print(f"- {label}: {rest[key] * scale:.3f} {unit}")
    for prefix, label in [("sweep", "T/200"), ("fine", "T/1600")]:
        print(f"\n## Power sweep, max step {label}\n")
        print(sweep_table(prefix))
        print(f"\n## Networks, max step {label}\n")
        print(network_table(prefix))
    print("\n## Step study at Pav = +7 dBm\n")
    print(step_table())
    windows = RUNS / "long_7" / "windows.txt"
    if windows.exists():
        print("\n## 1000-period run at Pav = +7 dBm, T/200\n")
        for line in windows.read_text().splitlines():
            label, values = line.split(": ")
            data = dict(item.split("=") for item in values.split())
            print(f"- {label}: Pout {float(data['pout_dbm']):.3f} dBm, "
                  f"PAE {float(data['pae_pct']):.2f} %, Idc {float(data['idc_ma']):.2f} mA")


if __name__ == "__main__":
    main()
