import math

import pytest

from shale_stack.quantities import (CapCmim, NpnArray, ParameterError, RangeError, Rppd,
                                    StackGeometry, format_value)


# NPN13G2 ARRAY
@pytest.mark.parametrize("nx", [0, 11])
def test_nx_just_past_each_limit(nx):
    with pytest.raises(RangeError, match=rf"nx = {nx} is outside 1 to 10"):
        NpnArray(instances=4, nx=nx)


@pytest.mark.parametrize("nx", [1, 10])
def test_nx_at_each_limit(nx):
    assert NpnArray(instances=2, nx=nx).emitters == 2 * nx


@pytest.mark.parametrize("instances", [0, 65])
def test_instances_just_past_each_limit(instances):
    with pytest.raises(RangeError, match="instances"):
        NpnArray(instances=instances, nx=10)


@pytest.mark.parametrize("value", ["10", 10.0, True, None])
def test_nx_garbled(value):
    with pytest.raises(ParameterError, match="nx .* not a whole number"):
        NpnArray(instances=4, nx=value)


# CAP_CMIM
@pytest.mark.parametrize("w, l", [(1.13e-6, 5e-6), (5e-6, 1.13e-6), (1.001e-3, 5e-6)])
def test_cmim_side_just_past_each_limit(w, l):
    with pytest.raises(RangeError):
        CapCmim(w=w, l=l)


def test_cmim_at_minimum():
    assert CapCmim(w=1.14e-6, l=1.14e-6).capacitance > 0


def test_cmim_above_the_kit_maximum_capacitance():
    with pytest.raises(RangeError, match="8 pF"):
        CapCmim(w=74e-6, l=74e-6)


@pytest.mark.parametrize("value", [math.nan, math.inf, "7u", None])
def test_cmim_garbled(value):
    with pytest.raises(ParameterError):
        CapCmim(w=value, l=7e-6)


def test_cmim_against_hand_calculation():
    # 1.5 fF/um2 times 10.8 um x 4.4 um, plus 40 aF/um of perimeter
    hand = 1.5e-15 * 10.8 * 4.4 + 40e-18 * 2 * (10.8 + 4.4)
    assert CapCmim(w=10.8e-6, l=4.4e-6).capacitance == pytest.approx(hand, rel=1e-9, abs=0)
    assert hand == pytest.approx(72.5e-15, rel=1e-3, abs=0)


# RPPD
@pytest.mark.parametrize("w, l, bends", [(0.49e-6, 1e-6, 0), (0.5e-6, 0.49e-6, 0),
                                         (0.5e-6, 1e-6, -1), (0.5e-6, 1e-6, 101)])
def test_rppd_just_past_each_limit(w, l, bends):
    with pytest.raises(RangeError):
        Rppd(w=w, l=l, bends=bends)


def test_rppd_against_hand_calculation():
    # 260 ohm/sq over 1 um / 0.506 um, plus two heads of 35 ohm um / 0.5 um
    assert Rppd(w=0.5e-6, l=1e-6).resistance == pytest.approx(260 / 0.506 + 140, rel=1e-9)


# GEOMETRY
@pytest.mark.parametrize("name, value", [("ring_overlap", -1e-9), ("ring_overlap", 0.51e-6),
                                         ("channel", 3.9e-6), ("margin", 0.9e-6)])
def test_geometry_just_past_each_limit(name, value):
    with pytest.raises(RangeError, match=name):
        StackGeometry(**{name: value})


def test_frozen():
    array = NpnArray(instances=4, nx=10)
    with pytest.raises(AttributeError):
        array.nx = 5


def test_format_value():
    assert format_value(72.5e-15, "F") == "72.5 fF"
    assert format_value(1.14e-6, "m") == "1.14 um"
    assert format_value(10, "") == "10"


def test_format_value_below_the_smallest_prefix():
    assert format_value(1e-16, "m") == "0.1 fm"
    error = RangeError("w", 1e-16, 1.14e-6, 1e-3, "m")
    assert str(error) == "w = 0.1 fm is outside 1.14 um to 1 mm"


def test_error_names_field_value_and_range():
    with pytest.raises(RangeError) as caught:
        CapCmim(w=1e-6, l=5e-6)
    assert str(caught.value) == "w = 1 um is outside 1.14 um to 1 mm"
    assert str(caught.value.within("q2.cb")) == "q2.cb.w = 1 um is outside 1.14 um to 1 mm"
