import json
import os
import signal
import subprocess
import sys
import threading
import time

import numpy as np
import pytest

from conftest import ROOT, bench_files
from shale_stack import kit
from shale_stack.measure import bench, command, inputs, large_signal as ls, step_check, \
    sub_harmonic
from shale_stack.measure.waves import MeasureError
from test_measure import point_at, seeds_of
from test_step_check import result_of

PLAIN = {key: value for key, value in os.environ.items()
         if key not in ("PYTHONUNBUFFERED", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                        "SIGNOFF_CORNER")}


@pytest.fixture
def files(tmp_path, monkeypatch):
    """A tt header and the cells, outside signoff."""
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    return bench_files(tmp_path)


def large_signal(header, cells, out, *more):
    return ["large_signal", "--out", str(out), "--header", header, "--netlist", cells, *more]


def refused(arguments, capsys):
    """The status and the lines on stderr of a command that must end before any run."""
    try:
        status = command.main(arguments)
    except SystemExit as stop:
        status = stop.code
    captured = capsys.readouterr()
    assert captured.out == ""
    return status, captured.err.strip().splitlines()


# BAD INPUTS, EACH BEFORE ANY RUN
@pytest.mark.parametrize("drives", ["5,5", "5,5.0,7", "nan", "inf", "-inf", "-5.1", "23.1",
                                    "5,80", "5.04", "1e300"])
def test_a_bad_drive_list_is_refused_in_one_line(drives, files, tmp_path, capsys):
    status, lines = refused(large_signal(*files, tmp_path / "run", f"--drives={drives}"), capsys)
    assert status == 2
    assert len(lines) == 1 and "--drives" in lines[0]
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("drives", ["-5,23", "5,5.5", "-0.1,0.1"])
def test_drives_at_the_ends_of_the_plan_are_taken(drives):
    assert command.drive_list(drives) == [float(field) for field in drives.split(",")]


@pytest.mark.parametrize("option, value", [
    ("--periods", "1" + "0" * 400), ("--periods", "1010"), ("--periods", "70"),
    ("--steps", "1" + "0" * 400), ("--steps", "3201"), ("--steps", "0"),
])
def test_a_run_past_its_bounds_is_refused(option, value, files, tmp_path, capsys):
    status, lines = refused(large_signal(*files, tmp_path / "run", option, value), capsys)
    assert status == 2
    assert len(lines) == 1 and option in lines[0]
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("periods, steps, taken", [("1000", "400", True), ("1000", "410", False),
                                                   ("500", "800", True), ("500", "810", False)])
def test_the_points_of_a_run_are_bounded(periods, steps, taken, files, tmp_path, capsys,
                                         monkeypatch):
    # 8 x 1000 x 400 is exactly the most points a run may hold
    monkeypatch.setattr(kit, "bvcbo", lambda: 3.8)
    monkeypatch.setattr(ls, "measure", lambda *arguments, **options: [point_at(5.0, 0.2)])
    status = command.main(large_signal(*files, tmp_path / "run", "--periods", periods,
                                       "--steps", steps, "--drives=5"))
    lines = capsys.readouterr().err.strip().splitlines()
    if taken:
        assert status == 0, lines
    else:
        assert status == 2
        assert lines == [f"large_signal: --periods {periods} at T/{steps} run to "
                         f"{8 * int(periods) * int(steps)} time points, over the 3200000 that "
                         "a run may hold"]
        assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("bench", ["large_signal", "step_check", "small_signal"])
@pytest.mark.parametrize("out", [None, ""])
def test_no_run_folder_is_one_line(bench, out, files, tmp_path, capsys):
    place = [] if out is None else ["--out", out]
    status, lines = refused([bench, *place, "--header", files[0], "--netlist", files[1]],
                            capsys)
    assert status == 2
    assert lines == [f"{bench}: no run folder: give --out FOLDER, or run under signoff, which "
                     "sets SIGNOFF_DIR"]


def test_a_file_as_run_folder_is_refused(files, tmp_path, capsys):
    status, lines = refused(large_signal(*files, files[0]), capsys)
    assert status == 2
    assert lines == [f"large_signal: --out {files[0]} is not a folder"]


@pytest.mark.parametrize("corner, message", [
    ("a/b", "--corner a/b is not a corner of the specification (tt, slow_hot, fast_cold)"),
    ("nokit", "--corner nokit is not a corner of the specification"),
    ("slow_hot", "--corner slow_hot does not agree with --header"),
])
def test_a_corner_that_the_header_does_not_set_up_is_refused(corner, message, files, tmp_path,
                                                               capsys):
    status, lines = refused(large_signal(*files, tmp_path / "run", "--corner", corner), capsys)
    assert status == 2
    assert len(lines) == 1 and message in lines[0]
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold"])
def test_each_corner_is_found_from_its_header(corner, tmp_path):
    header, _ = bench_files(tmp_path, corner)
    assert inputs.corner_of(header) == corner
    assert inputs.corner_of(header, corner) == corner


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".temp 27", ".temp 28"), "which is no corner"),
    (lambda text: text.replace(".temp 27\n", ""), "0 .temp lines"),
    (lambda text: text + ".temp 27\n", "2 .temp lines"),
    (lambda text: text.replace("hbt_typ", "hbt_wcs"), "which is no corner"),
    (lambda text: "\n".join(line for line in text.splitlines() if "cornerCAP" not in line),
     "0 .lib lines of cornerCAP.lib"),
    (lambda text: text.replace(".param vdd=1.5", ".param vdd=1.2"), "which is no corner"),
    (lambda text: text.replace(".param vdd_lv=1.2", ".param vdd_lv=high"), "high is not a number"),
    (lambda text: text.replace("inductor_q15.lib", "inductor.lib"), "does not include"),
])
def test_a_header_without_what_the_bench_needs_is_refused(change, message, files, tmp_path,
                                                          capsys):
    header = tmp_path / "header.spice"
    header.write_text(change(header.read_text()))
    status, lines = refused(large_signal(str(header), files[1], tmp_path / "run"), capsys)
    assert status == 2
    assert len(lines) == 1 and message in lines[0]


def test_a_netlist_without_both_cells_is_refused(files, tmp_path, capsys):
    cells = tmp_path / "core.spice"
    cells.write_text((tmp_path / "cells.spice").read_text().split(".subckt stack_pa")[0])
    status, lines = refused(large_signal(files[0], str(cells), tmp_path / "run"), capsys)
    assert status == 2
    assert lines == [f"large_signal: --netlist {cells} holds no .subckt stack_pa; it needs "
                     "both hbt_stack and stack_pa"]


def test_step_check_in_large_signals_own_folder_is_refused(files, tmp_path, capsys):
    folder = step_check_folder(tmp_path)
    status, lines = refused(["step_check", "--out", folder, "--sweep", folder, "--header",
                             files[0], "--netlist", files[1]], capsys)
    assert status == 2
    assert lines == [f"step_check: --sweep {folder} is the run folder itself; step_check "
                     "needs a folder of its own beside large_signal's"]
    assert sorted(os.listdir(folder)) == [step_check.RESULT]


def test_a_sweep_folder_that_does_not_exist_fails_at_once(files, tmp_path, capsys):
    start = time.monotonic()
    status, lines = refused(["step_check", "--out", str(tmp_path / "run"), "--sweep",
                             str(tmp_path / "none"), "--header", files[0], "--netlist",
                             files[1]], capsys)
    assert time.monotonic() - start < 5
    assert status == 2
    assert lines == [f"step_check: --sweep {tmp_path / 'none'} is not a folder; give "
                     "large_signal's run folder at the same corner"]
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("bench_name", ["large_signal", "step_check", "small_signal"])
def test_without_matplotlib_a_bench_says_where_to_run(bench_name, files, tmp_path, capsys,
                                                      monkeypatch):
    import importlib.util

    find = importlib.util.find_spec
    monkeypatch.setattr(importlib.util, "find_spec",
                        lambda name, *more: None if name == "matplotlib" else find(name, *more))
    start = time.monotonic()
    status, lines = refused([bench_name, "--out", str(tmp_path / "run"), "--header", files[0],
                             "--netlist", files[1]], capsys)
    assert time.monotonic() - start < 5
    assert status == 2
    assert len(lines) == 1 and "matplotlib is not installed" in lines[0]
    assert "source .venv/bin/activate" in lines[0]
    assert not (tmp_path / "run").exists()


WITHOUT_NUMPY = """
import runpy, sys
sys.modules["numpy"] = None
sys.argv = ["shale_stack.measure", "large_signal"]
runpy.run_module("shale_stack.measure", run_name="__main__")
"""


def test_a_python_without_numpy_is_told_where_to_run():
    result = subprocess.run([sys.executable, "-c", WITHOUT_NUMPY], cwd=ROOT, capture_output=True,
                            text=True, env=dict(PLAIN, PYTHONPATH=ROOT))
    assert result.returncode == 2
    assert result.stdout == ""
    [line] = result.stderr.splitlines()
    assert line.startswith("python -m shale_stack.measure: numpy is not installed for ")
    assert "make sim BENCH=... CORNER=..." in line


# NGSPICE'S OWN REASON
class Finished:
    returncode = 0

    def poll(self):
        return 0


def test_an_aborted_run_reports_ngspice_s_line(tmp_path):
    # ngspice goes on to every checkpoint after the abort, with a waveform that ends early
    (tmp_path / "ngspice.log").write_text(
        "No. of Data Rows : 34\n"
        "doAnalyses: TRAN:  Timestep too small; time = 2.56638e-12, timestep = 1.38889e-25: "
        "trouble with xdut.xcore.xq1_0\ntran simulation(s) aborted\nbinary raw file "
        '"wave1.raw"\ncheckpoint 1\n')

    def judge(folder, stage, log):
        raise MeasureError("the run from 0 to 0.115487 periods does not hold the window")

    with pytest.raises(MeasureError, match=r"log line 2: doAnalyses: TRAN:  Timestep too small"):
        bench.Bench.follow(Finished(), str(tmp_path), str(tmp_path / "ngspice.log"), judge, 4)


def test_an_error_line_comes_with_its_reason(tmp_path):
    (tmp_path / "ngspice.log").write_text(
        "Note: no compatibility mode selected!\n\nError on line 75 or its substitute:\n"
        "  xdut rfin rfout vcc vdd_lv trap b1 mid b2 0 stack_pa\n"
        "could not find a valid modelname\nSimulation interrupted due to error!\n")
    with pytest.raises(MeasureError) as failure:
        bench.Bench.follow(Finished(), str(tmp_path), str(tmp_path / "ngspice.log"), None, 4)
    assert str(failure.value) == (
        f"ngspice in {tmp_path}: log line 3: Error on line 75 or its substitute: / xdut rfin "
        "rfout vcc vdd_lv trap b1 mid b2 0 stack_pa / could not find a valid modelname")


def test_a_deck_that_aborts_gives_ngspice_s_reason_not_a_missing_value():
    from shale_stack import spice

    log = ("doAnalyses: TRAN:  Timestep too small; time = 1e-12, timestep = 1e-25: trouble "
           "with q1\ntran simulation(s) aborted\nron = 12.5\n")
    with pytest.raises(spice.SpiceError) as failure:
        spice.parse_values(log, ["ron", "coff"])
    assert str(failure.value) == ("ngspice log line 1: doAnalyses: TRAN:  Timestep too small; "
                                  "time = 1e-12, timestep = 1e-25: trouble with q1")


# THE FIRST FAILURE ENDS THE OTHER RUNS
def test_a_failed_drive_stops_the_others(files, tmp_path):
    run = bench.Bench(str(tmp_path / "run"), *files, "tt")
    stopped = threading.Event()
    run.stop = stopped.set

    def work(drive):
        if drive == 1.0:
            raise MeasureError("pav+01.0 failed")
        # a long run that ends only when it is stopped
        assert stopped.wait(timeout=30), "the run was never stopped"
        raise MeasureError("ngspice exited with status -15")

    for order in (1, -1):
        stopped.clear()
        start = time.monotonic()
        with pytest.raises(MeasureError, match="pav\\+01.0 failed"):
            run.side_by_side(work, [1.0, 2.0][::order])
        assert time.monotonic() - start < 10


# OUTPUTS, ALL OR NONE
OLD = ("sweep.csv", "time.txt", "waves_tt.png", "waves_slow_hot.png", step_check.RESULT,
       "seeds.csv", "seed_tt.png")


def old_outputs(folder, names):
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        (folder / name).write_text("an earlier run\n")
    for run in ("pav+09.0", "seed+09.0"):
        (folder / run).mkdir()
        (folder / run / "ngspice.log").write_text("an earlier run\n")


def test_a_failed_rerun_leaves_no_earlier_output(files, tmp_path, capsys, monkeypatch):
    folder = tmp_path / "run"
    old_outputs(folder, OLD)
    monkeypatch.setattr(kit, "bvcbo", lambda: 3.8)

    def failing(*arguments, **options):
        raise MeasureError("pav+05.0 at 200 periods: not settled")

    monkeypatch.setattr(ls, "sweep", failing)
    assert command.main(large_signal(*files, folder)) == 1
    assert "not settled" in capsys.readouterr().err
    assert sorted(os.listdir(folder)) == [".slots", step_check.RUNNING]


def test_a_one_drive_rerun_leaves_no_old_picture(files, tmp_path, capsys, monkeypatch):
    folder = tmp_path / "run"
    old_outputs(folder, OLD)
    monkeypatch.setattr(kit, "bvcbo", lambda: 3.8)
    monkeypatch.setattr(ls, "measure", lambda *arguments, **options: [point_at(5.0, 0.2)])
    assert command.main(large_signal(*files, folder, "--drives=5")) == 0
    assert sorted(os.listdir(folder)) == [".slots", "running.lock", "sweep.csv", "time.txt"]
    assert (folder / "sweep.csv").read_text().count("\n") == 2


def test_a_failed_write_leaves_no_output(files, tmp_path, capsys, monkeypatch):
    from shale_stack.measure import picture

    folder = tmp_path / "run"
    monkeypatch.setattr(kit, "bvcbo", lambda: 3.8)
    points = [point_at(drive, 0.2 + drive / 100) for drive in (1.0, 5.0, 9.0)]
    monkeypatch.setattr(ls, "sweep", lambda *arguments, **options: points)
    monkeypatch.setattr(sub_harmonic, "measure", seeds_of)

    def full(point, corner, steps, path):
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(picture, "plot", full)
    assert command.main(large_signal(*files, folder)) == 1
    err = capsys.readouterr().err
    assert f"{folder / 'waves_tt.png'} cannot be written (No space left on device)" in err
    assert sorted(os.listdir(folder)) == [".slots", step_check.RUNNING]


def step_check_folder(tmp_path):
    folder = tmp_path / "large_signal" / "tt"
    folder.mkdir(parents=True)
    step_check.write(str(folder), result_of(tmp_path))
    return str(folder)


def test_step_check_keeps_no_earlier_table(files, tmp_path, capsys, monkeypatch):
    sweep = step_check_folder(tmp_path)
    folder = tmp_path / "step_check" / "tt"
    old_outputs(folder, ("steps.csv", "time.txt"))

    def failing(*arguments, **options):
        raise MeasureError("pav+06.0 at 100 periods: not settled")

    monkeypatch.setattr(step_check, "check", failing)
    assert command.main(["step_check", "--out", str(folder), "--sweep", sweep, "--header",
                         files[0], "--netlist", files[1]]) == 1
    assert sorted(os.listdir(folder)) == [".slots"]


# A STOP AND A READER THAT GOES AWAY
STOP_WHILE_READING_BVCBO = """
import os, signal, sys
from shale_stack import kit
from shale_stack.measure import command

def interrupted():
    os.kill(os.getpid(), signal.SIGINT)
    return 3.8

kit.bvcbo = interrupted
sys.exit(command.main(sys.argv[1:]))
"""


def test_a_stop_while_bvcbo_is_read_is_one_line(files, tmp_path):
    result = subprocess.run([sys.executable, "-c", STOP_WHILE_READING_BVCBO,
                             *large_signal(*files, tmp_path / "run")],
                            cwd=ROOT, capture_output=True, text=True,
                            env=dict(PLAIN, PYTHONPATH=ROOT))
    assert result.returncode == 128 + signal.SIGINT
    assert result.stderr == "large_signal: stopped by signal 2; no output was written\n"
    assert not (tmp_path / "run").exists()


INTERRUPTED_IMPORT = """
import os, runpy, signal, sys

class Interrupt:
    def find_spec(self, name, path=None, target=None):
        if name == "shale_stack.measure.command":
            os.kill(os.getpid(), signal.SIGINT)
        return None

signal.signal(signal.SIGINT, signal.default_int_handler)
sys.meta_path.insert(0, Interrupt())
sys.argv = ["shale_stack.measure", "large_signal"]
runpy.run_module("shale_stack.measure", run_name="__main__")
"""


def test_a_stop_while_the_bench_loads_is_one_line():
    result = subprocess.run([sys.executable, "-c", INTERRUPTED_IMPORT], cwd=ROOT,
                            capture_output=True, text=True, env=dict(PLAIN, PYTHONPATH=ROOT))
    assert result.returncode == 128 + signal.SIGINT
    assert result.stderr == "python -m shale_stack.measure: stopped by SIGINT; nothing was run\n"
    assert result.stdout == ""


# The test modules give the sweep and the shifts, so no ngspice runs.
GONE_READER = """
import sys
sys.path.insert(0, "tests")
from shale_stack import kit
from shale_stack.measure import command, large_signal, step_check, sub_harmonic
from test_measure import point_at, seeds_of

kit.bvcbo = lambda: 3.8
points = [point_at(drive, 0.2 + drive / 100) for drive in (1.0, 5.0, 9.0)]
large_signal.sweep = lambda *arguments, **options: points
sub_harmonic.measure = seeds_of
step_check.check = lambda *arguments, **options: (points[:2], (0.05, 0.5))
sys.exit(command.main(sys.argv[1:]))
"""


@pytest.mark.parametrize("unbuffered", [None, "1"])
@pytest.mark.parametrize("bench_name", ["large_signal", "step_check"])
def test_a_reader_that_goes_away_ends_a_bench_quietly(bench_name, unbuffered, files, tmp_path):
    sweep = step_check_folder(tmp_path)
    result = json.loads((tmp_path / "large_signal" / "tt" / step_check.RESULT).read_text())
    # the shifts are taken at the drives that the result names
    result["drives"] = {"peak_pae": 1.0, "pout_sat": 5.0}
    for item, drive in zip(result["points"], (1.0, 5.0)):
        item["pav_dbm"] = drive
    step_check.write(sweep, result)
    out = tmp_path / "out"
    arguments = ([bench_name, "--out", str(out), "--header", files[0], "--netlist", files[1]]
                 + (["--sweep", sweep] if bench_name == "step_check" else []))
    env = dict(PLAIN, PYTHONPATH=ROOT)
    if unbuffered:
        env["PYTHONUNBUFFERED"] = unbuffered
    read, write = os.pipe()
    os.close(read)
    run = subprocess.run([sys.executable, "-c", GONE_READER, *arguments], cwd=ROOT,
                         stdout=write, stderr=subprocess.PIPE, text=True, env=env)
    os.close(write)
    assert run.returncode == 128 + signal.SIGPIPE, run.stderr
    assert run.stderr == ""
    assert sorted(os.listdir(out)) == ([".slots", step_check.RUNNING]
                                       if bench_name == "large_signal" else [".slots"])


# FIGURES NEAR THEIR BOUNDS
def test_the_bounds_are_read_from_the_rows_of_each_bench():
    found = inputs.edges("large_signal")
    assert found["pout_sat_dbm"] == [13.0]
    assert sorted(found["vce_ratio"]) == [0.8, 1.25]
    assert found["sub_harmonic_dbc"] == [-40.0]
    assert found["sub_harmonic_growth_db"] == [0.0]
    assert "zvs_pct" not in found
    assert inputs.edges("step_check")["step_shift_db"] == [0.1]


@pytest.mark.parametrize("name, value, printed", [
    ("pout_sat_dbm", 12.99996, "12.99996"),
    ("pout_sat_dbm", 13.00004, "13.00004"),
    ("pout_sat_dbm", 13.0, "13.0000"),
    ("pout_sat_dbm", 12.51234, "12.5123"),
    ("sub_harmonic_growth_db", 0.00004, "0.00004"),
    ("sub_harmonic_growth_db", -0.00004, "-0.00004"),
    ("sub_harmonic_dbc", -39.999996, "-39.999996"),
    ("vce_ratio", 1.25004, "1.25004"),
    ("vce_ratio", 0.79996, "0.79996"),
    ("zvs_pct", 12.99996, "13.0000"),
    ("peak_at_end", 1, "1"),
])
def test_a_figure_just_past_a_bound_is_printed_past_it(name, value, printed):
    lines = command.figure_lines({name: value}, inputs.edges("large_signal"))
    assert lines == [f"{name} = {printed}"]
    # the figures of a run come out of numpy
    if isinstance(value, float):
        lines = command.figure_lines({name: np.float64(value)}, inputs.edges("large_signal"))
        assert lines == [f"{name} = {printed}"]


@pytest.mark.parametrize("text, message", [
    ("[[spec]\n", "garbled"),
    ('include = "signoff/none.toml"\n', "none.toml"),
    ('[[spec]]\nname = "a"\nfigure = "large_signal.a"\nmax = "1"\n', "not a number"),
])
def test_a_configuration_without_readable_bounds_fails(text, message, tmp_path):
    path = tmp_path / "stack_pa.toml"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        inputs.edges("large_signal", str(path))
