import math
import re

import numpy as np
import pytest

from shale_stack.measure import large_signal as ls, picture, sub_harmonic as sh
from shale_stack.measure.waves import MeasureError, Unsettled, Void

F0 = ls.F0
LEAD = 100
AMPLITUDE = 1.0                   # V peak of the fundamental in the load, 10 mW
POUT_DBM = 10.0


# SYNTHETIC SEEDED RUN
def run(seed_dbc=None, envelope=lambda periods: 1.0, floor_dbc=-100.0, noise_dbc=None,
        mid=lambda periods: 0.55, starts_at=None):
    """Waves of a settled stage seeded at LEAD, with an f0/2 tone of seed_dbc from starts_at.

    The floor is two tones off every multiple of f0/2, so that it reads exactly, or
    noise of fixed seed where noise_dbc is given. envelope scales the tone from its start.
    """
    end = sh.timing(LEAD)["end"]
    periods = np.arange(end * ls.PER_PERIOD + 1) / ls.PER_PERIOD
    phase = 2 * math.pi * periods
    load = AMPLITUDE * np.cos(phase) + 0.1 * AMPLITUDE * np.cos(2 * phase + 0.4)
    floor = AMPLITUDE * 10 ** (floor_dbc / 20)
    load = load + floor * np.cos(0.3 * phase + 1.0) + 0.5 * floor * np.cos(1.2 * phase)
    if noise_dbc is not None:
        generator = np.random.default_rng(7)
        load = load + AMPLITUDE * 10 ** (noise_dbc / 20) * generator.standard_normal(len(phase))
    if seed_dbc is not None:
        start = sh.timing(LEAD)["seed"][1] if starts_at is None else starts_at
        on = periods >= start
        tone = AMPLITUDE * 10 ** (seed_dbc / 20) * np.cos(phase / 2 + 0.7)
        load = load + np.where(on, tone * envelope(np.maximum(periods - start, 0)), 0.0)
    return {"time": periods / F0, "v(load)": load, "i(vout)": load / 50,
            "v(mid)": np.array([mid(value) for value in periods])}


def seeded(waves, pout_dbm=POUT_DBM):
    return sh.seeded(waves, 5.0, LEAD, pout_dbm)


# ONE WINDOW
@pytest.mark.parametrize("seed_dbc", [-20.0, -40.0, -60.0])
def test_a_steady_half_rate_tone_reads_its_level(seed_dbc):
    first, last = sh.timing(LEAD)["first"]
    found = sh.window(run(seed_dbc), first, last)
    assert found.fundamental == pytest.approx(AMPLITUDE ** 2 / 100, rel=1e-6)
    assert found.half_dbc == pytest.approx(seed_dbc, abs=1e-3)
    # the larger floor tone at 0.3 f0
    assert found.floor_dbc == pytest.approx(-100.0, abs=1e-3)


def test_the_floor_keeps_off_the_main_lobes_of_f0_2_and_its_multiples():
    bins = sh.floor_bins()
    assert bins[:6] == [2, 3, 7, 8, 12, 13]
    assert max(bins) <= sh.HIGHEST_BIN
    assert all(min(index % 5, 5 - index % 5) >= 2 for index in bins)


def test_the_seed_and_windows_hold_whole_periods_of_f0_2():
    times = sh.timing(LEAD)
    for name in ("before", "seed", "first", "second"):
        first, last = times[name]
        assert (last - first) % 2 == 0
    assert times["first"][0] == times["seed"][1]
    assert times["second"][0] - times["first"][0] == sh.LATER
    assert times["end"] == times["second"][1]


def test_the_seeded_run_gets_its_burst_and_times():
    probes = {"q1": ["v(xdut.xcore.b1_0)"], "q2": ["v(xdut.xcore.b2_0)"],
              "ic_q1": [("i(@q.xdut.xcore.xq1_0.qnpn13g2[ic])", 10)],
              "ic_q2": [("i(@q.xdut.xcore.xq2_0.qnpn13g2[ic])", 10)]}
    lines = "\n".join(sh.point_lines(5.0, LEAD, 200, probes, {"v(mid)": 0.7}))
    values = dict(re.findall(r"(\w+)=(\S+)", lines))
    assert float(values["seed_fraction"]) == pytest.approx(0.1)
    assert float(values["t_seed_on"]) * F0 == pytest.approx(LEAD)
    assert 1 / float(values["seed_rate"]) * F0 == pytest.approx(sh.SEED_PERIODS)
    assert float(values["t_end"]) * F0 == pytest.approx(sh.timing(LEAD)["end"] + 0.01)
    # the settling fit's groups start at LEAD / 2
    assert float(values["t_kept"]) * F0 < LEAD / 2
    assert ".ic v(mid)=0.7" in lines


def test_the_sweep_runs_without_a_seed():
    probes = {"q1": [], "q2": [], "ic_q1": [], "ic_q2": []}
    values = dict(re.findall(r"(\w+)=(\S+)", "\n".join(ls.point_lines(5.0, 200, 200, probes))))
    assert float(values["seed_fraction"]) == 0 and float(values["seed_rate"]) == 0


# SEEDED RUNS
def test_a_seed_that_decays_reads_its_decay():
    # 8.69 dB every 15 periods, as a trap of Q near 24 at f0/2 would ring down
    found = seeded(run(-40.0, envelope=lambda periods: np.exp(-periods / 15)))
    assert found.growth_db == pytest.approx(-20 * math.log10(math.e) * sh.LATER / 15, abs=0.01)
    assert found.first.half_dbc < -40.0
    assert found.before.floor_dbc == pytest.approx(-100.0, abs=1e-3)


def test_a_seed_that_grows_a_tenth_of_a_db_a_period_fails_the_growth_goal():
    found = seeded(run(-60.0, envelope=lambda periods: 10 ** (0.1 * periods / 20)))
    assert found.growth_db == pytest.approx(0.1 * sh.LATER, abs=0.01)
    assert found.growth_db > 0
    figures = sh.figures([found])
    assert figures["sub_harmonic_growth_db"] == pytest.approx(6.0, abs=0.01)


def test_no_seed_is_void():
    with pytest.raises(Void, match="the seed did not arrive"):
        seeded(run(None, noise_dbc=-120.0))


def test_a_seed_that_never_arrives_is_void():
    # a burst that fired long before the windows, and died out under the floor
    with pytest.raises(Void, match="did not arrive"):
        seeded(run(-40.0, envelope=lambda periods: np.exp(-periods / 2), starts_at=20))


@pytest.mark.parametrize("standing, void", [(19.9, True), (20.1, False)])
def test_a_seed_just_past_its_standing_over_the_floor(standing, void):
    waves = run(-100.0 + standing)
    if void:
        with pytest.raises(Void, match="19.9 dB over the floor"):
            seeded(waves)
    else:
        assert seeded(waves).first.half_dbc == pytest.approx(-79.9, abs=1e-3)


@pytest.mark.parametrize("offset, void", [(0.11, True), (-0.11, True), (0.09, False),
                                          (-0.09, False)])
def test_pout_before_the_seed_must_be_the_sweep_s(offset, void):
    waves = run(-40.0)
    if void:
        with pytest.raises(Void, match="Pout before the seed"):
            seeded(waves, POUT_DBM + offset)
    else:
        seeded(waves, POUT_DBM + offset)


def test_a_run_still_settling_before_the_seed_is_unsettled():
    drifting = run(-40.0, mid=lambda periods: 0.55 + 0.05 * math.exp(-periods / 100))
    with pytest.raises(Unsettled, match="before the seed"):
        seeded(drifting)


def test_waves_without_the_load_or_the_second_window_fail():
    waves = run(-40.0)
    del waves["v(load)"]
    with pytest.raises(MeasureError, match="v\\(load\\)"):
        seeded(waves)
    short = run(-40.0)
    keep = short["time"] * F0 <= sh.timing(LEAD)["second"][0] + 5
    short = {name: values[keep] for name, values in short.items()}
    with pytest.raises(MeasureError, match="does not hold the window"):
        seeded(short)


# THE FIGURES
def window_of(half_dbc, floor_dbc=-110.0):
    return sh.Window(10e-3, 10 ** (half_dbc / 10), 10 ** (floor_dbc / 10))


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_seeded_figures_are_picked_in_either_order(order):
    runs = [sh.Seeded(5.0, 100, 10.0, window_of(-90, -116), window_of(-44), window_of(-100)),
            sh.Seeded(11.0, 200, 12.0, window_of(-90, -112), window_of(-50), window_of(-95))]
    found = sh.figures(runs[::order])
    assert found["sub_harmonic_dbc"] == pytest.approx(-95.0)
    # -56 and -45 dB
    assert found["sub_harmonic_growth_db"] == pytest.approx(-45.0)
    assert found["sub_harmonic_seed_dbc"] == pytest.approx(-50.0)
    assert found["sub_harmonic_floor_dbc"] == pytest.approx(-112.0)


def test_no_seeded_run_has_no_figures():
    with pytest.raises(MeasureError, match="no seeded run"):
        sh.figures([])


def test_the_picture_needs_the_trace_of_every_run(tmp_path):
    found = seeded(run(-40.0, envelope=lambda periods: np.exp(-periods / 15)))
    path = tmp_path / "seed_tt.png"
    picture.plot_seeded([found], "tt", 200, str(path))
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    bare = sh.Seeded(5.0, LEAD, 10.0, found.before, found.first, found.second)
    with pytest.raises(MeasureError, match="keeps no trace"):
        picture.plot_seeded([found, bare], "tt", 200, str(tmp_path / "other.png"))
