from dataclasses import dataclass, field
import math
import os
import re

import numpy as np

from .bench import ROOT, waves_of
from .waves import (MeasureError, Unsettled, Void, dbm, harmonic, power, resample, settling,
                    vector)

F0 = 45e9
PER_PERIOD = 200                  # resampled points a period
WINDOW = 20                       # last periods, for every figure of a point
GROUP = 10                        # periods a group, for the settling fit
POUT_TO_COME_DB = 0.05
MID_TO_COME_V = 5e-3
PDC_AGREEMENT = 0.01              # of the total DC power
WINDOW_SLACK = 0.01               # periods, two steps of T/200
TAUS = np.geomspace(2.0, 2000.0, 120)   # periods, the settling fits tried
ON_LEVEL = 0.1                    # of the Q2 current's swing, where Q2 turns on
TRACE = 2                         # last periods kept for the waveform picture

SOURCE_OHMS = 50.0

# source: the node that it holds up
SOURCES = {"vcc": "vcc", "vlv": "vdd_lv", "vb1": "vb1"}

# DRIVE PLAN, available power at the source in dBm
COARSE = (-5.0, -1.0, 3.0, 7.0, 11.0)
COARSE_STEP = 4.0
PAST_PEAK = 3.0
LOWEST = COARSE[0]
HIGHEST = 23.0
FINE_STEP = 0.5
FINE_ROUNDS = 3                   # runs of FINE_STEP after the first, to surround the peak
STAGES = 4                        # checkpoints of a run, at PERIODS times 1, 2, 4 and 8


@dataclass(frozen=True)
class Point:
    pav_dbm: float
    periods: int
    pin: float                    # W, fundamental into the input network
    pout: float                   # W, fundamental into the load
    pdc: float                    # W, every supply and forcing source, from the FFT
    pdc_ngspice: float            # W, the same from ngspice's averages
    vcb_q1: float                 # V, peak of any Q1 device
    vcb_q2: float
    vce_q1: float                 # V, peak
    vce_q2: float
    vbc_forward: float            # V, largest of any device, at its terminals
    vbc_internal: float           # V, largest of the model's own junction voltage
    pout_to_come_db: float
    mid_to_come_v: float
    p_vcc: float                  # W, VCC's share of pdc
    vcc: float                    # V, mean
    choke_drop: float             # V, mean from VCC to RFOUT
    ic_avg_emitter: float         # A, mean collector current of the most loaded Q1 emitter
    ic_peak_emitter: float        # A
    zvs: float                    # V(RFOUT) where Q2 turns on, over its peak
    zin: complex                  # ohm, into the input network at f0
    thermal: dict = field(default_factory=dict, compare=False)   # node: mean rise in K
    levels: dict = field(default_factory=dict, compare=False)    # MID and bases: mean in V
    trace: dict = field(default_factory=dict, compare=False, repr=False)

    @property
    def pae(self):
        return (self.pout - self.pin) / self.pdc

    @property
    def pin_dbm(self):
        return dbm(self.pin)

    @property
    def pout_dbm(self):
        return dbm(self.pout)

    @property
    def gain_db(self):
        return self.pout_dbm - self.pin_dbm

    @property
    def transducer_gain_db(self):
        return self.pout_dbm - self.pav_dbm

    @property
    def return_loss_db(self):
        reflection = abs((self.zin - SOURCE_OHMS) / (self.zin + SOURCE_OHMS))
        # a match closer than 120 dB reads 120 dB
        return -10 * math.log10(max(reflection ** 2, 1e-12))


# NGSPICE AVERAGES
AVERAGE_LINE = re.compile(r"^idc_(\w+)\s*=\s*(\S+)\s+from=\s*(\S+)\s+to=\s*(\S+)\s*$")


def averages(log):
    """{source: (mean current, from, to)} from the .meas lines of a run's log."""
    found = {}
    for number, line in enumerate(log.splitlines(), 1):
        if not line.startswith("idc_"):
            continue
        match = AVERAGE_LINE.match(line.strip())
        if match is None:
            raise MeasureError(f"log line {number} is not an average: {line.strip()!r}")
        source = match.group(1)
        try:
            values = tuple(float(field) for field in match.groups()[1:])
        except ValueError:
            raise MeasureError(f"log line {number}: {line.strip()!r} is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"log line {number}: {line.strip()!r} is not finite")
        if source in found:
            raise MeasureError(f"the log gives idc_{source} twice")
        found[source] = values
    if not found:
        raise MeasureError("the log holds no supply averages (idc_...)")
    return found


# ONE DRIVE LEVEL
def window_of(waves, name, first, last):
    return resample(waves["time"], vector(waves, name), F0, first, last, PER_PERIOD)


def fundamental_power(waves, voltage, current, first, last):
    periods = last - first
    v = harmonic(window_of(waves, voltage, first, last), periods, 1)
    i = harmonic(window_of(waves, current, first, last), periods, 1)
    return power(v, i)


def input_impedance(waves, first, last):
    periods = last - first
    voltage = harmonic(window_of(waves, "v(ns)", first, last), periods, 1)
    current = harmonic(window_of(waves, "i(vin)", first, last), periods, 1)
    if not abs(current) > 0:
        raise MeasureError("no current flows into the input network at f0")
    return complex(voltage / current)


def dc_power(waves, sources, means, first, last):
    """Power of every source from the FFT's DC bin, from ngspice's averages, and by source.

    A source that the waveforms and the averages do not both hold, or an average
    over another window, voids the run.
    """
    held = {name for name in sources if f"i({name})" in waves}
    if held != set(means):
        raise Void(f"the waveforms hold the currents of {', '.join(sorted(held)) or 'no source'} "
                   f"and ngspice averaged {', '.join(sorted(means))}")
    periods = last - first
    # ngspice prints the time point where its average ended, which can be a step past
    tolerance = WINDOW_SLACK / F0
    from_fft = {}
    from_ngspice = {}
    for name in sorted(held):
        mean, start, stop = means[name]
        if abs(start - first / F0) > tolerance or abs(stop - last / F0) > tolerance:
            raise Void(f"ngspice averaged {name} from {start * F0:.3f} to {stop * F0:.3f} "
                       f"periods, not over the window {first}..{last}")
        voltage = window_of(waves, f"v({sources[name]})", first, last)
        current = window_of(waves, f"i({name})", first, last)
        from_fft[name] = -harmonic(voltage * current, periods, 0)
        from_ngspice[name] = -harmonic(voltage, periods, 0) * mean
    total = sum(from_ngspice.values())
    if not total > 0:
        raise Void(f"the sources deliver {total:g} W")
    for name in sorted(held):
        if abs(from_fft[name] - from_ngspice[name]) > PDC_AGREEMENT * total:
            raise Void(f"DC power of {name}: {from_fft[name] * 1e3:.4g} mW from the FFT, "
                       f"{from_ngspice[name] * 1e3:.4g} mW from ngspice's average")
    pdc = sum(from_fft.values())
    if abs(pdc - total) > PDC_AGREEMENT * total:
        raise Void(f"DC power {pdc * 1e3:.4g} mW from the FFT, {total * 1e3:.4g} mW from "
                   "ngspice's averages")
    return pdc, total, from_fft


def to_come(waves, periods):
    """Pout (dB) and MID's DC level (V) still to come, fitted over the second half."""
    groups = (periods // 2) // GROUP
    starts = [periods - GROUP * (groups - index) for index in range(groups)]
    pout = [dbm(fundamental_power(waves, "v(load)", "i(vout)", start, start + GROUP))
            for start in starts]
    mid = [harmonic(window_of(waves, "v(mid)", start, start + GROUP), GROUP, 0)
           for start in starts]
    centres = [start + GROUP / 2 for start in starts]
    pout_step, _ = settling(centres, pout, TAUS)
    mid_step, _ = settling(centres, mid, TAUS)
    return abs(pout_step), abs(mid_step)


def peak_in(waves, expression, first, last):
    time = waves["time"]
    inside = (time >= first / F0) & (time <= last / F0)
    return float(np.max(expression[inside]))


def one_period(samples):
    """Mean of a resampled window, period by period, as one period."""
    return samples.reshape(-1, PER_PERIOD).mean(axis=0)


def turn_on(current, voltage):
    """Voltage where current rises through ON_LEVEL of its swing, over the voltage's peak.

    Both are one period. The edge taken is the last crossing before the current's peak.
    """
    low, high = float(current.min()), float(current.max())
    if not high > low:
        raise MeasureError("the Q2 collector current does not swing, so Q2 never turns on")
    peak = float(voltage.max())
    if not peak > 0:
        raise MeasureError(f"V(RFOUT) peaks at {peak:g} V")
    level = low + ON_LEVEL * (high - low)
    count = len(current)
    index = int(np.argmax(current))
    for _ in range(count):
        below = (index - 1) % count
        if current[below] < level:
            break
        index = below
    fraction = (level - current[below]) / (current[index] - current[below])
    at_on = voltage[below] + fraction * (voltage[index] - voltage[below])
    return float(at_on) / peak


def collector_currents(waves, devices, first, last):
    """Each device's current over the window, and its emitters."""
    if not devices:
        raise MeasureError("no device collector current was given")
    return [(window_of(waves, name, first, last), emitters) for name, emitters in devices]


def point(waves, log, pav_dbm, periods, probes):
    """Figures of one drive level; probes is what Bench.probes gives."""
    first, last = periods - WINDOW, periods
    pout_to_come, mid_to_come = to_come(waves, periods)
    if pout_to_come > POUT_TO_COME_DB or mid_to_come > MID_TO_COME_V:
        raise Unsettled(f"not settled after {periods} periods: {pout_to_come:.3f} dB of Pout "
                        f"and {mid_to_come * 1e3:.1f} mV at MID still to come")
    pdc, pdc_ngspice, shares = dc_power(waves, SOURCES, averages(log), first, last)
    if "vcc" not in shares:
        raise MeasureError("the waveforms hold no VCC current")

    out = vector(waves, "v(rfout)")
    mid = vector(waves, "v(mid)")
    if not probes.get("q1") or not probes.get("q2"):
        raise MeasureError("no labelled base of Q1 or Q2 was given")
    if not probes.get("vbc"):
        raise MeasureError("no device's own base-collector voltage was given")
    q1 = [vector(waves, name) for name in probes["q1"]]
    q2 = [vector(waves, name) for name in probes["q2"]]
    ic_q1 = collector_currents(waves, probes.get("ic_q1"), first, last)
    ic_q2 = collector_currents(waves, probes.get("ic_q2"), first, last)
    pout = fundamental_power(waves, "v(load)", "i(vout)", first, last)
    vcc = harmonic(window_of(waves, "v(vcc)", first, last), WINDOW, 0)
    out_window = window_of(waves, "v(rfout)", first, last)
    q2_total = sum(current for current, _ in ic_q2)
    q1_total = sum(current for current, _ in ic_q1)

    shown = slice(-TRACE * PER_PERIOD, None)
    trace = {
        "periods": first + np.arange(WINDOW * PER_PERIOD)[shown] / PER_PERIOD,
        "v(rfout)": out_window[shown],
        "v(mid)": window_of(waves, "v(mid)", first, last)[shown],
        "q2 base": window_of(waves, probes["q2"][0], first, last)[shown],
        "q1 base": window_of(waves, probes["q1"][0], first, last)[shown],
        "ic q2": q2_total[shown],
        "ic q1": q1_total[shown],
    }
    return Point(
        pav_dbm=pav_dbm,
        periods=periods,
        pin=fundamental_power(waves, "v(ns)", "i(vin)", first, last),
        pout=pout,
        pdc=pdc,
        pdc_ngspice=pdc_ngspice,
        vcb_q1=max(peak_in(waves, mid - base, first, last) for base in q1),
        vcb_q2=max(peak_in(waves, out - base, first, last) for base in q2),
        vce_q1=peak_in(waves, mid, first, last),
        vce_q2=peak_in(waves, out - mid, first, last),
        vbc_forward=max([peak_in(waves, base - mid, first, last) for base in q1]
                        + [peak_in(waves, base - out, first, last) for base in q2]),
        vbc_internal=max(peak_in(waves, vector(waves, name), first, last)
                         for name in probes["vbc"]),
        pout_to_come_db=pout_to_come,
        mid_to_come_v=mid_to_come,
        p_vcc=shares["vcc"],
        vcc=vcc,
        choke_drop=vcc - harmonic(out_window, WINDOW, 0),
        ic_avg_emitter=max(harmonic(current, WINDOW, 0) / emitters
                           for current, emitters in ic_q1),
        ic_peak_emitter=max(peak_in(waves, vector(waves, name), first, last) / emitters
                            for name, emitters in probes["ic_q1"]),
        zvs=turn_on(one_period(q2_total), one_period(out_window)),
        zin=input_impedance(waves, first, last),
        thermal={node: float(harmonic(window_of(waves, node, first, last), WINDOW, 0))
                 for node in probes.get("thermal", [])},
        levels={node: float(harmonic(window_of(waves, node, first, last), WINDOW, 0))
                for node in ["v(mid)"] + probes["q1"] + probes["q2"]},
        trace=trace,
    )


# THE SWEEP
def peak_pae(points):
    """The point of greatest PAE; of equal ones, the lowest drive."""
    ordered = sorted(points, key=lambda item: item.pav_dbm)
    best = ordered[0]
    for candidate in ordered[1:]:
        if candidate.pae > best.pae:
            best = candidate
    return best


def figures(points, bvcbo):
    if len(points) < 2:
        raise MeasureError(f"{len(points)} drive levels are too few for a sweep")
    if not bvcbo > 0:
        raise MeasureError(f"BVCBO of {bvcbo} V")
    ordered = sorted(points, key=lambda item: item.pav_dbm)
    drives = [item.pav_dbm for item in ordered]
    if len(set(drives)) != len(drives):
        raise MeasureError("two runs of the sweep have the same drive")
    peak = peak_pae(ordered)
    top, below = ordered[-1], ordered[-2]
    if top.pin_dbm <= below.pin_dbm:
        raise MeasureError(f"{top.pav_dbm:+.1f} dBm delivers no more than {below.pav_dbm:+.1f} dBm")
    return {
        "pout_sat_dbm": max(item.pout_dbm for item in ordered),
        "pae_peak_pct": 100 * peak.pae,
        "gain_at_peak_pae_db": peak.gain_db,
        "vcb_q1_frac": max(item.vcb_q1 for item in ordered) / bvcbo,
        "vcb_q2_frac": max(item.vcb_q2 for item in ordered) / bvcbo,
        "vce_ratio": peak.vce_q2 / peak.vce_q1,
        "vbc_fwd_max_v": max(item.vbc_forward for item in ordered),
        "vbc_fwd_internal_max_v": max(item.vbc_internal for item in ordered),
        # a secant over the two highest drives, against the power delivered into the
        # input network rather than the available power
        "sat_slope": (top.pout_dbm - below.pout_dbm) / (top.pin_dbm - below.pin_dbm),
        "peak_at_end": int(peak is ordered[0] or peak is ordered[-1]),
        "zvs_pct": 100 * peak.zvs,
        "drain_eff_pct": 100 * peak.pout / peak.p_vcc,
        "choke_drop_pct": max(100 * item.choke_drop / item.vcc for item in ordered),
        "ic_avg_per_emitter_ma": 1e3 * max(item.ic_avg_emitter for item in ordered),
        "ic_peak_per_emitter_ma": 1e3 * max(item.ic_peak_emitter for item in ordered),
        "transducer_gain_db": peak.transducer_gain_db,
        "input_return_loss_db": peak.return_loss_db,
        "pav_at_peak_pae_dbm": peak.pav_dbm,
        "pin_at_peak_pae_dbm": peak.pin_dbm,
        "drives": len(ordered),
    }


def saturated(points):
    """The point of largest Pout; of equal ones, the lowest drive."""
    return max(points, key=lambda item: (item.pout_dbm, -item.pav_dbm))


# DRIVE PLAN
def has(drives, value):
    return any(abs(drive - value) < 1e-6 for drive in drives)


def extension(points):
    """The next coarse drive, while the sweep ends less than PAST_PEAK over the peak."""
    top = max(item.pav_dbm for item in points)
    if top - peak_pae(points).pav_dbm >= PAST_PEAK - 1e-9:
        return None
    following = top + COARSE_STEP
    return following if following <= HIGHEST + 1e-9 else None


def vertex(points, peak):
    """Drive of the parabola's top through the peak and its neighbours, within a step."""
    ordered = sorted(points, key=lambda item: item.pav_dbm)
    index = ordered.index(peak)
    if index in (0, len(ordered) - 1):
        return peak.pav_dbm
    (x0, y0), (x1, y1), (x2, y2) = ((item.pav_dbm, item.pae) for item in ordered[index - 1:index + 2])
    denominator = (x1 - x0) * (y1 - y2) - (x1 - x2) * (y1 - y0)
    if denominator <= 0:
        return x1
    top = x1 - 0.5 * ((x1 - x0) ** 2 * (y1 - y2) - (x1 - x2) ** 2 * (y1 - y0)) / denominator
    return min(max(top, x1 - COARSE_STEP / 2), x1 + COARSE_STEP / 2)


def first_fine(points):
    """Drives FINE_STEP apart around the parabola's top that are not yet run."""
    centre = round(vertex(points, peak_pae(points)) / FINE_STEP) * FINE_STEP
    drives = [item.pav_dbm for item in points]
    wanted = [centre - FINE_STEP, centre, centre + FINE_STEP]
    return [drive for drive in wanted if not has(drives, drive)]


def fine(points):
    """Drives FINE_STEP either side of the peak, inside the sweep, that are not yet run."""
    peak = peak_pae(points).pav_dbm
    drives = [item.pav_dbm for item in points]
    wanted = [peak - FINE_STEP, peak + FINE_STEP]
    return [drive for drive in wanted
            if min(drives) <= drive <= max(drives) and not has(drives, drive)]


# THE BENCH
STEPS = 200                       # largest time step, a period over this
PERIODS = 200
# Bounds of a run by count. The plan runs 200 periods at T/200 and step_check 100 at
# T/1600, each up to eight times as long, and a study at T/3200; a run of the most
# points holds about 1 GB in ngspice.
MOST_PERIODS = 1000
MOST_STEPS = 3200
MOST_POINTS = 8 * 400_000         # time points of the last checkpoint
DECK = "benches/large_signal.cir"
TEST_SET = "benches/test_set.inc"
SAVES = ["v(ns)", "i(vin)", "v(load)", "i(vout)", "v(rfout)", "v(mid)"] \
    + [f"v({node})" for node in SOURCES.values()] + [f"i({name})" for name in SOURCES]


def checkpoints(periods):
    return [periods * 2 ** index for index in range(STAGES)]


def run_lines(drive, steps, probes, start=None, seed=(0.0, 0.0, 0.0), timing=()):
    """point.spice of one run: the drive, the seed, the run's times, its start and saves.

    start holds node voltages that the run begins from; seed is the burst's amplitude
    over the drive's, its start in s and its length in s (0 for no seed).
    """
    # a device's current is saved as @device[ic] and read back as i(@device[ic])
    saved = SAVES + probes["q1"] + probes["q2"] + probes.get("thermal", []) \
        + [name[2:-1] for name, _ in probes["ic_q1"] + probes["ic_q2"]] \
        + [name[2:-1] for name in probes.get("vbc", [])]
    fraction, on, length = seed
    rate = 1 / length if length > 0 else 0.0
    lines = [f".param pav_dbm={drive:g}",
             f".param seed_fraction={fraction!r} t_seed_on={on!r} seed_rate={rate!r}",
             f".csparam t_max={1 / F0 / steps!r}"] + list(timing)
    lines.append(f".include {os.path.join(ROOT, TEST_SET)}")
    # without uic, ngspice holds these nodes during the operating point and lets go at
    # the start
    lines += [f".ic {node}={value!r}" for node, value in sorted((start or {}).items())]
    return lines + [f".save {' '.join(saved[index:index + 8])}"
                    for index in range(0, len(saved), 8)]


def point_lines(drive, periods, steps, probes, start=None):
    """point.spice of a sweep's run, with its checkpoints."""
    timing = []
    # A stop can come one time step early, so each is set two steps past its window.
    for stage, length in enumerate(checkpoints(periods), 1):
        timing.append(f".csparam t_first{stage}={(length - WINDOW) / F0!r} "
                      f"t_last{stage}={length / F0!r} "
                      f"t_stop{stage}={(length + 2 / steps) / F0!r}")
    return run_lines(drive, steps, probes, start, timing=timing)


def run_name(drive):
    return f"pav{drive:+05.1f}"


def measure(bench, drives, periods=PERIODS, steps=STEPS, keep=False, starts=None):
    """One Point for each drive, run side by side; keep leaves the waveforms.

    A run that has not settled goes on to the next checkpoint, up to eight times the
    periods. starts maps a drive to node voltages that its run begins from.
    """
    deck = os.path.join(ROOT, DECK)
    probes = bench.probes()
    lengths = checkpoints(periods)

    def one(drive):
        def judge(folder, stage, log):
            length = lengths[stage - 1]
            try:
                return point(waves_of(folder, stage, keep), log, drive, length, probes)
            except MeasureError as error:
                raise type(error)(f"{run_name(drive)} at {length} periods: {error}") from None

        lines = point_lines(drive, periods, steps, probes, (starts or {}).get(drive))
        return bench.run(deck, run_name(drive), lines, judge, STAGES)

    return bench.side_by_side(one, list(drives))


def sweep(bench, periods=PERIODS, steps=STEPS):
    """Coarse pass to PAST_PEAK over the peak, then FINE_STEP around it."""
    def extended(points):
        while (following := extension(points)) is not None:
            points = points + measure(bench, [following], periods, steps)
        return points

    points = extended(measure(bench, COARSE, periods, steps))
    points += measure(bench, first_fine(points), periods, steps)
    for _ in range(FINE_ROUNDS):
        more = fine(points)
        if not more:
            break
        points += measure(bench, more, periods, steps)
    return sorted(extended(points), key=lambda item: item.pav_dbm)
