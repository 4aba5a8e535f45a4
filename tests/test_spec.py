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


def test_garbled_file_error_names_the_file():
    with pytest.raises(ValueError, match="limits_garbled.toml"):
        spec.load(CASES / "limits_garbled.toml")


def test_file_that_is_no_text_fails(tmp_path):
    path = tmp_path / "binary.limits.toml"
    path.write_bytes(b"kind = \"\xff\xfe\"\n")
    with pytest.raises(ValueError, match="binary.limits.toml"):
        spec.load(path)


def test_corner_as_a_single_table_fails(tmp_path):
    path = tmp_path / "single.limits.toml"
    path.write_text((CASES / "limits_row_without_limit.toml").read_text()
                    .replace("[[corner]]", "[corner]"))
    with pytest.raises(ValueError, match=r"single\.limits\.toml: corner is no array of tables"):
        spec.load(path)


def test_file_without_corner_fails():
    with pytest.raises(ValueError, match="names no corner"):
        spec.load(CASES / "limits_without_corner.toml")


def test_corner_without_vdd_fails_naming_the_file():
    with pytest.raises(ValueError, match="limits_corner_without_vdd.toml"):
        spec.load(CASES / "limits_corner_without_vdd.toml")


def test_corner_without_vdd_fails_naming_the_corner():
    with pytest.raises(ValueError, match="corner 'tt' gives no vdd"):
        spec.load(CASES / "limits_corner_without_vdd.toml")


def test_corner_with_a_text_vdd_fails(tmp_path):
    path = tmp_path / "text_vdd.limits.toml"
    path.write_text((CASES / "limits_unknown_corner.toml").read_text()
                    .replace("vdd     = 1.8", 'vdd     = "1.8"'))
    with pytest.raises(ValueError, match=r"text_vdd\.limits\.toml: corner 'tt' has vdd '1\.8'"):
        spec.load(path)


def test_row_without_limit_fails():
    with pytest.raises(ValueError, match="dc_gain"):
        spec.load(CASES / "limits_row_without_limit.toml")


@pytest.mark.parametrize("line, minimum, maximum", [
    ("min = 50",  50,   None),
    ("max = 250", None, 250),
])
def test_row_with_one_limit_is_read(tmp_path, line, minimum, maximum):
    path = tmp_path / "one_limit.limits.toml"
    path.write_text((CASES / "limits_row_without_limit.toml").read_text() + line + "\n")
    row = spec.load(path).row("dc_gain")
    assert row.minimum == minimum
    assert row.maximum == maximum


def test_row_on_unknown_corner_fails():
    with pytest.raises(ValueError, match="tt_warm"):
        spec.load(CASES / "limits_unknown_corner.toml")


def test_row_on_a_held_corner_is_read(tmp_path):
    path = tmp_path / "held_corner.limits.toml"
    path.write_text((CASES / "limits_unknown_corner.toml").read_text()
                    .replace('corners = ["tt_warm"]', 'corners = ["tt"]'))
    assert spec.load(path).row("pole_match").corners == ("tt",)
