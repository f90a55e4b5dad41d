import os
import re
import subprocess

from conftest import ROOT
from shale_stack import emit
from shale_stack.design import KIT


def test_readme_says_where_the_kit_sits_and_that_signoff_is_not_shipped():
    with open(os.path.join(ROOT, "README.md")) as handle:
        text = " ".join(handle.read().split())
    assert f"$PDK_ROOT/{KIT}" in text
    assert "`signoff`" in text and "does not ship it" in text


def test_make_test_ends_with_the_signoff_verdict():
    # Under make test itself, the outer make's flags would add directory lines.
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    result = subprocess.run(["make", "-n", "--no-print-directory", "test"], cwd=ROOT,
                            capture_output=True, text=True, env=env)
    assert result.returncode == 0, result.stderr
    commands = result.stdout.strip().splitlines()
    assert re.match(r'PATH="\S+/\.venv/bin:\$PATH" signoff run signoff/stack_pa\.toml$',
                    commands[-1])
    assert any("signoff/pending" in command for command in commands[:-1])


def test_no_pending_view_row_names_a_view_that_emit_writes():
    rows = {}
    with open(os.path.join(ROOT, "signoff", "pending")) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                key, reason = line.split(None, 1)
                rows[key] = reason
    for view in emit.VIEWS:
        reason = rows.get(f"shale-stack:view:{view}")
        if reason is None:
            continue
        named = set(re.findall(r"\b(stack_pa|hbt_stack|bias_ref)\b", reason))
        unbuilt = {cell for cell in named if view not in emit.CELLS.get(cell, ())}
        assert unbuilt, f"{view}: {reason.strip()}"


def test_make_sim_runs_signoff_with_the_environment_first_on_path():
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    result = subprocess.run(["make", "-n", "--no-print-directory", "sim",
                             "BENCH=large_signal step_check", "CORNER=slow_hot"], cwd=ROOT,
                            capture_output=True, text=True, env=env)
    assert result.returncode == 0, result.stderr
    command = " ".join(result.stdout.replace("\\\n", " ").split())
    assert re.fullmatch(r'PATH="\S+/\.venv/bin:\$PATH" signoff sim signoff/stack_pa\.toml '
                        r"large_signal step_check --corner slow_hot --schematic", command), command
