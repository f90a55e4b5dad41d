import math

import pytest

from shale_stack import equations

OMEGA_45G = 2 * math.pi * 45e9
PAPER_OMEGA_SWITCH = 9.11e12


# RECOMPUTE FROM THE STACKED CLASS-E PAPER
def test_efficiency_limits_recompute_the_paper():
    single = equations.eta_single(OMEGA_45G, PAPER_OMEGA_SWITCH)
    stacked = equations.eta_stacked(OMEGA_45G, PAPER_OMEGA_SWITCH)
    assert single == pytest.approx(0.875, abs=0.0005)
    assert stacked == pytest.approx(0.75, abs=0.0005)


def test_chi_is_backed_out_of_the_paper_figures():
    chi = (1 - 0.875) / (OMEGA_45G / PAPER_OMEGA_SWITCH)
    assert chi == pytest.approx(4.0275, abs=0.0005)
    assert equations.CHI == pytest.approx(chi, abs=0.005)


def test_stacked_limit_loses_twice_the_single_stage_loss():
    single = equations.eta_single(OMEGA_45G, 5e12)
    stacked = equations.eta_stacked(OMEGA_45G, 5e12)
    assert 1 - stacked == pytest.approx(2 * (1 - single))


def test_efficiency_falls_with_frequency_and_rises_with_omega_switch():
    low, high = 2 * math.pi * 30e9, 2 * math.pi * 60e9
    assert equations.eta_single(low, 5e12) > equations.eta_single(high, 5e12)
    assert equations.eta_single(OMEGA_45G, 4e12) < equations.eta_single(OMEGA_45G, 8e12)


def test_omega_switch_is_one_over_ron_coff():
    assert equations.omega_switch(100.0, 2e-15) == pytest.approx(5e12)


def test_stack_scaling_at_zero_x_is_4_times_0_87(capsys):
    tiny = equations.stack_pout_scaling(cb=1e-18, cbe2=1e-18, c12=1.0)
    assert 10 * math.log10(tiny) == pytest.approx(10 * math.log10(3.48), abs=1e-6)
    assert 10 * math.log10(3.48) == pytest.approx(5.42, abs=0.005)

    # The paper reports 3.5 dB for its design, whose C12 it does not give.
    # That figure is printed against ours, not gated.
    target = 10 ** 0.35 / 0.87
    ratio = math.sqrt(target)
    x = (2 - ratio) / (ratio - 1)
    with capsys.disabled():
        print(f"\nstacked Pout scaling: {10 * math.log10(3.48):.2f} dB at x -> 0; "
              f"the paper's 3.5 dB corresponds to x = {x:.3f}")


def test_stack_x_follows_the_paper_expression():
    # CB = CBE2 = 20 fF in series is 10 fF, over 2 C12 = 100 fF
    assert equations.stack_x(20e-15, 20e-15, 50e-15) == pytest.approx(0.1)
    scaling = equations.stack_pout_scaling(20e-15, 20e-15, 50e-15)
    assert scaling == pytest.approx(0.87 * (2.1 / 1.1) ** 2)


# CB FOR HALF SWING
@pytest.mark.parametrize("cbe2, cbc2", [(20e-15, 5e-15), (10e-15, 15e-15)])
def test_cb_for_half_swing_against_charge_balance(cbe2, cbc2):
    cb = equations.cb_for_half_swing(cbe2, cbc2)

    # Hand calculation: MID steps by 1 V and OUT by 2 V with the base floating on
    # CB to ground, CBE2 to MID and CBC2 to OUT. The charge on the base is kept,
    # so vb (CB + CBE2 + CBC2) = CBE2 * 1 + CBC2 * 2.
    vb = (cbe2 * 1 + cbc2 * 2) / (cb + cbe2 + cbc2)
    assert vb == pytest.approx(0.5)
    assert equations.b2_swing_ratio(cb, cbe2, cbc2) == pytest.approx(0.5)


def test_cb_equal_to_cbe2_leaves_the_base_swinging_too_far():
    # DR3: with c = CBC2 / CBE2 = 0.75 the swing is (1 + 2c) / (2 + c) = 0.909
    ratio = equations.b2_swing_ratio(cb=20e-15, cbe2=20e-15, cbc2=15e-15)
    assert ratio == pytest.approx(2.5 / 2.75)


# IDEAL CLASS-E
def test_class_e_load_by_hand():
    stage = equations.class_e_load(vcc=1.5, pout=20e-3, omega=OMEGA_45G)
    assert stage.r == pytest.approx(0.5768 * 2.25 / 0.02)            # 64.89 ohm
    assert stage.c1 == pytest.approx(0.1836 / (OMEGA_45G * 64.89), rel=1e-3, abs=0)
    assert stage.v_peak == pytest.approx(5.343)
    assert stage.i_peak == pytest.approx(2.862 * 0.02 / 1.5)


def test_class_e_frequency_limit_by_hand():
    # One switch at 2.8 fF per emitter (DR1): 707/R emitters carry the peak current at
    # ICMAX, and 232/R of them make C1 at 45 GHz, so the limit is 45 GHz x 232/707.
    needed = 2.862 * 0.5768 * 1.5 / 3.5e-3
    allowed = 0.1836 / (OMEGA_45G * 2.8e-15)
    limit = equations.class_e_frequency_limit(1.5, 3.5e-3, 2.8e-15) / (2 * math.pi)
    assert limit == pytest.approx(45e9 * allowed / needed, rel=1e-6)
    assert limit == pytest.approx(14.75e9, rel=0.002)

    # The stack: 4.2 fF per Q1 emitter at RFOUT and 0.752 of the supply current.
    stack = equations.class_e_frequency_limit(1.5, 3.5e-3, 4.2e-15, 0.752) / (2 * math.pi)
    assert stack == pytest.approx(45e9 * allowed * (2.8 / 4.2) / (needed * 0.752), rel=1e-6)
    assert stack == pytest.approx(13.08e9, rel=0.002)


# BAD INPUT
@pytest.mark.parametrize("value", [0, -1.0, float("nan"), float("inf"), "45e9", None, True])
def test_a_bad_frequency_is_refused(value):
    with pytest.raises(ValueError, match="omega"):
        equations.eta_single(value, 5e12)


@pytest.mark.parametrize("scaling", [0, -0.75, float("nan"), True, "0.75"])
def test_a_bad_current_scaling_is_refused(scaling):
    with pytest.raises(ValueError, match="current_scaling"):
        equations.class_e_frequency_limit(1.5, 3.5e-3, 2e-15, scaling)


def test_textbook_efficiency_is_the_first_order_form():
    # rON/R = 0.3265 as in the committed design: 55.4 %, where 1/(1 + 1.365 rON/R)
    # would give 69.2 %
    assert equations.eta_ron(4.375, 13.4) == pytest.approx(0.554, abs=0.0005)
