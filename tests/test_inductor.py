import math
import os
import re
import subprocess

import pytest

from shale_stack.spice import SpiceError, ngspice, parse_values
from conftest import ROOT

MODEL = os.path.join(ROOT, "models", "inductor_q15.lib")
F0 = 45e9
RDC_PER_HENRY = 1.5e9  # 1.5 mohm per pH
FREQUENCIES = [15e9, 30e9, 45e9, 60e9]  # ac lin 4 15e9 60e9
RSTM2 = 11e-3  # target, SG13G2 Process Specification, section 2.13


def simulate(folder, netlist, control):
    """Run one deck on the model in batch mode, one thread, own TMPDIR; return (status, log)."""
    deck = "\n".join(["* ind_q15 bench", f'.include "{MODEL}"', netlist,
                      ".control", "set num_threads=1", control, "quit", ".endc", ".end", ""])
    scratch = folder / "tmp"
    scratch.mkdir()
    (folder / "deck.cir").write_text(deck)
    environment = dict(os.environ, TMPDIR=str(scratch), OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice(), "-b", "deck.cir"], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL, env=environment, timeout=60)
    return result.returncode, result.stdout + result.stderr


def sweep(folder, instance):
    """Z = V(a) for 1 A ac into port a, port b grounded, at FREQUENCIES; the log too."""
    lets = [f"let re{index} = real(v(a)[{index}])\nlet im{index} = imag(v(a)[{index}])\n"
            f"let f{index} = real(frequency[{index}])" for index in range(len(FREQUENCIES))]
    names = [f"{kind}{index}" for index in range(len(FREQUENCIES)) for kind in ("re", "im", "f")]
    control = "\n".join(["ac lin 4 15e9 60e9", *lets, "let rp = @r.x1.rp[resistance]",
                         f"print {' '.join(names)} rp"])
    status, log = simulate(folder, f"I1 0 a dc 0 ac 1\nX1 a 0 ind_q15 {instance}", control)
    assert status == 0, log
    values = parse_values(log, names + ["rp"])
    impedances = [complex(values[f"re{index}"], values[f"im{index}"])
                  for index in range(len(FREQUENCIES))]
    return impedances, values, log


# HAND FORMULAS

def parallel_resistance(l, q=15, f0=F0):
    rdc = l * RDC_PER_HENRY
    x = 2 * math.pi * f0 * l
    a = x - q * rdc
    return (q * x * x + x * math.sqrt(q * q * x * x + 4 * q * rdc * a)) / (2 * a)


def impedance(f, l, q=15):
    x = 2 * math.pi * f * l
    return l * RDC_PER_HENRY + 1 / (1 / (1j * x) + 1 / parallel_resistance(l, q))


def grover_strip(length, width, thickness):
    """Flat-strip inductance in henry, dimensions in mm."""
    ratio = (width + thickness) / length
    return 0.2 * length * (math.log(2 / ratio) + 0.5 + ratio / 3) * 1e-9


# AC

@pytest.mark.parametrize("l", [100e-12, 250e-12])
def test_q_and_impedance_match_the_hand_formula(tmp_path, l):
    impedances, values, _ = sweep(tmp_path, f"l={l:g}")

    assert values["rp"] == pytest.approx(parallel_resistance(l), rel=1e-3)
    for index, f in enumerate(FREQUENCIES):
        assert values[f"f{index}"] == pytest.approx(f, rel=1e-9)
        assert abs(impedances[index]) == pytest.approx(abs(impedance(f, l)), rel=0.01)

    z0 = impedances[FREQUENCIES.index(F0)]
    hand = impedance(F0, l)
    assert z0.imag / z0.real == pytest.approx(hand.imag / hand.real, rel=0.01)
    assert z0.imag / z0.real == pytest.approx(15, rel=0.01)


def test_rp_is_raised_above_q_times_x(tmp_path):
    _, values, _ = sweep(tmp_path, "l=100p")
    assert values["rp"] > 15 * 2 * math.pi * F0 * 100e-12


# DC

@pytest.mark.parametrize("l", [100e-12, 250e-12])
def test_dc_drop_is_the_stated_resistance(tmp_path, l):
    status, log = simulate(tmp_path, f"I1 0 a dc 10m\nX1 a 0 ind_q15 l={l:g}",
                           "op\nlet drop = v(a)\nprint drop")
    assert status == 0, log
    assert parse_values(log, ["drop"])["drop"] == pytest.approx(l * RDC_PER_HENRY * 10e-3, rel=0.01)


# RDC SOURCE

def test_rdc_figure_from_a_topmetal2_strip():
    inductance = grover_strip(0.150, 0.010, 0.003)
    squares = 150 / 10
    resistance = squares * RSTM2
    per_henry = resistance / inductance

    assert inductance == pytest.approx(110e-12, rel=0.01)
    assert resistance == pytest.approx(0.165)
    assert float(f"{per_henry:.1e}") == RDC_PER_HENRY

    with open(MODEL, encoding="utf-8") as file:
        stated = re.search(r"rdc=\{l\*([0-9.eE+-]+)\}", file.read())
    assert stated and float(stated.group(1)) == RDC_PER_HENRY


# BAD INPUT

@pytest.mark.parametrize("instance", [
    "l=0", "l=-100p", "l=abc", "q=0", "q=-15", "f0=0", "l=100p rdc=-0.1",
    # above X/q = 1.885 ohm only a negative RP gives Q = 15, and above 15.1 ohm none does
    "l=100p rdc=3", "l=100p rdc=100",
])
def test_an_instance_without_a_valid_rp_stops_ngspice(tmp_path, instance):
    status, log = simulate(tmp_path, f"I1 0 a dc 0 ac 1\nX1 a 0 ind_q15 {instance}",
                           "ac lin 1 45e9 45e9\nlet zr = real(v(a))\nprint zr")
    assert status != 0, log
    with pytest.raises(SpiceError):
        parse_values(log, ["zr"])


def test_an_unknown_parameter_falls_back_to_the_default(tmp_path):
    # ngspice drops instance parameters that the subckt does not declare, so a
    # misspelled name runs quietly with l=100p.
    impedances, _, _ = sweep(tmp_path, "inductance=250p")
    assert abs(impedances[FREQUENCIES.index(F0)]) == pytest.approx(abs(impedance(F0, 100e-12)),
                                                                    rel=0.01)


def test_a_truncated_log_is_an_error(tmp_path):
    _, _, log = sweep(tmp_path, "l=100p")
    lines = log.splitlines()
    cut = next(index for index, line in enumerate(lines) if line.startswith("im2 "))
    with pytest.raises(SpiceError, match="no value for im2"):
        parse_values("\n".join(lines[:cut]), ["re2", "im2"])
