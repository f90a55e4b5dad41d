import csv
import json
import math
import os
import re
import shutil
import tomllib

import pytest

from conftest import CASES, DESIGN, ROOT, run_cli
from shale_stack import design, equations, sizing, sweep
from shale_stack.quantities import SizeTarget

SWITCH = os.path.join(ROOT, "design", "switch_npn13g2.json")
DRIFT = os.path.join(ROOT, "design", "drift_npn13g2.csv")
LIMITS = os.path.join(ROOT, "signoff", "stack_pa.limits.toml")
SWEEP_CSV = os.path.join(ROOT, "doc", "sweep.csv")
TARGET = SizeTarget(f0=45e9, vcc=1.5, stack=2)
INPUTS = ["--switch", SWITCH, "--drift", DRIFT, "--limits", LIMITS]
REST_ROW = "vce_ratio tt, MID at its rest level"


@pytest.fixture(scope="module")
def inputs():
    return (sizing.load_switch(SWITCH), sizing.load_drift(DRIFT), sizing.load_limits(LIMITS))


@pytest.fixture(scope="module")
def sized(inputs):
    return sizing.auto(TARGET, *inputs)


def typ10():
    with open(SWITCH, encoding="utf-8") as handle:
        data = json.load(handle)
    return next(f for f in data["figures"] if f["corner"] == "typ" and f["nx"] == 10)


# DR1: A DESIGN AT 45 GHZ FROM THE COMMITTED FIGURES
def test_size_returns_a_design_at_45_ghz_with_pout_margin(sized, inputs):
    limits = inputs[2]
    assert sized.stacks == 1
    assert sized.target.f0 == 45e9 and sized.target.vcc == 1.5
    assert sizing.dbm(sized.chain.pout) >= limits.low("pout_sat") + sizing.POUT_MARGIN_DB
    assert sized.ic_peak <= sizing.ICMAX
    # the stack's limit lies under 45 GHz at every corner, so the excess branch runs
    assert all(limit.stage < 45e9 for limit in sized.limits.values())
    assert sized.networks.c_excess > 0
    assert sized.networks.c_rfout > sized.networks.c1


def test_committed_limits_are_the_specification(inputs):
    limits = inputs[2]
    assert limits.low("pout_sat") == 13 and limits.low("pae_peak") == 20
    assert limits.high("vcb_q1") == 0.9 and limits.high("gain_drift") == 1.0
    assert (limits.low("vce_ratio"), limits.high("vce_ratio")) == (0.8, 1.25)


# DR5: THE POUT CHAIN BY HAND
def test_pout_chain_at_15_ohm_against_a_hand_calculation(inputs):
    got = sizing.at_load(TARGET, 15.0, *inputs)
    f = typ10()
    omega = 2 * math.pi * 45e9
    assert (got.n1, got.nx) == (4, 10)
    emitters = 40
    # the caps as drawn, checked against the charge-balance values first
    c11 = emitters * f["coff"]
    assert got.c12.capacitance == pytest.approx(1.9 * c11 + emitters * f["cbe"] / 2,
                                                rel=0.01, abs=0)
    cb = 4 * got.cb.capacitance
    c12 = got.c12.capacitance
    x = cb * emitters * f["cbe"] / (2 * c12 * (cb + emitters * f["cbe"]))
    scaling = 0.87 * ((2 + x) / (1 + x)) ** 2 / 4
    eta = 1 - 2 * 4.03 * omega / f["omega_switch"]
    p_class_e = 0.5768 * 1.5 ** 2 / 15
    p_rfout = eta * scaling * p_class_e
    # off state with the ideal split: MID at half of OUT and the Q2 base at a quarter
    c_rfout = emitters * (f["ccs"] + 0.75 * f["cbc"]) + 0.5 * c12
    c1 = 0.1836 / (omega * 15)
    p_feed = 1.7446 * 1.5 ** 2 * omega * (c_rfout - c1) / 15
    q_match = math.sqrt(50 / 15 - 1)
    pout = (p_rfout - p_feed) / (1 + (q_match + 1.1525) / 15)
    assert got.chain.pout == pytest.approx(pout, rel=0.02, abs=0)
    pdc = max(scaling * p_class_e, 1.5 * 1e-3 * emitters) + got.chain.p_divider
    assert got.chain.pae == pytest.approx(pout * (1 - 10 ** -0.87) / pdc, rel=0.02, abs=0)
    assert got.networks.l_feed == pytest.approx(1 / (omega ** 2 * (c_rfout - c1)), rel=0.02)
    # the L section and the Class-E reactance, the input resonance, the current
    assert got.networks.l_series == pytest.approx((q_match + 1.1525) * 15 / omega, rel=1e-3)
    assert got.networks.c_shunt == pytest.approx(q_match / (omega * 50), rel=1e-3)
    c_rfin = 1 / (1 / (4 * got.coupling.capacitance) + 1 / (emitters * (f["cbe"] + f["cbc"])))
    assert got.networks.l_input == pytest.approx(1 / (omega ** 2 * c_rfin), rel=1e-3)
    assert got.idc == pytest.approx(scaling * p_class_e / 1.5, rel=1e-3)
    assert got.ic_avg == pytest.approx(got.idc / emitters, rel=1e-9)
    assert got.ic_peak == pytest.approx(2.862 * got.idc / emitters, rel=1e-9)


def test_chain_reduces_to_the_ideal_class_e_formula():
    # one switch, no loss, no excess, R = 50 ohm: Pout = 8/(pi^2 + 4) VCC^2/R
    ideal = SizeTarget(f0=45e9, vcc=1.5, stack=1)
    power = sizing.chain(ideal, 50.0, 1.0, 1.0, 0.0, 0.0, 0.0, 10.0, q=1e15)
    assert power.pout == pytest.approx(8 / (math.pi ** 2 + 4) * 1.5 ** 2 / 50, rel=1e-4)
    assert power.efficiency == pytest.approx(1.0, rel=1e-4)


def test_class_e_ac_power_constant_from_the_waveform():
    # ideal 50 % Class-E: v = pi VCC (t - 3 pi/2 - pi/2 cos t - sin t) while off
    steps = 200000
    values = []
    for index in range(steps):
        t = math.pi + (index + 0.5) * math.pi / steps
        values.append(math.pi * (t - 1.5 * math.pi - 0.5 * math.pi * math.cos(t) - math.sin(t)))
    mean = sum(values) / (2 * steps)
    square = sum(v * v for v in values) / (2 * steps)
    assert mean == pytest.approx(1.0, abs=1e-4)
    assert max(values) == pytest.approx(equations.CLASS_E_PEAK_VOLTAGE, abs=1e-3)
    assert square - mean ** 2 == pytest.approx(sizing.CLASS_E_AC_SQUARE, abs=1e-3)


def test_peak_vcb_and_q2_bias_against_a_hand_calculation(sized):
    # MID carries half of a 3.562 VCC peak; the Q1 base sits 0.4 V under its emitter
    assert sized.vcb["Q1"] * sizing.BVCBO == pytest.approx(0.5 * 3.562 * 1.5 + 0.4, abs=0.02)
    # the Q2 base at VBE on plus a quarter of VCC, plus its ballast drop
    assert sized.vb2 == pytest.approx(sized.vbe_on + 0.25 * 1.5 + 0.0259
                                      * (sized.idc / 4) / (sized.density * 10), abs=0.005)
    assert sized.ballast1.resistance == pytest.approx(
        0.02587 / (sized.density * 10 / 650), rel=0.02)
    # 1 mA per emitter sits at 0.87858 V in the drift study, plus VT on the ballast
    assert sized.vb1 == pytest.approx(0.87858 + 0.0259, abs=0.002)
    # OUT peaks at 3.562 VCC while the Q2 base rises by a quarter of the swing
    b2_peak = sized.vb2 - 0.0259 * (sized.idc / 4) / (sized.density * 10) \
        + 0.25 * (3.562 - 1) * 1.5
    assert sized.vcb["Q2"] * sizing.BVCBO == pytest.approx(3.562 * 1.5 - b2_peak, abs=0.02)
    # the divider's open-circuit voltage and source resistance
    top, bottom = sized.divider_top.resistance, sized.divider_bottom.resistance
    # at rest the Q2 base current is 40 mA / 650, and MID sits VBE2 (0.87858 V) under the base
    rest = (1.5 * bottom - 0.040 / 650 * top * bottom) / (top + bottom) - 0.0259 - 0.87858
    assert sized.mid_rest == pytest.approx(rest, abs=0.002)
    loaded = (1.5 * bottom - sized.idc / 650 * top * bottom) / (top + bottom)
    assert loaded == pytest.approx(sized.vb2, abs=1e-6)
    assert top * bottom / (top + bottom) == pytest.approx(0.05 / (sized.idc / 300), rel=0.02)


def test_off_state_split_by_charge_balance():
    cbe, cbc, c11 = 2.0, 1.5, 2.5
    cb = cbe + 3 * cbc
    m, b = sizing.off_state_split(c11 + cbe / 2, 0.0, c11, cbe, cbc, cb)
    assert (m, b) == (pytest.approx(0.5), pytest.approx(0.25))
    # a larger C12 puts more of the swing on Q1, so the ratio falls under 1
    bigger, _ = sizing.off_state_split(1.2 * (c11 + cbe / 2), 0.0, c11, cbe, cbc, cb)
    assert sizing.vce_ratio(bigger) < 1 < sizing.vce_ratio(0.45)


def test_textbook_ron_loss_by_hand():
    assert equations.eta_ron(2.0, 20.0) == pytest.approx(1 - 1.365 * 0.1)


# SWEEP AGAINST SIZE
def report_pout(text):
    line = next(line for line in text.splitlines() if line.startswith("Pout at 50 ohm"))
    return float(line.split("=")[1].split("dBm")[0])


def test_sweep_at_one_load_equals_size_at_that_load(tmp_path):
    by_size = run_cli("size", "--rload", "15")
    assert by_size.returncode in (0, 1) and by_size.stderr == "", by_size.stderr
    by_sweep = run_cli("sweep", "--rload", "10:20:5", "--out", str(tmp_path))
    assert by_sweep.returncode == 0, by_sweep.stderr
    with open(tmp_path / "sweep.csv", encoding="utf-8") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    row = next(row for row in rows if float(row["r_ohm"]) == 15)
    assert float(row["pout_dbm"]) == pytest.approx(report_pout(by_size.stdout), abs=0.006)
    assert "4 x Nx = 10" in by_size.stdout and row["instances"] == "4"


def test_committed_sweep_table_is_what_the_command_makes(tmp_path):
    result = run_cli("sweep", "--rload", "5:40:0.5", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    made = (tmp_path / "sweep.csv").read_text(encoding="utf-8").splitlines()
    with open(SWEEP_CSV, encoding="utf-8") as handle:
        committed = handle.read().splitlines()
    # the made-by line names the output folder
    assert made[1:] == committed[1:]
    assert committed[0].endswith("--rload 5:40:0.5 --out doc")


# THE COMMITTED DESIGN AGAINST THE PROPOSAL
def flatten(table, prefix=""):
    items = {}
    for key, value in table.items():
        if isinstance(value, dict):
            items.update(flatten(value, f"{prefix}{key}."))
        else:
            items[f"{prefix}{key}"] = value
    return items


def test_committed_design_differs_from_the_proposal_only_by_override(sized, capsys):
    proposal = tomllib.loads(sizing.proposal(sized, "test"))
    with open(DESIGN, "rb") as handle:
        committed = tomllib.load(handle)
    overrides = committed.pop("override", {})
    proposed = flatten({k: v for k, v in proposal.items() if k != "override"})
    effective = flatten(committed)
    for key, entry in overrides.items():
        effective[key] = entry["value"]
    lines = [f"  {key}: proposal {proposed.get(key)!r}, committed {effective.get(key)!r}"
             + (f" ({overrides[key]['reason']})" if key in overrides else "")
             for key in sorted(set(proposed) | set(effective))
             if proposed.get(key) != effective.get(key)]
    with capsys.disabled():
        print("\ncommitted design against the solver's proposal: "
              + ("no difference" if not lines else f"{len(lines)} differences"))
        for line in lines:
            print(line)
    unexplained = [line for line in lines if line.split(":")[0].strip() not in overrides]
    assert not unexplained, "a hand change outside [override]"
    design.load(DESIGN)


# PICKS, IN BOTH ORDERS
@pytest.mark.parametrize("order", [1, -1])
def test_best_takes_the_greatest_in_either_order(order):
    candidates = [("a", 0.31), ("b", 0.35), ("c", 0.2)][::order]
    assert sizing.best(candidates, key=lambda item: item[1]) == ("b", 0.35)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_in_either_order(order):
    vcb = dict([("Q1", 0.80), ("Q2", 0.86)][::order])
    assert sizing.worst_device(vcb) == ("Q2", 0.86)


@pytest.mark.parametrize("order", [1, -1])
def test_auto_picks_the_best_pae_in_either_order_of_loads(inputs, order):
    loads = [13.4, 11.0][::order]
    picked = sizing.auto(TARGET, *inputs, loads=loads)
    pae = {r: sizing.at_load(TARGET, r, *inputs).chain.pae for r in loads}
    assert pae[13.4] != pae[11.0]
    assert picked.r == max(pae, key=pae.get)


@pytest.mark.parametrize("order", [1, -1])
def test_quiescent_takes_the_lowest_density_in_either_order(inputs, order):
    rows = [sizing.DriftRow(nx=10, density=d, vbe_cold=0.9, drift=x)
            for d, x in [(2e-3, 0.85), (1e-3, 0.88), (0.5e-3, 0.95)]][::order]
    assert sizing.quiescent(rows, 10, inputs[2]).density == 1e-3


def test_a_drift_just_past_the_margin_is_not_taken(inputs):
    bound = 1.0 - sizing.DRIFT_MARGIN_DB
    taken = [sizing.DriftRow(nx=10, density=1e-3, vbe_cold=0.9, drift=bound)]
    assert sizing.quiescent(taken, 10, inputs[2]).drift == bound
    past = [sizing.DriftRow(nx=10, density=1e-3, vbe_cold=0.9, drift=bound + 1e-4)]
    with pytest.raises(sizing.SizeError, match="no quiescent density"):
        sizing.quiescent(past, 10, inputs[2])


def test_a_load_just_short_of_the_pout_margin_is_not_taken(inputs):
    data, drift_rows, limits = inputs
    pout = sizing.dbm(sizing.at_load(TARGET, 15.0, *inputs).chain.pout)
    rows = dict(limits.rows)
    rows["pout_sat"] = (pout - sizing.POUT_MARGIN_DB, None)
    assert sizing.auto(TARGET, data, drift_rows, sizing.Limits(rows, "case"), loads=[15.0]).r == 15
    rows["pout_sat"] = (pout - sizing.POUT_MARGIN_DB + 0.001, None)
    with pytest.raises(sizing.SizeError, match="no load from 15 to 15 ohm gives"):
        sizing.auto(TARGET, data, drift_rows, sizing.Limits(rows, "case"), loads=[15.0])


def test_no_density_that_fits_is_one_clear_line(tmp_path):
    result = run_cli("size", "--drift", os.path.join(CASES, "drift_none_fits.csv"),
                     "--out", str(tmp_path / "p.toml"))
    assert result.returncode == 2
    assert "no quiescent density of the drift study drifts 0.9 dB or less" in result.stderr
    assert list(tmp_path.iterdir()) == []


# GEOMETRY
@pytest.mark.parametrize("value", [20e-15, 75e-15, 202e-15, 400e-15])
def test_square_caps_hold_their_value(value):
    part = sizing.square_cap(value)
    assert part.capacitance == pytest.approx(value, rel=0.005, abs=0)
    assert part.w <= sizing.PLATE_MAX + 1e-12


def test_a_row_cap_too_small_for_the_row_turns_square():
    part = sizing.row_cap(7e-15)
    assert part.l < sizing.ROW_PLATE and part.w == part.l
    assert part.capacitance == pytest.approx(7e-15, rel=0.01, abs=0)


@pytest.mark.parametrize("value", [150.0, 331.0, 400.0, 1682.0, 4500.0])
def test_resistors_hold_their_value(value):
    assert sizing.resistor(value).resistance == pytest.approx(value, rel=0.01)


def test_a_resistor_too_low_for_any_width_is_refused():
    with pytest.raises(sizing.SizeError, match="no rppd up to 16 um wide"):
        sizing.resistor(4.0)


# BAD ARGUMENTS AND INPUTS: EXIT 2, ONE LINE, NOTHING WRITTEN
SIZE_CASES = [
    (["--f0", "0"], "--f0 = 0 Hz is outside 1 GHz to 150 GHz"),
    (["--f0", "150.1e9"], "is outside 1 GHz to 150 GHz"),
    (["--f0", "45e9x"], "--f0 '45e9x' is not a number"),
    (["--f0", "nan"], "is not a finite number"),
    (["--vcc", "-1.5"], "--vcc = -1.5 V is outside 500 mV to 5 V"),
    (["--vcc", "5.01"], "--vcc = 5.01 V is outside 500 mV to 5 V"),
    (["--vcc", "1.5V"], "is not a number"),
    (["--stack", "0"], "--stack = 0 is outside 1 to 2"),
    (["--stack", "3"], "--stack = 3 is outside 1 to 2"),
    (["--stack", "2.0"], "is not a whole number"),
    (["--rload", "0"], "--rload 0 ohm is outside 500 mohm to 50 ohm"),
    (["--rload", "50.5"], "--rload 50.5 ohm is outside 500 mohm to 50 ohm"),
    (["--rload", "twelve"], "--rload 'twelve' is not a number"),
    (["--gain", "0"], "--gain 0 dB is outside"),
    (["--switch", "no_such.json"], "no_such.json: no such file"),
    (["--switch", os.path.join(CASES, "switch_garbled.json")], "'2.1 fF' is not a number"),
    (["--switch", os.path.join(CASES, "switch_no_wcs_nx10.json")],
     "figures missing for wcs Nx = 10"),
    (["--drift", "no_such.csv"], "no_such.csv: no such file"),
    (["--drift", os.path.join(CASES, "drift_garbled.csv")], "drift_garbled.csv: line 29 is garbled (10,1,0.87858x"),
    (["--limits", "no_such.toml"], "no_such.toml: no such file"),
    (["--limits", os.path.join(CASES, "design_override.toml")], "the specification lacks"),
    (["--stack", "1"], "--out needs --stack 2"),
]


@pytest.mark.parametrize("arguments, message", SIZE_CASES)
def test_bad_size_arguments_give_one_line_and_write_nothing(tmp_path, arguments, message):
    out = tmp_path / "proposal.toml"
    result = run_cli("size", *arguments, "--out", str(out))
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert message in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_size_never_writes_into_the_design_folder(tmp_path):
    result = run_cli("size", "--out", os.path.join("design", "proposal.toml"))
    assert result.returncode == 2
    assert "lies in the design folder" in result.stderr
    assert not os.path.exists(os.path.join(ROOT, "design", "proposal.toml"))


@pytest.mark.parametrize("text, message", [
    ("5:40", "must be START:STOP:STEP"),
    ("40:5:1", "STOP is under START"),
    ("5:40:0", "the step must be above 0"),
    ("5:40:-1", "must be START:STOP:STEP"),
    ("a:b:c", "must be START:STOP:STEP"),
    ("0:40:1", "'0:40:1': 0 ohm is outside 500 mohm to 50 ohm"),
    ("5:50.5:1", "'5:50.5:1': 50.5 ohm is outside"),
    ("5:40:0.001", "more than 2000"),
    ("", "must be START:STOP:STEP"),
    ("5:5:1", "gives one load, and a sweep needs two or more"),
    ("5:40:100", "gives one load"),
    ("5:5.999:1", "gives one load"),
    ("13.4:13.4:1", "gives one load"),
])
def test_a_malformed_sweep_range_is_one_line_and_writes_nothing(tmp_path, text, message):
    result = run_cli("sweep", "--rload", text, "--out", str(tmp_path))
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert message in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_sweep_range_ends_at_the_last_step_under_its_stop():
    assert sweep.parse_range("5:6:0.5") == [5.0, 5.5, 6.0]
    assert sweep.parse_range("5:6:1") == [5.0, 6.0]
    assert sweep.parse_range("5:40:3")[-1] == 38.0
    assert sweep.range_text(sweep.parse_range("5:40:3")) == \
        "12 loads from 5 to 38 ohm in steps of 3 ohm"


def test_size_report_names_both_predictions_and_every_margin():
    result = run_cli("size")
    assert result.returncode == 1, result.stderr
    text = result.stdout
    assert text.index("1. Class-E frequency limit") < text.index("2. Q1 from the peak current")
    assert "chi (paper, eq. (3))" in text and "1 - 1.365 rON/R" in text
    for row in ("pout_sat", "pae_peak", "gain_at_peak_pae", "vcb_q1", "vcb_q2", "vce_ratio tt",
                "vce_ratio cap_wcs_hbt_bcs", "gain_drift", "ic_avg_per_emitter"):
        assert f"\n{row} " in text


# SECOND SIMULATION OF THE OFF-STATE SPLIT
OFF_STATE = """* off-state split of the committed hbt_stack, cap_{cap} with hbt_{hbt}
.lib cornerCAP.lib cap_{cap}
.lib cornerHBT.lib hbt_{hbt}
.lib cornerRES.lib res_typ
.temp {temp}
.include {netlist}
vout out 0 dc 1.5 ac 1
vcc vcc 0 dc 1.5
vb1 b1 0 dc -0.4
vin in 0 dc 0
vb2 b2 0 dc 0.35
vmid hold 0 dc 0.75
lmid hold mid 1u
x1 out mid in b1 b2 vcc 0 hbt_stack
.control
set num_threads=1
ac lin 1 45e9 45e9
let share = real(v(mid))
let base = real(v(x1.b2_0))
print share base
.endc
.end
"""


@pytest.mark.parametrize("hbt, cap", [("typ", "typ"), ("bcs", "wcs"), ("wcs", "bcs")])
def test_off_state_split_against_a_second_simulation(built, inputs, tmp_path, hbt, cap):
    from shale_stack import spice
    data = inputs[0]
    committed = design.load(DESIGN)
    temp = dict(sizing.CORNERS)[hbt]
    deck = OFF_STATE.format(cap=cap, hbt=hbt, temp=temp,
                            netlist=os.path.join(built, "spice", "hbt_stack.spice"))
    log = spice.run_deck(deck, str(tmp_path), "split")
    values = spice.parse_values(log, ["share", "base"])
    simulated = values["share"]
    emitters = committed.q1.emitters
    m, b = sizing.split_at(data, committed.q1.nx, emitters, committed.c12.capacitance,
                           committed.cmid.capacitance,
                           committed.q2.instances * committed.cb.capacitance, hbt, cap)
    # The solver reads 0.02 to 0.03 high against the kit devices (see doc/size.md); a
    # halved or doubled CMID moves the ratio by 0.18 or more, and a swapped crossing by 0.19.
    assert sizing.vce_ratio(m) == pytest.approx(sizing.vce_ratio(simulated), abs=0.04)
    assert b / m == pytest.approx(values["base"] / simulated, abs=0.02)


def test_a_load_past_one_array_names_the_parallel_stacks(tmp_path):
    result = run_cli("size", "--rload", "0.8")
    assert result.returncode in (0, 1) and result.stderr == "", result.stderr
    assert "exceed the 64 of one array: 2 stacks in parallel, each at 1.6 ohm" in result.stdout
    refused = run_cli("size", "--rload", "0.8", "--out", str(tmp_path / "p.toml"))
    assert refused.returncode == 2
    assert "draws one stack, and this load needs 2" in refused.stderr
    assert list(tmp_path.iterdir()) == []


def test_a_plain_class_e_stage_shows_its_breakdown_miss():
    result = run_cli("size", "--stack", "1", "--rload", "20")
    assert result.returncode == 1, result.stderr
    assert "single switch (plain Class-E, for comparison)" in result.stdout
    row = next(line for line in result.stdout.splitlines() if line.startswith("vcb_q1 "))
    assert row.split()[-2].startswith("-") and row.split()[-1] == "FAIL"
    assert "vce_ratio" not in result.stdout
    assert result.stdout.splitlines()[-1] == "size: 1 of 6 predicted rows missed: vcb_q1"


def test_sweep_writes_a_png_and_refuses_a_file_as_its_folder(tmp_path):
    result = run_cli("sweep", "--rload", "12:14:1", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "sweep.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    taken = tmp_path / "taken"
    taken.write_text("x")
    refused = run_cli("sweep", "--rload", "12:14:1", "--out", str(taken))
    assert refused.returncode == 2 and "is not a folder" in refused.stderr
    assert taken.read_text() == "x"


@pytest.mark.parametrize("command", ["size", "sweep"])
def test_solver_help_gives_each_option_its_default(command):
    result = run_cli(command, "--help")
    assert result.returncode == 0
    text = " ".join(result.stdout.split())
    for option, default in [("--f0", "45e9"), ("--vcc", "1.5"), ("--stack", "2"),
                            ("--switch", "design/switch_npn13g2.json"),
                            ("--limits", "signoff/stack_pa.limits.toml")]:
        assert option in text and f"(default: {default})" in text


# SECOND SIMULATION OF THE REST POINT
REST = """* rest point of the committed hbt_stack
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.temp 25
.include {netlist}
vout out 0 dc 1.5
vcc vcc 0 dc 1.5
vb1 b1 0 dc {vb1}
vin in 0 dc 0
x1 out mid in b1 b2 vcc 0 hbt_stack
.control
set num_threads=1
op
let mid = v(mid)
let quiescent = -i(vout)
print mid quiescent
.endc
.end
"""


def test_rest_point_against_a_second_simulation(built, sized, tmp_path):
    from shale_stack import spice
    deck = REST.format(vb1=f"{sized.vb1:.4f}",
                       netlist=os.path.join(built, "spice", "hbt_stack.spice"))
    values = spice.parse_values(spice.run_deck(deck, str(tmp_path), "rest"),
                                ["mid", "quiescent"])
    assert values["mid"] == pytest.approx(sized.mid_rest, abs=0.015)
    # VB1 holds 1 mA per emitter within the beta spread of the ballast drop
    assert values["quiescent"] == pytest.approx(sized.density * sized.emitters1, rel=0.1)


def test_a_range_of_a_billion_loads_is_refused_before_it_is_built(tmp_path):
    result = run_cli("sweep", "--rload", "0.5:50:1e-9", "--out", str(tmp_path))
    assert result.returncode == 2 and "more than 2000" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_the_report_names_the_device_nearest_breakdown(sized):
    text = sizing.report(sized, sizing.load_limits(LIMITS), {"switch": "s", "drift": "d",
                                                             "limits": "l"})
    worst, _ = sizing.worst_device(sized.vcb)
    line = next(line for line in text.splitlines() if line.startswith(f"peak VCB {worst}"))
    assert line.endswith("nearest breakdown")
    assert sum("nearest breakdown" in line for line in text.splitlines()) == 1


# CLASS-E FREQUENCY LIMIT FROM WHAT RFOUT SEES
def test_stack_frequency_limit_is_where_rfout_reaches_c1(sized):
    # C1 grows as 1/f, so the Q1 emitters at exactly ICMAX present C1 at
    # f0 C1 / C_RFOUT, with C_RFOUT counted for that many emitters.
    n = sized.networks
    emitters = sized.i_peak / sizing.ICMAX
    hand = 45e9 * n.c1 / (n.c_rfout * emitters / sized.emitters1)
    assert sized.limits["tt"].stage == pytest.approx(hand, rel=0.02)
    assert 12.5e9 < hand < 13.5e9


def test_frequency_limit_per_emitter_by_hand(sized):
    f = typ10()
    cmid = sized.cmid_ratio * f["coff"]
    c12 = cmid + f["coff"] + f["cbe"] / 2
    cb = f["cbe"] + 3 * f["cbc"]
    # at typ the split is the design point: MID at half of OUT, the Q2 base at a quarter
    c_rfout = f["ccs"] + 0.75 * f["cbc"] + 0.5 * c12
    x = cb * f["cbe"] / (2 * c12 * (cb + f["cbe"]))
    scaling = 0.87 * ((2 + x) / (1 + x)) ** 2 / 4
    peak = 2.862 * 0.5768 * 1.5
    limit = sized.limits["tt"]
    assert limit.c_rfout == pytest.approx(c_rfout, rel=1e-4)
    assert limit.stage == pytest.approx(0.1836 * 3.5e-3 / (peak * scaling * c_rfout)
                                        / (2 * math.pi), rel=1e-4)
    assert limit.single == pytest.approx(0.1836 * 3.5e-3 / (peak * f["coff"]) / (2 * math.pi),
                                         rel=1e-4)
    assert list(sized.limits) == [name for name, hbt, cap in sizing.SPLIT_CORNERS]


def test_printed_frequency_limits_are_the_returned_ones(sized):
    text = run_cli("size").stdout
    for corner, limit in sized.limits.items():
        line = next(line for line in text.splitlines() if line.strip().startswith(corner + " "))
        assert line.split()[1:] == [f"{limit.c_rfout * 1e15:.3f}", "fF",
                                    f"{limit.stage / 1e9:.2f}", "GHz",
                                    f"{limit.coff * 1e15:.3f}", "fF",
                                    f"{limit.single / 1e9:.2f}", "GHz"]
    assert "under 45 GHz at every corner, so the stack runs with excess" in text


def test_a_single_switch_prints_its_limit_at_the_three_locked_corners(inputs):
    single = sizing.at_load(SizeTarget(f0=45e9, vcc=1.5, stack=1), 20.0, *inputs)
    assert list(single.limits) == ["tt", "slow_hot", "fast_cold"]
    assert all(limit.stage == limit.single for limit in single.limits.values())


# A PROPOSAL THAT MISSES
def margin_rows(text):
    lines = text.splitlines()
    header = next(index for index, line in enumerate(lines) if line.startswith("row "))
    column = lines[header].index("predicted")
    return {line[:column].strip(): line for line in lines[header + 1:]
            if line[:column].strip() and not line.startswith(("note:", "size:"))}


@pytest.mark.parametrize("arguments, rows", [
    (["--vcc", "3"], ["vcb_q1", "vcb_q2", REST_ROW]),
    (["--stack", "1", "--rload", "20"], ["vcb_q1"]),
    (["--rload", "50"], ["pout_sat", REST_ROW]),
    ([], [REST_ROW]),
])
def test_every_missed_row_is_marked_and_the_run_ends_with_status_1(arguments, rows):
    result = run_cli("size", *arguments)
    assert result.returncode == 1 and result.stderr == ""
    printed = margin_rows(result.stdout)
    failed = [name for name, line in printed.items() if line.endswith("FAIL")]
    assert failed == rows
    for name in rows:
        assert re.search(r" -[0-9.]+( [a-zA-Z]+)? +FAIL$", printed[name]), printed[name]
    judged = sum("not predicted" not in line for line in printed.values())
    assert result.stdout.splitlines()[-1] == \
        f"size: {len(rows)} of {judged} predicted rows missed: " + "; ".join(rows)


@pytest.mark.parametrize("load, said, rows", [
    ("50", "2 predicted rows", ["pout_sat", REST_ROW]),
    ("auto", "1 predicted row", [REST_ROW]),
])
def test_a_proposal_that_misses_is_written_and_says_so(tmp_path, load, said, rows):
    out = tmp_path / "proposal.toml"
    result = run_cli("size", "--rload", load, "--out", str(out))
    assert result.returncode == 1
    assert f"wrote {out}, a proposal that misses {said}" in result.stdout.splitlines()
    text = out.read_text(encoding="utf-8")
    assert f"# The prediction misses: {'; '.join(rows)}." in text
    tomllib.loads(text)


VCE_RATIO_ROW = 'name = "vce_ratio"\nfigure = "large_signal.vce_ratio"\nmin = 0.8\nmax = 1.25\n'


def test_a_proposal_that_meets_every_row_ends_with_status_0(tmp_path):
    # A case, not the specification: the vce_ratio row widened to 1.3, so that the
    # committed figures give a proposal that meets every row.
    with open(LIMITS, encoding="utf-8") as handle:
        text = handle.read()
    assert text.count(VCE_RATIO_ROW) == 1
    case = tmp_path / "limits_case.toml"
    case.write_text(text.replace(VCE_RATIO_ROW, VCE_RATIO_ROW.replace("1.25", "1.3")),
                    encoding="utf-8")
    out = tmp_path / "proposal.toml"
    result = run_cli("size", "--limits", str(case), "--out", str(out))
    assert result.returncode == 0, result.stderr
    assert "FAIL" not in result.stdout
    assert result.stdout.splitlines()[-2:] == [f"wrote {out}",
                                               "size: all 14 predicted rows are met"]
    assert "misses" not in out.read_text(encoding="utf-8")


@pytest.mark.parametrize("row, bound, value", [
    ("vcb_q1", "high", lambda sized: sized.vcb["Q1"]),
    ("vcb_q2", "high", lambda sized: sized.vcb["Q2"]),
    ("pout_sat", "low", lambda sized: sizing.dbm(sized.chain.pout)),
    ("pae_peak", "low", lambda sized: sized.chain.pae * 100),
    ("gain_drift", "high", lambda sized: sized.drift),
])
def test_a_margin_just_past_its_bound_misses(sized, inputs, row, bound, value):
    rows = dict(inputs[2].rows)
    figure = value(sized)
    for nudge, met in ((0.0, True), (1e-6, False)):
        edge = figure - nudge if bound == "high" else figure + nudge
        rows[row] = (None, edge) if bound == "high" else (edge, None)
        found = [m for m in sizing.margins(sized, sizing.Limits(rows, "case")) if m.row == row]
        assert [m.met for m in found] == [met]


@pytest.mark.parametrize("order", [1, -1])
def test_the_verdict_names_the_missed_rows_in_report_order(order):
    rows = [sizing.Margin("a", "", "", "", True), sizing.Margin("b", "", "", "", False),
            sizing.Margin("c", "", "", "", None), sizing.Margin("d", "", "", "", False)][::order]
    names = ["b", "d"][::order]
    assert sizing.verdict(rows) == "size: 2 of 3 predicted rows missed: " + "; ".join(names)
    assert sizing.verdict(rows[:1] if order == 1 else rows[-1:]) == \
        "size: all 1 predicted rows are met"


# THE DESIGN FOLDER FROM ANY WORKING FOLDER
def project_copy(tmp_path):
    copy = tmp_path / "project"
    (copy / "design").mkdir(parents=True)
    (copy / "build").mkdir()
    shutil.copy(DESIGN, copy / "design" / "stack_pa.toml")
    shutil.copy(os.path.join(ROOT, "pyproject.toml"), copy)
    return copy


@pytest.mark.parametrize("where", ["from build", "from outside", "through a link",
                                   "into a subfolder"])
def test_size_refuses_the_design_folder_from_any_working_folder(tmp_path, where):
    copy = project_copy(tmp_path)
    committed = copy / "design" / "stack_pa.toml"
    before = committed.read_bytes()
    cwd, out = {"from build": (copy / "build", "../design/stack_pa.toml"),
                "from outside": (tmp_path, str(committed)),
                "through a link": (tmp_path, "alias/stack_pa.toml"),
                "into a subfolder": (copy / "build", "../design/new/p.toml")}[where]
    (tmp_path / "alias").symlink_to(copy / "design")
    result = run_cli("size", *INPUTS, "--out", out, cwd=cwd)
    assert result.returncode == 2, result.stdout[-300:]
    assert "lies in the design folder" in result.stderr
    assert committed.read_bytes() == before
    assert sorted(os.listdir(copy / "design")) == ["stack_pa.toml"]


def test_a_folder_named_design_outside_a_project_is_written(tmp_path):
    copy = project_copy(tmp_path)
    (tmp_path / "design").mkdir()
    (copy / "pyproject.toml").write_text('[project]\nname = "nokit"\n')
    for out in (tmp_path / "design" / "p.toml", copy / "design" / "p.toml"):
        result = run_cli("size", *INPUTS, "--out", str(out), cwd=tmp_path)
        assert result.returncode == 1 and result.stderr == ""
        assert out.exists()


# INPUTS THAT DISAGREE
def switch_case(tmp_path, f0):
    with open(SWITCH, encoding="utf-8") as handle:
        data = json.load(handle)
    data["conditions"]["f0"] = f0
    case = tmp_path / "switch_case.json"
    case.write_text(json.dumps(data), encoding="utf-8")
    return str(case)


@pytest.mark.parametrize("command", ["size", "sweep"])
def test_switch_figures_taken_at_another_frequency_are_refused(tmp_path, command):
    out = tmp_path / "out"
    place = ["--out", str(out / "p.toml")] if command == "size" else ["--rload", "10:12:1",
                                                                     "--out", str(out)]
    result = run_cli(command, "--switch", switch_case(tmp_path, 30e9), *place)
    assert result.returncode == 2 and result.stdout == ""
    assert result.stderr.strip().endswith(
        "switch_case.json: the switch figures were taken at 30 GHz, and --f0 is 45 GHz")
    assert not out.exists()


def test_a_frequency_just_past_the_tolerance_is_refused(tmp_path, inputs):
    inside = sizing.load_switch(switch_case(tmp_path, 45e9 * (1 + 0.9e-6)))
    sizing.check_frequency(inside, 45e9)
    outside = sizing.load_switch(switch_case(tmp_path, 45e9 * (1 + 1.1e-6)))
    with pytest.raises(sizing.SizeError, match="taken at 45 GHz, and --f0 is 45 GHz"):
        sizing.check_frequency(outside, 45e9)


DRIFT_LINE = "10,1,0.87858,0.83886,14.6494,13.7635,0.8859"


def drift_case(tmp_path, line):
    with open(DRIFT, encoding="utf-8") as handle:
        text = handle.read()
    assert DRIFT_LINE in text
    case = tmp_path / "drift_case.csv"
    case.write_text(text.replace(DRIFT_LINE, line), encoding="utf-8")
    return str(case)


@pytest.mark.parametrize("drift", ["0.1", "-0.5", "99", "0.8870"])
def test_a_drift_that_disagrees_with_its_gains_is_refused(tmp_path, drift):
    case = drift_case(tmp_path, DRIFT_LINE.rsplit(",", 1)[0] + "," + drift)
    result = run_cli("size", "--drift", case, "--out", str(tmp_path / "p.toml"))
    assert result.returncode == 2 and result.stdout == ""
    assert result.stderr.strip().endswith(
        f"line 29 gives a drift of {float(drift):g} dB, while its gain columns differ by "
        "0.8859 dB")
    assert not (tmp_path / "p.toml").exists()


def test_a_drift_within_rounding_of_its_gains_is_taken(tmp_path):
    rows = sizing.load_drift(drift_case(tmp_path, DRIFT_LINE.rsplit(",", 1)[0] + ",0.8868"))
    assert [row.drift for row in rows if row.nx == 10 and row.density == 1e-3] == [0.8868]


def test_a_garbled_gain_column_is_refused(tmp_path):
    case = drift_case(tmp_path, DRIFT_LINE.replace("13.7635", "13.7635x"))
    with pytest.raises(sizing.SizeError, match="line 29 is garbled"):
        sizing.load_drift(case)


# PRINTED FIGURES AGAINST RETURNED AND HAND VALUES
def test_printed_figures_of_size_against_returned_and_hand_values(sized):
    text = run_cli("size").stdout
    # every ICMAX is NPN13G2_ICMAX of the process specification
    assert re.findall(r"ICMAX ([0-9.]+) mA", text) == ["3.5"] * 4

    # x of the stacked Class-E paper, eq. (2), from the drawn caps
    f = typ10()
    cb, cbe, c12 = 4 * sized.cb.capacitance, 40 * f["cbe"], sized.c12.capacitance
    x = cb * cbe / (2 * c12 * (cb + cbe))
    assert float(re.search(r"x = ([0-9.]+),", text).group(1)) == pytest.approx(x, abs=5e-4)
    assert x == pytest.approx(0.164, abs=0.001)

    # the current per emitter from Idc and the count
    average = sized.idc / 40 * 1e3
    found = re.search(r"per emitter ([0-9.]+) mA average and ([0-9.]+) mA peak", text)
    assert float(found.group(1)) == pytest.approx(average, abs=5e-4)
    assert float(found.group(2)) == pytest.approx(2.862 * average, abs=5e-4)
    rows = margin_rows(text)
    assert rows["ic_avg_per_emitter"].split()[1] == f"{average:.3f}"
    assert rows["ic_peak_per_emitter"].split()[1] == f"{2.862 * average:.3f}"


def sweep_rows(text):
    return [line.split() for line in text.splitlines() if re.match(r"[0-9.]+ ohm ", line)]


def test_sweep_marks_the_margin_exactly_where_pout_reaches_the_limit_plus_1_db(tmp_path):
    result = run_cli("sweep", "--rload", "13:26:1", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    with open(tmp_path / "sweep.csv", encoding="utf-8") as handle:
        table = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    printed = sweep_rows(result.stdout)
    assert [row[0] for row in printed] == [row["r_ohm"] for row in table]
    bands = set()
    for row, line in zip(table, printed):
        pout = float(row["pout_dbm"])
        assert float(line[7]) == pytest.approx(pout, abs=0.006)
        assert float(line[9]) == pytest.approx(float(row["pae_pct"]), abs=0.06)
        assert (line[-1] == "margin") == (pout >= 14.0)
        bands.add("over" if pout >= 14 else "between" if pout >= 12 else "under")
    assert bands == {"over", "between", "under"}


def test_sweep_plot_draws_each_curve_from_its_figures(inputs):
    import matplotlib.pyplot as plt

    points = sweep.run(TARGET, [10.0, 15.0, 20.0], *inputs)
    figure = sweep.draw(points, inputs[2], "test")
    curves = {line.get_label(): list(line.get_ydata()) for axis in figure.axes
              for line in axis.get_lines()}
    plt.close(figure)
    omega = 2 * math.pi * 45e9
    single = [100 * (1 - 4.03 * omega / p.omega_switch) for p in points]
    assert curves["single Class-E limit, eq. (1)"] == pytest.approx(single, abs=0.01)
    assert curves["stacked Class-E limit, eq. (3)"] == \
        pytest.approx([2 * value - 100 for value in single], abs=0.01)
    assert curves["stacked Class-E limit, eq. (3)"][0] == pytest.approx(58.2, abs=0.05)
    assert curves["PAE predicted"] == pytest.approx([100 * p.chain.pae for p in points])
    assert curves["Pout/Pdc predicted"] == \
        pytest.approx([100 * p.chain.pout / p.chain.pdc for p in points])
    assert curves["Pout predicted"] == pytest.approx([sizing.dbm(p.chain.pout) for p in points])
    assert curves["Q1 emitters"] == [p.n1 * p.nx for p in points]
    assert curves["pae_peak limit, 20 %"] == [20, 20]
    assert curves["pout_sat limit, 13 dBm"] == [13, 13]
    assert curves["limit + 1 dB, what --rload auto asks"] == [14, 14]
