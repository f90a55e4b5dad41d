import functools
import hashlib
import os
import re
import shutil
import signal
import subprocess
import sys
import sysconfig

import klayout.db as db
import pytest

import shale_stack
from conftest import CASES, DESIGN, ROOT, run_cli
from shale_stack import emit
from shale_stack.netlist import HBT_STACK_PORTS
from shale_stack.signals import Stopped


def digest(folder):
    files = {}
    for base, _, names in os.walk(folder):
        for name in names:
            path = os.path.join(base, name)
            with open(path, "rb") as handle:
                files[os.path.relpath(path, folder)] = hashlib.sha256(handle.read()).hexdigest()
    return files


# IMPORT PATH
def test_package_comes_from_the_working_tree():
    assert os.path.abspath(shale_stack.__file__).startswith(ROOT + os.sep)


# VIEWS
def test_every_view_is_written(built):
    for view, suffix in [("spice", "spice"), ("gds", "gds"), ("lef", "lef")]:
        assert (built / view / f"hbt_stack.{suffix}").stat().st_size > 0
    assert not [name for name in os.listdir(built) if name.startswith(".emit-")]


def test_netlist_holds_each_instance(built):
    text = (built / "spice" / "hbt_stack.spice").read_text()
    assert f".subckt hbt_stack {' '.join(HBT_STACK_PORTS)}" in text
    assert len(re.findall(r"^XQ1_\d+ MID b1_\d+ VSS VSS npn13G2 Nx=10$", text, re.M)) == 4
    assert len(re.findall(r"^XQ2_\d+ OUT b2_\d+ MID VSS npn13G2 Nx=10$", text, re.M)) == 4
    assert len(re.findall(r"^XCIN_\d+ IN b1_\d+ cap_cmim", text, re.M)) == 4
    assert len(re.findall(r"^XCB_\d+ VSS b2_\d+ cap_cmim", text, re.M)) == 4
    assert " m=" not in text


def test_stack_pa_holds_the_core_and_the_trap(built):
    text = (built / "spice" / "stack_pa.spice").read_text()
    assert (".subckt stack_pa RFIN RFOUT VCC VDD_LV TRAP B1 MID B2 VSS\n"
            "* VDD_LV feeds the bias cell, which is not drawn yet\n"
            "Xcore RFOUT MID RFIN B1 B2 VCC VSS hbt_stack\n") in text
    assert re.search(r"^XCTRAP RFIN TRAP cap_cmim w=8.1u l=8.1u$", text, re.M)
    assert not (built / "gds" / "stack_pa.gds").exists()
    assert not (built / "lef" / "stack_pa.lef").exists()


def test_no_port_is_called_ground_in_any_case(built):
    # ngspice takes a node named GND as node 0, even as a subcircuit port
    for cell in emit.CELLS:
        text = (built / "spice" / f"{cell}.spice").read_text()
        assert not re.search(r"\bgnd\b", text, re.I), cell


def labels_on_metal(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = {}
    for metal in [8, 10, 30, 50, 67, 126]:
        text_index = layout.find_layer(metal, 25)
        if text_index is None:
            continue
        shapes = db.Region(top.begin_shapes_rec(layout.find_layer(metal, 0)))
        for shape in top.shapes(text_index).each():
            point = shape.text_trans.disp
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            assert not shapes.interacting(probe).is_empty(), shape.text_string
            found[shape.text_string] = metal
    return found


def test_every_port_is_labelled_on_metal(built):
    found = labels_on_metal(built / "gds" / "hbt_stack.gds")
    assert set(HBT_STACK_PORTS) <= set(found)
    assert found["OUT"] == 126 and found["MID"] == 10
    assert {f"b1_{index}" for index in range(4)} <= set(found)


@pytest.mark.parametrize("name", ["design_q1_taller.toml", "design_q2_taller.toml"])
def test_unequal_columns_in_both_orders(tmp_path, name):
    from shale_stack import design, emit

    emit.emit(design.load(os.path.join(CASES, name)), str(tmp_path), ["gds", "lef"])
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "hbt_stack.gds"))
    top = layout.top_cell()
    devices = [instance.bbox() for instance in top.each_inst()
               if instance.cell.name.startswith("npn13G2")]
    expected = 10 if name == "design_q1_taller.toml" else 7
    assert len(devices) == expected
    taps = [instance.bbox() for instance in top.each_inst()
            if instance.cell.name.startswith("ptap1")]
    sides = [tap for tap in taps if tap.height() > tap.width()]
    ends = [tap for tap in taps if tap.width() > tap.height()]
    assert len(sides) == 2 and len(ends) == 2
    inside = db.Box(min(tap.right for tap in sides), min(tap.top for tap in ends),
                    max(tap.left for tap in sides), max(tap.bottom for tap in ends))
    assert all(inside.contains(device.p1) and inside.contains(device.p2) for device in devices)
    assert set(HBT_STACK_PORTS) <= set(labels_on_metal(tmp_path / "gds" / "hbt_stack.gds"))


def test_lef_has_a_pin_for_every_port(built):
    text = (built / "lef" / "hbt_stack.lef").read_text()
    for port in HBT_STACK_PORTS:
        assert re.search(rf"PIN {port}\n.*?PORT\n\s+LAYER \w+ ;\n\s+RECT", text, re.S), port
    assert re.search(r"PIN VSS\n.*LAYER Metal1 ;.*LAYER TopMetal1 ;.*END VSS", text, re.S)
    assert "OBS" in text


@pytest.mark.parametrize("damage", ["drop", "move"])
def test_lef_refuses_a_lost_label(tmp_path, damage):
    from shale_stack import design
    from shale_stack.layout.hbt_stack import draw_hbt_stack
    from shale_stack.lef import LefError, write_lef

    canvas = draw_hbt_stack(design.load(DESIGN))
    texts = canvas.top.shapes(canvas.texts["Metal2"])
    label = next(shape for shape in texts.each() if shape.text_string == "MID")
    if damage == "drop":
        texts.erase(label)
        message = "no label for MID"
    else:
        label.text_trans = db.Trans(100, 100)  # ring corner, Metal1 only
        message = "label MID on Metal2 lies on no metal"
    with pytest.raises(LefError, match=message):
        write_lef(canvas, "hbt_stack", str(tmp_path / "hbt_stack.lef"))
    assert not (tmp_path / "hbt_stack.lef").exists()


# BAD INPUT LEAVES THE BUILD ALONE
@pytest.mark.parametrize("name", ["design_nx11.toml", "design_garbled_toml.toml",
                                  "design_nokit.toml", "design_tall_cap.toml",
                                  "design_coupling_1e-16.toml", "design_latin1.toml",
                                  "no_such_design.toml"])
def test_bad_design_writes_nothing(tmp_path, name):
    out = tmp_path / "build"
    first = run_cli("emit", "--design", DESIGN, "--out", str(out))
    assert first.returncode == 0, first.stderr
    before = digest(out)

    result = run_cli("emit", "--design", os.path.join(CASES, name), "--out", str(out))
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert digest(out) == before


@pytest.mark.parametrize("arguments", [["emit", "--views", "gds,oas"], ["emit", "--views", ""],
                                       ["emitt"], ["emit", "--nx", "3"]])
def test_bad_arguments_exit_2_with_one_line(tmp_path, arguments):
    result = run_cli(*arguments, "--out", str(tmp_path / "build")) if arguments[0] == "emit" \
        else run_cli(*arguments)
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "build" / "gds").exists()


# OUTPUT FOLDER FAULTS
def first_build(out):
    result = run_cli("emit", "--design", DESIGN, "--out", str(out))
    assert result.returncode == 0, result.stderr
    return digest(out)


def assert_refused(result):
    assert result.returncode == 2, result.stderr
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr


@pytest.mark.parametrize("view", ["spice", "gds", "lef"])
def test_a_view_path_that_is_a_file_leaves_the_build_alone(tmp_path, view):
    out = tmp_path / "build"
    first_build(out)
    shutil.rmtree(out / view)
    (out / view).write_text("in the way\n")
    before = digest(out)

    result = run_cli("emit", "--design", os.path.join(CASES, "design_nx9.toml"),
                     "--out", str(out))
    assert_refused(result)
    assert f"{out / view}" in result.stderr
    assert digest(out) == before
    assert sorted(os.listdir(out)) == ["gds", "lef", "spice"]


def test_a_view_file_that_is_a_folder_leaves_the_build_alone(tmp_path):
    out = tmp_path / "build"
    first_build(out)
    os.remove(out / "lef" / "hbt_stack.lef")
    (out / "lef" / "hbt_stack.lef").mkdir()
    before = digest(out)

    result = run_cli("emit", "--design", os.path.join(CASES, "design_nx9.toml"),
                     "--out", str(out))
    assert_refused(result)
    assert digest(out) == before


def test_out_that_is_a_file_is_refused(tmp_path):
    out = tmp_path / "build"
    out.write_text("not a folder\n")
    result = run_cli("emit", "--out", str(out))
    assert_refused(result)
    assert out.read_text() == "not a folder\n"


def test_out_under_a_file_is_refused(tmp_path):
    (tmp_path / "file").write_text("")
    result = run_cli("emit", "--out", str(tmp_path / "file" / "build"))
    assert_refused(result)


def lock(path):
    """Make a folder unwritable; root needs the immutable flag, others a mode."""
    if os.geteuid() == 0:
        subprocess.run(["chattr", "+i", str(path)], check=True)
    else:
        os.chmod(path, 0o555)


def unlock(path):
    if os.geteuid() == 0:
        subprocess.run(["chattr", "-i", str(path)], check=True)
    else:
        os.chmod(path, 0o755)


@pytest.mark.parametrize("where", ["out", "lef"])
def test_an_unwritable_folder_leaves_the_build_alone(tmp_path, where):
    out = tmp_path / "build"
    first_build(out)
    locked = out if where == "out" else out / "lef"
    lock(locked)
    try:
        before = digest(out)
        result = run_cli("emit", "--design", os.path.join(CASES, "design_nx9.toml"),
                         "--out", str(out))
        after = digest(out)
    finally:
        unlock(locked)
    assert_refused(result)
    assert after == before


def failing_move(count, error, after=False):
    """os.replace that raises error on its count-th call, counted from 1, before or
    after that call has moved the file."""
    calls = []
    replace = os.replace

    def move(source, target):
        calls.append(target)
        if len(calls) == count and not after:
            raise error
        replace(source, target)
        if len(calls) == count:
            raise error

    move.calls = calls
    return move


def moves_over(monkeypatch, out, design):
    """How many renames emit makes over a copy of the build in out."""
    from shale_stack import emit

    copy = out.parent / "count"
    shutil.copytree(out, copy)
    counter = failing_move(0, None)
    monkeypatch.setattr(emit.os, "replace", counter)
    emit.emit(design, str(copy), list(emit.VIEWS))
    monkeypatch.undo()
    shutil.rmtree(copy)
    assert len(counter.calls) >= 3
    return len(counter.calls)


@pytest.mark.parametrize("fault", ["refused", "interrupted after"])
def test_a_fault_at_any_move_restores_the_previous_build(tmp_path, monkeypatch, fault):
    from shale_stack import design, emit

    out = tmp_path / "build"
    before = first_build(out)
    nx9 = design.load(os.path.join(CASES, "design_nx9.toml"))
    moves = moves_over(monkeypatch, out, nx9)
    if fault == "refused":
        error, after = PermissionError(1, "Operation not permitted", "target"), False
        expected = functools.partial(pytest.raises, emit.EmitError, match="Operation not permitted")
    else:
        error, after = KeyboardInterrupt(), True
        expected = functools.partial(pytest.raises, KeyboardInterrupt)

    # Each move in turn, the last one included.
    for failing in range(1, moves + 1):
        monkeypatch.setattr(emit.os, "replace", failing_move(failing, error, after))
        with expected():
            emit.emit(nx9, str(out), list(emit.VIEWS))
        monkeypatch.undo()
        assert digest(out) == before, f"move {failing} of {moves}"
        assert sorted(os.listdir(out)) == ["gds", "lef", "spice"], f"move {failing} of {moves}"


def test_a_failed_restore_keeps_the_replaced_files_where_the_message_says(tmp_path,
                                                                       monkeypatch):
    from shale_stack import design, emit

    out = tmp_path / "build"
    before = first_build(out)
    nx9 = design.load(os.path.join(CASES, "design_nx9.toml"))
    moves = moves_over(monkeypatch, out, nx9)
    replace = os.replace
    calls = []

    # The last move fails, and so does every restore after it.
    def move(source, target):
        calls.append(target)
        if len(calls) >= moves:
            raise PermissionError(1, "Operation not permitted", target)
        replace(source, target)

    monkeypatch.setattr(emit.os, "replace", move)
    with pytest.raises(emit.KeptBackup) as failure:
        emit.emit(nx9, str(out), list(emit.VIEWS))
    monkeypatch.undo()
    kept = re.search(r"the replaced files are kept in (.+)$", str(failure.value)).group(1)
    assert os.path.isdir(kept)
    assert sorted(digest(kept).values()) == sorted(before.values())


def test_a_signal_during_the_moves_waits_until_they_are_done(tmp_path, monkeypatch,
                                                            interruptible):
    from shale_stack import design, emit

    out = tmp_path / "build"
    first_build(out)
    nx9 = design.load(os.path.join(CASES, "design_nx9.toml"))
    new = tmp_path / "new"
    emit.emit(nx9, str(new), list(emit.VIEWS))
    expected = digest(new)
    moves = moves_over(monkeypatch, out, nx9)
    replace = os.replace

    for signalled in range(1, moves + 1):
        first_build(out)
        calls = []

        def move(source, target):
            replace(source, target)
            calls.append(target)
            if len(calls) == signalled:
                os.kill(os.getpid(), signal.SIGINT)

        monkeypatch.setattr(emit.os, "replace", move)
        try:
            with pytest.raises(Stopped) as stop:
                emit.emit(nx9, str(out), list(emit.VIEWS))
        except KeyboardInterrupt:
            pytest.fail(f"interrupt raised after move {signalled} of {moves}")
        monkeypatch.undo()
        assert stop.value.number == signal.SIGINT and stop.value.finished
        assert digest(out) == expected, f"move {signalled} of {moves}"


def test_a_failed_first_build_leaves_no_folder(tmp_path, monkeypatch):
    from shale_stack import design, emit

    error = PermissionError(1, "Operation not permitted")
    monkeypatch.setattr(emit.os, "replace", failing_move(1, error))
    with pytest.raises(emit.EmitError):
        emit.emit(design.load(DESIGN), str(tmp_path / "new" / "deeper" / "build"),
                  list(emit.VIEWS))
    assert os.listdir(tmp_path) == []


def test_a_design_that_fails_to_draw_leaves_no_new_folders(tmp_path):
    result = run_cli("emit", "--design", os.path.join(CASES, "design_tall_cap.toml"),
                     "--out", str(tmp_path / "new" / "deeper" / "build"))
    assert_refused(result)
    assert os.listdir(tmp_path) == []


def test_a_path_that_klayout_cannot_write_is_one_line(tmp_path):
    # KLayout refuses a file name that is not UTF-8.
    out = tmp_path / os.fsdecode(b"b\xfcld")
    result = run_cli("emit", "--out", str(out))
    assert_refused(result)
    assert os.listdir(tmp_path) == []


# STOP SIGNALS
def test_a_stop_while_drawing_is_not_raised_inside_the_drawing(tmp_path, monkeypatch, capsys,
                                                              interruptible):
    # KLayout swallows an exception raised inside a PCell and writes a broken cell.
    from shale_stack import cli, emit

    out = tmp_path / "build"
    before = first_build(out)
    draw = emit.draw_hbt_stack
    drawn = []

    def interrupted_draw(design):
        os.kill(os.getpid(), signal.SIGINT)
        drawn.append(True)
        return draw(design)

    monkeypatch.setattr(emit, "draw_hbt_stack", interrupted_draw)
    try:
        code = cli.main(["emit", "--design", os.path.join(CASES, "design_nx9.toml"),
                         "--out", str(out)])
    except KeyboardInterrupt:
        pytest.fail("interrupt raised inside the drawing")
    captured = capsys.readouterr()
    assert drawn == [True]
    assert code == 128 + signal.SIGINT
    assert captured.out == ""
    assert captured.err.strip() == ("shale-stack emit: stopped by SIGINT; "
                                    "nothing was moved into place")
    assert digest(out) == before
    assert sorted(os.listdir(out)) == ["gds", "lef", "spice"]


def test_a_stop_during_the_moves_ends_emit_after_them(tmp_path, monkeypatch, capsys):
    from shale_stack import cli, design, emit

    nx9 = os.path.join(CASES, "design_nx9.toml")
    new = tmp_path / "new"
    emit.emit(design.load(nx9), str(new), list(emit.VIEWS))
    out = tmp_path / "build"
    first_build(out)
    replace = os.replace
    calls = []

    def move(source, target):
        replace(source, target)
        calls.append(target)
        if len(calls) == 2:
            os.kill(os.getpid(), signal.SIGTERM)

    monkeypatch.setattr(emit.os, "replace", move)
    code = cli.main(["emit", "--design", nx9, "--out", str(out)])
    monkeypatch.undo()
    captured = capsys.readouterr()
    assert code == 128 + signal.SIGTERM
    assert captured.err.strip() == ("shale-stack emit: stopped by SIGTERM; "
                                    "every view was moved into place")
    assert digest(out) == digest(new)
    assert sorted(os.listdir(out)) == ["gds", "lef", "spice"]


STOPPED_EMIT = """
import os, signal, sys
from shale_stack import cli, emit
# The caller's disposition is inherited (nohup ignores SIGHUP), so it is set here.
signal.signal(signal.{name}, signal.SIG_IGN if {ignored} else signal.SIG_DFL)
draw = emit.draw_hbt_stack
def stopped_draw(design):
    os.kill(os.getpid(), signal.{name})
    return draw(design)
emit.draw_hbt_stack = stopped_draw
sys.exit(cli.main(sys.argv[1:]))
"""


@pytest.mark.parametrize("name", ["SIGTERM", "SIGHUP"])
def test_a_stop_signal_cleans_up_and_leaves_the_build_alone(tmp_path, name):
    out = tmp_path / "build"
    before = first_build(out)
    private = tmp_path / "tmp"
    private.mkdir()
    script = STOPPED_EMIT.format(name=name, ignored=False)
    result = subprocess.run([sys.executable, "-c", script, "emit",
                             "--design", os.path.join(CASES, "design_nx9.toml"),
                             "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, TMPDIR=str(private)))
    assert result.returncode == 128 + getattr(signal, name), result.stderr
    assert result.stderr.strip() == (f"shale-stack emit: stopped by {name}; "
                                     "nothing was moved into place")
    assert digest(out) == before
    assert sorted(os.listdir(out)) == ["gds", "lef", "spice"]
    assert os.listdir(private) == []


# PARALLEL RUNS
def test_six_emits_at_once_share_one_temporary_folder(tmp_path):
    shared = tmp_path / "tmp"
    shared.mkdir()
    env = dict(os.environ, TMPDIR=str(shared))
    runs = [subprocess.Popen([sys.executable, "-m", "shale_stack", "emit", "--design", DESIGN,
                              "--out", str(tmp_path / f"build{index}")],
                             cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                             text=True)
            for index in range(6)]
    results = [(run.wait(timeout=300), run.stderr.read()) for run in runs]
    for run in runs:
        run.stdout.close()
        run.stderr.close()
    assert [code for code, _ in results] == [0] * 6, [error for _, error in results]
    views = [digest(tmp_path / f"build{index}") for index in range(6)]
    assert all(view == views[0] for view in views)
    assert len(views[0]) == 4
    assert os.listdir(shared) == []


def test_the_kit_does_not_use_the_shared_temporary_folder(tmp_path):
    # A folder of the kit's fixed file name makes a shared temporary folder unusable.
    shared = tmp_path / "tmp"
    (shared / "bondpad_code_pre.py").mkdir(parents=True)
    env = dict(os.environ, TMPDIR=str(shared))
    result = run_cli("emit", "--out", str(tmp_path / "build"), env=env)
    assert result.returncode == 0, result.stderr
    assert sorted(os.listdir(shared)) == ["bondpad_code_pre.py"]


def test_an_ignored_signal_stays_ignored(tmp_path):
    # nohup ignores SIGHUP, and the run must then go on to the end.
    out = tmp_path / "build"
    first_build(out)
    script = STOPPED_EMIT.format(name="SIGHUP", ignored=True)
    result = subprocess.run([sys.executable, "-c", script, "emit",
                             "--design", os.path.join(CASES, "design_nx9.toml"),
                             "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "hbt_stack.gds" in result.stdout


LATE_STOP = """
import atexit, os, signal
from shale_stack import cli
atexit.register(lambda: os.kill(os.getpid(), signal.SIGTERM))
cli.run()
"""


def test_a_stop_after_a_finished_run_keeps_its_status(tmp_path):
    result = subprocess.run([sys.executable, "-c", LATE_STOP, "emit",
                             "--out", str(tmp_path / "build")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert len(digest(tmp_path / "build")) == 4


def test_empty_out_is_refused_and_writes_nothing(tmp_path):
    env = dict(os.environ, PYTHONPATH=ROOT)
    result = run_cli("emit", "--design", DESIGN, "--out", "", cwd=tmp_path, env=env)
    assert_refused(result)
    assert os.listdir(tmp_path) == []


def test_a_newline_in_a_path_keeps_the_message_one_line(tmp_path):
    (tmp_path / "file").write_text("")
    result = run_cli("emit", "--out", str(tmp_path / "file" / "a\nb"))
    assert_refused(result)
    result = run_cli("emit", "--design", str(tmp_path / "no\nsuch.toml"),
                     "--out", str(tmp_path / "build"))
    assert_refused(result)


def test_missing_kit_is_a_clear_error(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    result = run_cli("emit", "--out", str(tmp_path / "build"), env=env)
    assert result.returncode == 2
    assert "ihp-sg13g2 is not installed under PDK_ROOT" in result.stderr
    assert not (tmp_path / "build" / "gds").exists()


# DESIGN FILE IS SOURCE
def entries(folders):
    return {os.path.join(folder, entry.name): entry.stat(follow_symlinks=False).st_mtime_ns
            for folder in folders for entry in os.scandir(folder)}


def test_make_block_leaves_the_design_file_alone(tmp_path):
    copy = tmp_path / "project"
    for name in ["shale_stack", "design", "lef"]:
        shutil.copytree(os.path.join(ROOT, name), copy / name,
                        ignore=shutil.ignore_patterns("__pycache__"))
    for name in ["Makefile", "pyproject.toml"]:
        shutil.copy(os.path.join(ROOT, name), copy / name)
    design = copy / "design" / "stack_pa.toml"
    before = design.read_bytes()

    # The copy is installed into an environment of its own, so that test runs side by
    # side do not install over each other. A .pth file lets it read pip and the
    # dependencies from the running environment, which pip leaves alone because it
    # lies outside the new one.
    venv = tmp_path / "venv"
    subprocess.run([sys.executable, "-m", "venv", "--without-pip", str(venv)], check=True)
    own = subprocess.run([str(venv / "bin" / "python"), "-c",
                          "import sysconfig; print(sysconfig.get_paths()['purelib'])"],
                         capture_output=True, text=True, check=True).stdout.strip()
    shared = sorted({sysconfig.get_paths()[kind] for kind in ("purelib", "platlib")})
    with open(os.path.join(own, "shared.pth"), "w", encoding="utf-8") as file:
        file.write("".join(f"{folder}\n" for folder in shared))
    installed = entries(shared)

    result = subprocess.run(["make", "block", f"VENV={venv}"], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]
    assert os.path.isdir(os.path.join(own, "shale_stack"))
    script = subprocess.run([str(venv / "bin" / "shale-stack"), "--version"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert script.stdout == f"shale-stack {shale_stack.__version__}\n", script.stderr
    assert entries(shared) == installed
    assert (copy / "build" / "gds" / "hbt_stack.gds").exists()
    assert design.read_bytes() == before
    assert sorted(os.listdir(copy / "build")) == ["gds", "lef", "spice"]
    assert not [name for name in os.listdir(copy) if name.endswith(".egg-info")]
