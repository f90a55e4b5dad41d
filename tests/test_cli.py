import os
import signal
import subprocess
import sys

import pytest

import shale_stack
from conftest import ROOT, run_cli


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
