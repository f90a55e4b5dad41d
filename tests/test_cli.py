import pytest

import shale_stack
from conftest import run_cli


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
