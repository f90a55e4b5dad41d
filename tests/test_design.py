import os

import pytest

from conftest import CASES, DESIGN
from shale_stack.design import DesignError, load


def case(name):
    return os.path.join(CASES, name)


def test_committed_design_loads():
    design = load(DESIGN)
    assert design.kit == "ihp-sg13g2"
    assert design.q1.emitters == 40 and design.q2.emitters == 40
    assert design.cb.capacitance == pytest.approx(72.5e-15, rel=0.01, abs=0)


@pytest.mark.parametrize("name, message", [
    ("design_nokit.toml", "kit = 'nokit' is not supported"),
    ("design_nx0.toml", "q1.nx = 0 is outside 1 to 10"),
    ("design_nx11.toml", "q1.nx = 11 is outside 1 to 10"),
    ("design_cap_small.toml", "cmid.l = 1.13 um is outside 1.14 um to 1 mm"),
    ("design_coupling_1e-16.toml", "q1.coupling.w = 0.1 fm is outside 1.14 um to 1 mm"),
    ("design_missing_nx.toml", "q1 lacks nx"),
    ("design_garbled_value.toml", "q1.instances = 'four' is not a whole number"),
    ("design_garbled_toml.toml", "not valid TOML"),
    ("design_unknown_entry.toml", "cmid.width is not a known entry"),
    ("design_override_no_reason.toml", "override.q2.cb.w gives no reason"),
    ("no_such_design.toml", "no such file"),
    (".", "cannot be read (Is a directory)"),
    ("design_latin1.toml", "not UTF-8 text (byte 24)"),
])
def test_bad_design_names_the_fault(name, message):
    with pytest.raises(DesignError) as caught:
        load(case(name))
    assert message in str(caught.value)
    assert str(caught.value).startswith(case(name))


def test_override_replaces_one_value(tmp_path):
    # the same case without its override table is the base
    text = open(case("design_override.toml"), encoding="utf-8").read()
    plain = tmp_path / "plain.toml"
    plain.write_text(text.split("[override]")[0], encoding="utf-8")
    base = load(str(plain))
    tuned = load(case("design_override.toml"))
    assert tuned.cb.w == 5.4e-6
    assert tuned.cb.l == base.cb.l
    assert tuned.c12 == base.c12
