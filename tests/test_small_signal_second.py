import importlib.util
import os
import subprocess
import sys

import pytest

from conftest import ROOT, bench_files
from shale_stack.measure.waves import MeasureError

AGREE_DB = 0.02
SETUP = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
         "SPICE_USERINIT_DIR")


def load_second():
    path = os.path.join(ROOT, "studies", "drift_second", "second.py")
    spec = importlib.util.spec_from_file_location("drift_second", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


second = load_second()


def printed(text, names):
    found = {}
    for line in text.splitlines():
        name, sign, value = line.partition(" = ")
        if sign and name in names:
            found[name] = float(value)
    missing = [name for name in names if name not in found]
    assert not missing, f"the bench printed no {', '.join(missing)}:\n{text}"
    return found


# BOTH SIMULATIONS AT TT
@pytest.fixture(scope="module")
def both(built, tmp_path_factory):
    """The bench's figures and the second simulation's, on the emitted cells at tt."""
    folder = tmp_path_factory.mktemp("drift_second")
    header, cells = bench_files(str(folder), "tt")
    with open(cells, "w") as handle:
        for name in ("hbt_stack.spice", "stack_pa.spice"):
            with open(os.path.join(built, "spice", name)) as part:
                handle.write(part.read())

    environment = {key: value for key, value in os.environ.items() if key not in SETUP}
    environment["PYTHONPATH"] = ROOT
    run = subprocess.run([sys.executable, "-m", "shale_stack.measure", "small_signal",
                          "--out", str(folder / "bench"), "--header", header,
                          "--netlist", cells],
                         cwd=str(folder), capture_output=True, text=True, env=environment)
    assert run.returncode == 0, run.stderr
    bench = printed(run.stdout, ("gain_drift_db", "gain_drift_fixed_vbe_db", "gain_25c_db"))

    saved = {key: os.environ.pop(key) for key in SETUP if key in os.environ}
    try:
        result = second.measure(header, cells, str(folder / "second"))
    finally:
        os.environ.update(saved)
    return bench, result.figures()


@pytest.mark.parametrize("bench_name, second_name", [
    ("gain_drift_db", "gain_drift_db"),
    ("gain_25c_db", "s21_25c_db"),
    ("gain_drift_fixed_vbe_db", "gain_drift_fixed_vbe_db"),
])
def test_the_second_simulation_agrees_with_the_bench(both, bench_name, second_name):
    bench, figures = both
    difference = figures[second_name] - bench[bench_name]
    assert abs(difference) <= AGREE_DB, (
        f"{second_name} = {figures[second_name]:.4f} dB against the bench's {bench_name} = "
        f"{bench[bench_name]:.4f} dB, {difference:+.4f} dB apart")


# FAILURES
def test_a_sweep_short_of_the_current_fails_plainly():
    with pytest.raises(MeasureError, match="never reaches the 0.04 A wanted"):
        second.bias_for([0.80, 0.81, 0.82], [0.010, 0.012, 0.015], 0.04)


def test_a_current_that_falls_in_the_sweep_is_refused():
    with pytest.raises(MeasureError, match="does not rise with B1"):
        second.bias_for([0.80, 0.81, 0.82], [0.010, 0.009, 0.015], 0.012)


def test_the_bias_is_found_on_ln_ic():
    voltages = [0.80, 0.81]
    assert second.bias_for(voltages, [0.01, 0.04], 0.02) == pytest.approx(0.805, abs=1e-12)


def test_a_missing_sweep_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        second.read_sweep(str(tmp_path / "sweep.txt"), 4)


def test_a_garbled_sweep_line_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 7.8e-01  2.3e-03 \n 7.9e-01  nope \n")
    with pytest.raises(MeasureError, match="line 2 is not all numbers"):
        second.read_sweep(str(path), 1)


def test_a_log_without_the_gain_fails():
    log = ("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
           "vb1_bias = 9.04e-01\nic_xq1_0 = 9.6e-03\n")
    with pytest.raises(MeasureError, match="no value for s21_re, s21_im, ac_hz"):
        second.point_of(log, [("xq1_0", 10)], "low.log")


def test_a_log_at_the_wrong_temperature_fails():
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    with pytest.raises(MeasureError, match="ran at 27 C, not 75 C"):
        second.check_temperature(log, 75.0, "high.log")
