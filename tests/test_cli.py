import os
import signal
import subprocess
import sys

import pytest

import shale_stack
from conftest import CASES, ROOT, run_cli


def test_help_says_what_the_tool_does_and_lists_its_commands():
    result = run_cli("--help")
    assert result.returncode == 0
    assert "sizes and draws a double-stacked Class-E driver" in " ".join(result.stdout.split())
    assert "emit" in result.stdout


def test_emit_help_gives_each_option_its_meaning_and_default():
    result = run_cli("emit", "--help")
    assert result.returncode == 0
    text = " ".join(result.stdout.split())
    for option, default in [("--design", "design/stack_pa.toml"), ("--out", "build"),
                            ("--views", "spice,gds,lef")]:
        assert option in text
        assert f"(default: {default})" in text
    assert "spice, gds, lef" in text


def test_version():
    result = run_cli("--version")
    assert result.returncode == 0
    assert result.stdout.strip() == f"shale-stack {shale_stack.__version__}"


@pytest.mark.parametrize("arguments", [["--versions"], ["emit", "--version"], []])
def test_bad_top_level_arguments_exit_2_with_one_line(arguments):
    result = run_cli(*arguments)
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_a_garbled_design_exits_2_with_one_line_and_writes_nothing(tmp_path):
    design = os.path.join(CASES, "design_garbled_toml.toml")
    out = tmp_path / "build"
    out.mkdir()
    result = run_cli("emit", "--design", design, "--out", str(out))
    assert result.returncode == 2
    assert result.stdout == ""
    # the parser's own words follow, and they differ between Python releases
    [line] = result.stderr.splitlines()
    assert line.startswith(f"shale-stack emit: {design}: not valid TOML (")
    assert os.listdir(tmp_path) == ["build"]
    assert os.listdir(out) == []


def test_a_dangling_link_as_the_sweep_folder_is_refused_before_the_sweep(tmp_path):
    link = tmp_path / "sweep"
    link.symlink_to(tmp_path / "nowhere")
    result = run_cli("sweep", "--rload", "10:12:1", "--out", str(link))
    assert result.returncode == 2
    assert result.stderr == f"shale-stack sweep: --out {link} is not a folder\n"
    assert result.stdout == ""
    assert os.listdir(tmp_path) == ["sweep"]


INTERRUPTED_IMPORT = """
import importlib, os, runpy, signal, sys, tomllib

class Interrupt:
    def find_spec(self, name, path=None, target=None):
        if name == "shale_stack.layout.hbt_stack":
            os.kill(os.getpid(), signal.SIGINT)
        return None

signal.signal(signal.SIGINT, signal.default_int_handler)
sys.meta_path.insert(0, Interrupt())
sys.argv = ["shale-stack", *sys.argv[2:]]
if sys.argv[1] == "module":
    runpy.run_module("shale_stack", run_name="__main__")
else:
    with open("pyproject.toml", "rb") as file:
        module, name = tomllib.load(file)["project"]["scripts"]["shale-stack"].split(":")
    getattr(importlib.import_module(module), name)()
"""


@pytest.mark.parametrize("route", ["module", "script"])
@pytest.mark.parametrize("arguments", [["--version"], ["emit", "--help"]])
def test_an_interrupt_while_the_commands_load_is_one_line(route, arguments):
    # KLayout loads with the commands, which takes long enough to be interrupted.
    result = subprocess.run([sys.executable, "-c", INTERRUPTED_IMPORT, route, *arguments],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 130, result.stderr
    assert result.stderr == "shale-stack: stopped by SIGINT; nothing was done\n"
    assert result.stdout == ""


EARLY_OR_LATE_STOP = """
import atexit, os, signal, sys
from shale_stack import cli
signal.signal(signal.SIGINT, signal.default_int_handler)
parser = cli.parser

def interrupted_parser():
    os.kill(os.getpid(), signal.SIGINT)
    return parser()

if sys.argv[1] == "early":
    cli.parser = interrupted_parser
else:
    atexit.register(lambda: os.kill(os.getpid(), signal.SIGINT))
sys.argv[1:2] = []
cli.run()
"""


def test_an_interrupt_while_the_arguments_are_read_is_one_line(tmp_path):
    result = subprocess.run([sys.executable, "-c", EARLY_OR_LATE_STOP, "early", "emit",
                             "--out", str(tmp_path / "build")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 130, result.stderr
    assert result.stderr == "shale-stack emit: stopped by SIGINT; nothing was moved into place\n"
    assert os.listdir(tmp_path) == []


@pytest.mark.parametrize("arguments, code", [(["--version"], 0), (["--versions"], 2)])
def test_a_stop_after_argparse_has_answered_is_ignored(arguments, code):
    result = subprocess.run([sys.executable, "-c", EARLY_OR_LATE_STOP, "late", *arguments],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == code, result.stderr
    assert len((result.stdout + result.stderr).splitlines()) == 1


STOPPED_WRITE = """
import os, signal, sys
from shale_stack import cli
signal.signal(signal.SIGTERM, signal.SIG_DFL)
replace = os.replace

def move(source, target):
    replace(source, target)
    os.replace = replace
    os.kill(os.getpid(), signal.SIGTERM)

os.replace = move
sys.exit(cli.main(sys.argv[1:]))
"""


@pytest.mark.parametrize("arguments, written", [
    (["size", "--out", "{folder}/p.toml"], "p.toml"),
    (["sweep", "--rload", "10:12:1", "--out", "{folder}"], "sweep.csv"),
])
def test_a_stop_during_the_writes_of_size_and_sweep_ends_the_run_after_them(
        tmp_path, arguments, written):
    (tmp_path / written).write_text("old\n")
    arguments = [word.format(folder=tmp_path) for word in arguments]
    result = subprocess.run([sys.executable, "-c", STOPPED_WRITE, *arguments], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 128 + signal.SIGTERM, result.stderr
    assert result.stderr.strip() == (f"shale-stack {arguments[0]}: stopped by SIGTERM; "
                                     "every output was written")
    assert (tmp_path / written).read_text().startswith(f"# made by shale-stack {arguments[0]}")


@pytest.mark.parametrize("unbuffered", [None, "1"])
@pytest.mark.parametrize("arguments", [["size"], ["sweep", "--rload", "10:12:1"]])
def test_a_reader_that_goes_away_ends_the_run_quietly(tmp_path, arguments, unbuffered):
    # The pipe's read end is closed before the command prints, as `| head -0` would.
    # Python holds stdout back in a buffer unless PYTHONUNBUFFERED is set, so both are run.
    read, write = os.pipe()
    os.close(read)
    out = tmp_path / "out"
    place = ["--out", str(out / "p.toml")] if arguments[0] == "size" else ["--out", str(out)]
    env = {key: value for key, value in os.environ.items() if key != "PYTHONUNBUFFERED"}
    if unbuffered:
        env["PYTHONUNBUFFERED"] = unbuffered
    result = subprocess.run([sys.executable, "-m", "shale_stack", *arguments, *place],
                            cwd=ROOT, stdout=write, stderr=subprocess.PIPE, text=True,
                            env=dict(env, PYTHONPATH=ROOT))
    os.close(write)
    assert result.returncode == 128 + signal.SIGPIPE
    assert result.stderr == ""
    assert not out.exists()
