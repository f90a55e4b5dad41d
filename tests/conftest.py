import os
import signal
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
DESIGN = os.path.join(ROOT, "design", "stack_pa.toml")


def run_cli(*arguments, cwd=ROOT, env=None):
    # The working tree is imported from any folder, never the installed copy.
    env = dict(os.environ if env is None else env, PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "shale_stack", *arguments], cwd=cwd,
                          capture_output=True, text=True, env=env)


# A core of one device a switch, enough for the probes, and the block around it
CELLS = """.subckt hbt_stack OUT MID IN B1 B2 VCC VSS
XQ1_0 MID b1_0 VSS VSS npn13G2 Nx=10
XQ2_0 OUT b2_0 MID VSS npn13G2 Nx=10
.ends
.subckt stack_pa RFIN RFOUT VCC VDD_LV TRAP B1 MID B2 VSS
XCORE RFOUT MID RFIN B1 B2 VCC VSS hbt_stack
.ends
"""


def bench_files(folder, corner="tt"):
    """A header for a corner of the specification, as signoff writes it, and the cells."""
    from shale_stack.measure import inputs

    header, cells = os.path.join(folder, "header.spice"), os.path.join(folder, "cells.spice")
    inputs.write_header(header, corner)
    with open(cells, "w") as handle:
        handle.write(CELLS)
    return header, cells


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """One emit of the committed design, shared by the view tests."""
    from shale_stack import design, emit

    out = tmp_path_factory.mktemp("build")
    emit.emit(design.load(DESIGN), str(out), list(emit.VIEWS))
    return out


@pytest.fixture
def interruptible():
    """SIGINT as Python sets it up, also where the caller ignores it (a background job)."""
    previous = signal.signal(signal.SIGINT, signal.default_int_handler)
    yield
    signal.signal(signal.SIGINT, previous)
