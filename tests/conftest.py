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
