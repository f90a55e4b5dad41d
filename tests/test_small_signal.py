import csv
import math
import os

import numpy as np
import pytest

from conftest import bench_files
from shale_stack.measure import command, small_signal as ss
from shale_stack.measure.waves import MeasureError

# THE PRINTED VALUES
LOG = """Circuit: * small_signal
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
ic_q1_low = 3.845381200499e-02
vb1_low = 9.040000000000e-01
v(mid) = 4.517300626592e-01
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Doing analysis at TEMP = 75.000000 and TNOM = 27.000000
ic_q1_fixed = 4.978733272870e-02
vb1_fixed = 9.040000000000e-01
Doing analysis at TEMP = 75.000000 and TNOM = 27.000000
Doing analysis at TEMP = 75.000000 and TNOM = 27.000000
ic_q1_high = 3.845381112189e-02
vb1_high = 8.734626148541e-01
servo_steps = 5.000000000000e+00
Doing analysis at TEMP = 75.000000 and TNOM = 27.000000
checkpoint 1
"""


def test_the_printed_values_are_read_with_their_temperatures():
    values = ss.read_log(LOG)
    assert values["ic_q1_low"] == (3.845381200499e-02, 25.0)
    assert values["vb1_high"] == (8.734626148541e-01, 75.0)
    assert values["servo_steps"] == (5.0, 75.0)
    ss.check_temperatures(values)


@pytest.mark.parametrize("change, message", [
    (("ic_q1_fixed = 4.978733272870e-02\n", ""), "printed no ic_q1_fixed"),
    (("vb1_low = 9.040000000000e-01", "vb1_low = 9.04x"), "printed no vb1_low"),
    (("vb1_low = 9.040000000000e-01", "vb1_low = nan"), "printed no vb1_low"),
    (("servo_steps = 5", "servo_steps = 5.0\nservo_steps = 5"), "printed servo_steps twice"),
    (("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\nic_q1_low",
      "ic_q1_low"), "ic_q1_low before any analysis"),
])
def test_a_missing_or_garbled_value_fails(change, message):
    with pytest.raises(MeasureError, match=message):
        ss.read_log(LOG.replace(*change))


def test_a_run_that_stayed_at_25_c_fails():
    values = ss.read_log(LOG.replace("TEMP = 75.000000", "TEMP = 25.000000"))
    with pytest.raises(MeasureError, match="ic_q1_fixed was taken at 25 C, not 75 C"):
        ss.check_temperatures(values)


# THE OPERATING POINTS
@pytest.mark.parametrize("low, fixed", [(1e-3, 1e-3), (1e-3, 1.049e-3), (1.049e-3, 1e-3)])
def test_a_temperature_that_did_not_move_the_current_fails(low, fixed):
    with pytest.raises(MeasureError, match="did not|under the 5 % that shows"):
        ss.check_moved(low, fixed)


@pytest.mark.parametrize("low, fixed", [(1e-3, 1.051e-3), (1.06e-3, 1e-3)])
def test_a_current_that_moved_with_temperature_passes(low, fixed):
    assert abs(ss.check_moved(low, fixed)) > 0.05


# the 75 C current just over and just under its 25 C value, each just outside
@pytest.mark.parametrize("low, high", [(1e-3, 1.0101e-3), (1e-3, 0.9899e-3), (2e-3, 2.0202e-3),
                                       (2e-3, 1.9798e-3)])
def test_a_servo_that_left_the_current_off_fails(low, high):
    with pytest.raises(MeasureError, match="outside 1 %"):
        ss.check_held(low, high)


@pytest.mark.parametrize("low, high", [(1e-3, 1.0099e-3), (1e-3, 0.9901e-3)])
def test_a_servo_within_1_percent_passes(low, high):
    assert abs(ss.check_held(low, high)) < 0.01


# MU
@pytest.mark.parametrize("s, wanted", [
    # unilateral, S11 = S22 = 0.5: (1 - 0.25) / |0.5 - 0.5 * 0.25| = 2
    ([[0.5, 0], [2, 0.5]], 2.0),
    # a matched lossless line: D = -1, so (1 - 0) / (0 + 1) = 1
    ([[0, 1], [1, 0]], 1.0),
    # |S11| over 1: (1 - 1.44) / |0.5 - 1.2 * 0.6| = -2
    ([[1.2, 0], [3, 0.5]], -2.0),
    # a 3 dB attenuator, matched: 1 / |S21|^2 = 2
    ([[0, 0.5 ** 0.5], [0.5 ** 0.5, 0]], 2.0),
])
def test_mu_of_a_hand_made_s_matrix(s, wanted):
    assert ss.mu(np.array([s], dtype=complex))[0] == pytest.approx(wanted, rel=1e-12)


def test_mu_of_the_printed_s_parameters_agrees_with_the_hand_calculation():
    # tt, 25 C, 45 GHz, from the bench's printed S-parameters (note Gain drift and
    # stability, section The stability factor by hand)
    s = np.array([[[-0.886552 - 0.381093j, 0.0449331 - 0.0249254j],
                   [4.6383 + 1.23367j, -0.240521 - 0.316524j]]])
    assert ss.mu(s)[0] == pytest.approx(0.14152, abs=5e-5)


def test_mu_without_a_defined_value_fails():
    with pytest.raises(MeasureError, match="undefined"):
        ss.mu(np.array([[[0, 0], [1, 0]]], dtype=complex))


def sweep_of(values, start=1e9):
    """A Sweep whose mu is each of values: unilateral with S11 = S22 = a."""
    frequency = start + 1e9 * np.arange(len(values))
    # mu = (1 - a^2) / (a - a^3) = 1 / a for a unilateral two-port with S11 = S22 = a
    s = np.zeros((len(values), 2, 2), dtype=complex)
    for index, value in enumerate(values):
        s[index] = [[1 / value, 0], [1, 1 / value]]
    return ss.Sweep(frequency, s)


@pytest.mark.parametrize("values, least, at", [([2.0, 1.5, 1.8], 1.5, 2e9),
                                               ([1.8, 1.5, 2.0], 1.5, 2e9),
                                               ([1.2, 1.5, 1.8], 1.2, 1e9),
                                               ([1.8, 1.5, 1.2], 1.2, 3e9)])
def test_the_least_mu_of_one_sweep_is_found_wherever_it_lies(values, least, at):
    assert ss.mu(sweep_of(values).s) == pytest.approx(values)
    found, frequency, label = ss.least_mu({"low": sweep_of(values)})
    assert (found, frequency, label) == (pytest.approx(least), at, "low")


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_the_least_mu_of_two_sweeps_is_taken_in_either_order(order):
    sweeps = {"low": sweep_of([1.6, 1.3]), "high": sweep_of([1.4, 1.7, 1.25], start=5e9)}
    found, frequency, label = ss.least_mu({name: sweeps[name] for name in order})
    assert (found, frequency, label) == (pytest.approx(1.25), 7e9, "high")


def test_no_sweep_gives_no_mu():
    with pytest.raises(MeasureError, match="no sweep"):
        ss.least_mu({})


# THE SWEEP FILES
def sweep_text(points=ss.SP_POINTS, s21=4.0, s11=0.1):
    frequency = np.linspace(ss.SP_START, ss.SP_STOP, points)
    lines = []
    for value in frequency:
        parts = []
        for re_part, im_part in ((s11, 0.0), (s21, 0.0), (0.01, 0.0), (0.2, 0.0)):
            parts += [f"{value:.8e}", f"{re_part:.8e}", f"{im_part:.8e}"]
        lines.append(" " + "  ".join(parts) + " ")
    return "\n".join(lines) + "\n"


def test_a_sweep_file_is_read():
    path = "s.txt"
    sweep = ss.read_sweep_text(sweep_text(), path)
    assert sweep.s.shape == (ss.SP_POINTS, 2, 2)
    assert sweep.s[0, 1, 0] == 4.0 and sweep.s[0, 0, 1] == 0.01
    assert sweep.s21_db() == pytest.approx(20 * math.log10(4.0))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("4.00000000e+00", "4.0e+0x", 1), "not all numbers"),
    (lambda text: text.replace("4.00000000e+00", "nan", 1), "not finite"),
    (lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "396 frequencies, not 397"),
    (lambda text: text.replace("  0.00000000e+00 \n", " \n", 1), "11 columns"),
    (lambda text: "", "0 frequencies"),
])
def test_a_garbled_sweep_file_fails(change, message):
    with pytest.raises(MeasureError, match=message):
        ss.read_sweep_text(change(sweep_text()), "s.txt")


def test_a_sweep_without_f0_fails():
    # 99 points from 1 to 100 GHz lie 1.0102 GHz apart, and none at 45 GHz
    sweep = ss.read_sweep_text(sweep_text(points=99), "s.txt", points=99)
    with pytest.raises(MeasureError, match="no point at 45 GHz"):
        sweep.s21_db()


def test_a_missing_sweep_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="s_low.txt"):
        ss.read_sweep(str(tmp_path / "s_low.txt"))


# A WHOLE RESULT FROM FILES
def test_the_figures_of_a_run_folder(tmp_path):
    # 25 C: S21 = 2; 75 C at fixed VBE 1.6, at constant IC 1.8
    for state, s21 in (("low", 2.0), ("fixed", 1.6), ("high", 1.8)):
        (tmp_path / f"s_{state}.txt").write_text(sweep_text(s21=s21))
    result = ss.result_of(str(tmp_path), LOG, 40)
    figures = result.figures()
    assert figures["gain_drift_db"] == pytest.approx(20 * math.log10(2 / 1.8))
    assert figures["gain_drift_db"] == pytest.approx(0.9151, abs=1e-4)
    assert figures["gain_drift_fixed_vbe_db"] == pytest.approx(1.9382, abs=1e-4)
    assert figures["gain_25c_db"] == pytest.approx(6.0206, abs=1e-4)
    assert figures["ic_q1_25c_ma"] == pytest.approx(38.45381200499 / 40)
    assert figures["ic_q1_75c_ma"] == pytest.approx(38.45381112189 / 40)


@pytest.mark.parametrize("s11", [{"low": 0.3, "high": 0.6}, {"low": 0.6, "high": 0.3}])
def test_mu_min_is_the_least_of_25_c_and_75_c_at_constant_ic_alone(tmp_path, s11):
    # the fixed-VBE sweep has the least mu of all three, and is left out
    for state, value in (*s11.items(), ("fixed", 0.9)):
        (tmp_path / f"s_{state}.txt").write_text(sweep_text(s11=value))
    result = ss.result_of(str(tmp_path), LOG, 40)
    worst = max(s11, key=s11.get)
    wanted = ss.mu(result.sweeps[worst].s)[0]
    assert ss.mu(result.sweeps["fixed"].s)[0] < wanted
    assert result.figures()["mu_min"] == pytest.approx(wanted)
    assert result.least_mu()[2] == worst


def test_a_run_folder_without_a_sweep_fails(tmp_path):
    for state in ("low", "high"):
        (tmp_path / f"s_{state}.txt").write_text(sweep_text())
    with pytest.raises(MeasureError, match="s_fixed.txt"):
        ss.result_of(str(tmp_path), LOG, 40)


def test_sweeps_on_other_scales_fail(tmp_path):
    (tmp_path / "s_low.txt").write_text(sweep_text())
    (tmp_path / "s_fixed.txt").write_text(sweep_text())
    (tmp_path / "s_high.txt").write_text(sweep_text().replace("1.00000000e+09", "1.00000001e+09"))
    with pytest.raises(MeasureError, match="one frequency scale"):
        ss.result_of(str(tmp_path), LOG, 40)


# THE BENCH ON THE EMITTED BLOCK
def test_the_bench_runs_on_the_emitted_block(built, tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    header, cells = bench_files(tmp_path)
    with open(cells, "w") as handle:
        for name in ("hbt_stack", "stack_pa"):
            handle.write((built / "spice" / f"{name}.spice").read_text())
    out = tmp_path / "run"
    status = command.main(["small_signal", "--out", str(out), "--header", header,
                           "--netlist", cells])
    printed = capsys.readouterr().out
    assert status == 0, printed
    figures = dict(line.split(" = ") for line in printed.splitlines()
                   if not line.startswith("#"))
    assert sorted(figures) == sorted(["gain_drift_db", "gain_drift_fixed_vbe_db", "gain_25c_db",
                                      "ic_q1_25c_ma", "ic_q1_75c_ma", "mu_min", "mu_min_ghz"])
    assert abs(float(figures["ic_q1_75c_ma"]) / float(figures["ic_q1_25c_ma"]) - 1) < 1e-3
    assert 1 <= float(figures["mu_min_ghz"]) <= 100
    with open(out / "points.csv") as handle:
        rows = list(csv.reader(handle))
    assert [row[0] for row in rows[1:]] == ["25C", "75C_fixedVBE", "75C_constantIC"]
    assert len((out / "sweeps.csv").read_text().splitlines()) == ss.SP_POINTS + 1
    assert (out / "stability_tt.png").stat().st_size > 0
    assert os.path.isdir(out / ss.RUN)
