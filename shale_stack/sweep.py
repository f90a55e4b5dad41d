import re

from . import equations
from .quantities import LoadResistance, ParameterError
from .sizing import (GAIN_DB, LOAD, POUT_MARGIN_DB, SizeError, at_load, dbm, load_count,
                     load_range)
from .switch import layout, shorten

MAX_POINTS = 2000
NUMBER = r"[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?"


def parse_range(text):
    """START:STOP:STEP in ohm, every value a plain positive number; the loads run from
    START in steps up to STOP, which is included where a step lands on it."""
    parts = text.split(":")
    if len(parts) != 3 or not all(re.fullmatch(NUMBER, part.strip()) for part in parts):
        raise SizeError(f"--rload {shorten(text)} must be START:STOP:STEP in ohm, such as 5:40:1")
    start, stop, step = (float(part) for part in parts)
    if step <= 0:
        raise SizeError(f"--rload {shorten(text)}: the step must be above 0")
    if stop < start:
        raise SizeError(f"--rload {shorten(text)}: STOP is under START")
    for value in (start, stop):
        try:
            LoadResistance(r=value)
        except ParameterError as error:
            raise SizeError(f"--rload {shorten(text)}: {error.message.removeprefix('= ')}") \
                from None
    count = load_count(start, stop, step)
    if count > MAX_POINTS:
        raise SizeError(f"--rload {shorten(text)} gives {count} loads, more than {MAX_POINTS}")
    if count < 2:
        raise SizeError(f"--rload {shorten(text)} gives one load, and a sweep needs two or more")
    return load_range(start, stop, step)


def range_text(loads):
    step = loads[1] - loads[0]
    return f"{len(loads)} loads from {loads[0]:g} to {loads[-1]:g} ohm in steps of {step:.6g} ohm"


def run(target, loads, data, drift_rows, limits, gain_db=GAIN_DB):
    return [at_load(target, r, data, drift_rows, limits, gain_db) for r in loads]


COLUMNS = ["r_ohm", "nx", "instances", "q1_emitters", "pout_dbm", "pout_textbook_dbm",
           "collector_eff_pct", "efficiency_pct", "pae_pct", "pae_textbook_pct",
           "c_rfout_ff", "c1_ff", "ic_peak_per_emitter_ma"]


def table_csv(points, generator):
    first = points[0].target
    lines = [f"# made by {generator}",
             f"# stack of {first.stack} at {first.f0:g} Hz from {first.vcc:g} V; R at the stack, "
             f"Pout at {LOAD:g} ohm; efficiency = Pout/Pdc; the textbook columns take the collector "
             "efficiency as 1 - 1.365 rON/R of the sized switches in place of chi",
             ",".join(COLUMNS)]
    for p in points:
        c, tb = p.chain, p.chain_textbook
        lines.append(",".join([
            f"{p.r:g}", str(p.nx), str(p.n1), str(p.emitters1), f"{dbm(c.pout):.4f}",
            f"{dbm(tb.pout):.4f}", f"{c.eta_collector * 100:.3f}", f"{c.efficiency * 100:.3f}",
            f"{c.pae * 100:.3f}", f"{tb.pae * 100:.3f}",
            f"{p.networks.c_rfout * 1e15:.3f}", f"{p.networks.c1 * 1e15:.3f}",
            f"{p.ic_peak * 1e3:.4f}"]))
    return "\n".join(lines) + "\n"


def plot(points, limits, path, generator):
    import matplotlib.pyplot as plt

    figure = draw(points, limits, generator)
    figure.savefig(path, format="png", metadata={"Software": None})
    plt.close(figure)


def draw(points, limits, generator):
    """The figure of efficiency, PAE and the Q1 emitter count against R, Pout below."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    target = points[0].target
    rs = [p.r for p in points]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8.8, 6.4), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    omega = target.omega
    single = [100 * equations.eta_single(omega, p.omega_switch) for p in points]
    stacked = [100 * equations.eta_stacked(omega, p.omega_switch) for p in points]
    top.plot(rs, single, color="tab:gray", linestyle="--", linewidth=1,
             label="single Class-E limit, eq. (1)")
    top.plot(rs, stacked, color="black", linestyle="--", linewidth=1,
             label="stacked Class-E limit, eq. (3)")
    top.plot(rs, [100 * p.chain.efficiency for p in points], color="tab:blue",
             label="Pout/Pdc predicted")
    top.plot(rs, [100 * p.chain.pae for p in points], color="tab:green", label="PAE predicted")
    top.plot(rs, [100 * p.chain_textbook.pae for p in points], color="tab:green",
             linestyle=":", label="PAE, 1 - 1.365 rON/R")
    top.axhline(limits.low("pae_peak"), color="red", linewidth=1,
                label=f"pae_peak limit, {limits.low('pae_peak'):g} %")
    top.set_ylabel("efficiency (%)")
    top.set_ylim(0, 100)
    top.grid(True, linewidth=0.3)
    right = top.twinx()
    right.step(rs, [p.emitters1 for p in points], where="mid", color="tab:orange",
               label="Q1 emitters")
    right.set_ylabel("Q1 emitters", color="tab:orange")
    right.set_ylim(0, max(p.emitters1 for p in points) * 1.1)
    # Legends sit beside the axes, because every part of the plot area holds a curve
    # somewhere in a wide sweep.
    handles = top.get_legend_handles_labels()
    extra = right.get_legend_handles_labels()
    top.legend(handles[0] + extra[0], handles[1] + extra[1], fontsize=7, loc="upper left",
               bbox_to_anchor=(1.12, 1.0))
    kind = "double-stacked" if target.stack == 2 else "single"
    top.set_title(f"{kind} Class-E at {target.f0 / 1e9:g} GHz from {target.vcc:g} V, "
                  "npn13G2 typ", fontsize=10)

    bottom.plot(rs, [dbm(p.chain.pout) for p in points], color="tab:blue", label="Pout predicted")
    bottom.plot(rs, [dbm(p.chain_textbook.pout) for p in points], color="tab:blue",
                linestyle=":", label="Pout, 1 - 1.365 rON/R")
    low = limits.low("pout_sat")
    bottom.axhline(low, color="red", linewidth=1, label=f"pout_sat limit, {low:g} dBm")
    bottom.axhline(low + POUT_MARGIN_DB, color="red", linestyle=":", linewidth=1,
                   label=f"limit + {POUT_MARGIN_DB:g} dB, what --rload auto asks")
    bottom.set_xlabel("R at the stack (ohm)")
    bottom.set_ylabel(f"Pout at {LOAD:g} ohm (dBm)")
    bottom.grid(True, linewidth=0.3)
    bottom.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.12, 1.0))
    figure.text(0.01, 0.005, f"made by {generator}", fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return figure


def summary(points, limits):
    wanted = limits.low("pout_sat") + POUT_MARGIN_DB
    rows = [("R", "Q1", "Pout", "PAE", "Pout/Pdc", "peak IC per emitter", "")]
    for p in points:
        rows.append((f"{p.r:g} ohm", f"{p.n1} x Nx = {p.nx}", f"{dbm(p.chain.pout):.2f} dBm",
                     f"{p.chain.pae * 100:.1f} %", f"{p.chain.efficiency * 100:.1f} %",
                     f"{p.ic_peak * 1e3:.2f} mA",
                     "margin" if dbm(p.chain.pout) >= wanted - 1e-9 else ""))
    return (f"sweep: {range_text([p.r for p in points])}\n" + layout(rows)
            + f"\nmargin: Pout at least {wanted:g} dBm, {POUT_MARGIN_DB:g} dB over the pout_sat "
            "limit")
