from dataclasses import asdict, dataclass
import json
import math
import os
import re
import tempfile

from . import equations
from .design import KIT
from .quantities import NX_MAX, format_value
from .spice import SpiceError, parse_values, run_decks

CELLS = {"npn13g2": "npn13G2"}

# Each cornerHBT corner runs at the temperature of the specification corner
# that uses it (tt, fast_cold, slow_hot).
CORNERS = (("typ", 27.0), ("bcs", 25.0), ("wcs", 75.0))

# Densities of the drift study, in A per emitter. The kit's card is fitted up to
# 3 mA per emitter, so the list stops there, short of ICMAX.
DRIFT_DENSITIES = (0.1e-3, 0.2e-3, 0.3e-3, 0.5e-3, 0.7e-3, 1.0e-3, 1.5e-3, 2.0e-3,
                   2.5e-3, 3.0e-3)
DRIFT_TEMPERATURES = (25.0, 75.0)
DRIFT_LIMIT = 0.8                 # dB, the density that size may take
SERVO_STEPS = 40
SERVO_VBE_START = 0.85            # V, first guess of VBE in both devices
SERVO_TOLERANCE = 1e-3            # relative, on the held collector current


# Per emitter. A figure outside these is a garbled number, not a device.
PLAUSIBLE = {"ron": (1.0, 10e3), "coff": (0.05e-15, 100e-15), "cbc": (0.05e-15, 100e-15),
             "cbe": (0.05e-15, 100e-15)}
UNITS = {"ron": "ohm", "coff": "F", "cbc": "F", "cbe": "F"}


class SwitchError(ValueError):
    pass


@dataclass(frozen=True)
class Conditions:
    f0: float = 45e9              # Hz, capacitances and efficiency limits
    vcc: float = 1.5              # V
    vbe_off: float = -0.4         # V, off-state bias
    vce_off: float = 0.75         # V, VCC/2
    ib_on: float = 0.3e-3         # A per emitter, on-state base overdrive
    vce_on_low: float = 0.1       # V, the two points of the rON slope
    vce_on_high: float = 0.3      # V

    @property
    def omega(self):
        return 2 * math.pi * self.f0


@dataclass(frozen=True)
class SwitchFigures:
    corner: str
    temp: float
    nx: int
    ron: float                    # ohm per emitter
    coff: float                   # F per emitter
    cbe: float
    cbc: float

    @property
    def ccs(self):
        return self.coff - self.cbc

    @property
    def omega_switch(self):
        return equations.omega_switch(self.ron, self.coff)


@dataclass(frozen=True)
class DriftPoint:
    nx: int
    density: float                # A per emitter
    vbe_cold: float               # V at 25 C
    vbe_hot: float                # V at 75 C
    gain_cold: float              # dB at 25 C
    gain_hot: float               # dB at 75 C

    @property
    def drift(self):
        return self.gain_cold - self.gain_hot


def parse_cell(text):
    cell = CELLS.get(text.strip().lower())
    if cell is None:
        raise SwitchError(f"--cell {text!r} is not a cell of the kit's npn13G2 family "
                          f"(allowed: {', '.join(CELLS)})")
    return cell


def parse_nx(text):
    values = []
    for item in text.split(","):
        item = item.strip()
        if not re.fullmatch(r"[0-9]{1,2}", item) or not 1 <= int(item) <= NX_MAX:
            raise SwitchError(f"--nx {shorten(text)}: each entry must be a whole number "
                              f"from 1 to {NX_MAX}, as the npn13G2 PCell allows")
        if int(item) in values:
            raise SwitchError(f"--nx {shorten(text)} lists {int(item)} twice")
        values.append(int(item))
    return values


def shorten(text, size=40):
    text = repr(text)
    return text if len(text) <= size else text[:size - 4] + "...'"


# DECKS
def switch_deck(cell, corner, temp, nx_list, conditions):
    c = conditions
    lines = [f"* {cell} switch figures, hbt_{corner} at {temp:g} C",
             f".lib cornerHBT.lib hbt_{corner}",
             f".temp {temp:g}",
             "",
             "* ON STATE, ONE VCE SOURCE FOR EVERY NX",
             f"von con 0 dc {c.vce_on_low:g}"]
    for nx in nx_list:
        lines += [f"vmon{nx} con con{nx} dc 0",
                  f"ibon{nx} 0 bon{nx} dc {c.ib_on * nx:g}",
                  f"xon{nx} con{nx} bon{nx} 0 0 {cell} Nx={nx}"]
    lines += ["", "* OFF STATE, COLLECTOR DRIVEN AND BASE DRIVEN"]
    for nx in nx_list:
        lines += [f"vcc{nx} cc{nx} 0 dc {c.vce_off:g} ac 1",
                  f"vbc{nx} bc{nx} 0 dc {c.vbe_off:g}",
                  f"xc{nx} cc{nx} bc{nx} 0 0 {cell} Nx={nx}",
                  f"vcb{nx} cb{nx} 0 dc {c.vce_off:g}",
                  f"vbb{nx} bb{nx} 0 dc {c.vbe_off:g} ac 1",
                  f"xb{nx} cb{nx} bb{nx} 0 0 {cell} Nx={nx}"]
    lines += ["", ".control", "set num_threads=1",
              f"ac lin 1 {c.f0:g} {c.f0:g}",
              f"let omega = 2*pi*{c.f0:g}"]
    for nx in nx_list:
        lines += [f"let coff{nx} = -imag(i(vcc{nx}))/omega",
                  f"let cbc{nx} = imag(i(vbc{nx}))/omega",
                  f"let cbe{nx} = (-imag(i(vbb{nx})) - imag(i(vcb{nx})))/omega",
                  f"print coff{nx} cbc{nx} cbe{nx}"]
    step = c.vce_on_high - c.vce_on_low
    lines += [f"dc von {c.vce_on_low:g} {c.vce_on_high:g} {step:g}"]
    for nx in nx_list:
        lines += [f"let ron{nx} = {step:g}/(i(vmon{nx})[1] - i(vmon{nx})[0])",
                  f"print ron{nx}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def drift_deck(cell, nx_list, conditions, densities=DRIFT_DENSITIES,
               temperatures=DRIFT_TEMPERATURES):
    """Q1/Q2 pairs at constant IC, one per Nx and density, each at VCE = VCC/2.

    The Q1 base voltage is found by a fixed number of damped Newton steps on
    ln(IC) in the control script, and Q2's base voltage holds MID at VCC/2. The
    base is fed through 1 H, so the ac current source alone drives it at f0.
    """
    c = conditions
    pairs = [(nx, density, f"{nx}_{index}") for nx in nx_list
             for index, density in enumerate(densities)]
    lines = [f"* {cell} Q1/Q2 pair gain drift at constant IC, hbt_typ",
             ".lib cornerHBT.lib hbt_typ",
             "",
             f"vcc vcc 0 dc {c.vcc:g}"]
    for nx, density, key in pairs:
        lines += [f"vout{key} vcc c2_{key} dc 0",
                  f"vb2_{key} b2_{key} 0 dc {c.vce_off + SERVO_VBE_START:g}",
                  f"xq2_{key} c2_{key} b2_{key} mid{key} 0 {cell} Nx={nx}",
                  f"vic{key} mid{key} c1_{key} dc 0",
                  f"xq1_{key} c1_{key} b1_{key} 0 0 {cell} Nx={nx}",
                  f"vb1_{key} bias{key} 0 dc {SERVO_VBE_START:g}",
                  f"lfeed{key} bias{key} b1_{key} 1",
                  f"iin{key} 0 b1_{key} dc 0 ac 1"]
    lines += ["", ".control", "set num_threads=1"]
    for temp in temperatures:
        label = f"{temp:g}".replace(".", "p")
        lines += [f"option temp={temp:g}"]
        for nx, density, key in pairs:
            lines += [f"let vb1_{key} = {SERVO_VBE_START:g}",
                      f"let vb2_{key} = {c.vce_off + SERVO_VBE_START:g}",
                      f"alter vb1_{key} dc = vb1_{key}", f"alter vb2_{key} dc = vb2_{key}"]
        vt = 8.617e-5 * (temp + 273.15)
        lines += ["let step = 0", f"while step < {SERVO_STEPS}", "op"]
        for nx, density, key in pairs:
            target = density * nx
            # the slope of VBE against ln(IC) includes the drop on about 40 ohm / Nx
            slope = f"({vt:.5g} + abs(i(vic{key}))*{40.0 / nx:.5g})"
            lines += [f"let vb1_{key} = vb1_{key} + {slope}*ln({target:g}/abs(i(vic{key})))",
                      f"let vb2_{key} = vb2_{key} + ({c.vce_off:g} - v(mid{key}))",
                      f"alter vb1_{key} dc = vb1_{key}", f"alter vb2_{key} dc = vb2_{key}"]
        lines += ["let step = step + 1", "end", "op"]
        for nx, density, key in pairs:
            lines += [f"let ic{key}_{label} = i(vic{key})",
                      f"let mid{key}_{label} = v(mid{key})",
                      f"let vbe{key}_{label} = v(b1_{key})",
                      f"print ic{key}_{label} mid{key}_{label} vbe{key}_{label}"]
        lines += [f"ac lin 1 {c.f0:g} {c.f0:g}"]
        for nx, density, key in pairs:
            lines += [f"let gain{key}_{label} = db(i(vout{key}))",
                      f"print gain{key}_{label}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), pairs


# FIGURES
def switch_figures(log, corner, temp, nx_list, source):
    names = [f"{kind}{nx}" for nx in nx_list for kind in ("ron", "coff", "cbc", "cbe")]
    values = parse_values(log, names, source)
    figures = []
    for nx in nx_list:
        for kind, (low, high) in PLAUSIBLE.items():
            value = values[f"{kind}{nx}"] * (nx if kind == "ron" else 1 / nx)
            if not low <= value <= high:
                raise SpiceError(f"{source}: {kind}{nx} = {values[f'{kind}{nx}']:g} gives "
                                 f"{format_value(value, UNITS[kind])} per emitter, outside "
                                 f"{format_value(low, UNITS[kind])} to "
                                 f"{format_value(high, UNITS[kind])}")
        if values[f"coff{nx}"] <= values[f"cbc{nx}"]:
            raise SpiceError(f"{source}: coff{nx} is not larger than cbc{nx}, so CCS would "
                             "not be positive")
        figures.append(SwitchFigures(
            corner=corner, temp=temp, nx=nx, ron=values[f"ron{nx}"] * nx,
            coff=values[f"coff{nx}"] / nx, cbe=values[f"cbe{nx}"] / nx,
            cbc=values[f"cbc{nx}"] / nx))
    return figures


def drift_points(log, pairs, conditions, source, temperatures=DRIFT_TEMPERATURES):
    labels = [f"{temp:g}".replace(".", "p") for temp in temperatures]
    names = [f"{kind}{key}_{label}" for nx, density, key in pairs for label in labels
             for kind in ("ic", "mid", "vbe", "gain")]
    values = parse_values(log, names, source)
    points = []
    for nx, density, key in pairs:
        for temp, label in zip(temperatures, labels):
            held = values[f"ic{key}_{label}"] / (density * nx)
            if abs(held - 1) > SERVO_TOLERANCE:
                raise SpiceError(f"{source}: IC of the Nx = {nx} pair at "
                                 f"{density * 1e3:g} mA per emitter and {temp:g} C settled "
                                 f"at {held:.4f} of its target")
            if abs(values[f"mid{key}_{label}"] - conditions.vce_off) > 0.01:
                raise SpiceError(f"{source}: MID of the Nx = {nx} pair at "
                                 f"{density * 1e3:g} mA per emitter and {temp:g} C settled "
                                 f"at {values[f'mid{key}_{label}']:.3f} V")
        cold, hot = labels
        points.append(DriftPoint(nx=nx, density=density,
                                 vbe_cold=values[f"vbe{key}_{cold}"],
                                 vbe_hot=values[f"vbe{key}_{hot}"],
                                 gain_cold=values[f"gain{key}_{cold}"],
                                 gain_hot=values[f"gain{key}_{hot}"]))
    return points


def lowest_density(points, nx, limit=DRIFT_LIMIT):
    """Lowest density at which the drift first falls to the limit or below, or None."""
    for point in sorted((p for p in points if p.nx == nx), key=lambda p: p.density):
        if point.drift <= limit:
            return point
    return None


def characterise(cell, nx_list, work, conditions=Conditions(), drift=False,
                 corners=CORNERS, workers=None, stops=None):
    """Run every corner deck (and the drift deck) side by side; return the figures."""
    try:
        os.makedirs(work, exist_ok=True)
        run = tempfile.mkdtemp(prefix="switch-", dir=work)
        for name in [corner for corner, temp in corners] + (["drift"] if drift else []):
            os.makedirs(os.path.join(run, name))
    except OSError as error:
        raise SwitchError(f"no run folder in {work} ({error.strerror})") from None
    jobs = [(switch_deck(cell, corner, temp, nx_list, conditions), os.path.join(run, corner),
             "switch") for corner, temp in corners]
    pairs = None
    if drift:
        deck, pairs = drift_deck(cell, nx_list, conditions)
        jobs.append((deck, os.path.join(run, "drift"), "drift"))

    logs = run_decks(jobs, workers, stops)
    figures = []
    for (corner, temp), log, job in zip(corners, logs, jobs):
        figures += switch_figures(log, corner, temp, nx_list,
                                  os.path.join(job[1], "switch.log"))
    points = []
    if drift:
        points = drift_points(logs[-1], pairs, conditions, os.path.join(jobs[-1][1], "drift.log"))
    return run, figures, points


# REPORTS
def corners_text():
    return ", ".join(f"{corner} {temp:g} C" for corner, temp in CORNERS)


def conditions_text(cell, conditions):
    c = conditions
    return "\n".join([
        f"{cell} switch figures per emitter ({KIT}, cornerHBT {corners_text()})",
        f"  off state: VBE = {c.vbe_off:g} V, VCE = {c.vce_off:g} V; COFF, CBC and CBE from "
        f"the admittances at {format_value(c.f0, 'Hz')}",
        f"  on state: IB = {format_value(c.ib_on, 'A')} per emitter; rON = dVCE/dIC between "
        f"VCE = {c.vce_on_low:g} V and {c.vce_on_high:g} V",
        f"  limits at {format_value(c.f0, 'Hz')} with chi = {equations.CHI} "
        "(stacked Class-E paper, eq. (1) and (3))",
    ])


def figures_table(figures, conditions):
    rows = [("corner", "temp (C)", "Nx", "rON (ohm)", "COFF (fF)", "CBE (fF)", "CBC (fF)",
             "CCS (fF)", "omega_switch (rad/s)", "single (%)", "stacked (%)")]
    for f in figures:
        rows.append((f.corner, f"{f.temp:.0f}", str(f.nx), f"{f.ron:.1f}",
                     *(f"{value * 1e15:.3f}" for value in (f.coff, f.cbe, f.cbc, f.ccs)),
                     f"{f.omega_switch:.3e}",
                     f"{100 * equations.eta_single(conditions.omega, f.omega_switch):.1f}",
                     f"{100 * equations.eta_stacked(conditions.omega, f.omega_switch):.1f}"))
    return layout(rows)


def drift_table(points):
    rows = [("Nx", "IC per emitter (mA)", "VBE1 25 C (V)", "VBE1 75 C (V)", "|h21| 25 C (dB)",
             "|h21| 75 C (dB)", "drift (dB)")]
    for p in points:
        rows.append((str(p.nx), f"{p.density * 1e3:.1f}", f"{p.vbe_cold:.4f}",
                     f"{p.vbe_hot:.4f}", f"{p.gain_cold:.2f}", f"{p.gain_hot:.2f}",
                     f"{p.drift:.3f}"))
    lines = [layout(rows)]
    for nx in sorted({p.nx for p in points}):
        point = lowest_density(points, nx)
        if point is None:
            top = max(p.density for p in points if p.nx == nx)
            lines.append(f"Nx = {nx}: no density up to {format_value(top, 'A')} per emitter "
                         f"drifts {DRIFT_LIMIT} dB or less")
        else:
            lines.append(f"Nx = {nx}: the drift first falls to {DRIFT_LIMIT} dB or less at "
                         f"{format_value(point.density, 'A')} per emitter "
                         f"({point.drift:.3f} dB)")
    return "\n".join(lines)


def layout(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
                     for row in rows)


def figures_json(cell, figures, conditions, generator):
    return json.dumps({
        "generator": generator,
        "kit": KIT,
        "cell": cell,
        "conditions": asdict(conditions),
        "figures": [{key: rounded(value) for key, value in
                     dict(asdict(f), ccs=f.ccs, omega_switch=f.omega_switch).items()}
                    for f in figures],
        "units": {"temp": "C", "ron": "ohm per emitter", "coff": "F per emitter",
                  "cbe": "F per emitter", "cbc": "F per emitter", "ccs": "F per emitter",
                  "omega_switch": "rad/s"},
    }, indent=2) + "\n"


def rounded(value):
    return float(f"{value:.7g}") if isinstance(value, float) else value


def drift_csv(points, conditions, generator):
    c = conditions
    lines = [f"# made by {generator}",
             f"# hbt_typ; Q1/Q2 pair, IC held by the Q1 base voltage and MID by the Q2 base "
             f"voltage at {c.vce_off:g} V, Q2 collector at {c.vcc:g} V; gain is |h21| at "
             f"{format_value(c.f0, 'Hz')} with the Q2 collector ac-shorted; drift = gain at 25 C minus gain "
             f"at 75 C",
             "nx,ic_per_emitter_ma,vbe1_25c_v,vbe1_75c_v,gain_25c_db,gain_75c_db,drift_db"]
    for p in points:
        lines.append(f"{p.nx},{p.density * 1e3:g},{p.vbe_cold:.5f},{p.vbe_hot:.5f},"
                     f"{p.gain_cold:.4f},{p.gain_hot:.4f},{p.drift:.4f}")
    return "\n".join(lines) + "\n"


def drift_plot(points, path, generator):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for nx in sorted({p.nx for p in points}):
        mine = sorted((p for p in points if p.nx == nx), key=lambda p: p.density)
        axis.plot([p.density * 1e3 for p in mine], [p.drift for p in mine], marker="o",
                  label=f"Nx = {nx}")
    axis.axhline(1.0, color="red", linestyle="--", linewidth=1, label="gain_drift limit, 1.0 dB")
    axis.axhline(DRIFT_LIMIT, color="gray", linestyle=":", linewidth=1,
                 label=f"target of size, {DRIFT_LIMIT} dB")
    axis.set_xscale("log")
    axis.set_xlabel("quiescent collector current per emitter (mA)")
    axis.set_ylabel("gain drift 25 C to 75 C (dB)")
    axis.set_title("npn13G2 Q1/Q2 pair at constant IC, |h21| at 45 GHz, typ", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.text(0.01, 0.01, f"made by {generator}", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(path, format="png", metadata={"Software": None})
    plt.close(figure)
