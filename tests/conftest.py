import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
DESIGN = os.path.join(ROOT, "design", "stack_pa.toml")


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """One emit of the committed design, shared by the view tests."""
    from shale_stack import design, emit

    out = tmp_path_factory.mktemp("build")
    emit.emit(design.load(DESIGN), str(out), list(emit.VIEWS))
    return out
