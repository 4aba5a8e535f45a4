# ------------------------------------------------------------------------
# test_spec.py    tests of the limits file reader
# ------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from apuzel import spec

ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path(__file__).parent / "cases"
LIMITS = ROOT / spec.LIMITS


@pytest.fixture(scope="module")
def specification():
    return spec.load(LIMITS)


@pytest.fixture(scope="module")
def raw():
    with open(LIMITS, "rb") as handle:
        return tomllib.load(handle)


# ---------------------------------------------------------------- limits file
def test_every_corner_is_read(specification, raw):
    assert len(specification.corners) == 11
    for corner, entry in zip(specification.corners, raw["corner"]):
        assert corner.name    == entry["name"]
        assert corner.process == entry["process"]
        assert corner.vdd     == pytest.approx(entry["vdd"])
        assert corner.temp    == pytest.approx(entry["temp"])
        assert corner.params  == entry["params"]


def test_every_row_is_read(specification, raw):
    names = [corner.name for corner in specification.corners]
    assert [row.name for row in specification.rows] == [entry["name"] for entry in raw["spec"]]
    for row, entry in zip(specification.rows, raw["spec"]):
        assert row.figure  == entry["figure"]
        assert row.minimum == entry.get("min")
        assert row.maximum == entry.get("max")
        assert row.stretch == entry.get("stretch", False)
        assert row.samples == entry.get("samples", 0)
        assert list(row.corners) == entry.get("corners", names)


def test_rows_with_fewer_corners_samples_or_stretch(specification):
    assert specification.row("pole_match").corners == ("tt",)
    assert specification.row("gain_coefficient").samples == 30
    assert specification.row("supply_current").stretch is True
    assert specification.row("dc_gain").corners == tuple(c.name for c in specification.corners)


def test_lookup_by_name(specification):
    assert specification.corner("ss_cold").process == "ss"
    assert specification.corner("ss_cold").temp == -40
    assert specification.row("noise").maximum == 250
    assert specification.row("noise").minimum is None


def test_unknown_names_fail(specification):
    with pytest.raises(KeyError, match="tt_warm"):
        specification.corner("tt_warm")
    with pytest.raises(KeyError, match="offset"):
        specification.row("offset")


# ---------------------------------------------------------------- missing and garbled
def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.limits.toml"
    with pytest.raises(FileNotFoundError, match="absent.limits.toml"):
        spec.load(path)


def test_garbled_file_fails():
    with pytest.raises(ValueError):
        spec.load(CASES / "limits_garbled.toml")


@pytest.mark.xfail(strict=True, reason="listed miss: spec.load passes on the TOML parser's error, "
                                        "which gives the line but not the file")
def test_garbled_file_error_names_the_file():
    with pytest.raises(ValueError, match="limits_garbled.toml"):
        spec.load(CASES / "limits_garbled.toml")


def test_file_without_corner_fails():
    with pytest.raises(ValueError, match="names no corner"):
        spec.load(CASES / "limits_without_corner.toml")


@pytest.mark.xfail(strict=True, reason="listed miss: a corner without vdd ends in a bare KeyError "
                                        "that names neither the file nor the corner")
def test_corner_without_vdd_fails_naming_the_file():
    with pytest.raises(ValueError, match="limits_corner_without_vdd.toml"):
        spec.load(CASES / "limits_corner_without_vdd.toml")


@pytest.mark.xfail(strict=True, reason="listed miss: a row with neither min nor max is read "
                                        "as a row that judges nothing")
def test_row_without_limit_fails():
    with pytest.raises(ValueError, match="dc_gain"):
        spec.load(CASES / "limits_row_without_limit.toml")


@pytest.mark.xfail(strict=True, reason="listed miss: a row may name a corner that the file "
                                        "does not hold")
def test_row_on_unknown_corner_fails():
    with pytest.raises(ValueError, match="tt_warm"):
        spec.load(CASES / "limits_unknown_corner.toml")
