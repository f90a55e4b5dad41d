import json
import math
import os
import re
import signal
import subprocess
import sys
import time

import pytest

from shale_stack import spice, switch
from conftest import ROOT, CASES, run_cli

SWITCH_JSON = os.path.join(ROOT, "design", "switch_npn13g2.json")
DRIFT_CSV = os.path.join(ROOT, "design", "drift_npn13g2.csv")
OMEGA = 2 * math.pi * 45e9

# VBIC card of npn13G2 in the kit's sg13g2_hbt_mod.lib, per instance of Nx emitters
CORNER_FACTORS = {
    "typ": {"cje": 1.0, "cjc": 1.0, "cjcp": 1.0, "re": 1.0, "rcx": 1.0},
    "bcs": {"cje": 0.83, "cjc": 0.87, "cjcp": 0.89, "re": 0.73, "rcx": 0.79},
}


def depletion(cj, v, p, m):
    """Junction capacitance under reverse bias v (negative), without smoothing."""
    return cj * (1 - v / p) ** -m


def hand_figures(nx, corner, vbe=-0.4, vce=0.75):
    k = CORNER_FACTORS[corner]
    area = nx * 0.25
    vbc = vbe - vce
    cbe = 8.00e-16 * area ** 0.975 + depletion(8.418e-15 * area ** 0.975 * k["cje"], vbe, 0.92, 0.12)
    cbc = (2.36e-15 * area
           + depletion(1.53e-15 * area * k["cjc"], vbc, 0.558, 0.12)
           + depletion(3.56e-15 * area * k["cjc"], vbc, 0.558, 0.12))

    # collector-substrate junction in series with Rsub || Csub to the substrate pin
    cjs = depletion(4.56e-15 * area ** 0.8 * k["cjcp"], -vce, 0.46, 0.23)
    r_sub, c_sub = 300 + 100 * nx, 2.30e-14 - 1.50e-15 * nx
    z_sub = 1 / (1 / r_sub + 1j * OMEGA * c_sub)
    ccs = (1 / (1 / (1j * OMEGA * cjs) + z_sub)).imag / OMEGA

    # In saturation at this overdrive the epi resistance RCI is nearly all
    # modulated away, which leaves RE + RCX and a residue of about 10 %.
    r_on = 4 / nx * (7.13 * k["re"] + 13.0 * k["rcx"])
    return {"coff": (cbc + ccs) / nx, "cbc": cbc / nx, "cbe": cbe / nx, "ron": r_on * nx}


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    work = tmp_path_factory.mktemp("switch")
    return switch.characterise("npn13G2", [1, 4, 10], str(work), drift=True)


def find(figures, corner, nx):
    (match,) = [f for f in figures if f.corner == corner and f.nx == nx]
    return match


# SECOND CALCULATION: THE VBIC CARD BY HAND
@pytest.mark.parametrize("corner", ["typ", "bcs"])
@pytest.mark.parametrize("nx", [1, 10])
def test_capacitances_against_the_depletion_formula(fresh, corner, nx):
    measured = find(fresh[1], corner, nx)
    hand = hand_figures(nx, corner)
    assert measured.coff == pytest.approx(hand["coff"], rel=0.03, abs=0)
    assert measured.cbc == pytest.approx(hand["cbc"], rel=0.03, abs=0)
    assert measured.cbe == pytest.approx(hand["cbe"], rel=0.03, abs=0)


@pytest.mark.parametrize("corner", ["typ", "bcs"])
def test_ron_and_omega_switch_against_the_card(fresh, corner):
    measured = find(fresh[1], corner, 1)
    hand = hand_figures(1, corner)
    assert 1.0 <= measured.ron / hand["ron"] <= 1.2
    assert 0.8 <= measured.omega_switch * hand["ron"] * hand["coff"] <= 1.0


@pytest.mark.parametrize("corner", ["typ", "bcs", "wcs"])
def test_ron_per_emitter_holds_from_nx_1_to_4(fresh, corner):
    one, four = find(fresh[1], corner, 1), find(fresh[1], corner, 4)
    assert four.ron == pytest.approx(one.ron, rel=0.02)


def test_coff_per_emitter_falls_with_nx(fresh):
    # the substrate network grows slower than the emitter count (2.9 fF to 2.1 fF)
    typ = [find(fresh[1], "typ", nx).coff for nx in (1, 4, 10)]
    assert typ[0] > typ[1] > typ[2]
    assert typ[0] == pytest.approx(2.84e-15, rel=0.02, abs=0)
    assert typ[2] == pytest.approx(2.10e-15, rel=0.02, abs=0)


def test_coff_taken_at_forward_bias_fails_the_hand_comparison(tmp_path):
    # switch itself refuses this run, because CBE comes out negative under forward bias
    deck = switch.switch_deck("npn13G2", "typ", 27.0, [1], switch.Conditions(vbe_off=0.9))
    coff = spice.parse_values(spice.run_deck(deck, str(tmp_path)), ["coff1"])["coff1"]
    hand = hand_figures(1, "typ")
    assert coff != pytest.approx(hand["coff"], rel=0.03, abs=0)
    assert coff > 1.3 * hand["coff"]


# COMMITTED FIGURES
def test_committed_switch_figures_are_what_the_command_makes(fresh):
    with open(SWITCH_JSON, encoding="utf-8") as file:
        committed = json.load(file)
    assert committed["generator"].startswith("shale-stack switch --cell npn13g2 --nx 1,4,10")
    assert committed["conditions"] == switch.Conditions().__dict__
    rows = {(row["corner"], row["nx"]): row for row in committed["figures"]}
    assert len(rows) == len(fresh[1]) == 9
    for figure in fresh[1]:
        row = rows[(figure.corner, figure.nx)]
        for key in ("ron", "coff", "cbe", "cbc", "ccs", "omega_switch"):
            assert row[key] == pytest.approx(getattr(figure, key), rel=1e-5, abs=0), key


def test_committed_drift_table_is_what_the_command_makes(fresh):
    with open(DRIFT_CSV, encoding="utf-8") as file:
        lines = file.read().splitlines()
    assert lines[0].startswith("# made by shale-stack switch --cell npn13g2")
    rows = [line.split(",") for line in lines if not line.startswith("#")][1:]
    assert len(rows) == len(fresh[2])
    for row, point in zip(rows, fresh[2]):
        assert int(row[0]) == point.nx
        assert float(row[1]) == pytest.approx(point.density * 1e3)
        assert float(row[6]) == pytest.approx(point.drift, abs=1e-3)


# SECOND SIMULATION OF THE DRIFT
PAIR = """* second calculation of the pair drift
.lib cornerHBT.lib hbt_typ
.temp {temp}
vcc vcc 0 dc 1.5
vout vcc c2 dc 0
vb2 b2 0 dc {vb2}
xq2 c2 b2 mid 0 npn13G2 Nx=1
vic mid c1 dc 0
xq1 c1 b1 0 0 npn13G2 Nx=1
vb1 bias 0 dc {vb1}
lfeed bias b1 1
iin 0 b1 dc 0 ac 1
.control
set num_threads=1
{analysis}
.endc
.end
"""


def second_pair_gain(folder, temp, target):
    """|h21| of the pair in dB from separate .temp decks, the bias found in Python
    by interpolating a DC sweep of the Q1 base, independent of the study's servo."""
    vb2 = 1.6
    for attempt in range(4):
        sweep = ("dc vb1 0.80 0.95 0.0005\n"
                 "wrdata sweep.txt i(vic) v(mid)")
        spice.run_deck(PAIR.format(temp=temp, vb1=0.85, vb2=vb2, analysis=sweep),
                       str(folder), f"sweep{attempt}")
        rows = [list(map(float, line.split())) for line in
                open(os.path.join(folder, "sweep.txt")) if line.strip()]
        vb1 = None
        for low, high in zip(rows, rows[1:]):
            if low[1] <= target < high[1]:
                share = math.log(target / low[1]) / math.log(high[1] / low[1])
                vb1 = low[0] + share * (high[0] - low[0])
                mid = low[3] + share * (high[3] - low[3])
        assert vb1 is not None
        vb2 += 0.75 - mid
    analysis = ("op\nlet ic = i(vic)\nprint ic\nac lin 1 45e9 45e9\n"
                "let gain = db(i(vout))\nprint gain")
    log = spice.run_deck(PAIR.format(temp=temp, vb1=vb1, vb2=vb2, analysis=analysis),
                         str(folder), f"gain{temp}")
    values = spice.parse_values(log, ["ic", "gain"])
    assert values["ic"] == pytest.approx(target, rel=0.01)
    return values["gain"], vb1


def test_drift_against_a_second_simulation(fresh, tmp_path):
    (point,) = [p for p in fresh[2] if p.nx == 1 and p.density == 1e-3]
    cold, vbe_cold = second_pair_gain(tmp_path, 25, 1e-3)
    hot, vbe_hot = second_pair_gain(tmp_path, 75, 1e-3)
    assert cold == pytest.approx(point.gain_cold, abs=0.05)
    assert hot == pytest.approx(point.gain_hot, abs=0.05)
    assert cold - hot == pytest.approx(point.drift, abs=0.05)
    assert vbe_cold == pytest.approx(point.vbe_cold, abs=0.002)
    assert vbe_hot == pytest.approx(point.vbe_hot, abs=0.002)


# DENSITY PICK
def point(density, drift, nx=1):
    return switch.DriftPoint(nx=nx, density=density, vbe_cold=0.8, vbe_hot=0.75,
                             gain_cold=drift, gain_hot=0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_density_at_or_under_the_limit(order):
    points = [point(0.1e-3, 1.3), point(0.5e-3, 0.8), point(1e-3, 0.7), point(3e-3, 0.9)][::order]
    assert switch.lowest_density(points, 1).density == 0.5e-3


@pytest.mark.parametrize("order", [1, -1])
def test_a_drift_just_past_the_limit_is_not_taken(order):
    points = [point(0.5e-3, 0.8001), point(1e-3, 0.79), point(2e-3, 0.85)][::order]
    assert switch.lowest_density(points, 1).density == 1e-3
    assert switch.lowest_density([point(1e-3, 0.8001)], 1) is None


def test_lowest_density_looks_at_its_own_nx():
    points = [point(0.1e-3, 0.5, nx=10), point(1e-3, 0.9, nx=1)]
    assert switch.lowest_density(points, 1) is None
    assert switch.lowest_density(points, 10).density == 0.1e-3


# PARSING
def test_every_figure_is_read():
    assert spice.parse_values("a = 1.5e-15\nb = 2\n", ["a", "b"]) == {"a": 1.5e-15, "b": 2.0}


@pytest.mark.parametrize("text, message", [
    ("a = 1.5e-15\n", "no value for b"),
    ("", "no value for a, b"),
    ("a = 1.5e-15\nb = 2x\n", "is not a number"),
    ("a = 1.5e-15\nb = nan\n", "nan"),
    ("a = 1.5e-15\nb = inf\n", "inf"),
    ("a = 1\na = 2\nb = 3\n", "printed twice"),
    ("Error: The operating point could not be simulated successfully.\na = 1\nb = 2\n",
     "operating point"),
])
def test_a_missing_or_garbled_value_fails(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.parse_values(text, ["a", "b"])


def test_a_switch_log_with_a_line_cut_out_fails():
    with open(os.path.join(CASES, "switch_typ_log.txt"), encoding="utf-8") as file:
        text = file.read()
    figures = switch.switch_figures(text, "typ", 27.0, [1, 10], "case")
    assert [f.nx for f in figures] == [1, 10]
    for name in ("coff1", "ron10"):
        cut = re.sub(rf"^{name} = .*\n", "", text, flags=re.MULTILINE)
        with pytest.raises(spice.SpiceError, match=f"no value for {name}"):
            switch.switch_figures(cut, "typ", 27.0, [1, 10], "case")


def case_log(old=None, new=None):
    with open(os.path.join(CASES, "switch_typ_log.txt"), encoding="utf-8") as file:
        text = file.read()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    return text


@pytest.mark.parametrize("old, new", [
    ("cbc1 = 1.693868e-15", "cbc1 = -1.693868e-15"),
    ("coff1 = 2.843310e-15", "coff1 = 2.843310e-01"),
    ("coff1 = 2.843310e-15", "coff1 = 1.0001e-13"),
    ("cbe1 = 2.275235e-15", "cbe1 = 4.99e-17"),
    ("ron1 = 8.745055e+01", "ron1 = 1.0001e+04"),
    ("ron1 = 8.745055e+01", "ron1 = 0.9999"),
    ("ron10 = 8.751589e+00", "ron10 = 1e-300"),
])
def test_a_figure_past_the_plausible_range_fails(old, new):
    with pytest.raises(spice.SpiceError, match="per emitter, outside"):
        switch.switch_figures(case_log(old, new), "typ", 27.0, [1, 10], "case")


@pytest.mark.parametrize("old, new", [
    ("coff1 = 2.843310e-15", "coff1 = 9.999e-14"),
    ("ron1 = 8.745055e+01", "ron1 = 9.999e+03"),
    ("ron1 = 8.745055e+01", "ron1 = 1.0001"),
])
def test_a_figure_just_inside_the_plausible_range_is_taken(old, new):
    switch.switch_figures(case_log(old, new), "typ", 27.0, [1, 10], "case")


def test_a_coff_not_above_cbc_fails():
    text = case_log("coff1 = 2.843310e-15", "coff1 = 1.693868e-15")
    with pytest.raises(spice.SpiceError, match="CCS would not be positive"):
        switch.switch_figures(text, "typ", 27.0, [1, 10], "case")


def test_a_bias_that_did_not_settle_fails():
    pairs = [(1, 1e-3, "1_0")]
    good = "".join(f"ic1_0_{t} = 1.0e-03\nmid1_0_{t} = 0.75\nvbe1_0_{t} = 0.88\n"
                   f"gain1_0_{t} = 14.0\n" for t in ("25", "75"))
    assert switch.drift_points(good, pairs, switch.Conditions(), "case")[0].drift == 0
    for bad, message in (("ic1_0_75 = 1.0e-03", "ic1_0_75 = 1.002e-03"),
                         ("mid1_0_25 = 0.75", "mid1_0_25 = 0.77")):
        with pytest.raises(spice.SpiceError, match="settled"):
            switch.drift_points(good.replace(bad, message), pairs, switch.Conditions(), "case")


# PRINTED TABLES
def columns(text):
    lines = [re.split(r"\s{2,}", line.strip()) for line in text.splitlines()]
    return lines[0], lines[1:]


def committed_figures():
    with open(SWITCH_JSON, encoding="utf-8") as file:
        rows = json.load(file)["figures"]
    return [switch.SwitchFigures(**{key: row[key] for key in
                                    ("corner", "temp", "nx", "ron", "coff", "cbe", "cbc")})
            for row in rows]


def test_printed_switch_table_against_a_hand_calculation():
    header, rows = columns(switch.figures_table(committed_figures(), switch.Conditions()))
    assert header[-2:] == ["single (%)", "stacked (%)"]
    assert len(rows) == 9
    for row in rows:
        cell = dict(zip(header, row))
        omega_switch = 1 / (float(cell["rON (ohm)"]) * float(cell["COFF (fF)"]) * 1e-15)
        assert float(cell["omega_switch (rad/s)"]) == pytest.approx(omega_switch, rel=2e-3)
        assert float(cell["single (%)"]) == pytest.approx(100 * (1 - 4.03 * OMEGA / omega_switch),
                                                          abs=0.1)
        assert float(cell["stacked (%)"]) == pytest.approx(
            100 * (1 - 2 * 4.03 * OMEGA / omega_switch), abs=0.15)
    # one precision per column
    for index, name in enumerate(header):
        places = {len(row[index].split(".")[1]) if "." in row[index] else 0 for row in rows}
        assert len(places) == 1, name


def test_printed_drift_table_calls_the_gain_h21():
    points = [switch.DriftPoint(nx=10, density=1e-3, vbe_cold=0.87858, vbe_hot=0.83886,
                                gain_cold=14.6494, gain_hot=13.7635)]
    header, rows = columns(switch.drift_table(points))
    assert header[4:] == ["|h21| 25 C (dB)", "|h21| 75 C (dB)", "drift (dB)"]
    assert rows[0][:7] == ["10", "1.0", "0.8786", "0.8389", "14.65", "13.76", "0.886"]


# COMMAND LINE
def outputs(tmp_path):
    return ["--work", str(tmp_path / "work"), "--json", str(tmp_path / "s.json")]


@pytest.mark.parametrize("arguments, message", [
    (["--cell", "nokit", "--nx", "1"], "not a cell of the kit's npn13G2 family"),
    (["--cell", "npn13g2", "--nx", "0"], "from 1 to 10"),
    (["--cell", "npn13g2", "--nx", "11"], "from 1 to 10"),
    (["--cell", "npn13g2", "--nx", "1,x"], "from 1 to 10"),
    (["--cell", "npn13g2", "--nx", ""], "from 1 to 10"),
    (["--cell", "npn13g2", "--nx", "4,4"], "twice"),
    (["--cell", "npn13g2", "--nx", "\u0661"], "from 1 to 10"),
    (["--cell", "npn13g2", "--nx", "\u00b2"], "from 1 to 10"),
    (["--cell", "npn13g2", "--nx", "0" * 4300 + "1"], "from 1 to 10"),
    (["--cell", "npn13g2", "--nx", "1", "--drift", "--plot", "d.pdf"], "must name a .png"),
    (["--cell", "npn13g2", "--nx", "1", "--drift", "--plot", "plot"], "must name a .png"),
    (["--cell", "npn13g2", "--nx", "1", "--csv", ""], "needs --drift"),
    (["--cell", "npn13g2", "--nx", "1", "--csv", "d.csv"], "needs --drift"),
    (["--cell", "npn13g2", "--nx", "1", "--plot", "d.png"], "needs --drift"),
])
def test_bad_arguments_give_one_line_and_write_nothing(tmp_path, arguments, message):
    result = run_cli("switch", *arguments, *outputs(tmp_path), cwd=tmp_path)
    assert result.returncode == 2
    assert message in result.stderr
    assert len(result.stderr.splitlines()) == 1
    assert sorted(os.listdir(tmp_path)) == []


def test_an_output_that_is_a_folder_is_refused_before_any_run(tmp_path):
    (tmp_path / "s.json").mkdir()
    result = run_cli("switch", "--cell", "npn13g2", "--nx", "1", *outputs(tmp_path))
    assert result.returncode == 2
    assert "is a folder" in result.stderr
    assert not (tmp_path / "work").exists()


def fake_ngspice(tmp_path, text):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(f"#!/bin/sh\ncat <<'EOF'\n{text}EOF\n")
    program.chmod(0o755)
    return dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_a_garbled_ngspice_run_fails_and_keeps_the_old_figures(tmp_path):
    with open(os.path.join(CASES, "switch_typ_log.txt"), encoding="utf-8") as file:
        text = file.read().replace("coff1 = 2.843310e-15", "coff1 = 2.84331O-15")
    env = fake_ngspice(tmp_path, text)
    (tmp_path / "s.json").write_text("old figures\n")
    result = run_cli("switch", "--cell", "npn13g2", "--nx", "1,10", *outputs(tmp_path), env=env)
    assert result.returncode == 2
    assert "coff1 = 2.84331O-15 is not a number" in result.stderr
    assert len(result.stderr.splitlines()) == 1
    assert (tmp_path / "s.json").read_text() == "old figures\n"


def test_no_ngspice_on_path_is_one_line(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    result = run_cli("switch", "--cell", "npn13g2", "--nx", "1", *outputs(tmp_path), env=env)
    assert result.returncode == 2
    assert "ngspice is not on PATH" in result.stderr


def test_two_outputs_on_one_path_are_refused(tmp_path):
    result = run_cli("switch", "--cell", "npn13g2", "--nx", "1", "--drift", "--json", "a.csv",
                     "--csv", "a.csv", cwd=tmp_path)
    assert result.returncode == 2
    assert "two outputs share one path" in result.stderr
    assert os.listdir(tmp_path) == []


def test_an_output_below_a_file_is_refused(tmp_path):
    (tmp_path / "plain").write_text("")
    result = run_cli("switch", "--cell", "npn13g2", "--nx", "1", "--json", "plain/s.json",
                     "--work", "work", cwd=tmp_path)
    assert result.returncode == 2
    assert "plain is not a folder" in result.stderr
    assert sorted(os.listdir(tmp_path)) == ["plain"]


def test_a_work_folder_that_is_a_file_is_one_line(tmp_path):
    (tmp_path / "work").write_text("")
    result = run_cli("switch", "--cell", "npn13g2", "--nx", "1", "--work", "work", cwd=tmp_path)
    assert result.returncode == 2
    assert "no run folder in work" in result.stderr
    assert len(result.stderr.splitlines()) == 1


def test_a_failed_write_keeps_every_old_output(tmp_path):
    from shale_stack.files import OutputError, text_writer, write_all

    first, second = tmp_path / "s.json", tmp_path / "d.csv"
    first.write_text("old json\n")
    second.write_text("old csv\n")

    def broken(path):
        raise OSError(28, "No space left on device")

    with pytest.raises(OutputError, match="d.csv cannot be written"):
        write_all([(str(first), text_writer("new json\n")), (str(second), broken)])
    assert first.read_text() == "old json\n"
    assert second.read_text() == "old csv\n"
    assert sorted(os.listdir(tmp_path)) == ["d.csv", "s.json"]


@pytest.mark.parametrize("make, message", [
    (lambda path: os.mkfifo(path), "is not a regular file"),
    (lambda path: os.symlink("elsewhere.json", path), "is a link"),
])
def test_an_output_that_is_not_a_plain_file_is_refused(tmp_path, make, message):
    make(tmp_path / "s.json")
    result = run_cli("switch", "--cell", "npn13g2", "--nx", "1", *outputs(tmp_path))
    assert result.returncode == 2
    assert message in result.stderr
    assert not (tmp_path / "work").exists()


@pytest.mark.parametrize("arguments, message", [
    (["--json", ""], "an output path is empty"),
    (["--json", "new/"], "names a folder"),
    (["--json", "work", "--work", "work"], "is the run folder or holds it"),
    (["--json", "out", "--work", "out/run"], "is the run folder or holds it"),
])
def test_an_output_path_that_cannot_be_a_file_is_refused_first(tmp_path, arguments, message):
    result = run_cli("switch", "--cell", "npn13g2", "--nx", "1", *arguments, cwd=tmp_path)
    assert result.returncode == 2
    assert message in result.stderr
    assert os.listdir(tmp_path) == []


def test_a_target_that_turns_into_a_folder_restores_the_outputs_placed(tmp_path):
    from shale_stack.files import OutputError, text_writer, write_all

    first, second = tmp_path / "s.json", tmp_path / "d.csv"
    first.write_text("old json\n")
    second.mkdir()
    with pytest.raises(OutputError, match="d.csv is a folder"):
        write_all([(str(first), text_writer("new json\n")), (str(second), text_writer("x"))])
    assert first.read_text() == "old json\n"
    assert sorted(os.listdir(tmp_path)) == ["d.csv", "s.json"]


def test_a_newline_in_a_path_keeps_the_made_by_line_a_comment(tmp_path):
    from shale_stack import cli

    arguments = cli.parser().parse_args(["switch", "--cell", "npn13g2", "--nx", "1",
                                         "--drift", "--csv", "a\nb c.csv"])
    line = cli.command_line(cli.switch_words(arguments))
    assert "\n" not in line
    assert line.endswith("--csv 'a\\nb c.csv'")


SLOW_NGSPICE = """#!/bin/sh
echo $$ >> {pids}
exec sleep 60
"""


def test_a_stop_signal_ends_the_ngspice_runs_and_writes_nothing(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    pids = tmp_path / "pids"
    (folder / "ngspice").write_text(SLOW_NGSPICE.format(pids=pids))
    (folder / "ngspice").chmod(0o755)
    env = dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}", PYTHONPATH=ROOT)
    (tmp_path / "s.json").write_text("old figures\n")

    command = subprocess.Popen([sys.executable, "-m", "shale_stack", "switch", "--cell",
                                "npn13g2", "--nx", "1", *outputs(tmp_path)], env=env,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    for attempt in range(200):
        if pids.exists() and len(pids.read_text().split()) >= 2:
            break
        time.sleep(0.05)
    command.send_signal(signal.SIGTERM)
    out, err = command.communicate()
    assert command.returncode == 128 + signal.SIGTERM
    assert err.strip() == "shale-stack switch: stopped by SIGTERM; no output was written"
    assert (tmp_path / "s.json").read_text() == "old figures\n"
    for pid in pids.read_text().split():
        with pytest.raises(ProcessLookupError):
            os.kill(int(pid), 0)


STOPPED_WRITES = """
import os, signal, sys
from shale_stack import cli, switch
number = signal.{name}
# The caller's disposition is inherited (nohup ignores SIGHUP), so it is set here.
signal.signal(number, signal.SIG_IGN if {ignored} else
              signal.default_int_handler if number == signal.SIGINT else signal.SIG_DFL)
figures = [switch.SwitchFigures("typ", 27.0, 1, 60.0, 2.8e-15, 3.0e-15, 1.0e-15)]
points = [switch.DriftPoint(1, 1e-3, 0.90, 0.85, 10.0, 9.5)]

def characterise(*words, stops, **options):
    if {moves} == 0:
        os.kill(os.getpid(), number)
    return "run", figures, points

switch.characterise = characterise
replace = os.replace
moves = []

def move(source, target):
    replace(source, target)
    moves.append(target)
    if len(moves) == {moves}:
        os.kill(os.getpid(), number)

os.replace = move
sys.exit(cli.main(sys.argv[1:]))
"""


def stopped_switch(tmp_path, name, moves, ignored=False):
    """A switch run without ngspice, stopped before the writes (moves 0) or after
    that many renames of write_all."""
    (tmp_path / "s.json").write_text("old figures\n")
    (tmp_path / "d.csv").write_text("old drift\n")
    script = STOPPED_WRITES.format(name=name, moves=moves, ignored=ignored)
    return subprocess.run([sys.executable, "-c", script, "switch", "--cell", "npn13g2",
                           "--nx", "1", "--drift", *outputs(tmp_path),
                           "--csv", str(tmp_path / "d.csv")],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("name", ["SIGTERM", "SIGINT"])
def test_a_stop_while_the_outputs_are_written_ends_the_run_after_them(tmp_path, name):
    result = stopped_switch(tmp_path, name, moves=1)
    assert result.returncode == 128 + getattr(signal, name), result.stderr
    assert result.stderr.strip() == (f"shale-stack switch: stopped by {name}; "
                                     "every output was written")
    written = json.loads((tmp_path / "s.json").read_text())
    assert written["generator"].startswith("shale-stack switch --cell npn13g2 --nx 1")
    assert [row["nx"] for row in written["figures"]] == [1]
    lines = (tmp_path / "d.csv").read_text().splitlines()
    assert lines[0].startswith("# made by shale-stack switch") and lines[-1].startswith("1,1,")
    assert sorted(os.listdir(tmp_path)) == ["d.csv", "s.json"]


def test_a_stop_just_before_the_writes_keeps_the_old_outputs(tmp_path):
    result = stopped_switch(tmp_path, "SIGTERM", moves=0)
    assert result.returncode == 128 + signal.SIGTERM, result.stderr
    assert result.stderr.strip() == ("shale-stack switch: stopped by SIGTERM; "
                                     "no output was written")
    assert (tmp_path / "s.json").read_text() == "old figures\n"
    assert (tmp_path / "d.csv").read_text() == "old drift\n"


def test_an_ignored_stop_while_the_outputs_are_written_is_ignored(tmp_path):
    result = stopped_switch(tmp_path, "SIGHUP", moves=1, ignored=True)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert json.loads((tmp_path / "s.json").read_text())["figures"][0]["nx"] == 1


def test_a_relative_pdk_root_still_finds_the_models(tmp_path):
    # ngspice runs in the run folder, where a relative PDK_ROOT would point nowhere.
    root = os.environ["PDK_ROOT"]
    os.symlink(root, tmp_path / "pdk")
    deck = ("* relative PDK_ROOT\n.lib cornerHBT.lib hbt_typ\nvc c 0 0.75\nvb b 0 -0.4\n"
            "xq c b 0 0 npn13G2 Nx=1\n.control\nop\nlet vc = v(c)\nprint vc\n.endc\n.end\n")
    run = tmp_path / "run"
    run.mkdir()
    here = os.getcwd()
    try:
        os.chdir(tmp_path)
        os.environ["PDK_ROOT"] = "pdk"
        log = spice.run_deck(deck, str(run))
    finally:
        os.environ["PDK_ROOT"] = root
        os.chdir(here)
    assert spice.parse_values(log, ["vc"])["vc"] == pytest.approx(0.75)
