from dataclasses import dataclass, field
import csv
import json
import math
import tomllib

from . import equations
from .files import read_text
from .quantities import (CMIM_AREA_CAPACITANCE, CMIM_EDGE_CAPACITANCE, CMIM_MIN_SIDE, CapCmim,
                         LoadResistance, ParameterError, Rppd, RPPD_HEAD,
                         RPPD_MIN_LENGTH, RPPD_SHEET, RPPD_WIDTH_GROWTH, SizeTarget,
                         format_value)
from .switch import CORNERS, PLAUSIBLE, SwitchFigures, layout as table

# NPN13G2 FIGURES OF THE SG13G2 PROCESS SPECIFICATION, SECTION 3.1 (per emitter,
# AE = 0.07 x 0.9 um2)
ICMAX = 3.5e-3                    # A, NPN13G2_ICMAX, maximum column
BVCBO = 3.8                       # V, NPN13G2_BVCBO, minimum column
BETA_TYP = 650                    # NPN13G2_BETA, typical column
BETA_MIN = 300                    # NPN13G2_BETA, minimum column

# IDEAL CLASS-E, 50 % DUTY, infinite feed inductance
CLASS_E_REACTANCE = 1.1525        # series excess reactance of the load, of R
CLASS_E_AC_SQUARE = 1.7446        # mean square of the switch voltage less VCC^2, of VCC^2

# CHOICES OF THE SOLVER
Q_INDUCTOR = 15.0                 # every lumped inductor, at f0
LOAD = 50.0                       # ohm
CHOKE_REACTANCE = 5.0             # of R, the feed inductor where no excess is left to tune
# Nothing in the switch figures predicts a large-signal gain, so the drive is set by a
# gain measured on the landed core. The figure carries the step dependence of ngspice's
# built-in VBIC code.
GAIN_DB = 8.7                     # dB, power gain with the input network, see GAIN_SOURCE
GAIN_SOURCE = ("measured, not predicted: the size study's probe of the landed core "
               "(studies/size_probe, ./run.sh sweep at T/200, typ) gave 8.7 dB at peak PAE")
POUT_MARGIN_DB = 1.0              # of Pout over the pout_sat limit, for --rload auto
DRIFT_MARGIN_DB = 0.1             # under the gain_drift limit, on the unit-cell study
VBE_OFF = -0.4                    # V, Q1 base-emitter voltage at the peak of MID
SKEW_WINDOW = (1 / 1.1, 1.1)      # off-state VCE ratio at every corner, for CMID
CMID_STEP = 0.05                  # CMID is searched in steps of this fraction of C11
CMID_MAX = 3.0
# The trap shorts RFIN at f0/2 with the external inductor, through the Q1 input caps,
# which are a few ohm there. Its value only sets that inductor, so it is fixed.
TRAP = CapCmim(8.1e-6, 8.1e-6)
CAP_CORNER = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}   # cornerCAP.lib, cap_carea
ROW_PLATE = 4.4e-6                # m, l of a cap that sits in a device row (CB, input)
PLATE_MAX = 12.0e-6               # m, widest C12 or CMID plate that the MID channel takes
COUPLING_RATIO = 5.0              # input cap over the instance's off-state input capacitance
DIVIDER_DROOP = 0.05              # V, of the Q2 base divider at the drive's base current
GRID = 0.01e-6                    # m, geometry rounding
VT = 8.617e-5 * 300.15            # V at 27 C
MAX_INSTANCES = 64                # per array, as the design file allows
AUTO_RANGE = (1.0, 50.0, 0.1)     # ohm, the loads that --rload auto weighs
DRIFT_TOLERANCE = 1e-3            # dB, drift column against its gain columns
F0_TOLERANCE = 1e-6               # relative, --f0 against the switch figures

# SPECIFICATION ROWS THAT SIZE PREDICTS, with the bound that it reads from the lock
ROWS = ("pout_sat", "pae_peak", "gain_at_peak_pae", "vcb_q1", "vcb_q2", "vce_ratio",
        "gain_drift")


class SizeError(ValueError):
    pass


# INPUT FILES
@dataclass(frozen=True)
class Limits:
    rows: dict                    # name: (min or None, max or None)
    path: str

    def low(self, name):
        return self.rows[name][0]

    def high(self, name):
        return self.rows[name][1]


def load_limits(path):
    data = read_toml(path)
    rows = {}
    spec = data.get("spec", [])
    for row in spec if isinstance(spec, list) else []:
        if isinstance(row, dict) and row.get("name") in ROWS:
            bounds = (row.get("min"), row.get("max"))
            for bound in bounds:
                if bound is not None and (isinstance(bound, bool)
                                          or not isinstance(bound, (int, float))
                                          or not math.isfinite(bound)):
                    raise SizeError(f"{path}: row {row['name']} has a bound that is not a number")
            if bounds == (None, None):
                raise SizeError(f"{path}: row {row['name']} has no bound")
            rows[row["name"]] = tuple(None if b is None else float(b) for b in bounds)
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise SizeError(f"{path}: the specification lacks the rows {', '.join(missing)}")
    return Limits(rows=rows, path=path)


def read_toml(path):
    try:
        return tomllib.loads(read_text(path, SizeError))
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: not valid TOML ({error})") from None


MADE_BY_SWITCH = "; make it with `make switch`"


@dataclass(frozen=True)
class SwitchData:
    f0: float
    figures: dict                 # (corner, nx): SwitchFigures
    path: str

    @property
    def nx_list(self):
        return sorted({nx for corner, nx in self.figures})

    def at(self, corner, nx):
        return self.figures[(corner, nx)]


def load_switch(path):
    try:
        data = json.loads(read_text(path, SizeError, MADE_BY_SWITCH))
    except json.JSONDecodeError as error:
        raise SizeError(f"{path}: not valid JSON ({error})") from None
    try:
        f0 = number(data["conditions"]["f0"])
        figures = {}
        for item in data["figures"]:
            values = {key: number(item[key]) for key in ("temp", "ron", "coff", "cbe", "cbc")}
            nx, corner = item["nx"], item["corner"]
            if not isinstance(nx, int) or isinstance(nx, bool) or not isinstance(corner, str):
                raise ValueError("a corner or Nx is garbled")
            figure = SwitchFigures(corner=corner, nx=nx, **values)
            for kind, (low, high) in PLAUSIBLE.items():
                if not low <= getattr(figure, kind) <= high:
                    raise ValueError(f"{kind} of {corner} Nx = {nx} is outside "
                                     f"{low:g} to {high:g}")
            if figure.coff <= figure.cbc:
                raise ValueError(f"coff of {corner} Nx = {nx} is not above cbc")
            if (corner, nx) in figures:
                raise ValueError(f"{corner} Nx = {nx} is listed twice")
            figures[(corner, nx)] = figure
    except (KeyError, TypeError, ValueError) as error:
        text = f"lacks {error}" if isinstance(error, KeyError) else str(error)
        raise SizeError(f"{path}: not a switch figure file ({text})") from None
    corners = [corner for corner, temp in CORNERS]
    nx_all = {nx for corner, nx in figures}
    gaps = [f"{corner} Nx = {nx}" for corner in corners for nx in sorted(nx_all)
            if (corner, nx) not in figures]
    if not figures or gaps:
        raise SizeError(f"{path}: figures missing for {', '.join(gaps) or 'every corner'}")
    return SwitchData(f0=f0, figures=figures, path=path)


def number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{value!r} is not a number")
    return float(value)


@dataclass(frozen=True)
class DriftRow:
    nx: int
    density: float                # A per emitter
    vbe_cold: float               # V at 25 C
    drift: float                  # dB


DRIFT_COLUMNS = ["nx", "ic_per_emitter_ma", "vbe1_25c_v", "vbe1_75c_v", "gain_25c_db",
                 "gain_75c_db", "drift_db"]


def load_drift(path):
    numbered = [(number, line) for number, line
                in enumerate(read_text(path, SizeError, MADE_BY_SWITCH).splitlines(), start=1)
                if line.strip() and not line.startswith("#")]
    table = [(number, next(csv.reader([line]), [])) for number, line in numbered]
    if not table or table[0][1] != DRIFT_COLUMNS:
        raise SizeError(f"{path}: the header is not {','.join(DRIFT_COLUMNS)}")
    rows = []
    for index, row in table[1:]:
        try:
            if len(row) != len(DRIFT_COLUMNS):
                raise ValueError
            nx = int(row[0])
            density, vbe, vbe_hot, cold, hot, drift = (float(value) for value in row[1:])
            if not (all(math.isfinite(v) for v in (density, vbe, vbe_hot, cold, hot, drift))
                    and density > 0):
                raise ValueError
        except ValueError:
            raise SizeError(f"{path}: line {index} is garbled ({','.join(row)})") from None
        if abs(drift - (cold - hot)) > DRIFT_TOLERANCE:
            raise SizeError(f"{path}: line {index} gives a drift of {drift:g} dB, while its "
                            f"gain columns differ by {cold - hot:.4f} dB")
        rows.append(DriftRow(nx=nx, density=density * 1e-3, vbe_cold=vbe, drift=drift))
    if not rows:
        raise SizeError(f"{path}: no data rows")
    return rows


def check_frequency(data, f0):
    """COFF and omega_switch hold at the frequency that switch took them at."""
    if abs(data.f0 - f0) > F0_TOLERANCE * f0:
        raise SizeError(f"{data.path}: the switch figures were taken at "
                        f"{format_value(data.f0, 'Hz')}, and --f0 is {format_value(f0, 'Hz')}")


# ONE DESIGN AT ONE LOAD
@dataclass(frozen=True)
class Chain:
    """Powers from the supply to the 50 ohm load, in W unless stated."""
    p_class_e: float              # ideal Class-E output at VCC and R
    scaling: float                # stack output over the ideal Class-E at VCC (1 for one switch)
    eta_collector: float          # efficiency limit at the switch figures
    p_switch_dc: float            # supply power the Class-E waveform draws
    p_rest: float                 # supply power of the quiescent current
    p_stack_dc: float             # the larger of the two
    p_rfout: float                # fundamental power into RFOUT
    p_feed: float                 # lost in the DC-feed inductor
    eta_output: float             # of the output network
    pout: float                   # into the 50 ohm load
    p_divider: float              # of the Q2 base divider
    gain_db: float
    pdc: float                    # every supply
    pin: float
    pae: float
    efficiency: float             # Pout over Pdc


@dataclass(frozen=True)
class Networks:
    c1: float                     # ideal Class-E shunt capacitance at RFOUT
    c_rfout: float                # what the stack presents at RFOUT in the off state
    c_excess: float               # c_rfout - c1, or 0
    c_added: float                # shunt cap to add at RFOUT where the stack has less than c1
    l_feed: float                 # DC-feed inductor at RFOUT
    q_match: float                # of the L section from 50 ohm to R
    l_series: float               # series inductor, RFOUT to the 50 ohm side
    c_shunt: float                # shunt capacitor at the 50 ohm side
    c_rfin: float                 # at RFIN, input caps in series with the Q1 inputs, off state
    l_input: float                # shunt inductor at RFIN that resonates c_rfin


@dataclass(frozen=True)
class Sized:
    target: SizeTarget
    r: float
    nx: int
    omega_switch: float           # rad/s, typ at Nx
    n1: int
    n2: int                       # 0 for one switch
    stacks: int
    x: float                      # of stacked Class-E paper eq. (2), from the drawn caps
    cmid_ratio: float             # CMID over C11
    c11: float                    # Q1's off-state collector capacitance
    c12: CapCmim | None
    cmid: CapCmim | None
    cb: CapCmim | None            # per Q2 instance
    coupling: CapCmim             # per Q1 instance
    ballast1: Rppd
    ballast2: Rppd | None
    divider_top: Rppd | None
    divider_bottom: Rppd | None
    density: float                # quiescent A per emitter
    drift: float                  # dB, unit cell at that density
    vb1: float                    # V at B1, behind the Q1 ballasts
    vb2: float                    # V at B2, behind the Q2 ballasts, 0 for one switch
    vbe_on: float                 # V, Q2 on-state VBE the bias is set for
    b2_swing: float               # Q2 base swing over MID swing, off state
    mid_share: float              # MID swing over OUT swing, off state, typ
    b2_share: float               # Q2 base swing over OUT swing
    mid_rest: float               # V, MID with no drive
    vbe_rest: float               # V, Q1 and Q2 VBE at the quiescent IC, 25 C
    vce_ratios: dict              # corner: off-state VCE2/VCE1
    vcb: dict                     # device: peak VCB over BVCBO
    idc: float                    # A, average stack current under drive
    i_peak: float                 # A, peak switch current
    chain: Chain
    chain_textbook: Chain         # the same with the textbook rON loss in place of chi
    networks: Networks
    limits: dict                  # corner: FrequencyLimit
    notes: tuple = field(default=())

    @property
    def emitters1(self):
        return self.n1 * self.nx

    @property
    def ic_avg(self):
        return self.idc / self.emitters1

    @property
    def ic_peak(self):
        return self.i_peak / self.emitters1


@dataclass(frozen=True)
class FrequencyLimit:
    stage: float                  # Hz, from what RFOUT sees per Q1 emitter
    single: float                 # Hz, one switch whose COFF alone meets C1
    c_rfout: float                # F per Q1 emitter at RFOUT, off state
    coff: float                   # F per emitter


def frequency_limits(target, data, nx, cmid_ratio):
    """Class-E frequency limit per corner, where the Q1 emitters for the peak current at
    ICMAX bring exactly C1 at RFOUT.

    For the stack, RFOUT sees CCS2, part of CBC2 and part of C12 per Q1 emitter, with the
    divider drawn per emitter as the solver draws it, and the stack's own supply current.
    """
    stacked = target.stack == 2
    cmid, c12, cb = divider_per_emitter(data.at("typ", nx), cmid_ratio)
    limits = {}
    for name, hbt, cap in SPLIT_CORNERS:
        if not stacked and hbt != cap:
            continue
        f = data.at(hbt, nx)
        if stacked:
            k = CAP_CORNER[cap]
            m, b = split_at(data, nx, 1, c12, cmid, cb, hbt, cap)
            c_rfout = rfout_capacitance(1, f, k * c12, m, b)
            scaling = equations.stack_pout_scaling(k * cb, f.cbe, k * c12) / 4
        else:
            c_rfout, scaling = f.coff, 1.0
        stage = equations.class_e_frequency_limit(target.vcc, ICMAX, c_rfout, scaling)
        single = equations.class_e_frequency_limit(target.vcc, ICMAX, f.coff)
        limits[name] = FrequencyLimit(stage=stage / (2 * math.pi), single=single / (2 * math.pi),
                                      c_rfout=c_rfout, coff=f.coff)
    return limits


def divider_per_emitter(typ, cmid_ratio):
    """CMID, C12 and CB per emitter from the typ figures: C12 = CMID + C11 + CBE2/2 and
    CB = CBE2 + 3 CBC2."""
    cmid = cmid_ratio * typ.coff
    return cmid, cmid + typ.coff + typ.cbe / 2, equations.cb_for_half_swing(typ.cbe, typ.cbc)


def rfout_capacitance(emitters, figures, c12, m, b):
    """Off-state charge at RFOUT per volt: CCS2, CBC2 against the Q2 base and C12
    against MID."""
    return emitters * (figures.ccs + (1 - b) * figures.cbc) + (1 - m) * c12


def off_state_split(c12, cmid, c11, cbe2, cbc2, cb):
    """MID and B2 swing as fractions of the OUT swing, by charge balance in the off state.

    At MID: C12 (1 - m) = (C11 + CMID) m + CBE2 (m - b).
    At B2:  CBC2 (1 - b) + CBE2 (m - b) = CB b.
    """
    b_of_m = (cbc2 / (cb + cbc2 + cbe2), cbe2 / (cb + cbc2 + cbe2))    # b = p + q m
    p, q = b_of_m
    m = (c12 + cbe2 * p) / (c12 + c11 + cmid + cbe2 - cbe2 * q)
    return m, p + q * m


def vce_ratio(m):
    return (1 - m) / m


def split_at(data, nx, emitters, c12, cmid, cb_total, hbt, cap):
    f = data.at(hbt, nx)
    k = CAP_CORNER[cap]
    return off_state_split(k * c12, k * cmid, emitters * f.coff, emitters * f.cbe,
                           emitters * f.cbc, k * cb_total)


# The crossed cap/hbt corners are the architecture's own corners; the locked
# ones move both together.
SPLIT_CORNERS = (("tt", "typ", "typ"), ("slow_hot", "wcs", "wcs"), ("fast_cold", "bcs", "bcs"),
                 ("cap_wcs_hbt_bcs", "bcs", "wcs"), ("cap_bcs_hbt_wcs", "wcs", "bcs"))


def cmid_for_skew(data, nx):
    """Smallest CMID, as a fraction of C11, whose VCE ratios at every corner of
    SPLIT_CORNERS, the crossed ones included, stay in SKEW_WINDOW.

    Per emitter, so the count drops out. C12 follows from charge balance at MID.
    """
    typ = data.at("typ", nx)
    steps = int(round(CMID_MAX / CMID_STEP))
    for step in range(steps + 1):
        ratio = step * CMID_STEP
        cmid, c12, cb = divider_per_emitter(typ, ratio)
        ratios = [vce_ratio(split_at(data, nx, 1, c12, cmid, cb, hbt, cap)[0])
                  for name, hbt, cap in SPLIT_CORNERS]
        if all(SKEW_WINDOW[0] <= value <= SKEW_WINDOW[1] for value in ratios):
            return ratio
    raise SizeError(f"no CMID up to {CMID_MAX:g} C11 keeps the off-state VCE ratio within "
                    f"{SKEW_WINDOW[0]:.3f} to {SKEW_WINDOW[1]:.3f} at all "
                    f"{len(SPLIT_CORNERS)} corners, the crossed ones included")


def quiescent(drift_rows, nx, limits):
    """Lowest density whose unit-cell drift is under the gain_drift limit by DRIFT_MARGIN_DB."""
    mine = sorted((row for row in drift_rows if row.nx == nx), key=lambda row: row.density)
    if not mine:
        raise SizeError(f"the drift study has no rows for Nx = {nx}")
    bound = limits.high("gain_drift") - DRIFT_MARGIN_DB
    for row in mine:
        if row.drift <= bound:
            return row
    best = min(mine, key=lambda row: row.drift)
    raise SizeError(f"no quiescent density of the drift study drifts {bound:g} dB or less "
                    f"at Nx = {nx} (the least is {best.drift:.3f} dB at "
                    f"{best.density * 1e3:g} mA per emitter)")


def vbe_at(drift_rows, nx, density):
    """Q1 VBE at 25 C for a current per emitter, by straight lines in ln(IC).

    Outside the study the nearest end is taken.
    """
    mine = sorted((row for row in drift_rows if row.nx == nx), key=lambda row: row.density)
    if density <= mine[0].density:
        return mine[0].vbe_cold
    for low, high in zip(mine, mine[1:]):
        if density <= high.density:
            share = math.log(density / low.density) / math.log(high.density / low.density)
            return low.vbe_cold + share * (high.vbe_cold - low.vbe_cold)
    return mine[-1].vbe_cold


def square_cap(capacitance):
    """cap_cmim w = l for a capacitance, w held to PLATE_MAX with l longer beyond it."""
    a, e = CMIM_AREA_CAPACITANCE, CMIM_EDGE_CAPACITANCE
    side = (-4 * e + math.sqrt(16 * e * e + 4 * a * capacitance)) / (2 * a)
    if side <= PLATE_MAX:
        return cap(side, side)
    return cap_of_width(capacitance, PLATE_MAX)


def cap_of_width(capacitance, width):
    return cap(width, cap_width(capacitance, width))


def row_cap(capacitance):
    """cap_cmim one device row high (l = ROW_PLATE, w from the capacitance), or a
    square one where that w would be under the kit's least side."""
    width = cap_width(capacitance, ROW_PLATE)
    if width < CMIM_MIN_SIDE:
        return square_cap(capacitance)
    return cap(width, ROW_PLATE)


def cap_width(capacitance, length):
    a, e = CMIM_AREA_CAPACITANCE, CMIM_EDGE_CAPACITANCE
    return (capacitance - 2 * e * length) / (a * length + 2 * e)


def cap(w, l):
    try:
        return CapCmim(w=grid(w), l=grid(l))
    except ParameterError as error:
        raise SizeError(f"no cap_cmim for the value asked ({error})") from None


RPPD_WIDTHS = (0.5e-6, 1e-6, 2e-6, 4e-6, 8e-6, 16e-6)


def resistor(resistance):
    """rppd of a resistance by the kit model's sheet and head figures, at the narrowest
    width of RPPD_WIDTHS whose length is not under the kit's least."""
    for width in RPPD_WIDTHS:
        w_eff = width + RPPD_WIDTH_GROWTH
        length = (resistance - 2 * RPPD_HEAD / width) * w_eff / RPPD_SHEET
        if length >= RPPD_MIN_LENGTH:
            try:
                return Rppd(w=width, l=grid(length))
            except ParameterError as error:
                raise SizeError(f"no rppd for {format_value(resistance, 'ohm')} "
                                f"({error})") from None
    raise SizeError(f"no rppd up to {RPPD_WIDTHS[-1] * 1e6:g} um wide is as low as "
                    f"{format_value(resistance, 'ohm')}")


def grid(value):
    return round(value / GRID) * GRID


def chain(target, r, scaling, eta_collector, c_excess, i_rest, p_divider, gain_db,
          q=Q_INDUCTOR, load=LOAD):
    """Pdc to the 50 ohm load at one R.

    The Class-E waveform at VCC and R sets the supply power, scaled by the stack
    (stacked Class-E paper, eq. (2)); the collector efficiency limit takes the
    switch loss; the DC-feed inductor that tunes out the excess capacitance loses
    the switch voltage's ac power in its parallel resistance Q w L; the low-pass L
    section from 50 ohm to R, with the Class-E excess reactance in its series
    inductor, loses X/(Q R) of what passes. The drive takes 1/G of Pout.
    """
    omega = target.omega
    p_class_e = equations.CLASS_E_LOAD * target.vcc ** 2 / r
    p_switch_dc = scaling * p_class_e
    p_rest = target.vcc * i_rest
    p_stack_dc = max(p_switch_dc, p_rest)
    p_rfout = eta_collector * p_switch_dc
    if c_excess > 0:
        p_feed = CLASS_E_AC_SQUARE * target.vcc ** 2 * omega * c_excess / q
    else:
        p_feed = CLASS_E_AC_SQUARE * target.vcc ** 2 / (q * CHOKE_REACTANCE * r)
    q_match = math.sqrt(load / r - 1)
    eta_output = 1 / (1 + (q_match + CLASS_E_REACTANCE) / q)
    pout = max(p_rfout - p_feed, 0.0) * eta_output
    pdc = p_stack_dc + p_divider
    gain = 10 ** (gain_db / 10)
    pin = pout / gain
    return Chain(p_class_e=p_class_e, scaling=scaling, eta_collector=eta_collector,
                 p_switch_dc=p_switch_dc, p_rest=p_rest, p_stack_dc=p_stack_dc,
                 p_rfout=p_rfout, p_feed=p_feed, eta_output=eta_output, pout=pout,
                 p_divider=p_divider, gain_db=gain_db, pdc=pdc, pin=pin,
                 pae=(pout - pin) / pdc, efficiency=pout / pdc)


def solve(target, r, data, drift_rows, limits, nx, gain_db=GAIN_DB):
    """The design at one load R with Nx emitters per instance, at typ."""
    LoadResistance(r=r)
    omega = target.omega
    typ = data.at("typ", nx)
    stacked = target.stack == 2
    notes = []

    # 4. OFF-STATE DIVIDER PER EMITTER, so that the stack scaling is known first
    if stacked:
        cmid_ratio = cmid_for_skew(data, nx)
        _, c12_e, cb_e = divider_per_emitter(typ, cmid_ratio)
        scaling = equations.stack_pout_scaling(cb_e, typ.cbe, c12_e) / 4
        eta = equations.eta_stacked(omega, typ.omega_switch)
    else:
        cmid_ratio, scaling = 0.0, 1.0
        eta = equations.eta_single(omega, typ.omega_switch)
    if eta <= 0:
        raise SizeError(f"the {'stacked ' if stacked else ''}efficiency limit at "
                        f"{format_value(target.f0, 'Hz')} is {eta * 100:.0f} %: the switch "
                        "figures give no Class-E stage there")

    # 2. Q1 FROM THE PEAK CURRENT
    idc = scaling * equations.CLASS_E_LOAD * target.vcc / r
    i_peak = equations.CLASS_E_PEAK_CURRENT * idc
    emitters = math.ceil(i_peak / ICMAX - 1e-9)
    n1 = math.ceil(emitters / nx)
    stacks = math.ceil(n1 / MAX_INSTANCES)
    if stacks > 1:
        notes.append(f"{n1} instances exceed the {MAX_INSTANCES} of one array: {stacks} stacks "
                     f"in parallel, each at {format_value(r * stacks, 'ohm')}, would carry it")
    n2 = n1 if stacked else 0
    count = n1 * nx

    # quiescent density from the drift study, and the bias
    row = quiescent(drift_rows, nx, limits)
    i_rest = row.density * count
    ib_rest = row.density * nx / BETA_TYP                      # per instance
    ballast1 = resistor(VT / ib_rest)
    vb1 = row.vbe_cold + ib_rest * ballast1.resistance

    c11 = count * typ.coff
    coupling = row_cap(COUPLING_RATIO * nx * (typ.cbe + typ.cbc))
    if stacked:
        cmid = square_cap(cmid_ratio * c11) if cmid_ratio > 0 else None
        cmid_value = cmid.capacitance if cmid else 0.0
        c12 = square_cap(cmid_value + c11 + count * typ.cbe / 2)
        cb = row_cap(nx * cb_e)
        x = equations.stack_x(n2 * cb.capacitance, count * typ.cbe, c12.capacitance)
        scaling_drawn = equations.stack_pout_scaling(n2 * cb.capacitance, count * typ.cbe,
                                                     c12.capacitance) / 4
        idc = scaling_drawn * equations.CLASS_E_LOAD * target.vcc / r
        m, b = off_state_split(c12.capacitance, cmid_value, c11, count * typ.cbe,
                               count * typ.cbc, n2 * cb.capacitance)
        ratios = {name: vce_ratio(split_at(data, nx, count, c12.capacitance, cmid_value,
                                           n2 * cb.capacitance, hbt, cap)[0])
                  for name, hbt, cap in SPLIT_CORNERS}
        b2_swing = b / m
        # Q2's VBE averages VBE_on - (m - b) VCC over a cycle and MID averages m VCC,
        # so the base sits at VBE_on + b VCC.
        vbe_on = vbe_at(drift_rows, nx, 2 * idc / count)
        ib2 = idc / n2 / BETA_TYP                               # per instance, under drive
        ballast2 = resistor(VT / ib_rest)
        top, bottom, i_divider, vb2 = divider(
            target.vcc, vbe_on + b * target.vcc + ib2 * ballast2.resistance,
            idc / stacks / BETA_TYP, idc / stacks / BETA_MIN)
        p_divider = stacks * target.vcc * i_divider
        # at rest Q2 is a cascode, so MID sits a quiescent VBE under its base
        ib2_rest = row.density * count / stacks / BETA_TYP
        b2_rest = (target.vcc * bottom.resistance - ib2_rest * top.resistance
                   * bottom.resistance) / (top.resistance + bottom.resistance)
        mid_rest = b2_rest - ib_rest * ballast2.resistance - row.vbe_cold
        v_peak = equations.CLASS_E_PEAK_VOLTAGE * target.vcc
        swing = v_peak - target.vcc
        vce1 = m * target.vcc + m * swing
        ratios["tt, MID at its rest level"] = vce_ratio((mid_rest + m * swing) / v_peak)
        vcb = {"Q1": (vce1 - VBE_OFF) / BVCBO,
               "Q2": (v_peak - (vb2 - ib2 * ballast2.resistance + b * swing)) / BVCBO}
        c_rfout = rfout_capacitance(count, typ, c12.capacitance, m, b)
    else:
        cmid = c12 = cb = ballast2 = top = bottom = None
        x, scaling_drawn, b2_swing, vb2, vbe_on, p_divider = 0.0, 1.0, 0.0, 0.0, 0.0, 0.0
        mid_rest = 0.0
        m, b = 1.0, 0.0
        ratios = {}
        v_peak = equations.CLASS_E_PEAK_VOLTAGE * target.vcc
        vcb = {"Q1": (v_peak - VBE_OFF) / BVCBO}
        c_rfout = c11

    # 3. EXCESS SHUNT CAPACITANCE AT RFOUT
    c1 = equations.CLASS_E_SHUNT / (omega * r)
    c_excess = max(c_rfout - c1, 0.0)
    c_added = max(c1 - c_rfout, 0.0)
    l_feed = 1 / (omega ** 2 * c_excess) if c_excess > 0 else CHOKE_REACTANCE * r / omega
    q_match = math.sqrt(LOAD / r - 1)
    c_rfin = series(n1 * coupling.capacitance, count * (typ.cbe + typ.cbc))
    networks = Networks(c1=c1, c_rfout=c_rfout, c_excess=c_excess, c_added=c_added,
                        l_feed=l_feed, q_match=q_match,
                        l_series=(q_match + CLASS_E_REACTANCE) * r / omega,
                        c_shunt=q_match / (omega * LOAD), c_rfin=c_rfin,
                        l_input=1 / (omega ** 2 * c_rfin))

    # 5. THE CHAIN, with the drawn caps
    power = chain(target, r, scaling_drawn, eta, c_excess, i_rest, p_divider, gain_db)
    r_on = typ.ron / count * (2 if stacked else 1)
    textbook = chain(target, r, scaling_drawn, equations.eta_ron(r_on, r), c_excess, i_rest,
                     p_divider, gain_db)
    return Sized(target=target, r=r, nx=nx, omega_switch=typ.omega_switch, n1=n1, n2=n2,
                 stacks=stacks, x=x, cmid_ratio=cmid_ratio, c11=c11, c12=c12, cmid=cmid, cb=cb,
                 coupling=coupling, ballast1=ballast1, ballast2=ballast2,
                 divider_top=top, divider_bottom=bottom, density=row.density,
                 drift=row.drift, vb1=vb1, vb2=vb2, vbe_on=vbe_on, b2_swing=b2_swing,
                 mid_share=m, b2_share=b, mid_rest=mid_rest,
                 vbe_rest=row.vbe_cold,
                 vce_ratios=ratios, vcb=vcb, idc=idc,
                 i_peak=equations.CLASS_E_PEAK_CURRENT * idc, chain=power,
                 chain_textbook=textbook,
                 networks=networks, limits=frequency_limits(target, data, nx, cmid_ratio),
                 notes=tuple(notes))


def series(a, b):
    return a * b / (a + b)


def divider(vcc, v_node, i_typical, i_most):
    """rppd pair from VCC to the node and the node to ground, and the node voltage
    as drawn at the typical base current.

    Its source resistance drops DIVIDER_DROOP at the largest base current (least
    beta), and its open-circuit voltage sits above the node by the typical drop.
    """
    r_th = DIVIDER_DROOP / i_most
    ratio = (v_node + i_typical * r_th) / vcc
    if not 0 < ratio < 1:
        raise SizeError(f"the Q2 base needs {v_node:.3f} V, which a divider from "
                        f"VCC = {vcc:g} V cannot give with {DIVIDER_DROOP * 1e3:g} mV of droop")
    top = resistor(r_th / ratio)
    bottom = resistor(r_th / (1 - ratio))
    total = top.resistance + bottom.resistance
    drawn = (vcc * bottom.resistance - i_typical * top.resistance * bottom.resistance) / total
    return top, bottom, vcc / total, drawn


# PICKS
def best(candidates, key):
    """The candidate with the greatest key; the first of equal ones."""
    chosen = None
    for candidate in candidates:
        if chosen is None or key(candidate) > key(chosen):
            chosen = candidate
    if chosen is None:
        raise SizeError("no candidate to choose from")
    return chosen


def worst_device(vcb):
    """(device, fraction of BVCBO) of the device nearest breakdown; the first of equal ones."""
    return best(vcb.items(), key=lambda item: item[1])


def pout_dbm(sized):
    return dbm(sized.chain.pout)


def dbm(watts):
    return 10 * math.log10(watts / 1e-3) if watts > 0 else -math.inf


def at_load(target, r, data, drift_rows, limits, gain_db=GAIN_DB):
    """The best Nx of the switch figures at one R, by predicted PAE."""
    designs = [solve(target, r, data, drift_rows, limits, nx, gain_db) for nx in data.nx_list]
    return best(designs, key=lambda sized: sized.chain.pae)


def load_count(start, stop, step):
    return int(math.floor((stop - start) / step + 1e-9)) + 1


def load_range(start, stop, step):
    """Loads from start in steps up to stop, which is included where a step lands on it."""
    return [round(start + index * step, 9) for index in range(load_count(start, stop, step))]


def auto(target, data, drift_rows, limits, gain_db=GAIN_DB, loads=None):
    """Highest predicted PAE among the loads with POUT_MARGIN_DB over the pout_sat limit."""
    wanted = limits.low("pout_sat") + POUT_MARGIN_DB
    designs = [at_load(target, r, data, drift_rows, limits, gain_db)
               for r in (loads or load_range(*AUTO_RANGE))]
    fit = [sized for sized in designs if pout_dbm(sized) >= wanted - 1e-9]
    if not fit:
        top = best(designs, key=pout_dbm)
        raise SizeError(f"no load from {designs[0].r:g} to {designs[-1].r:g} ohm gives "
                        f"{wanted:g} dBm at 50 ohm (the most is {pout_dbm(top):.2f} dBm at "
                        f"{top.r:g} ohm)")
    single = [sized for sized in fit if sized.stacks == 1]
    return best(single or fit, key=lambda sized: sized.chain.pae)


# REPORT
def um(value):
    return f"{value * 1e6:.2f} um"


def cap_text(part):
    return f"cap_cmim w {um(part.w)} l {um(part.l)}"


def res_text(part):
    return f"rppd w {um(part.w)} l {um(part.l)}"


def mw(watts):
    return f"{watts * 1e3:.1f} mW"


def report(sized, limits, sources, gain_source=GAIN_SOURCE):
    """The text that size prints, from the frequency limit to the margins."""
    t, n, c = sized.target, sized.networks, sized.chain
    stacked = t.stack == 2
    f0 = format_value(t.f0, "Hz")
    kind = "double stack" if stacked else "single switch (plain Class-E, for comparison)"
    lines = [f"size: {kind} at {f0} from {t.vcc:g} V into {LOAD:g} ohm, "
             f"R = {sized.r:g} ohm at the stack",
             f"  switch figures {sources['switch']} (typ unless named), drift study "
             f"{sources['drift']}, limits {sources['limits']}",
             f"  npn13G2: ICMAX {ICMAX * 1e3:g} mA, BVCBO {BVCBO:g} V (least), beta {BETA_TYP} "
             f"typical and {BETA_MIN} least (SG13G2 Process Specification, section 3.1)",
             ""]

    under = all(limit.stage < t.f0 for limit in sized.limits.values())
    what = "stack" if stacked else "switch"
    lines += [f"1. Class-E frequency limit at Nx = {sized.nx} (R drops out), where the Q1 "
              f"emitters for the peak current at ICMAX bring exactly C1 at RFOUT; "
              + (f"under {f0} at every corner, so the {what} runs with excess shunt "
                 "capacitance" if under else f"not under {f0} at every corner")]
    rows = [("corner", "RFOUT per Q1 emitter", "limit of the stack", "COFF per emitter",
             "limit of one switch")] if stacked else [("corner", "COFF per emitter", "limit")]
    for corner, limit in sized.limits.items():
        one = (f"{limit.coff * 1e15:.3f} fF", f"{limit.single / 1e9:.2f} GHz")
        rows.append((corner, f"{limit.c_rfout * 1e15:.3f} fF", f"{limit.stage / 1e9:.2f} GHz")
                    + one if stacked else (corner,) + one)
    lines += [indent(table(rows))]
    lines += [f"2. Q1 from the peak current: Idc {sized.idc * 1e3:.1f} mA and peak "
              f"{sized.i_peak * 1e3:.1f} mA need {sized.emitters1} emitters "
              f"({sized.n1} x Nx = {sized.nx}); per emitter {sized.ic_avg * 1e3:.3f} mA average "
              f"and {sized.ic_peak * 1e3:.3f} mA peak against ICMAX {ICMAX * 1e3:g} mA"]
    if n.c_excess > 0:
        lines += [f"3. RFOUT: the stack presents {format_value(n.c_rfout, 'F')} in the off state "
                  f"against C1 = {format_value(n.c1, 'F')}; the DC-feed inductor "
                  f"{format_value(n.l_feed, 'H')} tunes out the {format_value(n.c_excess, 'F')} "
                  f"excess and loses {mw(c.p_feed)} at Q = {Q_INDUCTOR:g}"]
    else:
        lines += [f"3. RFOUT: the stack presents {format_value(n.c_rfout, 'F')} against C1 = "
                  f"{format_value(n.c1, 'F')}; {format_value(n.c_added, 'F')} is added at RFOUT "
                  f"and the feed is a choke of {CHOKE_REACTANCE:g} R "
                  f"({format_value(n.l_feed, 'H')}), losing {mw(c.p_feed)} at Q = {Q_INDUCTOR:g}"]
    if stacked:
        ratios = sized.vce_ratios
        split = [ratios[name] for name, hbt, cap_corner in SPLIT_CORNERS]
        lines += [f"4. off-state divider: CMID = {sized.cmid_ratio:.2f} C11 (C11 = "
                  f"{format_value(sized.c11, 'F')}) keeps the VCE ratio at all "
                  f"{len(SPLIT_CORNERS)} corners within {SKEW_WINDOW[0]:.3f} to "
                  f"{SKEW_WINDOW[1]:.3f} ({min(split):.3f} to {max(split):.3f}); "
                  f"C12 = CMID + C11 + CBE2/2, CB = CBE2 + 3 CBC2 per "
                  f"instance; x = {sized.x:.3f}, so the stack gives {c.scaling:.3f} of the ideal "
                  f"Class-E power at VCC (stacked Class-E paper, eq. (2))"]
    else:
        lines += ["4. off-state divider: none, one switch"]
    lines += [f"5. chain from the supply to the {LOAD:g} ohm load, below", ""]

    rows = [("item", "value", "drawn as")]
    rows.append(("Q1", f"{sized.n1} x Nx = {sized.nx}", f"{sized.n1} npn13G2, "
                 f"{sized.emitters1} emitters"))
    if stacked:
        rows.append(("Q2", f"{sized.n2} x Nx = {sized.nx}", f"{sized.n2} npn13G2"))
        rows.append(("C12", format_value(sized.c12.capacitance, "F"), cap_text(sized.c12)))
        if sized.cmid:
            rows.append(("CMID", format_value(sized.cmid.capacitance, "F"), cap_text(sized.cmid)))
        rows.append(("CB, each Q2", format_value(sized.cb.capacitance, "F"), cap_text(sized.cb)))
    rows.append(("input cap, each Q1", format_value(sized.coupling.capacitance, "F"),
                 cap_text(sized.coupling)))
    rows.append(("ballast, each Q1", format_value(sized.ballast1.resistance, "ohm"),
                 res_text(sized.ballast1)))
    if stacked:
        rows.append(("ballast, each Q2", format_value(sized.ballast2.resistance, "ohm"),
                     res_text(sized.ballast2)))
        rows.append(("divider, VCC to B2", format_value(sized.divider_top.resistance, "ohm"),
                     res_text(sized.divider_top)))
        rows.append(("divider, B2 to VSS", format_value(sized.divider_bottom.resistance, "ohm"),
                     res_text(sized.divider_bottom)))
    rows.append(("VB1 at B1", f"{sized.vb1:.3f} V", "VBE at the quiescent IC, 25 C, "
                 "plus VT on the ballast"))
    if stacked:
        rows.append(("VB2 at B2", f"{sized.vb2:.3f} V", f"VBE on ({sized.vbe_on:.3f} V) "
                     f"+ {sized.b2_share:.3f} VCC + ballast drop"))
    if stacked:
        rows.append(("MID at rest", f"{sized.mid_rest:.3f} V", "B2 less the ballast drop and "
                     f"VBE2 at the quiescent IC; Q1's VCB at rest "
                     f"{sized.mid_rest - sized.vbe_rest:+.3f} V"))
    rows.append(("quiescent IC", f"{sized.density * 1e3:g} mA per emitter",
                 f"{sized.density * sized.emitters1 * 1e3:.1f} mA, {mw(c.p_rest)} at rest; "
                 f"unit-cell drift {sized.drift:.3f} dB"))
    if stacked:
        rows.append(("B2 swing over MID", f"{sized.b2_swing:.3f}", "off state, typ"))
    worst, _ = worst_device(sized.vcb)
    for device, fraction in sized.vcb.items():
        rows.append((f"peak VCB {device}", f"{fraction * BVCBO:.2f} V",
                     f"{fraction:.3f} of BVCBO" + (", nearest breakdown" if device == worst
                                                    else "")))
    rows.append(("R at the stack", f"{sized.r:g} ohm", f"L section from {LOAD:g} ohm, "
                 f"Q = {n.q_match:.2f}"))
    lines += [table(rows), ""]

    rows = [("network", "element", "value")]
    if n.c_excess > 0:
        rows.append(("RFOUT", "DC-feed inductor to VCC", format_value(n.l_feed, "H")))
    else:
        rows.append(("RFOUT", "choke to VCC", format_value(n.l_feed, "H")))
        rows.append(("RFOUT", "added shunt capacitance", format_value(n.c_added, "F")))
    rows.append(("output", "series inductor, RFOUT to load", format_value(n.l_series, "H")))
    rows.append(("output", "shunt capacitor at the load", format_value(n.c_shunt, "F")))
    rows.append(("input", "shunt inductor at RFIN", format_value(n.l_input, "H")))
    lines += [table(rows),
              f"  inductors are lumped with a parallel Q w L, Q = {Q_INDUCTOR:g} at f0; the "
              f"input inductor resonates {format_value(n.c_rfin, 'F')} (input caps in series "
              "with the off-state Q1 inputs), and its match to 50 ohm is left to the bench", ""]

    tb = sized.chain_textbook
    rows = [("chain", "chi (paper, eq. (3))", "1 - 1.365 rON/R")]
    rows.append(("collector efficiency", pct(c.eta_collector), pct(tb.eta_collector)))
    rows.append(("supply, Class-E waveform", mw(c.p_switch_dc), mw(tb.p_switch_dc)))
    rows.append(("supply, quiescent at rest", mw(c.p_rest), mw(tb.p_rest)))
    rows.append(("supply, Q2 base divider", mw(c.p_divider), mw(tb.p_divider)))
    rows.append(("Pdc", mw(c.pdc), mw(tb.pdc)))
    rows.append(("fundamental into RFOUT", mw(c.p_rfout), mw(tb.p_rfout)))
    rows.append(("lost in the DC-feed inductor", mw(c.p_feed), mw(tb.p_feed)))
    rows.append(("output network efficiency", pct(c.eta_output), pct(tb.eta_output)))
    rows.append(("Pout at 50 ohm", f"{mw(c.pout)} = {dbm(c.pout):.2f} dBm",
                 f"{mw(tb.pout)} = {dbm(tb.pout):.2f} dBm"))
    rows.append((f"drive at {c.gain_db:g} dB of gain", mw(c.pin), mw(tb.pin)))
    rows.append(("Pout over the Class-E supply", pct(c.pout / c.p_switch_dc),
                 pct(tb.pout / tb.p_switch_dc)))
    rows.append(("efficiency Pout/Pdc", pct(c.efficiency), pct(tb.efficiency)))
    rows.append(("PAE", pct(c.pae), pct(tb.pae)))
    source = gain_source if c.gain_db == GAIN_DB else "given with --gain, not predicted"
    lines += [table(rows),
              f"  the gain is {c.gain_db:g} dB, {source}; the quiescent current counts "
              "where it exceeds the Class-E current; the second column takes the collector "
              "efficiency as 1 - 1.365 rON/R with rON of the sized switches", ""]

    rows = margins(sized, limits)
    lines += [margin_table(rows)]
    lines += [f"note: {note}" for note in sized.notes]
    return "\n".join(lines)


def indent(text, by="   "):
    return "\n".join(by + line for line in text.splitlines())


def pct(value):
    return f"{value * 100:.1f} %"


@dataclass(frozen=True)
class Margin:
    row: str
    predicted: str
    limit: str
    margin: str
    met: bool | None              # None where size does not predict the row


def margins(sized, limits):
    """One row per limit that size predicts, with its margin; a negative margin misses."""
    c = sized.chain
    rows = []

    def add(row, predicted, limit, margin, text):
        rows.append(Margin(row, predicted, limit, text.format(margin), margin >= 0))

    pout, low = dbm(c.pout), limits.low("pout_sat")
    add("pout_sat", f"{pout:.2f} dBm", f">= {low:g} dBm", pout - low, "{:+.2f} dB")
    pae, low = c.pae * 100, limits.low("pae_peak")
    add("pae_peak", f"{pae:.1f} %", f">= {low:g} %", pae - low, "{:+.1f} points")
    rows.append(Margin("gain_at_peak_pae", f"{c.gain_db:g} dB (not predicted)",
                       f">= {limits.low('gain_at_peak_pae'):g} dB", "not predicted", None))
    for device, fraction in sized.vcb.items():
        name = f"vcb_{device.lower()}"
        high = limits.high(name)
        add(name, f"{fraction:.3f}", f"<= {high:g} of BVCBO", high - fraction, "{:+.3f}")
    if sized.vce_ratios:
        low, high = limits.low("vce_ratio"), limits.high("vce_ratio")
        for corner, ratio in sized.vce_ratios.items():
            how = "(MID dc at rest)" if "rest" in corner else "(off-state split)"
            add(f"vce_ratio {corner}", f"{ratio:.3f} {how}", f"{low:g} to {high:g}",
                min(ratio - low, high - ratio), "{:+.3f}")
    bound = limits.high("gain_drift")
    add("gain_drift", f"{sized.drift:.3f} dB (unit cell)", f"<= {bound:g} dB",
        bound - sized.drift, "{:+.3f} dB")
    add("ic_avg_per_emitter", f"{sized.ic_avg * 1e3:.3f} mA", f"<= ICMAX {ICMAX * 1e3:g} mA",
        (ICMAX - sized.ic_avg) * 1e3, "{:+.3f} mA")
    add("ic_peak_per_emitter", f"{sized.ic_peak * 1e3:.3f} mA",
        f"<= ICMAX {ICMAX * 1e3:g} mA (sizing rule)", (ICMAX - sized.ic_peak) * 1e3,
        "{:+.3f} mA")
    if sized.target.stack == 2:
        add("b2_swing_ratio", f"{sized.b2_swing:.3f}", "0.5 +/- 0.1 (project goal)",
            0.1 - abs(sized.b2_swing - 0.5), "{:+.3f}")
    return rows


def missed(rows):
    return [row.row for row in rows if row.met is False]


def margin_table(rows):
    lines = [("row", "predicted", "limit", "margin", "")]
    lines += [(row.row, row.predicted, row.limit, row.margin, "FAIL" if row.met is False else "")
              for row in rows]
    return table(lines)


def verdict(rows):
    """The last line of the report."""
    names = missed(rows)
    judged = sum(row.met is not None for row in rows)
    if not names:
        return f"size: all {judged} predicted rows are met"
    return (f"size: {len(names)} of {judged} predicted rows missed: " + "; ".join(names))


# PROPOSAL
def toml_number(value):
    return f"{value * 1e6:.2f}e-6"


def toml_pair(part):
    return f"{{w = {toml_number(part.w)}, l = {toml_number(part.l)}}}"


def proposal(sized, generator, missing=()):
    """The design file that the solver proposes, in the form of design/stack_pa.toml."""
    if sized.target.stack != 2:
        raise SizeError("the design file draws a double stack, so --out needs --stack 2")
    if sized.stacks != 1:
        raise SizeError(f"the design file draws one stack, and this load needs {sized.stacks}")
    if sized.cmid is None:
        raise SizeError("the design file draws a CMID, and the solver chose none")
    c = sized.chain
    f0 = format_value(sized.target.f0, "Hz")
    return "\n".join([
        f"# made by {generator}",
        f"# The solver's proposal at R = {sized.r:g} ohm, {f0}, VCC = {sized.target.vcc:g} V: "
        f"Pout {dbm(c.pout):.2f} dBm and PAE",
        f"# {c.pae * 100:.1f} % predicted. Values are in SI base units. Hand changes go into "
        "[override], one line each",
        "# with its reason.",
    ] + ([f"# The prediction misses: {'; '.join(missing)}."] if missing else []) + [
        "",
        'kit = "ihp-sg13g2"',
        "",
        "# Q1, the driven switch, sized from the peak current at ICMAX. Each instance has its",
        "# own input cap and its own ballast in the dc feed from B1.",
        "[q1]",
        f"instances = {sized.n1}",
        f"nx = {sized.nx}",
        f"ballast = {toml_pair(sized.ballast1)}"
        f"{comment(format_value(sized.ballast1.resistance, 'ohm'))}",
        f"coupling = {toml_pair(sized.coupling)}"
        f"{comment(format_value(sized.coupling.capacitance, 'F'))}",
        "",
        "# Q2, the stacked switch. CB = CBE2 + 3 CBC2 for each instance.",
        "[q2]",
        f"instances = {sized.n2}",
        f"nx = {sized.nx}",
        f"ballast = {toml_pair(sized.ballast2)}"
        f"{comment(format_value(sized.ballast2.resistance, 'ohm'))}",
        f"cb = {toml_pair(sized.cb)}{comment(format_value(sized.cb.capacitance, 'F'))}",
        "",
        f"# Off-state split: C12 = CMID + C11 + CBE2/2, CMID = {sized.cmid_ratio:.2f} C11.",
        "[c12]",
        f"w = {toml_number(sized.c12.w)}",
        f"l = {toml_number(sized.c12.l)}{comment(format_value(sized.c12.capacitance, 'F'))}",
        "",
        "[cmid]",
    ] + ([f"w = {toml_number(sized.cmid.w)}",
          f"l = {toml_number(sized.cmid.l)}{comment(format_value(sized.cmid.capacitance, 'F'))}"]
         if sized.cmid else []) + [
        "",
        f"# Q2 base bias, VCC to B2 to VSS: VB2 = {sized.vb2:.3f} V under drive.",
        "[divider]",
        f"top = {toml_pair(sized.divider_top)}"
        f"{comment(format_value(sized.divider_top.resistance, 'ohm'))}",
        f"bottom = {toml_pair(sized.divider_bottom)}"
        f"{comment(format_value(sized.divider_bottom.resistance, 'ohm'))}",
        "",
        "# Half-harmonic trap from RFIN to TRAP, in series with the external inductor.",
        "[trap]",
        f"w = {toml_number(TRAP.w)}",
        f"l = {toml_number(TRAP.l)}{comment(format_value(TRAP.capacitance, 'F'))}",
        "",
        "[geometry]",
        "ring_overlap = 0.5e-6",
        "channel = 14e-6",
        "margin = 2e-6",
        "",
        "[override]",
        "",
    ])


def comment(text):
    return f"    # {text}"
