from dataclasses import dataclass, field
import math
import os

import numpy as np

from . import large_signal
from .bench import ROOT, waves_of
from .waves import MeasureError, Unsettled, Void, dbm, vector

# THE SEEDED RUN, in periods of f0
SEED_DB = -20.0                   # available power of the seed against the drive's
SEED_PERIODS = 16                 # eight periods of f0/2 under a raised cosine
WINDOW = 10                       # five periods of f0/2, so f0/2 falls on a bin
LATER = 60                        # from the first window to the second
LEADS = (100, 200, 400, 800)      # settled periods before the seed, tried in turn
STANDING_DB = 20.0                # least rise of the first window over its floor
LEAD_AGREEMENT_DB = 0.1           # Pout before the seed against the sweep's run
HIGHEST_BIN = 5 * WINDOW          # the floor is looked for up to 5 f0
TRACE_STEP = 2                    # periods between the windows of the picture
DECK = "benches/sub_harmonic.cir"


def timing(lead):
    """The window before the seed, the seed, the two windows after it, and the end."""
    seed_end = lead + SEED_PERIODS
    first = (seed_end, seed_end + WINDOW)
    second = (seed_end + LATER, seed_end + LATER + WINDOW)
    return {"before": (lead - WINDOW, lead), "seed": (lead, seed_end), "first": first,
            "second": second, "end": second[1]}


# ONE WINDOW
def spectrum(waves, first, last):
    """Power in the load of each bin, 1/WINDOW f0 apart, over a Hann window.

    The window keeps a tone that decays or grows inside it from leaking into the
    bins around it, which a plain window of ten periods would do to within 20 dB.
    """
    periods = last - first
    if periods != WINDOW:
        raise MeasureError(f"a window of {periods} periods, not {WINDOW}")
    shape = np.hanning(periods * large_signal.PER_PERIOD + 1)[:-1]
    voltage = np.fft.rfft(shape * large_signal.window_of(waves, "v(load)", first, last))
    current = np.fft.rfft(shape * large_signal.window_of(waves, "i(vout)", first, last))
    # the load is a resistor, so |V||I|/2 is its power, and it stays positive at the
    # numerical floor
    scale = 2 / np.sum(shape)
    return 0.5 * scale ** 2 * np.abs(voltage) * np.abs(current)


def floor_bins():
    """Bins at least two from every multiple of f0/2, outside the Hann window's main lobe."""
    half = WINDOW // 2
    return [index for index in range(1, HIGHEST_BIN + 1)
            if min(index % half, half - index % half) >= 2]


@dataclass(frozen=True)
class Window:
    fundamental: float            # W in the load
    half: float                   # at f0/2, over the fundamental
    floor: float                  # largest bin off every multiple of f0/2, over the fundamental

    @property
    def half_dbc(self):
        return 10 * math.log10(self.half)

    @property
    def floor_dbc(self):
        return 10 * math.log10(self.floor)


def window(waves, first, last):
    powers = spectrum(waves, first, last)
    fundamental = float(powers[WINDOW])
    if not fundamental > 0:
        raise MeasureError(f"no fundamental in the load from {first} to {last} periods")
    half = float(powers[WINDOW // 2]) / fundamental
    floor = max(float(powers[index]) for index in floor_bins()) / fundamental
    for name, value in (("f0/2", half), ("the floor", floor)):
        if not value > 0 or not math.isfinite(value):
            raise MeasureError(f"{name} reads {value:g} of the fundamental from {first} to "
                               f"{last} periods")
    return Window(fundamental, half, floor)


# ONE SEEDED RUN
@dataclass(frozen=True)
class Seeded:
    pav_dbm: float
    lead: int
    pout_lead_dbm: float          # before the seed
    before: Window                # just before the seed, whose floor the seed must clear
    first: Window                 # just after the seed
    second: Window                # LATER periods on
    trace: tuple = field(default=(), compare=False, repr=False)   # (centre, f0/2 in dBc)

    @property
    def growth_db(self):
        return self.second.half_dbc - self.first.half_dbc


def seeded(waves, pav_dbm, lead, pout_dbm):
    """Figures of a run seeded after lead periods; pout_dbm is the sweep's at its drive.

    A run that has not settled before the seed is Unsettled. One whose Pout before the
    seed is not the sweep's, or whose f0/2 just after the seed does not stand
    STANDING_DB over the floor of the window just before it, is void.
    """
    pout_to_come, mid_to_come = large_signal.to_come(waves, lead)
    if pout_to_come > large_signal.POUT_TO_COME_DB or mid_to_come > large_signal.MID_TO_COME_V:
        raise Unsettled(f"not settled before the seed at {lead} periods: {pout_to_come:.3f} dB "
                        f"of Pout and {mid_to_come * 1e3:.1f} mV at MID still to come")
    before = dbm(large_signal.fundamental_power(waves, "v(load)", "i(vout)",
                                                lead - large_signal.WINDOW, lead))
    if abs(before - pout_dbm) > LEAD_AGREEMENT_DB:
        raise Void(f"Pout before the seed is {before:.3f} dBm, and the sweep's run at the "
                   f"same drive read {pout_dbm:.3f} dBm")
    # The seed's own response decays by about 13 dB inside the first window, which
    # spreads it over the bins around f0/2, so the floor that it must clear is read
    # in the same window shape just before it.
    times = timing(lead)
    windows = {name: window(waves, *times[name]) for name in ("before", "first", "second")}
    floor, first = windows["before"].floor_dbc, windows["first"].half_dbc
    if first - floor < STANDING_DB:
        raise Void(f"the seed did not arrive: f0/2 reads {first:.1f} dBc just after it, "
                   f"{first - floor:.1f} dB over the floor of {floor:.1f} dBc before it, where "
                   f"{STANDING_DB:g} dB is needed")
    starts = range(times["before"][0], times["second"][0] + 1, TRACE_STEP)
    trace = tuple((start + WINDOW / 2, window(waves, start, start + WINDOW).half_dbc)
                  for start in starts)
    return Seeded(pav_dbm, lead, before, trace=trace, **windows)


def figures(runs):
    """The most f0/2 and growth over the seeded runs, with the floor and the seed's level."""
    if not runs:
        raise MeasureError("no seeded run")
    return {
        "sub_harmonic_dbc": max(run.second.half_dbc for run in runs),
        "sub_harmonic_growth_db": max(run.growth_db for run in runs),
        "sub_harmonic_seed_dbc": min(run.first.half_dbc for run in runs),
        "sub_harmonic_floor_dbc": max(run.before.floor_dbc for run in runs),
    }


# THE RUNS
def point_lines(drive, lead, steps, probes, start):
    times = timing(lead)
    on, off = (value / large_signal.F0 for value in times["seed"])
    # the waveforms are kept from just before the settling fit's first group
    kept = (lead - lead // 2 - 1) / large_signal.F0
    return large_signal.run_lines(
        drive, steps, probes, start, seed=(10 ** (SEED_DB / 20), on, off - on),
        timing=[f".csparam t_end={(times['end'] + 2 / steps) / large_signal.F0!r} "
                f"t_kept={kept!r}"])


def run_name(drive):
    return "seed" + large_signal.run_name(drive)[3:]


def measure(bench, points, steps=large_signal.STEPS, keep=False):
    """One Seeded run for each point of the sweep, from the point's settled levels."""
    deck = os.path.join(ROOT, DECK)
    probes = bench.probes()

    def run(point, lead):
        def judge(folder, stage, log):
            try:
                return seeded(waves_of(folder, stage, keep), point.pav_dbm, lead,
                              point.pout_dbm)
            except MeasureError as error:
                raise type(error)(f"{run_name(point.pav_dbm)} seeded after {lead} periods: "
                                  f"{error}") from None

        start = dict(point.thermal, **point.levels)
        lines = point_lines(point.pav_dbm, lead, steps, probes, start)
        return bench.run(deck, run_name(point.pav_dbm), lines, judge)

    def one(point):
        # a run that has not settled before its seed is run again with a longer lead
        for lead in LEADS[:-1]:
            try:
                return run(point, lead)
            except Unsettled:
                pass
        return run(point, LEADS[-1])

    return bench.side_by_side(one, list(points))
