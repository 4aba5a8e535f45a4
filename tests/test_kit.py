# ------------------------------------------------------------------------
# test_kit.py    tests of the kit paths and rule values
# ------------------------------------------------------------------------

import math
from numbers import Real

import pytest

from apuzel import kit

GRID = 0.005

# Area rules in um2, which are off the length grid by nature
AREA_RULES = {"li.6", "m1.6", "m2.6", "m3.6", "m4.4a"}


def on_grid(value: float) -> bool:
    steps = value / GRID
    return math.isclose(steps, round(steps), abs_tol=1e-6)


# ---------------------------------------------------------------- kit files
def test_model_library_found():
    path = kit.model_library()
    assert path.is_file()
    assert path.name == "sky130.lib.spice"
    assert path.is_relative_to(kit.kit_dir())


def test_spice_init_found():
    path = kit.spice_init()
    assert path.is_file()
    assert path.is_relative_to(kit.kit_dir())
    assert "ngbehavior" in path.read_text()


def test_xschem_rc_found():
    path = kit.xschem_rc()
    assert path.is_file()
    assert path.name == "xschemrc"
    assert path.is_relative_to(kit.kit_dir())


def test_kit_dir_is_sky130a_under_pdk_root():
    assert kit.kit_dir() == kit.pdk_root() / "sky130A"


def test_unknown_kit_fails():
    with pytest.raises(FileNotFoundError, match="nokit"):
        kit.kit_dir("nokit")
    with pytest.raises(FileNotFoundError, match="nokit"):
        kit.model_library("nokit")
    with pytest.raises(FileNotFoundError, match="nokit"):
        kit.xschem_rc("nokit")
    with pytest.raises(FileNotFoundError, match="nokit"):
        kit.spice_init("nokit")


def test_empty_kit_folder_fails(tmp_path, monkeypatch):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="model library missing"):
        kit.model_library()
    with pytest.raises(FileNotFoundError, match="xschem set-up missing"):
        kit.xschem_rc()
    with pytest.raises(FileNotFoundError, match="ngspice set-up missing"):
        kit.spice_init()


# ---------------------------------------------------------------- rules
def test_area_rules_are_named_in_the_table():
    assert AREA_RULES <= set(kit.RULES)


@pytest.mark.parametrize("name", sorted(kit.RULES))
def test_rule_is_a_positive_number(name):
    value = kit.RULES[name]
    assert isinstance(value, Real) and not isinstance(value, bool)
    assert value > 0


@pytest.mark.parametrize("name", sorted(set(kit.RULES) - AREA_RULES))
def test_length_rule_is_on_the_grid(name):
    assert on_grid(kit.RULES[name]), f"{name} = {kit.RULES[name]} um is off the {GRID} um grid"


def test_grid_rule_is_the_grid():
    assert kit.RULES["x.1b"] == GRID


def test_grid_check_at_the_step():
    assert on_grid(0.125)
    assert not on_grid(0.126)
    assert not on_grid(0.124)


def test_database_unit_divides_the_grid():
    assert math.isclose(GRID / kit.DBU, round(GRID / kit.DBU))
