import csv
import fcntl
import json
import os
import threading

import pytest

from shale_stack.measure import bench, command, step_check
from shale_stack.measure.waves import MeasureError

from conftest import bench_files
from test_measure import point_at


def figures(pout, gain, pae):
    return {"pout_dbm": pout, "gain_db": gain, "pae_pct": pae}


# THE SHIFTS
def test_a_fall_of_one_and_a_half_db_counts_as_one_and_a_half():
    level, pae = step_check.shifts({6.0: figures(12.0, 10.0, 27.0)},
                                   {6.0: figures(10.5, 10.0, 27.0)})
    assert level == pytest.approx(1.5)
    assert pae == pytest.approx(0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_shift_of_either_drive_is_taken_in_either_order(order):
    before = {6.0: figures(12.0, 10.0, 27.0), 11.0: figures(12.5, 4.0, 20.0)}
    # at +6 the gain moves most (+0.8), at +11 Pout (-1.2); PAE falls 2.0 at +6
    after = {6.0: figures(11.7, 10.8, 25.0), 11.0: figures(11.3, 3.9, 20.5)}
    drives = list(before)[::order]
    level, pae = step_check.shifts({drive: before[drive] for drive in drives},
                                   {drive: after[drive] for drive in drives[::-1]})
    assert level == pytest.approx(1.2)
    assert pae == pytest.approx(2.0)


def test_a_gain_shift_larger_than_the_pout_shift_is_taken():
    level, _ = step_check.shifts({6.0: figures(12.0, 10.0, 27.0)},
                                 {6.0: figures(11.95, 10.3, 27.0)})
    assert level == pytest.approx(0.3)


def test_drives_that_do_not_match_fail():
    with pytest.raises(MeasureError, match="do not match"):
        step_check.shifts({6.0: figures(12.0, 10.0, 27.0)}, {6.5: figures(12.0, 10.0, 27.0)})
    with pytest.raises(MeasureError, match="do not match"):
        step_check.shifts({}, {})


@pytest.mark.parametrize("shift, printed", [(0.101, "0.1010"), (0.099, "0.0990"),
                                            (1.01, "1.0100"), (0.99, "0.9900")])
def test_a_shift_just_past_or_inside_a_goal_is_printed_unrounded(shift, printed, tmp_path,
                                                                  monkeypatch, capsys):
    sweep = folder_with_result(tmp_path)
    point = point_at(6.0, 0.27, pin_dbm=2.0, pout_dbm=12.0)
    monkeypatch.setattr(step_check, "check",
                        lambda *arguments: ([point, point_at(11.0, 0.2, pout_dbm=12.5)],
                                            (shift, shift)))
    status = command.main(["step_check", "--out", str(tmp_path / "run"), "--sweep", sweep,
                           "--header", str(tmp_path / "header.spice"),
                           "--netlist", str(tmp_path / "cells.spice"), "--corner", "tt"])
    printed_lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert f"step_shift_db = {printed}" in printed_lines
    assert f"step_shift_pae_pts = {printed}" in printed_lines


# THE VCE RATIO
def ratios_at(coarse, fine):
    result = {"steps": 200, "drives": {"peak_pae": 6.0, "pout_sat": 11.0},
              "points": {6.0: {"vce_ratio": coarse}, 11.0: {"vce_ratio": 1.3}}}
    points = [point_at(11.0, 0.2, vce_q2=1.5), point_at(6.0, 0.27, vce_q1=0.5, vce_q2=fine / 2)]
    return step_check.vce_ratios(result, points, 1600)


def test_the_ratio_figures_agree_with_a_hand_calculation():
    # 1.186 - (1.282 - 1.186) / 7 = 1.186 - 0.0137143 = 1.1722857
    found = ratios_at(1.186, 1.282)
    assert found["vce_ratio_fine"] == pytest.approx(1.282)
    assert found["step_shift_ratio"] == pytest.approx(0.096)
    assert found["vce_ratio_extrapolated"] == pytest.approx(1.172286, abs=1e-6)


@pytest.mark.parametrize("coarse, fine, extrapolated", [(1.186, 1.282, 1.186 - 0.096 / 7),
                                                         (1.282, 1.186, 1.282 + 0.096 / 7)])
def test_the_ratio_is_taken_away_from_t1600_in_either_order(coarse, fine, extrapolated):
    found = ratios_at(coarse, fine)
    assert found["step_shift_ratio"] == pytest.approx(0.096)
    assert found["vce_ratio_extrapolated"] == pytest.approx(extrapolated)


def test_a_finer_step_of_another_fraction_takes_its_own_share():
    # T/200 to T/800: the error at T/200 is a third of the shift
    result = {"steps": 200, "drives": {"peak_pae": 6.0},
              "points": {6.0: {"vce_ratio": 1.2}}}
    found = step_check.vce_ratios(result, [point_at(6.0, 0.27, vce_q2=1.5)], 800)
    assert found["vce_ratio_extrapolated"] == pytest.approx(1.2 - 0.3 / 3)


@pytest.mark.parametrize("coarse, fine, printed", [
    (0.8, 0.8007, "0.7999"), (1.25, 1.2493, "1.2501"),
    (0.8, 0.80028, "0.79996"), (1.25, 1.24972, "1.25004"),
    (0.8, 0.8, "0.8000"), (1.25, 1.25, "1.2500"),
])
def test_a_ratio_just_past_or_at_a_bound_is_printed_on_its_side(coarse, fine, printed, tmp_path,
                                                                monkeypatch, capsys):
    path = written(tmp_path, edited(tmp_path, [("points", 0, "vce_ratio", coarse)]))
    points = [point_at(6.0, 0.27, vce_q2=fine), point_at(11.0, 0.2, vce_q2=1.3)]
    monkeypatch.setattr(step_check, "check", lambda *arguments: (points, (0.0, 0.0)))
    status = command.main(["step_check", "--out", str(tmp_path / "run"), "--sweep",
                           os.path.dirname(path), "--header", str(tmp_path / "header.spice"),
                           "--netlist", str(tmp_path / "cells.spice"), "--corner", "tt"])
    printed_lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert f"vce_ratio_extrapolated = {printed}" in printed_lines
    assert f"step_shift_ratio = {abs(fine - coarse):.4f}" in printed_lines
    with open(tmp_path / "run" / "steps.csv") as table:
        rows = list(csv.DictReader(table))
    assert [(row["vce_ratio"], row["vce_ratio_fine"]) for row in rows] \
        == [(f"{coarse:.4f}", f"{fine:.4f}"), ("1.3000", "1.3000")]


# WHAT LARGE_SIGNAL LEFT
def result_of(tmp_path, **changes):
    bench_files(tmp_path)
    result = {
        "corner": "tt", "steps": 200,
        "header": step_check.digest(str(tmp_path / "header.spice")),
        "netlist": step_check.digest(str(tmp_path / "cells.spice")),
        "drives": {"peak_pae": 6.0, "pout_sat": 11.0},
        "points": [{"pav_dbm": drive, "periods": 200, "pout_dbm": pout, "gain_db": gain,
                    "pae_pct": pae, "vce_ratio": ratio,
                    "thermal": {"v(xdut.xcore.xq1_0.t)": 4.0}}
                   for drive, pout, gain, pae, ratio in ((6.0, 12.0, 10.0, 27.5, 1.186),
                                                         (11.0, 12.6, 3.9, 20.3, 1.3))],
    }
    result.update(changes)
    return result


def folder_with_result(tmp_path, **changes):
    folder = tmp_path / "large_signal" / "tt"
    folder.mkdir(parents=True)
    step_check.write(str(folder), result_of(tmp_path, **changes))
    return str(folder)


def test_a_result_is_read_back_as_written(tmp_path):
    found = step_check.read(os.path.join(folder_with_result(tmp_path), step_check.RESULT))
    assert found["drives"] == {"peak_pae": 6.0, "pout_sat": 11.0}
    assert found["points"][11.0]["pout_dbm"] == 12.6
    assert found["points"][6.0]["thermal"] == {"v(xdut.xcore.xq1_0.t)": 4.0}


@pytest.mark.parametrize("garble, message", [
    ("missing", "no such file"),
    ("text", "garbled"),
    ("no drives", "lacks 'drives'"),
    ("word", "'high', not a number"),
    ("nan", "nan, not a number"),
    ("bool", "True, not a number"),
    ("unrun", "has no run"),
    ("twice", "'steps' is given twice"),
    ("deep", "nests too deep"),
    ("long number", "number too long"),
])
def test_a_missing_or_garbled_result_fails(tmp_path, garble, message):
    folder = tmp_path / "large_signal" / "tt"
    folder.mkdir(parents=True)
    path = folder / step_check.RESULT
    result = result_of(tmp_path)
    if garble == "text":
        path.write_text('{"corner": "tt", ')
    elif garble == "twice":
        path.write_text(json.dumps(result)[:-1] + ', "steps": 0}')
    elif garble == "deep":
        path.write_text("[" * 100_000 + "]" * 100_000)
    elif garble == "long number":
        path.write_text(json.dumps(result)[:-1] + ', "extra": ' + "9" * 5000 + "}")
    elif garble != "missing":
        if garble == "no drives":
            del result["drives"]
        elif garble == "word":
            result["points"][0]["pout_dbm"] = "high"
        elif garble == "nan":
            result["points"][0]["gain_db"] = float("nan")
        elif garble == "bool":
            result["drives"]["peak_pae"] = True
        elif garble == "unrun":
            result["drives"]["pout_sat"] = 15.0
        path.write_text(json.dumps(result))
    with pytest.raises(MeasureError, match=message):
        step_check.read(str(path))


NODE = "v(xdut.xcore.xq1_0.t)"
GONE = object()


def edited(tmp_path, changes):
    """result_of with each change (keys..., value) made; a lone value replaces it all."""
    result = result_of(tmp_path)
    for *keys, value in changes:
        if not keys:
            result = value
            continue
        holder = result
        for key in keys[:-1]:
            holder = holder[key]
        if value is GONE:
            del holder[keys[-1]]
        else:
            holder[keys[-1]] = value
    return result


def written(tmp_path, result):
    folder = tmp_path / "large_signal" / "tt"
    folder.mkdir(parents=True)
    path = folder / step_check.RESULT
    path.write_text(json.dumps(result))
    return str(path)


def both_points(*keys_and_value):
    return [("points", index) + keys_and_value for index in (0, 1)]


@pytest.mark.parametrize("changes, message", [
    # shape of the file
    ([([],)], "holds [], not an object"),
    ([("result",)], "holds 'result', not an object"),
    ([(None,)], "holds None, not an object"),
    # run
    ([("steps", GONE)], "lacks 'steps'"),
    ([("steps", 0)], "steps is 0, not a whole number from 1 to 3200"),
    ([("steps", -5)], "steps is -5, not a whole number"),
    ([("steps", 3201)], "steps is 3201, not a whole number"),
    ([("steps", 200.5)], "steps is 200.5, not a whole number"),
    ([("steps", True)], "steps is True, not a whole number"),
    ([("steps", "200")], "steps is '200', not a whole number"),
    ([("corner", 7)], "corner is 7, not a corner name"),
    ([("corner", "")], "corner is '', not a corner name"),
    ([("corner", "tt\nslow_hot")], "not a corner name"),
    ([("header", "0" * 63)], "header is '000"),
    ([("header", "A" * 64)], "header is 'AAA"),
    ([("netlist", "g" * 64)], "netlist is 'ggg"),
    ([("netlist", None)], "netlist is None, not a sha256 digest"),
    # drives
    ([("drives", GONE)], "lacks 'drives'"),
    ([("drives", [6.0, 11.0])], "drives is [6.0, 11.0], not an object"),
    ([("drives", {})], "drives is empty"),
    ([("drives", "pout_sat", GONE)], "drives lacks 'pout_sat'"),
    ([("drives", "peak_pae", -5.1)], "drives.peak_pae is -5.1 dBm, outside -5 to 23 dBm"),
    ([("drives", "pout_sat", 23.1)], "drives.pout_sat is 23.1 dBm, outside -5 to 23 dBm"),
    ([("drives", "pout_sat", 1e300)], "drives.pout_sat is 1e+300 dBm, outside"),
    ([("drives", "pout_sat", float("inf"))], "drives.pout_sat is inf, not a number"),
    ([("drives", "pout_sat", 10 ** 400)], "drives.pout_sat is 1000000"),
    ([("drives", "peak_pae", "6.0")], "drives.peak_pae is '6.0', not a number"),
    # shape of the points
    ([("points", GONE)], "lacks 'points'"),
    ([("points", {})], "points is {}, not a list"),
    ([("points", "runs")], "points is 'runs', not a list"),
    ([("points", [])], "points is empty"),
    ([("points", 0, [6.0, 12.0])], "points[0] is [6.0, 12.0], not an object"),
    ([("points", 1, "run")], "points[1] is 'run', not an object"),
    ([("points", 0, "periods", GONE)], "points[0] lacks 'periods'"),
    ([("points", 1, "thermal", GONE)], "points[1] lacks 'thermal'"),
    # drives of the points
    ([("points", 0, "pav_dbm", -5.1)], "points[0].pav_dbm is -5.1 dBm, outside -5 to 23 dBm"),
    ([("points", 1, "pav_dbm", 23.1)], "points[1].pav_dbm is 23.1 dBm, outside"),
    ([("points", 1, "pav_dbm", 1e300)], "points[1].pav_dbm is 1e+300 dBm, outside"),
    ([("points", 1, "pav_dbm", 6.0)], "points[1].pav_dbm is 6.0 dBm, a drive run twice"),
    # periods
    ([("points", 0, "periods", 79)],
     "points[0].periods is 79, not a whole number from 80 to 8000"),
    ([("points", 0, "periods", 70)], "points[0].periods is 70, not a whole number"),
    ([("points", 1, "periods", 8001)], "points[1].periods is 8001, not a whole number"),
    ([("points", 1, "periods", 8010)], "points[1].periods is 8010, not a whole number"),
    ([("points", 0, "periods", 205)], "points[0].periods is 205, not a whole number of 10-period"),
    ([("points", 0, "periods", 200.5)], "points[0].periods is 200.5, not a whole number"),
    ([("points", 0, "periods", False)], "points[0].periods is False, not a whole number"),
    # figures
    ([("points", 0, "pout_dbm", -50.1)], "points[0].pout_dbm is -50.1 dBm, outside -50 to 30 dBm"),
    ([("points", 1, "pout_dbm", 30.1)], "points[1].pout_dbm is 30.1 dBm, outside"),
    ([("points", 0, "gain_db", -40.1)], "points[0].gain_db is -40.1 dB, outside -40 to 40 dB"),
    ([("points", 1, "gain_db", 40.1)], "points[1].gain_db is 40.1 dB, outside"),
    ([("points", 0, "pae_pct", -1000.1)],
     "points[0].pae_pct is -1000.1 %, outside -1000 to 100 %"),
    ([("points", 1, "pae_pct", 100.1)], "points[1].pae_pct is 100.1 %, outside"),
    ([("points", 0, "pae_pct", None)], "points[0].pae_pct is None, not a number"),
    ([("points", 0, "vce_ratio", 0.0499)], "points[0].vce_ratio is 0.0499, outside 0.05 to 20"),
    ([("points", 1, "vce_ratio", 20.01)], "points[1].vce_ratio is 20.01, outside 0.05 to 20"),
    ([("points", 0, "vce_ratio", -1.186)], "points[0].vce_ratio is -1.186, outside"),
    ([("points", 0, "vce_ratio", GONE)], "points[0] lacks 'vce_ratio'"),
    ([("points", 1, "vce_ratio", "1.186")], "points[1].vce_ratio is '1.186', not a number"),
    ([("points", 1, "vce_ratio", float("nan"))], "points[1].vce_ratio is nan, not a number"),
    ([("points", 0, "vce_ratio", [1.186])], "points[0].vce_ratio is [1.186], not a number"),
    # thermal nodes
    (both_points("thermal", {}), "points[0].thermal is empty"),
    ([("points", 1, "thermal", {})], "points[1].thermal is empty"),
    ([("points", 0, "thermal", [4.0])], "points[0].thermal is [4.0], not an object"),
    ([("points", 0, "thermal", NODE, -1.01)],
     f"points[0].thermal['{NODE}'] is -1.01 K, outside -1 to 200 K"),
    ([("points", 1, "thermal", NODE, 200.01)],
     f"points[1].thermal['{NODE}'] is 200.01 K, outside -1 to 200 K"),
    ([("points", 0, "thermal", NODE, 1e30)], f"points[0].thermal['{NODE}'] is 1e+30 K"),
    ([("points", 0, "thermal", NODE, "warm")], f"points[0].thermal['{NODE}'] is 'warm'"),
    (both_points("thermal", {"v(vcc)": 4.0}), "points[0].thermal names 'v(vcc)'"),
    (both_points("thermal", {"v(xdut.xcore.xq3_0.t)": 4.0}), "points[0].thermal names"),
    (both_points("thermal", {"V(XDUT.XCORE.XQ1_0.T)": 4.0}), "points[0].thermal names"),
    (both_points("thermal", {NODE + "\n.control": 4.0}), "points[0].thermal names"),
    ([("points", 1, "thermal", {"v(xdut.xcore.xq2_0.t)": 4.0})],
     "points[1].thermal holds other nodes than points[0].thermal"),
    ([("points", 1, "thermal", "v(xdut.xcore.xq2_0.t)", 4.0)],
     "points[1].thermal holds other nodes"),
])
def test_a_result_that_large_signal_cannot_write_fails(tmp_path, changes, message):
    path = written(tmp_path, edited(tmp_path, changes))
    with pytest.raises(MeasureError) as failure:
        step_check.read(path)
    said = str(failure.value)
    assert message in said
    assert said.startswith(path)
    assert "\n" not in said


@pytest.mark.parametrize("changes", [
    [("steps", 1)],
    [("steps", 3200)],
    [("drives", "peak_pae", -5.0), ("points", 0, "pav_dbm", -5.0)],
    [("drives", "pout_sat", 23.0), ("points", 1, "pav_dbm", 23.0)],
    [("drives", "peak_pae", 6), ("points", 0, "pav_dbm", 6)],
    [("points", 0, "periods", 80), ("points", 1, "periods", 8000)],
    [("points", 0, "pout_dbm", -50.0), ("points", 1, "pout_dbm", 30.0)],
    [("points", 0, "gain_db", -40.0), ("points", 1, "gain_db", 40.0)],
    [("points", 0, "pae_pct", -1000.0), ("points", 1, "pae_pct", 100.0)],
    [("points", 0, "vce_ratio", 0.05), ("points", 1, "vce_ratio", 20.0)],
    [("points", 0, "vce_ratio", 1)],
    [("points", 0, "thermal", NODE, -1.0), ("points", 1, "thermal", NODE, 200.0)],
    both_points("thermal", {NODE: 4.0, "v(xdut.xcore.xq2_13.t)": 9.5}),
    [("points", 1, "thermal", {NODE: 0})],
    [("drives", "pout_sat", 6.0)],
    [("corner", "slow_hot"), ("extra", "kept out")],
])
def test_a_result_at_its_bounds_is_read(tmp_path, changes):
    result = edited(tmp_path, changes)
    found = step_check.read(written(tmp_path, result))
    assert found["steps"] == result["steps"]
    assert found["drives"] == result["drives"]
    assert found["points"] == {item["pav_dbm"]: {name: item[name] for name in
                                                 ("pout_dbm", "gain_db", "pae_pct",
                                                  "vce_ratio", "thermal")}
                               for item in result["points"]}


def test_a_drive_out_of_range_ends_step_check_before_any_run(tmp_path, monkeypatch, capsys):
    sweep = folder_with_result(tmp_path, drives={"peak_pae": 6.0, "pout_sat": 1e300})
    runs = []
    monkeypatch.setattr(step_check.large_signal, "measure",
                        lambda *arguments, **options: runs.append(arguments))
    status = command.main(["step_check", "--out", str(tmp_path / "run"), "--sweep", sweep,
                           "--header", str(tmp_path / "header.spice"),
                           "--netlist", str(tmp_path / "cells.spice"), "--corner", "tt"])
    assert status == 1
    assert "drives.pout_sat is 1e+300 dBm, outside -5 to 23 dBm" in capsys.readouterr().err
    assert runs == []


@pytest.mark.parametrize("value, message", [
    (GONE, "points[0] lacks 'vce_ratio'"),
    ("1.19", "points[0].vce_ratio is '1.19', not a number"),
])
def test_a_missing_or_garbled_ratio_ends_step_check_in_one_line(value, message, tmp_path,
                                                                monkeypatch, capsys):
    path = written(tmp_path, edited(tmp_path, [("points", 0, "vce_ratio", value)]))
    runs = []
    monkeypatch.setattr(step_check.large_signal, "measure",
                        lambda *arguments, **options: runs.append(arguments))
    status = command.main(["step_check", "--out", str(tmp_path / "run"), "--sweep",
                           os.path.dirname(path), "--header", str(tmp_path / "header.spice"),
                           "--netlist", str(tmp_path / "cells.spice"), "--corner", "tt"])
    assert status == 1
    assert capsys.readouterr().err.splitlines() == [f"step_check: {path}: {message}"]
    assert runs == []


@pytest.mark.parametrize("order", [1, -1])
def test_the_saturation_drive_is_that_of_the_most_pout_in_either_order(order, tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    run = bench.Bench(str(tmp_path / "run"), str(tmp_path / "header.spice"),
                      str(tmp_path / "cells.spice"), "tt")
    points = [point_at(3.0, 0.2, pout_dbm=11.0), point_at(6.0, 0.3, pout_dbm=12.0),
              point_at(9.0, 0.25, pout_dbm=12.4), point_at(11.0, 0.2, pout_dbm=12.3)][::order]
    found = step_check.found(run, points, 200)
    assert found["drives"] == {"peak_pae": 6.0, "pout_sat": 9.0}


def test_each_point_of_a_result_holds_its_vce_ratio(tmp_path):
    bench_files(tmp_path)
    run = bench.Bench(str(tmp_path / "run"), str(tmp_path / "header.spice"),
                      str(tmp_path / "cells.spice"), "tt")
    heat = {"thermal": {NODE: 4.0}}
    points = [point_at(6.0, 0.3, pout_dbm=12.0, vce_q1=1.1, vce_q2=1.3, **heat),
              point_at(11.0, 0.2, pout_dbm=12.5, vce_q1=1.2, vce_q2=1.5, **heat)]
    folder = tmp_path / "large_signal" / "tt"
    folder.mkdir(parents=True)
    step_check.write(str(folder), step_check.found(run, points, 200))
    found = step_check.read(str(folder / step_check.RESULT))
    assert found["points"][6.0]["vce_ratio"] == pytest.approx(1.3 / 1.1)
    assert found["points"][11.0]["vce_ratio"] == pytest.approx(1.5 / 1.2)


def test_step_check_reads_the_folder_beside_its_own():
    assert step_check.sweep_folder("/b/signoff/x/spec/step_check/tt") \
        == "/b/signoff/x/spec/large_signal/tt"


# WAITING FOR LARGE_SIGNAL
class Clock:
    def __init__(self):
        self.now = 0.0

    def __call__(self):
        return self.now

    def sleep(self, seconds):
        self.now += seconds


def test_a_finished_result_is_taken_at_once(tmp_path):
    clock = Clock()
    found = step_check.wait_for(folder_with_result(tmp_path), clock=clock, sleep=clock.sleep)
    assert found["corner"] == "tt"
    assert clock.now == 0.0


def test_no_run_and_no_result_fails_after_the_grace(tmp_path):
    clock = Clock()
    with pytest.raises(MeasureError, match="left no result"):
        step_check.wait_for(str(tmp_path / "nothing"), grace=10, poll=1, clock=clock,
                            sleep=clock.sleep)
    assert 10 < clock.now <= 12


def test_a_result_is_not_read_while_its_run_holds_the_lock(tmp_path):
    folder = folder_with_result(tmp_path)
    held = open(os.path.join(folder, step_check.RUNNING), "a")
    fcntl.flock(held, fcntl.LOCK_EX)
    polls = []

    def sleep(seconds):
        polls.append(seconds)
        if len(polls) == 3:
            fcntl.flock(held, fcntl.LOCK_UN)

    # a clock that would end the grace at once, were the lock not held
    found = step_check.wait_for(folder, grace=0, clock=lambda: 1e9 * len(polls), sleep=sleep)
    held.close()
    assert len(polls) == 3
    assert found["drives"]["peak_pae"] == 6.0


def test_a_new_run_removes_an_old_result(tmp_path):
    folder = folder_with_result(tmp_path)
    with step_check.Running(folder):
        assert not os.path.exists(os.path.join(folder, step_check.RESULT))
        assert step_check.running(folder) is True
    assert step_check.running(folder) is False


def test_a_result_is_waited_for_across_threads(tmp_path):
    folder = tmp_path / "large_signal" / "tt"
    folder.mkdir(parents=True)
    started = threading.Event()

    def sweep():
        with step_check.Running(str(folder)):
            started.set()
            step_check.write(str(folder), result_of(tmp_path))

    worker = threading.Thread(target=sweep)
    worker.start()
    started.wait(5)
    found = step_check.wait_for(str(folder), grace=5, poll=0.05)
    worker.join()
    assert found["corner"] == "tt"


# WHAT IS CHECKED BEFORE A RUN
def test_netlists_that_differ_only_in_comments_are_the_same(tmp_path):
    (tmp_path / "a.spice").write_text("* The cells of bench large_signal\nR1 a b 1\n")
    (tmp_path / "b.spice").write_text("* The cells of bench step_check\nR1 a b 1\n")
    (tmp_path / "c.spice").write_text("* The cells of bench step_check\nR1 a b 2\n")
    first, second, third = (step_check.digest(str(tmp_path / f"{name}.spice"))
                            for name in "abc")
    assert first == second
    assert first != third



@pytest.mark.parametrize("change, message", [
    ({"header": "0" * 64}, "another header"),
    ({"netlist": "0" * 64}, "another netlist"),
    ({"corner": "slow_hot"}, "ran corner slow_hot, not tt"),
    ({"steps": 1600}, "no finer"),
])
def test_a_result_of_other_runs_fails(tmp_path, change, message):
    folder = folder_with_result(tmp_path, **change)
    run = bench.Bench(str(tmp_path / "run"), str(tmp_path / "header.spice"),
                      str(tmp_path / "cells.spice"), "tt")
    with pytest.raises(MeasureError, match=message):
        step_check.check(run, step_check.read(os.path.join(folder, step_check.RESULT)))


def test_fine_runs_of_the_same_figures_shift_nothing(tmp_path, monkeypatch):
    folder = folder_with_result(tmp_path)
    result = step_check.read(os.path.join(folder, step_check.RESULT))
    run = bench.Bench(str(tmp_path / "run"), str(tmp_path / "header.spice"),
                      str(tmp_path / "cells.spice"), "tt")
    calls = []

    # each drive again, with the T/200 figures that the result holds for it
    def measure(used, drives, periods, steps, starts):
        calls.append((used, drives, periods, steps, starts))
        stored = result["points"]
        return [point_at(drive, stored[drive]["pae_pct"] / 100,
                         pout_dbm=stored[drive]["pout_dbm"],
                         pin_dbm=stored[drive]["pout_dbm"] - stored[drive]["gain_db"],
                         vce_q2=stored[drive]["vce_ratio"])
                for drive in drives]

    monkeypatch.setattr(step_check.large_signal, "measure", measure)
    points, (level, pae) = step_check.check(run, result)
    assert calls == [(run, [6.0, 11.0], step_check.PERIODS, step_check.STEPS,
                      {drive: {"v(xdut.xcore.xq1_0.t)": 4.0} for drive in (6.0, 11.0)})]
    assert [item.pav_dbm for item in points] == [6.0, 11.0]
    assert level == pytest.approx(0.0, abs=1e-9)
    assert pae == pytest.approx(0.0, abs=1e-9)
    assert step_check.vce_ratios(result, points) == {
        "vce_ratio_fine": 1.186, "step_shift_ratio": 0.0, "vce_ratio_extrapolated": 1.186}


def test_step_check_alone_fails_with_its_reason(tmp_path, monkeypatch, capsys):
    bench_files(tmp_path)
    monkeypatch.setattr(step_check, "GRACE", 0.0)
    monkeypatch.setattr(step_check, "POLL", 0.01)
    status = command.main(["step_check", "--out", str(tmp_path / "spec" / "step_check" / "tt"),
                           "--header", str(tmp_path / "header.spice"),
                           "--netlist", str(tmp_path / "cells.spice")])
    assert status == 1
    assert "must run together" in capsys.readouterr().err


@pytest.mark.parametrize("steps", ["0", "-1600", "fine"])
def test_a_bad_step_is_refused(steps, tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        command.main(["step_check", "--out", str(tmp_path / "run"), "--steps", steps])
    assert stop.value.code == 2
    assert not (tmp_path / "run").exists()
