import argparse
import cmath
from dataclasses import replace
import math
import os
import re
import shutil

import numpy as np
import pytest

from conftest import ROOT, bench_files
from shale_stack import kit
from shale_stack.measure import bench, command, large_signal as ls, picture, sub_harmonic, waves
from shale_stack.measure.waves import MeasureError, Unsettled, Void

F0 = ls.F0
OMEGA = 2 * math.pi * F0


# SYNTHETIC RUN
def synthetic(periods=100, load=1.0, pin=(0.2, 4e-3, math.radians(60)), idc=30e-3,
              ib1=0.5e-3, mid=0.55, out_peak=3.0, out_dc=1.5, bases=((0.8, 0.7), (0.5, 0.4)),
              ic_q1=(3e-3, 5e-3), on_phase=0.0, half=0.0, load_of_t=None, mid_of_t=None,
              drop=()):
    """Waves of a settled stage, with each quantity chosen for a figure known by hand."""
    time = np.arange(periods * 200 + 1) / (200 * F0)
    phase = OMEGA * time
    amplitude = load if load_of_t is None else load_of_t(time * F0)
    level = mid if mid_of_t is None else mid_of_t(time * F0)
    vin, iin, angle = pin
    # a tone at f0/2 of amplitude half, in phase with nothing else
    load_voltage = amplitude * np.cos(phase) + half * np.cos(phase / 2 + 0.3)
    found = {
        "time": time,
        "v(ns)": vin * np.cos(phase),
        "i(vin)": iin * np.cos(phase - angle),
        "v(load)": load_voltage,
        "i(vout)": load_voltage / 50,
        "v(vcc)": np.full_like(time, 1.5),
        "i(vcc)": -(idc + 10e-3 * np.cos(phase)),
        "v(vdd_lv)": np.full_like(time, 1.2),
        "i(vlv)": np.zeros_like(time),
        "v(vb1)": np.full_like(time, 0.9),
        "i(vb1)": np.full_like(time, -ib1),
        # MID swings from level - 0.5 to level + 0.5, RFOUT about out_dc by out_peak / 2
        "v(mid)": level + 0.5 * np.sin(phase),
        "v(rfout)": out_dc + out_peak / 2 * np.sin(phase),
    }
    for array, peaks in (("1", bases[0]), ("2", bases[1])):
        for index, peak in enumerate(peaks):
            # a base that peaks at `peak` a quarter period after the collectors do
            found[f"v(xdut.xcore.b{array}_{index})"] = peak - 0.1 + 0.1 * np.cos(phase)
    for index, mean in enumerate(ic_q1):
        # ten emitters, each device swinging 2 mA about its mean
        found[f"i(@q.xdut.xcore.xq1_{index}.qnpn13g2[ic])"] = mean + 2e-3 * np.cos(phase)
    # each Q2 device conducts as a clipped cosine, crossing ON_LEVEL of its peak on its
    # way up at on_phase
    rise = math.acos(ls.ON_LEVEL)
    for index in range(2):
        found[f"i(@q.xdut.xcore.xq2_{index}.qnpn13g2[ic])"] = \
            5e-3 * np.maximum(0.0, np.cos(phase - on_phase - rise))
    # each device's own junction voltage peaks at a value of its own, the largest on
    # the second Q2 device
    for number, name in enumerate(f"v(@q.xdut.xcore.xq{array}_{index}.qnpn13g2[vbc])"
                                  for array in (1, 2) for index in range(2)):
        found[name] = 0.6 + 0.05 * (number if number < 3 else 5) * np.cos(phase + number)
    for name in drop:
        del found[name]
    return found


def log_of(periods=100, idc=30e-3, ib1=0.5e-3, first=None, sources=("vcc", "vlv", "vb1"),
           scale=1.0):
    first = periods - ls.WINDOW if first is None else first
    means = {"vcc": -idc * scale, "vlv": 0.0, "vb1": -ib1}
    return "\n".join(f"idc_{name}             =  {means[name]:e} from=  {first / F0:e} "
                     f"to=  {periods / F0:e}" for name in sources) + "\n"


BASES = {"q1": ["v(xdut.xcore.b1_0)", "v(xdut.xcore.b1_1)"],
         "q2": ["v(xdut.xcore.b2_0)", "v(xdut.xcore.b2_1)"],
         "ic_q1": [(f"i(@q.xdut.xcore.xq1_{index}.qnpn13g2[ic])", 10) for index in range(2)],
         "ic_q2": [(f"i(@q.xdut.xcore.xq2_{index}.qnpn13g2[ic])", 10) for index in range(2)],
         "vbc": [f"v(@q.xdut.xcore.xq{array}_{index}.qnpn13g2[vbc])" for array in (1, 2)
                 for index in range(2)]}


def measured(periods=100, log=None, **options):
    return ls.point(synthetic(periods, **options), log or log_of(periods), 5.0, periods, BASES)


# ONE POINT, BY HAND
def test_powers_pae_and_gain_agree_with_a_hand_calculation():
    item = measured()
    pin = 0.5 * 0.2 * 4e-3 * math.cos(math.radians(60))   # 0.2 mW
    pout = 1.0 ** 2 / (2 * 50)                             # 10 mW
    pdc = 1.5 * 30e-3 + 0.9 * 0.5e-3                       # 45.45 mW
    assert item.pin == pytest.approx(pin, rel=1e-4)
    assert item.pout == pytest.approx(pout, rel=1e-4)
    assert item.pdc == pytest.approx(pdc, rel=1e-4)
    assert item.pae == pytest.approx((pout - pin) / pdc, rel=1e-4)
    assert item.gain_db == pytest.approx(10 * math.log10(pout / pin), abs=1e-3)
    assert item.gain_db == pytest.approx(16.99, abs=0.01)


def test_peak_voltages_agree_with_a_hand_calculation():
    # MID = 0.55 + 0.5 sin, RFOUT = 1.5 + 1.5 sin, and each base = peak - 0.1 + 0.1 cos,
    # so a difference peaks at its offset plus the root of its two amplitudes squared
    item = measured()
    assert item.vce_q1 == pytest.approx(1.05, abs=1e-3)
    assert item.vce_q2 == pytest.approx(0.95 + 1.0, abs=1e-3)
    assert item.vcb_q1 == pytest.approx(-0.05 + math.sqrt(0.26), abs=1e-3)
    assert item.vcb_q2 == pytest.approx(1.2 + math.sqrt(2.26), abs=1e-3)
    assert item.vbc_forward == pytest.approx(0.15 + math.sqrt(0.26), abs=1e-3)


@pytest.mark.parametrize("bases", [((0.8, 0.7), (0.5, 0.4)), ((0.7, 0.8), (0.4, 0.5))])
def test_the_largest_vcb_and_forward_vbc_are_picked_in_either_order(bases):
    item = measured(bases=bases)
    assert item.vcb_q1 == pytest.approx(-0.05 + math.sqrt(0.26), abs=1e-3)
    assert item.vcb_q2 == pytest.approx(1.2 + math.sqrt(2.26), abs=1e-3)
    assert item.vbc_forward == pytest.approx(0.15 + math.sqrt(0.26), abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_internal_vbc_is_picked_in_either_order(order):
    run = synthetic()
    names = BASES["vbc"]
    values = [run[name] for name in names][::order]
    run.update(zip(names, values))
    item = ls.point(run, log_of(), 5.0, 100, BASES)
    # the device of amplitude 0.25 about 0.6 V, wherever it sits
    assert item.vbc_internal == pytest.approx(0.85, abs=1e-4)


def test_without_the_internal_vbc_a_point_fails():
    with pytest.raises(MeasureError, match="own base-collector voltage"):
        ls.point(synthetic(), log_of(), 5.0, 100, dict(BASES, vbc=[]))
    with pytest.raises(MeasureError, match="qnpn13g2\\[vbc\\]"):
        ls.point(synthetic(drop=[BASES["vbc"][0]]), log_of(), 5.0, 100, BASES)


def test_a_forward_vbc_of_q2_counts_too():
    # a Q2 base 0.4 V higher than before peaks 0.8 V over RFOUT's lowest, over Q1's 0.66
    item = measured(bases=((0.8, 0.7), (0.9, 0.4)))
    assert item.vbc_forward == pytest.approx(-0.7 + math.sqrt(2.26), abs=1e-3)


# OWN FIGURES OF ONE POINT
def test_the_most_loaded_q1_emitter_is_picked_in_either_order():
    for order in (1, -1):
        item = measured(ic_q1=(3e-3, 5e-3)[::order])
        assert item.ic_avg_emitter == pytest.approx(0.5e-3, rel=1e-6)
        assert item.ic_peak_emitter == pytest.approx(0.7e-3, rel=1e-4)


def test_a_device_without_its_current_fails():
    with pytest.raises(MeasureError, match="qnpn13g2"):
        measured(drop=["i(@q.xdut.xcore.xq1_1.qnpn13g2[ic])"])
    with pytest.raises(MeasureError, match="no device collector current"):
        ls.point(synthetic(), log_of(), 5.0, 100, dict(BASES, ic_q2=[]))


@pytest.mark.parametrize("on_phase", [-math.pi / 2, 0.0, math.pi / 4, math.pi / 2])
def test_zvs_is_rfout_where_q2_turns_on_over_its_peak(on_phase):
    # RFOUT = 1.5 + 1.5 sin, so Q2 turning on at phase p reads (1 + sin p) / 2 of the 3 V peak
    item = measured(on_phase=on_phase)
    assert 100 * item.zvs == pytest.approx(50 * (1 + math.sin(on_phase)), abs=0.1)


def test_a_q2_current_that_never_swings_fails():
    run = synthetic()
    for index in range(2):
        run[f"i(@q.xdut.xcore.xq2_{index}.qnpn13g2[ic])"][:] = 1e-3
    with pytest.raises(MeasureError, match="never turns on"):
        ls.point(run, log_of(), 5.0, 100, BASES)


@pytest.mark.parametrize("magnitude, angle, loss", [
    # |G|^2 = 2500 / 7500
    (50.0, 60.0, 10 * math.log10(3)),
    # G = 1/3
    (100.0, 0.0, 20 * math.log10(3)),
    (50.0, 0.0, 120.0),
])
def test_the_input_return_loss_by_hand(magnitude, angle, loss):
    vin = 0.2
    item = measured(pin=(vin, vin / magnitude, math.radians(angle)))
    assert item.zin == pytest.approx(magnitude * complex(math.cos(math.radians(angle)),
                                                         math.sin(math.radians(angle))))
    assert item.return_loss_db == pytest.approx(loss, abs=1e-3)


@pytest.mark.parametrize("zin", [20 - 35j, 80 + 10j, 50 + 60j])
def test_the_return_loss_agrees_with_the_power_that_the_source_delivers(zin):
    # a 50 ohm source of 0.6 V peak into zin: 1 - Pin / Pav is |G|^2 as well
    source = 0.6
    current = source / (50 + zin)
    voltage = zin * current
    item = measured(pin=(abs(voltage), abs(current), cmath.phase(voltage / current)))
    available = source ** 2 / (8 * 50)
    assert item.pin == pytest.approx(waves.power(voltage, current), rel=1e-6)
    assert item.return_loss_db == pytest.approx(-10 * math.log10(1 - item.pin / available),
                                                abs=1e-4)


def test_the_choke_drop_and_drain_efficiency_by_hand():
    item = measured(out_dc=1.47)
    assert item.choke_drop == pytest.approx(0.03, abs=1e-6)
    assert 100 * item.choke_drop / item.vcc == pytest.approx(2.0, abs=1e-4)
    # Pout 10 mW from VCC's 45 mW
    assert item.p_vcc == pytest.approx(45e-3, rel=1e-4)
    assert item.pout / item.p_vcc == pytest.approx(10 / 45, rel=1e-4)


def test_the_trace_holds_the_last_periods():
    item = measured()
    assert set(item.trace) == set(picture.TRACES)
    assert item.trace["periods"][0] == pytest.approx(100 - ls.TRACE)
    assert len(item.trace["v(rfout)"]) == ls.TRACE * ls.PER_PERIOD


# DC POWER CROSS-CHECK
def test_a_dropped_supply_voids_the_run():
    with pytest.raises(Void, match="currents of vb1, vcc and ngspice averaged vb1, vcc, vlv"):
        ls.point(synthetic(drop=["i(vlv)"]), log_of(), 5.0, 100, BASES)
    with pytest.raises(Void, match="ngspice averaged vcc, vlv"):
        ls.point(synthetic(), log_of(sources=("vcc", "vlv")), 5.0, 100, BASES)


def test_an_average_over_another_window_voids_the_run():
    with pytest.raises(Void, match="not over the window 80..100"):
        measured(log=log_of(first=70))
    with pytest.raises(Void, match="not over the window 80..100"):
        measured(log=log_of(first=80 - 2 * ls.WINDOW_SLACK))


@pytest.mark.parametrize("periods, first, span", [(100, 70, "from 70.000 to 100.000"),
                                                  (90, 80, "from 80.000 to 90.000")])
def test_the_void_message_gives_the_averaged_window_in_periods(periods, first, span):
    # vb1 comes first of the sources in order of name
    with pytest.raises(Void) as voided:
        measured(log=log_of(periods, first=first))
    assert str(voided.value) == \
        f"ngspice averaged vb1 {span} periods, not over the window 80..100"


def test_an_average_that_ends_a_step_late_is_the_same_window():
    log = log_of().replace(f"to=  {100 / F0:e}", f"to=  {(100 + 0.005) / F0:e}")
    assert "100.005" not in log and log != log_of()
    measured(log=log)


@pytest.mark.parametrize("scale, voided", [(1.011, True), (0.989, True), (1.009, False),
                                           (0.991, False)])
def test_the_fft_and_ngspice_must_agree_within_one_percent(scale, voided):
    # the VCC average alone is moved; it is 99 % of the total
    log = log_of(scale=scale)
    total = 1.5 * 30e-3 * scale + 0.9 * 0.5e-3
    shift = 1.5 * 30e-3 * abs(scale - 1) / total
    assert (shift > ls.PDC_AGREEMENT) == voided
    if voided:
        with pytest.raises(Void, match="DC power of vcc"):
            measured(log=log)
    else:
        measured(log=log)


# SETTLING
def test_an_exponential_that_neighbouring_groups_pass_is_void():
    # Pout still rising by 0.3 dB with tau = 200 periods: the last two groups of ten
    # differ by about 0.015 dB, and the fit finds the 0.3 dB to come
    tau = 200.0
    scale = 1 - 10 ** (-0.3 / 20)
    amplitude = lambda periods: 1.0 - scale * np.exp(-(periods - 400) / tau)
    run = synthetic(400, load_of_t=amplitude)
    last_two = [waves.dbm(ls.fundamental_power(run, "v(load)", "i(vout)", start, start + 10))
                for start in (380, 390)]
    assert abs(last_two[1] - last_two[0]) < 0.02
    pout_to_come, mid_to_come = ls.to_come(run, 400)
    assert pout_to_come == pytest.approx(0.3, rel=0.1)
    with pytest.raises(Unsettled, match="dB of Pout"):
        ls.point(run, log_of(400), 5.0, 400, BASES)


@pytest.mark.parametrize("to_come, voided", [(0.055, True), (0.045, False)])
def test_pout_to_come_just_past_and_inside_the_limit(to_come, voided):
    scale = 1 - 10 ** (-to_come / 20)
    amplitude = lambda periods: 1.0 - scale * np.exp(-(periods - 400) / 100.0)
    run = synthetic(400, load_of_t=amplitude)
    if voided:
        with pytest.raises(Unsettled):
            ls.point(run, log_of(400), 5.0, 400, BASES)
    else:
        item = ls.point(run, log_of(400), 5.0, 400, BASES)
        assert item.pout_to_come_db == pytest.approx(to_come, rel=0.05)


@pytest.mark.parametrize("to_come, voided", [(5.5e-3, True), (4.5e-3, False)])
def test_mid_to_come_just_past_and_inside_the_limit(to_come, voided):
    level = lambda periods: 0.55 + to_come * np.exp(-(periods - 400) / 100.0)
    run = synthetic(400, mid_of_t=level)
    if voided:
        with pytest.raises(Unsettled, match="mV at MID"):
            ls.point(run, log_of(400), 5.0, 400, BASES)
    else:
        item = ls.point(run, log_of(400), 5.0, 400, BASES)
        assert item.mid_to_come_v == pytest.approx(to_come, rel=0.05)


def test_the_fit_of_a_long_run_holds_no_overflow():
    # groups from 1000 to 2000 periods, where exp(1000 / 2) would overflow
    times = np.arange(1005.0, 2000.0, 10.0)
    values = 12.0 - 0.2 * np.exp(-(times - 1000) / 150)
    with np.errstate(all="raise"):
        step, tau = waves.settling(times, values, ls.TAUS)
    assert abs(step) == pytest.approx(0.2 * math.exp(-995 / 150), rel=0.2)


@pytest.mark.parametrize("periods, fits", [(80, True), (70, False)])
def test_the_fit_takes_the_fewest_periods_that_the_command_takes(periods, fits):
    # groups of ten over the second half, so 80 periods give four and 70 give three
    if fits:
        assert command.count(str(periods)) == periods
        assert measured(periods).pout_to_come_db == pytest.approx(0.0, abs=1e-3)
    else:
        with pytest.raises(MeasureError, match="3 groups are too few"):
            measured(periods)


def test_a_steady_drift_reads_as_unsettled():
    level = lambda periods: 0.55 + 2e-5 * periods
    with pytest.raises(Unsettled):
        ls.point(synthetic(400, mid_of_t=level), log_of(400), 5.0, 400, BASES)


# THE SWEEP
@pytest.fixture(scope="module")
def trace():
    return measured().trace


def point_at(drive, pae, pin_dbm=None, pout_dbm=30.0, **fields):
    pin_dbm = drive - 5 if pin_dbm is None else pin_dbm
    pin = 1e-3 * 10 ** (pin_dbm / 10)
    pout = 1e-3 * 10 ** (pout_dbm / 10)
    base = ls.Point(pav_dbm=drive, periods=400, pin=pin, pout=pout, pdc=(pout - pin) / pae,
                    pdc_ngspice=(pout - pin) / pae, vcb_q1=1.0, vcb_q2=1.0, vce_q1=1.0,
                    vce_q2=1.0, vbc_forward=0.5, vbc_internal=0.55, pout_to_come_db=0.0, mid_to_come_v=0.0,
                    p_vcc=(pout - pin) / pae, vcc=1.5, choke_drop=0.01, ic_avg_emitter=1e-3,
                    ic_peak_emitter=2e-3, zvs=0.5, zin=50 + 0j)
    return replace(base, **fields)


def seeds_of(bench, points, *arguments, **options):
    """Seeded runs for a faked sweep, so that no ngspice runs."""
    def window(half_dbc, floor_dbc):
        return sub_harmonic.Window(10e-3, 10 ** (half_dbc / 10), 10 ** (floor_dbc / 10))

    return [sub_harmonic.Seeded(item.pav_dbm, 100, item.pout_dbm, window(-140, -116),
                                window(-44, -50), window(-100, -101),
                                trace=((95.0, -140.0), (121.0, -44.0), (181.0, -100.0)))
            for item in points]


@pytest.mark.parametrize("order", [1, -1])
def test_the_peak_pae_is_picked_in_either_order(order):
    points = [point_at(1.0, 0.20), point_at(3.0, 0.27, pout_dbm=12.0, pin_dbm=2.0),
              point_at(5.0, 0.25, pin_dbm=4.0)][::order]
    peak = ls.peak_pae(points)
    assert peak.pav_dbm == 3.0
    found = ls.figures(points, 3.8)
    assert found["pae_peak_pct"] == pytest.approx(27.0)
    assert found["gain_at_peak_pae_db"] == pytest.approx(10.0)
    assert found["peak_at_end"] == 0


def test_of_equal_peaks_the_lower_drive_is_taken():
    points = [point_at(5.0, 0.25), point_at(3.0, 0.25)]
    assert ls.peak_pae(points).pav_dbm == 3.0


@pytest.mark.parametrize("order", [1, -1])
def test_saturated_power_vcb_and_ratio_take_the_right_points(order):
    points = [point_at(1.0, 0.20, pout_dbm=11.0, vcb_q1=1.2, vcb_q2=1.9),
              point_at(3.0, 0.30, pout_dbm=12.0, vce_q1=1.0, vce_q2=1.5, vbc_forward=0.8,
                       vbc_internal=0.9),
              point_at(5.0, 0.25, pout_dbm=12.5, vcb_q1=1.0, vcb_q2=2.1)][::order]
    found = ls.figures(points, 3.8)
    assert found["pout_sat_dbm"] == pytest.approx(12.5)
    assert found["vcb_q1_frac"] == pytest.approx(1.2 / 3.8)
    assert found["vcb_q2_frac"] == pytest.approx(2.1 / 3.8)
    assert found["vce_ratio"] == pytest.approx(1.5)
    assert found["vbc_fwd_max_v"] == pytest.approx(0.8)
    assert found["vbc_fwd_internal_max_v"] == pytest.approx(0.9)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_own_figures_are_picked_in_either_order(order):
    points = [point_at(1.0, 0.20, choke_drop=0.02, ic_avg_emitter=1.2e-3,
                       ic_peak_emitter=4e-3, zvs=0.9, zin=30 + 0j),
              point_at(3.0, 0.30, pout_dbm=12.0, choke_drop=0.01, ic_avg_emitter=1.0e-3,
                       ic_peak_emitter=3e-3, zvs=0.4, p_vcc=40e-3, zin=100 + 0j),
              point_at(5.0, 0.25, choke_drop=0.03, ic_avg_emitter=1.1e-3,
                       ic_peak_emitter=5e-3, zvs=0.1, zin=25 + 0j)][::order]
    found = ls.figures(points, 3.8)
    assert found["choke_drop_pct"] == pytest.approx(2.0)
    assert found["ic_avg_per_emitter_ma"] == pytest.approx(1.2)
    assert found["ic_peak_per_emitter_ma"] == pytest.approx(5.0)
    # ZVS, drain efficiency, the transducer gain and the return loss are taken at the
    # peak PAE, not at their best or worst
    assert found["zvs_pct"] == pytest.approx(40.0)
    assert found["transducer_gain_db"] == pytest.approx(9.0)
    assert found["input_return_loss_db"] == pytest.approx(20 * math.log10(3))
    assert found["drain_eff_pct"] == pytest.approx(100 * 15.849e-3 / 40e-3, rel=1e-4)


def test_sat_slope_between_the_two_highest_drives():
    points = [point_at(1.0, 0.2, pin_dbm=-4, pout_dbm=9.0),
              point_at(5.0, 0.2, pin_dbm=0.0, pout_dbm=12.0),
              point_at(9.0, 0.2, pin_dbm=4.0, pout_dbm=12.6)]
    assert ls.figures(points, 3.8)["sat_slope"] == pytest.approx(0.15)


@pytest.mark.parametrize("peak", [1.0, 9.0])
def test_a_peak_at_either_end_is_a_figure_not_a_failure(peak, trace, monkeypatch, tmp_path,
                                                       capsys):
    points = [point_at(drive, 0.3 if drive == peak else 0.2, pout_dbm=10 + drive / 10,
                       trace=trace) for drive in (1.0, 5.0, 9.0)]
    monkeypatch.setattr(ls, "sweep", lambda *arguments, **options: points)
    seeded = []

    def seeds(bench, chosen, *arguments, **options):
        seeded.extend(item.pav_dbm for item in chosen)
        return seeds_of(bench, chosen)

    monkeypatch.setattr(sub_harmonic, "measure", seeds)
    monkeypatch.setattr(kit, "bvcbo", lambda: 3.8)
    header, cells = bench_files(tmp_path)
    status = command.main(["large_signal", "--out", str(tmp_path / "run"),
                           "--header", header, "--netlist", cells])
    printed = capsys.readouterr().out.splitlines()
    assert status == 0
    assert "peak_at_end = 1" in printed
    assert f"pav_at_peak_pae_dbm = {peak:.4f}" in printed
    assert (tmp_path / "run" / "waves_tt.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert (tmp_path / "run" / "seed_tt.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "sub_harmonic_dbc = -100.0000" in printed
    # the drives of peak PAE and of the most Pout (9 dBm), each seeded once
    assert sorted(seeded) == sorted({peak, 9.0})


def test_every_legend_of_the_picture_lies_inside_it(trace):
    import matplotlib.pyplot as plt

    figure = picture.draw(point_at(5.0, 0.27, pin_dbm=2.0, pout_dbm=12.0, trace=trace), "tt",
                          200)
    try:
        figure.canvas.draw()
        renderer = figure.canvas.get_renderer()
        legends = [axes.get_legend() for axes in figure.axes]
        assert len(legends) == 2 and None not in legends
        for legend in legends:
            box = legend.get_window_extent(renderer)
            assert figure.bbox.x0 <= box.x0 and box.x1 <= figure.bbox.x1
            assert figure.bbox.y0 <= box.y0 and box.y1 <= figure.bbox.y1
    finally:
        plt.close(figure)


def test_a_sweep_of_one_drive_or_two_of_the_same_fails():
    with pytest.raises(MeasureError, match="too few"):
        ls.figures([point_at(1.0, 0.2)], 3.8)
    with pytest.raises(MeasureError, match="same drive"):
        ls.figures([point_at(1.0, 0.2), point_at(1.0, 0.3)], 3.8)


# DRIVE PLAN
def pae_curve(top):
    return lambda drive: 0.3 - 0.004 * (drive - top) ** 2


def test_the_coarse_pass_goes_on_until_three_db_past_the_peak():
    curve = pae_curve(12.0)
    points = [point_at(drive, curve(drive)) for drive in ls.COARSE]
    assert ls.extension(points) == 15.0
    points.append(point_at(15.0, curve(15.0)))
    assert ls.extension(points) is None


def test_the_fine_pass_brackets_the_parabola_top():
    curve = pae_curve(6.2)
    points = [point_at(drive, curve(drive)) for drive in ls.COARSE]
    assert ls.vertex(points, ls.peak_pae(points)) == pytest.approx(6.2)
    assert ls.first_fine(points) == [5.5, 6.0, 6.5]
    points += [point_at(drive, curve(drive)) for drive in (5.5, 6.0, 6.5)]
    assert ls.fine(points) == []


def test_the_fine_pass_follows_a_peak_to_its_edge():
    points = [point_at(drive, pae) for drive, pae in
              [(3.0, 0.2), (5.0, 0.25), (5.5, 0.27), (6.0, 0.28), (7.0, 0.26)]]
    assert ls.fine(points) == [6.5]
    points.append(point_at(6.5, 0.29))
    assert ls.fine(points) == []
    assert ls.peak_pae(points).pav_dbm == 6.5
    points.append(point_at(6.5 + 0.5, 0.26))


def test_two_top_drives_of_the_same_pin_fail():
    with pytest.raises(MeasureError, match="delivers no more"):
        ls.figures([point_at(1.0, 0.2, pin_dbm=3.0), point_at(5.0, 0.3, pin_dbm=3.0)], 3.8)


def test_the_coarse_pass_stops_at_the_highest_drive():
    curve = pae_curve(40.0)
    points = [point_at(drive, curve(drive)) for drive in ls.COARSE + (15.0, 19.0, 23.0)]
    assert ls.extension(points) is None


# FILES
def raw_file(path, names, rows, points=None, flags="real"):
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode()
                     + np.asarray(rows, dtype="<f8").tobytes())
    return str(path)


def test_a_raw_file_is_read_by_name(tmp_path):
    path = raw_file(tmp_path / "wave.raw", ["time", "V(mid)"], [[0, 1.0], [1e-12, 2.0]])
    found = waves.read_raw(path)
    assert list(found) == ["time", "v(mid)"]
    assert found["v(mid)"].tolist() == [1.0, 2.0]


@pytest.mark.parametrize("case, message", [
    ("missing", "no such file"),
    ("cut", "cut short"),
    ("complex", "not a real analysis"),
    ("text", "not a binary ngspice raw file"),
    ("time", "time does not rise"),
    ("nan", "not finite"),
])
def test_a_missing_or_garbled_waveform_file_fails(tmp_path, case, message):
    path = tmp_path / "wave.raw"
    rows = [[0, 1.0], [1e-12, 2.0], [2e-12, 3.0]]
    if case == "cut":
        raw_file(path, ["time", "v(mid)"], rows, points=4)
    elif case == "complex":
        raw_file(path, ["time", "v(mid)"], rows, flags="complex")
    elif case == "text":
        path.write_text("Title: test\nValues:\n0 0 1\n")
    elif case == "time":
        raw_file(path, ["time", "v(mid)"], [[0, 1.0], [0, 2.0], [1e-12, 3.0]])
    elif case == "nan":
        raw_file(path, ["time", "v(mid)"], [[0, 1.0], [1e-12, float("nan")], [2e-12, 3.0]])
    with pytest.raises(MeasureError, match=message):
        waves.read_raw(str(path))


def test_a_waveform_without_a_probe_fails():
    with pytest.raises(MeasureError, match="no v\\(rfout\\)"):
        ls.point(synthetic(drop=["v(rfout)"]), log_of(), 5.0, 100, BASES)


@pytest.mark.parametrize("log, message", [
    ("", "no supply averages"),
    ("idc_vcc = -3e-2 from= 1e-9\n", "not an average"),
    ("idc_vcc = failed from= 1e-9 to= 2e-9\n", "not a number"),
    ("idc_vcc = -3e-2 from= 1e-9 to= 2e-9\nidc_vcc = -3e-2 from= 1e-9 to= 2e-9\n", "twice"),
])
def test_missing_or_garbled_averages_fail(log, message):
    with pytest.raises(MeasureError, match=message):
        ls.averages(log)


# BVCBO FROM THE KIT
def test_bvcbo_is_the_kits_minimum():
    assert kit.bvcbo() == 3.8


def spec_text():
    return kit.process_spec_text()


def test_bvcbo_missing_from_section_3_1_fails():
    text = "\n".join(line for line in spec_text().splitlines()
                     if "NPN13G2_BVCBO" not in line)
    with pytest.raises(kit.KitError, match="0 NPN13G2_BVCBO rows"):
        kit.bvcbo_from(text)


@pytest.mark.parametrize("garbled", ["V      3,8     4.8", "V      n/a     4.8", "mV     3.8     4.8",
                                     "V      5.8     4.8"])
def test_a_garbled_bvcbo_row_fails(garbled):
    text = spec_text().replace("V      3.8     4.8", garbled, 1)
    assert text != spec_text()
    with pytest.raises(kit.KitError, match="NPN13G2_BVCBO"):
        kit.bvcbo_from(text)


def test_without_pdftotext_the_reader_fails(monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(kit.KitError, match="pdftotext is not on PATH"):
        kit.process_spec_text()


# PROBES OF THE CORE
def probes_of(tmp_path, cells):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(cells)
    return bench.Bench(str(tmp_path / "run"), str(tmp_path / "header.spice"),
                       str(tmp_path / "cells.spice"), "tt").probes()


def test_the_emitted_core_gives_every_base_device_and_thermal_node(built, tmp_path):
    found = probes_of(tmp_path, (built / "spice" / "hbt_stack.spice").read_text())
    assert found["q1"] == [f"v(xdut.xcore.b1_{index})" for index in range(4)]
    assert found["ic_q2"] == [(f"i(@q.xdut.xcore.xq2_{index}.qnpn13g2[ic])", 10)
                              for index in range(4)]
    assert len(found["thermal"]) == 8
    assert "v(xdut.xcore.xq2_3.t)" in found["thermal"]
    assert found["vbc"][-1] == "v(@q.xdut.xcore.xq2_3.qnpn13g2[vbc])"


@pytest.mark.parametrize("cells, message", [
    ("* nothing\n", "holds no hbt_stack"),
    (".subckt hbt_stack a\nXQ1_0 m b1_0 0 0 npn13G2 Nx=10\n.ends\n", "labels no base b2_N"),
    (".subckt hbt_stack a\nXQ1_0 m b1_0 0 0 npn13G2 Nx=10\nR1 b2_0 a 1\n.ends\n",
     "no device XQ2_N"),
    (".subckt hbt_stack a\nXQ1_0 m b1_0 0 0 npn13G2 Nx=10\nXQ2_0 a b2_0 m 0 npn13G2\n"
     ".ends\n", "no device XQ2_N"),
    (".subckt hbt_stack a\nXQ1_0 m b1_0 0 0 npn13G2 Nx=0\nXQ2_0 a b2_0 m 0 npn13G2 Nx=1\n"
     ".ends\n", "has no emitter"),
])
def test_a_core_without_its_probes_fails(tmp_path, cells, message):
    with pytest.raises(MeasureError, match=message):
        probes_of(tmp_path, cells)


# THE REAL BENCH, BY HAND
def test_pout_and_own_figures_of_one_run_agree_with_a_hand_reading(built, tmp_path, capsys):
    models = os.path.join(kit.pdk_root(), "libs.tech", "ngspice", "models")
    header = tmp_path / "header.spice"
    header.write_text("\n".join([
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerRES.lib res_typ",
        ".temp 27", ".param vdd=1.5", ".param vdd_lv=1.2",
        f".include {ROOT}/models/inductor_q15.lib"]) + "\n")
    cells = tmp_path / "cells.spice"
    cells.write_text((built / "spice" / "hbt_stack.spice").read_text()
                     + (built / "spice" / "stack_pa.spice").read_text())
    run = bench.Bench(str(tmp_path / "run"), str(header), str(cells), "tt")
    [item] = ls.measure(run, [5.0], keep=True)
    found = waves.read_raw(str(tmp_path / "run" / "pav+05.0" / "wave1.raw"))

    # fundamental of V(load) by the trapezoid rule on ngspice's own time points
    time, load = found["time"], found["v(load)"]
    # the run stops two steps past its window, so the window is cut out at both ends
    inside = (time >= (ls.PERIODS - ls.WINDOW) / F0) & (time <= ls.PERIODS / F0)
    span = time[inside][-1] - time[inside][0]
    assert span == pytest.approx(ls.WINDOW / F0, rel=1e-3)
    real = np.trapezoid(load[inside] * np.cos(OMEGA * time[inside]), time[inside]) * 2 / span
    imaginary = np.trapezoid(load[inside] * np.sin(OMEGA * time[inside]), time[inside]) * 2 / span
    by_hand = (real ** 2 + imaginary ** 2) / (2 * 50)
    with capsys.disabled():
        print(f"\nPout at +5 dBm, typ: {item.pout * 1e3:.4f} mW from the bench, "
              f"{by_hand * 1e3:.4f} mW from V1^2/(2 x 50)")
    assert item.pout == pytest.approx(by_hand, rel=0.005)
    assert 5e-3 < item.pout < 50e-3

    # own figures, read by hand from ngspice's own time points of the same run, with the
    # window's ends interpolated
    def mean(name):
        ends = np.array([ls.PERIODS - ls.WINDOW, ls.PERIODS]) / F0
        points = np.concatenate([ends[:1], time[inside], ends[1:]])
        values = np.interp(points, time, found[name])
        return np.trapezoid(values, points) / (ends[1] - ends[0])

    emitters = 10
    q1 = [name for name in found if name.startswith("i(@q.xdut.xcore.xq1_")]
    q2 = [name for name in found if name.startswith("i(@q.xdut.xcore.xq2_")]
    assert len(q1) == len(q2) == 4
    ic_avg = max(mean(name) for name in q1) / emitters
    drop = mean("v(vcc)") - mean("v(rfout)")
    # the choke's DC resistance, as models/inductor_q15.lib sets it, carries Q2's current
    choke = 104.6e-12 * 1.5e9 * sum(mean(name) for name in q2)
    drain = item.pout / (mean("v(vcc)") * -mean("i(vcc)"))

    # ZVS from the last period alone: where Q2's current first rises through a tenth of
    # its swing before its peak, RFOUT over its peak
    last = time >= (ls.PERIODS - 1) / F0
    t, out = time[last], found["v(rfout)"][last]
    current = sum(found[name][last] for name in q2)
    level = current.min() + 0.1 * (current.max() - current.min())
    index = int(np.argmax(current))
    while current[index - 1] >= level:
        index -= 1
    crossing = np.interp(level, current[index - 1:index + 1], t[index - 1:index + 1])
    zvs = np.interp(crossing, t, out) / out.max()
    with capsys.disabled():
        print(f"most loaded Q1 emitter: {item.ic_avg_emitter * 1e3:.4f} mA from the bench, "
              f"{ic_avg * 1e3:.4f} mA by hand; ZVS {100 * item.zvs:.2f} % and "
              f"{100 * zvs:.2f} %; choke drop {item.choke_drop * 1e3:.3f} mV, "
              f"{drop * 1e3:.3f} mV and {choke * 1e3:.3f} mV from RDC x IC(Q2); drain "
              f"efficiency {100 * item.pout / item.p_vcc:.3f} % and {100 * drain:.3f} %")
    assert item.ic_avg_emitter == pytest.approx(ic_avg, rel=0.005)
    assert item.zvs == pytest.approx(zvs, abs=0.01)
    assert item.choke_drop == pytest.approx(drop, rel=0.005)
    assert item.choke_drop == pytest.approx(choke, rel=0.02)
    assert item.pout / item.p_vcc == pytest.approx(drain, rel=0.005)


# THE RUN DECK
# two steps of T/200 and of T/1600, in periods
@pytest.mark.parametrize("periods, steps, past", [(200, 200, 0.01), (100, 1600, 0.00125)])
def test_each_checkpoint_stops_two_steps_past_its_window(periods, steps, past):
    lines = ls.point_lines(5.0, periods, steps, BASES)
    # each time in periods of f0
    found = {(name, int(stage)): float(value) * F0 for line in lines
             for name, stage, value in re.findall(r"(t_[a-z]+)(\d)=(\S+)", line)}
    for stage in range(1, ls.STAGES + 1):
        assert found["t_last", stage] == pytest.approx(periods * 2 ** (stage - 1))
        assert found["t_stop", stage] - found["t_last", stage] == pytest.approx(past)


# STAGED RUNS
class Finished:
    def __init__(self, status=0):
        self.returncode = status

    def poll(self):
        return self.returncode


def follow(tmp_path, log, judge, stages=4, status=0):
    path = tmp_path / "ngspice.log"
    path.write_text(log)
    return bench.Bench.follow(Finished(status), str(tmp_path), str(path), judge, stages)


def test_the_first_settled_checkpoint_is_taken(tmp_path):
    seen = []

    def judge(folder, stage, log):
        seen.append((stage, log.split()))
        if stage == 1:
            raise Unsettled("not yet")
        return f"stage {stage}"

    log = "idc_vcc = 1\ncheckpoint 1\nidc_vcc = 2\ncheckpoint 2\nidc_vcc = 3\ncheckpoint 3\n"
    assert follow(tmp_path, log, judge) == "stage 2"
    assert seen == [(1, ["idc_vcc", "=", "1"]), (2, ["idc_vcc", "=", "2"])]


def test_a_run_unsettled_at_its_last_checkpoint_fails(tmp_path):
    def judge(folder, stage, log):
        raise Unsettled(f"not settled at stage {stage}")

    with pytest.raises(Unsettled, match="stage 2"):
        follow(tmp_path, "checkpoint 1\ncheckpoint 2\n", judge, stages=2)


@pytest.mark.parametrize("log, status, message", [
    ("checkpoint 1\n", 0, "ended after 1 of 4 checkpoints"),
    ("", 1, "exited with status 1"),
    ("Error: no such vector v(load)\ncheckpoint 1\n", 0, "line 1: Error"),
])
def test_a_run_that_ends_early_or_errs_fails(tmp_path, log, status, message):
    def judge(folder, stage, log):
        raise Unsettled("not yet")

    with pytest.raises(MeasureError, match=message):
        follow(tmp_path, log, judge, status=status)


def test_no_more_runs_than_slots_go_at_once(tmp_path):
    import threading
    import time

    slots = bench.Slots(str(tmp_path / "slots"), count=2)
    first, second = slots.take(), slots.take()
    taken = threading.Event()
    waiter = threading.Thread(target=lambda: (slots.give(slots.take()), taken.set()))
    waiter.start()
    time.sleep(0.5)
    assert not taken.is_set()
    bench.Slots.give(first)
    waiter.join(timeout=5)
    assert taken.is_set()
    bench.Slots.give(second)


def test_a_stop_ends_the_ngspice_runs_too(tmp_path):
    import signal
    import subprocess
    import sys
    import time

    # A stand-in for ngspice that only waits, under a name that pgrep can find. The
    # name holds this process's id, because test runs side by side share the machine.
    marker = f"sleep 61.{os.getpid()}"
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\nexec {marker}\n")
    fake.chmod(0o755)
    bench_files(tmp_path)
    env = dict(os.environ, PATH=f"{fake.parent}:{os.environ['PATH']}", PYTHONPATH=ROOT)
    env.pop("SIGNOFF_DIR", None)
    run = subprocess.Popen([sys.executable, "-m", "shale_stack.measure", "large_signal",
                            "--out", str(tmp_path / "run"), "--header",
                            str(tmp_path / "header.spice"), "--netlist",
                            str(tmp_path / "cells.spice"), "--drives=1,2"],
                           cwd=ROOT, env=env, stderr=subprocess.PIPE, text=True)
    deadline = time.monotonic() + 30
    while not subprocess.run(["pgrep", "-fx", marker], capture_output=True).stdout:
        assert time.monotonic() < deadline, "the runs never started"
        time.sleep(0.1)
    run.send_signal(signal.SIGTERM)
    assert run.wait(timeout=30) == 128 + signal.SIGTERM
    assert "stopped by signal 15" in run.stderr.read()
    time.sleep(0.5)
    assert not subprocess.run(["pgrep", "-fx", marker], capture_output=True).stdout
    # a stopped run leaves no output, and no half of one
    assert sorted(name for name in os.listdir(tmp_path / "run") if not name.startswith("pav")) \
        == [".slots", "running.lock"]


# COMMAND LINE
@pytest.mark.parametrize("arguments", [["--periods", "85"], ["--periods", "70"],
                                       ["--periods", "many"], ["--drives=3,high"],
                                       ["--drives=,"], ["--steps", "0"]])
def test_bad_arguments_are_refused_and_nothing_is_written(arguments, tmp_path):
    with pytest.raises(SystemExit) as stop:
        command.main(["large_signal", "--out", str(tmp_path / "run"), *arguments])
    assert stop.value.code == 2
    assert not (tmp_path / "run").exists()
