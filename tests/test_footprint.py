# ------------------------------------------------------------------------
# test_footprint.py    tests of the footprints of the filter's parts
# ------------------------------------------------------------------------

import copy
from pathlib import Path

import klayout.db as db
import pytest

from apuzel import design, kit, ota
from apuzel import filter as filter_cell
from apuzel.layout import array, floorplan
from apuzel.layout import ota as ota_layout
from apuzel.layout import primitives as prim
from apuzel.layout import switches
from apuzel.layout.router import Router

ROOT = Path(__file__).resolve().parents[1]
STEP = kit.RULES["x.1b"]


@pytest.fixture(scope="module")
def committed():
    return design.load(ROOT / "design" / "hpf1.yaml")


@pytest.fixture(scope="module")
def ota_part(committed):
    return ota_layout.footprint(committed)


@pytest.fixture(scope="module")
def gds(committed, tmp_path_factory):
    path = tmp_path_factory.mktemp("footprint") / "hpf1_ota.gds"
    ota_layout.write(committed, path)
    return path


@pytest.fixture(scope="module")
def switch_part(committed):
    return switches.footprint(committed)


@pytest.fixture(scope="module")
def plan(committed, ota_part):
    # Take the module's OTA footprint rather than drawing the OTA once more
    def drawn(given):
        assert given is committed
        return ota_part

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(ota_layout, "footprint", drawn)
        return floorplan.footprint(committed)


def with_capacitors(committed, **entries) -> dict:
    changed = copy.deepcopy(committed)
    changed["filter"]["capacitors"].update(entries)
    return changed


def drawn_box(layout: db.Layout, cell: db.Cell) -> db.Box:
    box = db.Box()
    for index in layout.layer_indexes():
        box += db.Region(cell.begin_shapes_rec(index)).bbox()
    return box


# ---------------------------------------------------------------- ota
def test_ota_footprint_is_the_box_of_the_written_cell(ota_part, gds):
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.cell(ota.CELL).bbox()
    assert abs(ota_part.width_um - box.width() * layout.dbu) <= STEP
    assert abs(ota_part.height_um - box.height() * layout.dbu) <= STEP
    assert ota_part.area_um2 == pytest.approx(ota_part.width_um * ota_part.height_um)


# ---------------------------------------------------------------- array
def test_committed_array_matches_the_hand_count(committed):
    # 2 x (5 + 10 + 20) units. Cs has an odd count, so both core counts are
    # odd: 9 columns (7 x 7 = 49 is short of 70), 9 rows (7 x 9 = 63 is short).
    units = 70
    rows = columns = 9 + 2
    dummies = rows * columns - units                                     # 51
    pitch = 20.0 + 1.2 + 2 * 0.14                                        # 21.48
    channel = (0.30 - 0.14) + 7 * 0.33 + 6 * 0.30 + (0.09 - 0.065) + 1.2   # 5.495
    row_pitch = 20.0 + 2 * 0.14 + channel                                # 25.775
    trunks = 1.6 + 11 * 1.6 + 10 * 1.6                                   # 35.2
    width = trunks + columns * pitch - 1.2                               # 270.28
    height = rows * row_pitch                                            # 283.525

    part = array.footprint(committed)
    assert (part.units, part.rows, part.columns, part.dummies) == (units, rows, columns, dummies)
    assert part.pitch_um == pytest.approx(pitch)
    assert part.row_pitch_um == pytest.approx(row_pitch)
    assert part.width_um == pytest.approx(width)
    assert part.height_um == pytest.approx(height)
    assert part.area_um2 == pytest.approx(width * height)


def centroid(grid: tuple, name: str) -> tuple[float, float]:
    places = [(column, row) for row, line in enumerate(grid) for column, owner in enumerate(line)
              if owner == name]
    return (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))


@pytest.mark.parametrize("counts", [{}, {"cs": 4, "ci": 6, "cr": 8}, {"cs": 3, "ci": 7, "cr": 9}])
def test_every_capacitor_shares_the_centre(committed, counts):
    changed = with_capacitors(committed, **counts)
    grid = array.pattern(changed)
    sizes = changed["filter"]["capacitors"]
    rows, columns = len(grid), len(grid[0])
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    for prefix, key, _, _, _ in filter_cell.CAPACITOR_TABLE:
        assert sum(line.count(prefix) for line in grid) == sizes[key]
        assert centroid(grid, prefix) == pytest.approx(centre)
    ring = grid[0] + grid[-1] + tuple(line[0] for line in grid) + tuple(line[-1] for line in grid)
    assert set(ring) == {array.DUMMY}


def test_odd_core_keeps_its_centre_for_a_dummy(committed):
    grid = array.pattern(committed)
    assert grid[len(grid) // 2][len(grid[0]) // 2] == array.DUMMY


@pytest.mark.parametrize("count, odd, size", [
    (36, False, (6, 6)),
    (37, False, (6, 7)),
    (42, False, (6, 7)),
    (43, False, (7, 7)),
    (49, True,  (7, 7)),
    (50, True,  (7, 9)),
])
def test_core_is_the_square_nearest_to_the_count(count, odd, size):
    assert array.core_size(count, odd) == size


def test_more_units_give_a_larger_array(committed):
    small = array.footprint(committed)
    large = array.footprint(with_capacitors(committed, cs=10, ci=20, cr=40))
    assert large.units == 140
    assert (large.rows, large.columns) == (12 + 2, 12 + 2)
    assert large.width_um > small.width_um
    assert large.height_um > small.height_um
    assert large.area_um2 > small.area_um2


def test_larger_unit_gives_a_larger_pitch(committed):
    part = array.footprint(with_capacitors(committed, unit={"w": 25.0, "l": 20.0}))
    assert part.pitch_um == pytest.approx(25.0 + 1.48)
    assert part.row_pitch_um == pytest.approx(array.footprint(committed).row_pitch_um)


# Five met5 buses of 1.6 um at 1.6 um gaps span 14.4 um, a plate of 14.12 um
@pytest.mark.parametrize("length, row", [
    (10.0,   14.4),
    (14.12,  14.4),
    (14.125, 14.405),
    (20.0,   20.28),
])
def test_row_is_the_taller_of_plate_and_top_buses(committed, length, row):
    part = array.footprint(with_capacitors(committed, unit={"w": 20.0, "l": length}))
    assert part.row_pitch_um == pytest.approx(row + 5.495)


@pytest.mark.parametrize("side, fits", [(0.995, False), (1.0, True)])
def test_unit_below_capm_1_is_refused(committed, side, fits):
    changed = with_capacitors(committed, unit={"w": side, "l": 20.0})
    if fits:
        assert array.footprint(changed).pitch_um == pytest.approx(side + 1.48)
    else:
        with pytest.raises(ValueError, match="capm.1"):
            array.footprint(changed)


@pytest.mark.parametrize("count, fits", [(1, False), (2, True), (3, True)])
def test_single_unit_capacitor_is_refused(committed, count, fits):
    changed = with_capacitors(committed, cs=count)
    if fits:
        assert array.footprint(changed).units == 2 * (count + 10 + 20)
    else:
        with pytest.raises(ValueError, match="single unit"):
            array.footprint(changed)


@pytest.mark.parametrize("missing", ["cs", "ci", "cr", "unit"])
def test_missing_capacitor_entry_is_refused(committed, missing):
    broken = copy.deepcopy(committed)
    del broken["filter"]["capacitors"][missing]
    with pytest.raises(KeyError, match=missing):
        array.footprint(broken)


@pytest.mark.parametrize("entries, message", [
    ({"cs": "five"},               "no positive number"),
    ({"ci": 2.5},                  "no whole number"),
    ({"cr": 0},                    "no positive number"),
    ({"unit": "20 by 20"},         "no mapping"),
    ({"unit": {"w": 20.0}},        "gives no l"),
    ({"unit": {"w": -20.0, "l": 20.0}}, "no positive number"),
])
def test_garbled_capacitor_entry_is_refused(committed, entries, message):
    with pytest.raises((KeyError, ValueError), match=message):
        array.footprint(with_capacitors(committed, **entries))


# ---------------------------------------------------------------- switches
def test_switch_footprint_is_the_drawn_stack(committed, switch_part):
    layout = switches.build(committed)
    top = layout.cell(switches.CELL)
    rows = sorted(layout.cell(instance.cell_index).name for instance in top.each_inst())
    assert rows == sorted(f"{switches.CELL}_{name}" for name, _ in switches.ROWS)

    box = drawn_box(layout, top)
    assert switch_part.width_um == pytest.approx(box.width() * layout.dbu)
    assert switch_part.height_um == pytest.approx(box.height() * layout.dbu)
    for instance in top.each_inst():
        assert box.contains(instance.bbox().p1) and box.contains(instance.bbox().p2)


@pytest.mark.parametrize("key, value", [("w", 6.0), ("nf", 130)])
def test_wider_switch_gives_a_larger_footprint(committed, switch_part, key, value):
    wider = copy.deepcopy(committed)
    wider["filter"]["switches"]["cross_p"][key] = value
    large = switches.footprint(wider)
    assert large.area_um2 > switch_part.area_um2
    if key == "w":
        assert large.height_um > switch_part.height_um
    else:
        assert large.width_um > switch_part.width_um


def test_top_row_without_a_channel_over_it_is_refused(committed):
    mos, _ = filter_cell.devices(committed)
    layout = db.Layout()
    top = layout.create_cell(switches.CELL)
    row = ota_layout.draw_row(layout, "p_plate", [m for m in mos if m.group == "p_plate"],
                              prefix=switches.CELL)
    with pytest.raises(ValueError, match="point up"):
        Router(layout, top).stack([row])


def test_missing_switch_entry_is_refused(committed):
    broken = copy.deepcopy(committed)
    del broken["filter"]["switches"]["common_p"]
    with pytest.raises(KeyError, match="common_p"):
        switches.footprint(broken)


def test_switch_row_of_mixed_thresholds_is_refused(committed):
    broken = copy.deepcopy(committed)
    broken["filter"]["switches"]["input_n"]["model"] = "nfet_01v8"
    with pytest.raises(ValueError, match="mixes low-threshold and regular"):
        switches.footprint(broken)


# ---------------------------------------------------------------- floorplan
def test_committed_floorplan_is_the_sum_of_its_parts(committed, plan, ota_part, switch_part):
    # Channels of 12 OTA nets and of 11 array nets at 0.8 um, 0.5 um edges
    ota_channel = 12 * 0.8 + 2 * 0.5                                     # 10.6
    array_channel = 11 * 0.8 + 2 * 0.5                                   # 9.8
    array_part = array.footprint(committed)
    width = (ota_part.width_um + ota_channel + switch_part.width_um + array_channel
             + array_part.width_um)
    height = max(ota_part.height_um, switch_part.height_um, array_part.height_um)

    assert (plan.ota, plan.switches, plan.array) == (ota_part, switch_part, array_part)
    assert plan.width_um == pytest.approx(width)
    assert plan.height_um == pytest.approx(height)
    assert plan.height_um == pytest.approx(array_part.height_um)
    assert plan.area_um2 == pytest.approx(width * height)


def part_of_height(height: float) -> array.ArrayFootprint:
    return array.ArrayFootprint(rows=3, columns=3, units=2, dummies=7, pitch_um=2.5,
                                row_pitch_um=2.5, width_um=50.0, height_um=height)


@pytest.mark.parametrize("heights", [
    (90.0, 60.0, 30.0),
    (30.0, 90.0, 60.0),
    (60.0, 30.0, 90.0),
    (30.0, 60.0, 90.0),
])
def test_floorplan_takes_the_tallest_part(heights):
    ota_height, switch_height, array_height = heights
    plan = floorplan.arrange(prim.Footprint(40.0, ota_height), prim.Footprint(20.0, switch_height),
                             part_of_height(array_height))
    assert plan.height_um == pytest.approx(90.0)
    assert plan.width_um == pytest.approx(40.0 + 10.6 + 20.0 + 9.8 + 50.0)
