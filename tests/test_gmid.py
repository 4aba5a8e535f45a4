# ------------------------------------------------------------------------
# test_gmid.py    tests of the device and switch tables
# ------------------------------------------------------------------------

import io
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from apuzel import cli, spec
from apuzel.gmid import build, raw, sweep, table

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

# A small grid of the same run, for tests that must finish in seconds
SMALL = sweep.Grid(
    l   = (0.15, 0.5, 4.0),
    vgs = sweep.steps(0.0, 1.8, 0.05),
    vds = sweep.steps(0.0, 1.0, 0.1),
    vsb = (0.0, 0.2, 0.4),
)

# The least grid that runs, for the switch tables of a second corner
TINY = sweep.Grid(l=(0.15,), vgs=(0.6, 1.2), vds=(0.0, 0.9), vsb=(0.0,))

BOLTZMANN = 1.380649e-23
COX       = 3.9 * 8.8541878e-12 / 4.148e-9 * 1e-12   # F/um2, toxe of the kit's 1.8 V devices


# ---------------------------------------------------------------- fixtures
@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("gmid")
    build.build_corner("tt", "tt", 27, path, SMALL)
    return path


@pytest.fixture(scope="module")
def tables(folder):
    return table.load_corner("tt", folder)


@pytest.fixture(scope="module")
def cold(tmp_path_factory):
    path = tmp_path_factory.mktemp("gmid_cold")
    build.build_corner("ss_cold", "ss", -40, path, TINY)
    return table.load_corner("ss_cold", path)


def index(grid: sweep.Grid, l, vsb, vds, vgs) -> tuple:
    def at(axis, value):
        values = getattr(grid, axis)
        return min(range(len(values)), key=lambda i: abs(values[i] - value))
    return at("l", l), at("vsb", vsb), at("vds", vds), at("vgs", vgs)


# ---------------------------------------------------------------- corners
def test_table_corners_cover_the_specification():
    names = {name for name, _, _ in sweep.corners()}
    assert len(names) == 15
    assert {corner.name for corner in spec.load(ROOT / spec.LIMITS).corners} <= names


def test_corner_names():
    assert sweep.corner_name("tt", 27) == "tt"
    assert sweep.corner_name("ss", -40) == "ss_cold"
    assert sweep.corner_name("ff", 125) == "ff_hot"


@pytest.mark.parametrize("process, temp", [("nokit", 27), ("tt", 0), ("tt", 126)])
def test_unknown_corner_fails(process, temp):
    with pytest.raises(ValueError):
        sweep.corner_name(process, temp)


# ---------------------------------------------------------------- second simulation
@pytest.mark.parametrize("channel, l, vgs, vds, vsb", [
    ("nfet", 0.5, 0.8, 0.9, 0.2),
    ("pfet", 0.5, 1.2, 0.9, 0.2),
])
def test_table_point_matches_a_single_point_run(tables, tmp_path, channel, l, vgs, vds, vsb):
    stored = tables.point(channel, l, vgs, vds, vsb)
    single = sweep.measure_point("tt", 27, channel, l, vgs, vds, vsb, tmp_path / "point")
    for quantity in sweep.QUANTITIES:
        assert single[quantity] == pytest.approx(stored[quantity], rel=0.01), quantity


# ---------------------------------------------------------------- hand checks
@pytest.mark.parametrize("channel", ["nfet", "pfet"])
def test_gm_gds_gmb_are_the_slopes_of_the_current(tables, channel):
    block = tables.devices[channel]
    li, bi, di, gi = index(SMALL, 0.5, 0.2, 0.8, 1.2)
    current = block["id"][li]
    gm = (current[bi, di, gi + 1] - current[bi, di, gi - 1]) / (2 * 0.05)
    gds = (current[bi, di + 1, gi] - current[bi, di - 1, gi]) / (2 * 0.1)
    gmb = -(current[bi + 1, di, gi] - current[bi - 1, di, gi]) / (2 * 0.2)
    assert gm == pytest.approx(block["gm"][li, bi, di, gi], rel=0.03)
    assert gds == pytest.approx(block["gds"][li, bi, di, gi], rel=0.05)
    assert gmb == pytest.approx(block["gmb"][li, bi, di, gi], rel=0.10)


@pytest.mark.parametrize("channel", ["nfet", "pfet"])
def test_gate_capacitance_of_a_long_device(tables, channel):
    block = tables.devices[channel]
    area = COX * 4.0

    # triode at VDS = 0: the channel charge splits evenly between source and drain
    at = index(SMALL, 4.0, 0.0, 0.0, 1.8)
    assert block["cgg"][at] == pytest.approx(area, rel=0.15)
    assert block["cgs"][at] == pytest.approx(area / 2, rel=0.15)
    assert block["cgd"][at] == pytest.approx(area / 2, rel=0.15)

    # saturation: two thirds to the source, the drain keeps its overlap
    at = index(SMALL, 4.0, 0.0, 1.0, 1.2)
    assert block["cgs"][at] == pytest.approx(2 * area / 3, rel=0.15)
    assert block["cgd"][at] < 0.05 * area


@pytest.mark.parametrize("channel", ["nfet", "pfet"])
def test_thermal_noise_of_a_channel_at_rest(tables, channel):
    # At VDS = 0 the channel is a resistor in equilibrium, so its noise can't
    # exceed 4kT gds. The kit's noise model gives 0.65 to 0.9 of it there.
    block = tables.devices[channel]
    at = index(SMALL, 0.5, 0.0, 0.0, 1.8)
    ratio = block["sth"][at] / (4 * BOLTZMANN * (27 + 273.15) * block["gds"][at])
    assert 0.6 <= ratio <= 1.0


# Sheet resistance the kit's subcircuits give each finger's source and drain,
# Ohm per square of nrs = 0.14/w, as rsh = a nf/w + b
SERIES_SHEET = {"nfet": (89.1, 443.5), "pfet": (361.0, 1489.0)}


@pytest.mark.parametrize("switch, level", [("nfet", 0.0), ("pfet", 1.8)])
def test_switch_at_the_rail_is_the_channel_and_its_contacts(tables, switch, level):
    a, b = SERIES_SHEET[switch]
    width = sweep.FINGER_WIDTH
    series = 2 * (0.14 / width) * (a / width + b) * width
    gds = tables.point(switch, 0.15, 1.8, 0.0, 0.0)["gds"]
    signal = list(tables.signal).index(level)
    assert tables.ron(switch, "regular")[signal] == pytest.approx(1 / gds + series, rel=0.02)


# ---------------------------------------------------------------- lookup
def test_grid_point_is_returned_exactly(tables):
    stored = tables.point("nfet", 0.5, 1.0, 0.5, 0.2)
    found = tables.lookup("nfet", 0.5, stored["gm"] / stored["id"], 0.5, 0.2)
    for quantity in sweep.QUANTITIES:
        assert found[quantity] == stored[quantity], quantity
    assert found["vgs"] == 1.0


def test_lookup_between_lengths_lies_between_them(tables):
    short = tables.lookup("pfet", 0.15, 12.0, 0.6, 0.2)
    long = tables.lookup("pfet", 0.5, 12.0, 0.6, 0.2)
    middle = tables.lookup("pfet", 0.3, 12.0, 0.6, 0.2)
    for quantity in ("id", "gds", "cgg", "vgs"):
        low, high = sorted((short[quantity], long[quantity]))
        assert low < middle[quantity] < high, quantity


def test_lookup_falls_with_gm_id(tables):
    strong = tables.lookup("nfet", 0.5, 8.0, 0.6, 0.0)
    weak = tables.lookup("nfet", 0.5, 16.0, 0.6, 0.0)
    assert weak["id"] < strong["id"]
    assert weak["vgs"] < strong["vgs"]


@pytest.mark.parametrize("l, vds, vsb, axis", [
    (0.149, 0.5, 0.2, "l"),
    (4.001, 0.5, 0.2, "l"),
    (0.5, 1.001, 0.2, "vds"),
    (0.5, -0.001, 0.2, "vds"),
    (0.5, 0.5, 0.401, "vsb"),
    (0.5, 0.5, -0.001, "vsb"),
])
def test_bias_just_outside_the_table_fails(tables, l, vds, vsb, axis):
    with pytest.raises(table.TableError, match=f"{axis} = .* outside the table's range"):
        tables.lookup("nfet", l, 10.0, vds, vsb)


def test_bias_at_the_table_edges_passes(tables):
    tables.lookup("nfet", 0.15, 10.0, 0.1, 0.0)
    tables.lookup("nfet", 4.0, 10.0, 1.0, 0.4)


def test_gm_id_just_outside_the_branch_fails(tables):
    least, greatest = tables.gm_id_range("nfet", 0.5, 0.5, 0.2)
    tables.lookup("nfet", 0.5, least, 0.5, 0.2)
    tables.lookup("nfet", 0.5, greatest, 0.5, 0.2)
    for gm_id in (least * 0.999, greatest * 1.001):
        with pytest.raises(table.TableError, match="gm/ID .* outside the nfet table's range"):
            tables.lookup("nfet", 0.5, gm_id, 0.5, 0.2)


def test_density_at_a_grid_point_is_returned_exactly(tables):
    stored = tables.point("pfet", 0.5, 1.2, 0.5, 0.2)
    found = tables.at_density("pfet", 0.5, stored["id"], 0.5, 0.2)
    assert found["vgs"] == pytest.approx(1.2, abs=1e-9)
    for quantity in ("gm", "gds", "cgg", "cdb"):
        assert found[quantity] == pytest.approx(stored[quantity], rel=1e-6), quantity


def test_density_between_lengths_lies_between_them(tables):
    density = 2e-6
    short = tables.at_density("pfet", 0.15, density, 0.6, 0.2)
    long = tables.at_density("pfet", 0.5, density, 0.6, 0.2)
    middle = tables.at_density("pfet", 0.3, density, 0.6, 0.2)
    for quantity in ("gm", "cgg", "vgs"):
        low, high = sorted((short[quantity], long[quantity]))
        assert low < middle[quantity] < high, quantity


def test_density_just_outside_the_curve_fails(tables):
    greatest = tables.point("nfet", 0.5, 1.8, 0.5, 0.0)["id"]
    tables.at_density("nfet", 0.5, greatest, 0.5, 0.0)
    with pytest.raises(table.TableError, match="outside the nfet table's range"):
        tables.at_density("nfet", 0.5, greatest * 1.001, 0.5, 0.0)
    with pytest.raises(table.TableError, match="outside the nfet table's range"):
        tables.at_density("nfet", 0.5, 0.0, 0.5, 0.0)


def test_density_where_the_current_does_not_rise_fails(tables):
    with pytest.raises(table.TableError, match="does not rise"):
        tables.at_density("nfet", 0.5, 1e-6, 0.0, 0.0)


def test_unknown_channel_fails(tables):
    with pytest.raises(table.TableError, match="no device table 'nfet_01v8_lvt'"):
        tables.lookup("nfet_01v8_lvt", 0.5, 10.0, 0.5, 0.2)


def test_off_grid_point_fails(tables):
    with pytest.raises(table.TableError, match="not a grid point"):
        tables.point("nfet", 0.5, 1.01, 0.5, 0.2)


# ---------------------------------------------------------------- switches
LEVELS = np.array([0.0, 0.5, 1.0, 1.5])


@pytest.mark.parametrize("values, expected", [
    ([1.0, 5.0, 3.0, 2.0], (0.5, 5.0)),
    ([2.0, 3.0, 5.0, 1.0], (1.0, 5.0)),
])
def test_worst_switch_level_in_both_orders(values, expected):
    assert table.worst(LEVELS, np.array(values), 0.0, 1.5) == expected


def test_worst_switch_level_inside_the_window():
    values = np.array([1.0, 2.0, 9.0, 3.0])
    assert table.worst(LEVELS, values, 0.0, 0.99) == (0.5, 2.0)
    assert table.worst(LEVELS, values, 0.0, 1.0) == (1.0, 9.0)
    assert table.worst(LEVELS, values, 1.01, 1.5) == (1.5, 3.0)


@pytest.mark.parametrize("low, high", [(-0.01, 1.0), (0.0, 1.51), (1.0, 0.5), (0.1, 0.4)])
def test_bad_switch_window_fails(low, high):
    with pytest.raises(table.TableError):
        table.worst(LEVELS, np.array([1.0, 2.0, 3.0, 4.0]), low, high)


def test_switch_table_of_another_length_fails():
    with pytest.raises(table.TableError, match="differ in length"):
        table.worst(LEVELS, np.array([1.0, 2.0, 3.0]), 0.0, 1.5)


def test_transmission_gate_is_worst_in_mid_swing(tables):
    level, worst = tables.worst_ron("tgate", "regular", 0.5, 1.3)
    assert 0.8 < level < 1.2
    assert worst > 2 * tables.ron("tgate", "regular")[list(tables.signal).index(0.5)]


def test_transmission_gate_is_no_worse_than_either_device(tables):
    gate = tables.ron("tgate", "lvt")
    for device in ("nfet", "pfet"):
        assert np.all(gate <= tables.ron(device, "lvt") * 1.0001)


def test_dead_zone_of_the_regular_gate_at_ss_cold(cold):
    level, worst = cold.worst_ron("tgate", "regular", 0.5, 1.3)
    assert 0.95 <= level <= 1.1
    assert worst > 100e3
    _, lvt = cold.worst_ron("tgate", "lvt", 0.5, 1.3)
    assert lvt < worst / 5


def test_switch_table_matches_a_current_forced_run(cold, tmp_path):
    stored = cold.ron("tgate", "regular")[list(cold.signal).index(1.0)]
    single = sweep.measure_switch("ss", -40, "tgate", "regular", 1.0, tmp_path / "switch", current=1e-7)
    assert single == pytest.approx(stored, rel=0.01)


def test_unknown_switch_fails(tables):
    with pytest.raises(table.TableError, match="no switch table 'tgate.hvt'"):
        tables.ron("tgate", "hvt")


# ---------------------------------------------------------------- table files
def test_missing_table_fails(tmp_path):
    with pytest.raises(table.TableError, match="table missing: .*absent.npz"):
        table.load(tmp_path / "absent.npz")


def test_missing_corner_fails(folder):
    with pytest.raises(table.TableError, match="table missing: .*ss_cold.npz"):
        table.load_corner("ss_cold", folder)


def test_garbled_table_fails():
    with pytest.raises(table.TableError, match="table_garbled.npz: unreadable table"):
        table.load(CASES / "table_garbled.npz")


def test_truncated_table_fails(folder, tmp_path):
    data = table.path_for("tt", folder).read_bytes()
    path = tmp_path / "tt.npz"
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(table.TableError, match="tt.npz: unreadable table"):
        table.load(path)


def _rewrite(folder: Path, tmp_path: Path, edit) -> Path:
    with np.load(table.path_for("tt", folder)) as data:
        arrays = {name: data[name] for name in data.files}
    edit(arrays)
    path = tmp_path / "tt.npz"
    np.savez(path, **arrays)
    return path


def test_table_without_an_entry_fails(folder, tmp_path):
    path = _rewrite(folder, tmp_path, lambda arrays: arrays.pop("pfet.gm"))
    with pytest.raises(table.TableError, match="holds no entry 'pfet.gm'"):
        table.load(path)


def test_table_of_the_wrong_shape_fails(folder, tmp_path):
    def cut(arrays):
        arrays["nfet.cgd"] = arrays["nfet.cgd"][:, :, :-1]
    with pytest.raises(table.TableError, match="nfet.cgd has shape"):
        table.load(_rewrite(folder, tmp_path, cut))


def test_table_with_a_nan_fails(folder, tmp_path):
    def spoil(arrays):
        arrays["nfet.sth"] = arrays["nfet.sth"].copy()
        arrays["nfet.sth"][0, 0, 0, 0] = np.nan
    with pytest.raises(table.TableError, match="nfet.sth holds a value that is not a number"):
        table.load(_rewrite(folder, tmp_path, spoil))


def test_table_under_another_corner_name_fails(folder, tmp_path):
    shutil.copy(table.path_for("tt", folder), table.path_for("ff_hot", tmp_path))
    with pytest.raises(table.TableError, match="holds corner 'tt', not 'ff_hot'"):
        table.load_corner("ff_hot", tmp_path)


def test_table_records_how_it_was_made(tables):
    meta = tables.meta
    assert meta["kit"] == "sky130A"
    assert meta["process"] == "tt" and meta["temp"] == 27
    assert meta["models"]["nfet"] == "sky130_fd_pr__nfet_01v8"
    assert meta["ngspice"].startswith("ngspice-")


# ---------------------------------------------------------------- kit and tools
def test_kit_nokit_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="nokit"):
        sweep.measure_corner("tt", 27, tmp_path / "run", SMALL, kit_name="nokit")
    with pytest.raises(FileNotFoundError, match="nokit"):
        build.build(tmp_path, selection=["tt"], grid=SMALL, kit_name="nokit", out=io.StringIO())


def test_kit_nokit_fails_at_the_command_line(tmp_path, capsys):
    code = cli.main(["tables", "--kit", "nokit", "--corner", "tt", "--out", str(tmp_path)])
    assert code == 1
    assert "nokit" in capsys.readouterr().err


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sweep.SweepError, match="ngspice is not on PATH"):
        sweep.measure_point("tt", 27, "nfet", 0.5, 0.8, 0.9, 0.0, tmp_path / "point")


def test_ngspice_error_fails(tmp_path):
    deck = "* broken\nxbad a b nosuchcell\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(sweep.SweepError, match="ngspice"):
        sweep.run(deck, tmp_path / "broken", "broken")


def test_run_without_raw_files_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="raw file missing"):
        sweep.parse_tables(tmp_path, SMALL)
    with pytest.raises(sweep.SweepError, match="raw file missing"):
        sweep.parse_switches(tmp_path)


def test_uneven_sweep_grid_fails(tmp_path):
    uneven = sweep.Grid(l=(0.5,), vgs=(0.0, 0.5, 1.2), vds=(0.0, 0.9), vsb=(0.0,))
    with pytest.raises(ValueError, match="vgs grid of a DC sweep must rise in equal steps"):
        sweep.table_deck("tt", 27, tmp_path / "models.spice", uneven)


def test_speed_comparison_runs_both_ways(tmp_path):
    out = io.StringIO()
    result = build.compare(tmp_path / "speed", TINY, channels=("nfet",), out=out)
    assert result["points"] == 4
    assert result["speed_up"] > 1
    assert result["worst_error"] < 1e-6
    assert "speed-up" in out.getvalue()


def test_summary_without_every_corner_fails(folder):
    with pytest.raises(table.TableError, match="table missing: .*tt_cold.npz"):
        build.summary(folder, out=io.StringIO())


def test_unknown_table_corner_fails(tmp_path):
    with pytest.raises(ValueError, match="unknown table corners"):
        build.build(tmp_path, selection=["tt", "nokit_hot"], grid=SMALL, out=io.StringIO())


def test_failed_corner_fails_the_build(tmp_path, monkeypatch):
    def fake(corner, process, temp, folder, grid, kit_name):
        if corner == "ss_cold":
            raise sweep.SweepError("no convergence")
        return 1.0

    monkeypatch.setattr(build, "build_corner", fake)
    out = io.StringIO()
    with pytest.raises(sweep.SweepError, match="ss_cold: no convergence"):
        build.build(tmp_path, jobs=2, selection=["tt", "ss_cold", "ff_hot"], out=out)
    lines = out.getvalue().splitlines()
    assert lines[0] == "tables: 3 corners on 2 cores"
    assert sum("FAILED" in line for line in lines) == 1
    assert sum(" done " in line for line in lines) == 2
    assert not (tmp_path / build.INDEX).exists()


# ---------------------------------------------------------------- raw files
def _raw(tmp_path: Path, points: int, values: list, flags: str = "real", names=("a", "b")) -> Path:
    header = (f"Title: test\nPlotname: test\nFlags: {flags}\nNo. Variables: {len(names)}\n"
              f"No. Points: {points}\nVariables:\n")
    header += "".join(f"\t{i}\t{name}\tvoltage\n" for i, name in enumerate(names))
    path = tmp_path / "test.raw"
    path.write_bytes(header.encode() + b"Binary:\n" + np.array(values, dtype="<f8").tobytes())
    return path


def test_raw_file_is_read(tmp_path):
    plot = raw.read(_raw(tmp_path, 2, [1.0, 2.0, 3.0, 4.0]))
    assert list(plot["a"]) == [1.0, 3.0]
    assert list(plot["b"]) == [2.0, 4.0]


def test_raw_file_cut_short_fails(tmp_path):
    with pytest.raises(raw.RawError, match="cut short"):
        raw.read(_raw(tmp_path, 2, [1.0, 2.0, 3.0]))


def test_raw_file_of_complex_values_is_read(tmp_path):
    plot = raw.read(_raw(tmp_path, 1, [1.0, 0.0, 2.0, 3.0], flags="complex"))
    assert list(plot["a"]) == [1.0 + 0.0j]
    assert list(plot["b"]) == [2.0 + 3.0j]


def test_raw_file_of_complex_values_cut_short_fails(tmp_path):
    with pytest.raises(raw.RawError, match="cut short"):
        raw.read(_raw(tmp_path, 1, [1.0, 2.0], flags="complex"))


def test_raw_file_of_unknown_flags_fails(tmp_path):
    with pytest.raises(raw.RawError, match="neither real nor complex"):
        raw.read(_raw(tmp_path, 1, [1.0, 2.0], flags="padded"))


def test_raw_file_with_a_garbled_header_fails(tmp_path):
    path = _raw(tmp_path, 1, [1.0, 2.0])
    path.write_bytes(path.read_bytes().replace(b"No. Points: 1", b"No. Points: one"))
    with pytest.raises(raw.RawError, match="no variable or point count"):
        raw.read(path)


def test_raw_file_of_two_plots_is_not_one_plot(tmp_path):
    path = _raw(tmp_path, 1, [1.0, 2.0])
    path.write_bytes(path.read_bytes() * 2)
    assert len(raw.read_plots(path)) == 2
    with pytest.raises(raw.RawError, match="2 plots where one was expected"):
        raw.read(path)
