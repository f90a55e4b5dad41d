from dataclasses import dataclass
import math

# chi is backed out of the stacked Class-E paper, section II: eq. (1) gives 87.5 %
# at 45 GHz with omega_switch = 9.11e12 rad/s, so chi = 0.125 / (2 pi 45e9 / 9.11e12)
# = 4.0275. The textbook Class-E loss factor is a different number, and size prints
# both predictions.
CHI = 4.03

# IDEAL CLASS-E, 50 % DUTY
CLASS_E_LOAD = 0.5768             # R = 0.5768 VCC^2 / Pout
CLASS_E_SHUNT = 0.1836            # C1 = 0.1836 / (omega R)
CLASS_E_PEAK_VOLTAGE = 3.562      # of VCC
CLASS_E_PEAK_CURRENT = 2.862      # of Idc

CLASS_E_RON_LOSS = 1.365          # power lost in rON over Pout, of rON/R (ideal Class-E)
STACK_SCALING_FACTOR = 0.87       # non-ZVS loss from CCB2, stacked Class-E paper, eq. (2)


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} = {value!r} must be a positive number")
    return float(value)


def eta_single(omega, omega_switch, chi=CHI):
    """Collector efficiency limit of one Class-E switch, stacked Class-E paper eq. (1)."""
    ratio = positive("omega", omega) / positive("omega_switch", omega_switch)
    return 1 - ratio * positive("chi", chi)


def eta_stacked(omega, omega_switch, chi=CHI):
    """Collector efficiency limit of the double stack, stacked Class-E paper eq. (3)."""
    ratio = positive("omega", omega) / positive("omega_switch", omega_switch)
    return 1 - 2 * ratio * positive("chi", chi)


def eta_ron(r_on, r):
    """Collector efficiency of an ideal Class-E stage whose only loss is its switch
    resistance r_on (the sum over a stack), taken as 1 - 1.365 rON/R.

    The textbook loss is 1.365 rON/R of Pout (N. O. Sokal, "Class-E RF Power
    Amplifiers", QEX, January/February 2001), which gives 1/(1 + 1.365 rON/R). The
    first-order form is kept because it is linear in the loss, as eq. (1) of the
    stacked Class-E paper is, and it reads lower where rON/R is not small.
    """
    return 1 - CLASS_E_RON_LOSS * positive("r_on", r_on) / positive("r", r)


def omega_switch(r_on, c_off):
    return 1 / (positive("r_on", r_on) * positive("c_off", c_off))


def stack_x(cb, cbe2, c12):
    cb, cbe2, c12 = positive("cb", cb), positive("cbe2", cbe2), positive("c12", c12)
    return cb * cbe2 / (2 * c12 * (cb + cbe2))


def stack_pout_scaling(cb, cbe2, c12):
    """Pout of the double stack over that of one Class-E stage, stacked Class-E paper eq. (2)."""
    x = stack_x(cb, cbe2, c12)
    return STACK_SCALING_FACTOR * ((2 + x) / (1 + x)) ** 2


def cb_for_half_swing(cbe2, cbc2):
    """CB that makes the Q2 base swing half of MID while OUT swings twice MID.

    Off-state capacitances go in. Charge balance at the base gives a swing of
    (CBE2 + 2 CBC2) / (CB + CBE2 + CBC2) of MID, which is one half at
    CB = CBE2 + 3 CBC2.
    """
    return positive("cbe2", cbe2) + 3 * positive("cbc2", cbc2)


def b2_swing_ratio(cb, cbe2, cbc2):
    """Swing of the Q2 base over that of MID, with OUT swinging twice MID."""
    cb, cbe2, cbc2 = positive("cb", cb), positive("cbe2", cbe2), positive("cbc2", cbc2)
    return (cbe2 + 2 * cbc2) / (cb + cbe2 + cbc2)


@dataclass(frozen=True)
class ClassE:
    r: float          # ohm
    c1: float         # F
    idc: float        # A
    v_peak: float     # V
    i_peak: float     # A


def class_e_load(vcc, pout, omega):
    """Ideal Class-E stage at 100 % efficiency for a given supply and output power."""
    vcc, pout, omega = positive("vcc", vcc), positive("pout", pout), positive("omega", omega)
    r = CLASS_E_LOAD * vcc ** 2 / pout
    idc = pout / vcc
    return ClassE(r=r, c1=CLASS_E_SHUNT / (omega * r), idc=idc,
                  v_peak=CLASS_E_PEAK_VOLTAGE * vcc, i_peak=CLASS_E_PEAK_CURRENT * idc)


def class_e_frequency_limit(vcc, icmax, c_rfout_per_emitter, current_scaling=1.0):
    """Angular frequency at which the Q1 emitters that carry the peak current at ICMAX
    present exactly the ideal C1 at the output, at any load.

    Both the emitter count at ICMAX and C1 scale as 1/R, so R drops out.
    c_rfout_per_emitter is what the output sees in the off state per Q1 emitter (COFF
    for one switch), and current_scaling is the supply current over that of one ideal
    Class-E stage at VCC and R (1 for one switch).
    """
    vcc, icmax = positive("vcc", vcc), positive("icmax", icmax)
    c_rfout = positive("c_rfout_per_emitter", c_rfout_per_emitter)
    scaling = positive("current_scaling", current_scaling)
    peak_per_volt = CLASS_E_PEAK_CURRENT * CLASS_E_LOAD      # i_peak R / VCC
    return CLASS_E_SHUNT * icmax / (peak_per_volt * scaling * vcc * c_rfout)
