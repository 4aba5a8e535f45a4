# ------------------------------------------------------------------------
# array.py    pattern and footprint of the filter's capacitor array
# ------------------------------------------------------------------------

from dataclasses import dataclass

from apuzel import filter as filter_cell
from apuzel import kit
from apuzel.layout import primitives as prim
from apuzel.layout.primitives import nm

DUMMY = "dummy"

# ---------------------------------------------------------------- pattern
# The units of Cs, Ci and Cr of both halves fill a core of rows by columns,
# and a ring of dummies closes it all round. The core is the square nearest
# to the unit count: columns is the least count whose square holds every
# unit, rows the least count that then holds them. Both counts are odd when
# a capacitor has an odd unit count, since only then can its centroid fall
# on the grid. Positions are offsets from the centre of the core.
#
# Every capacitor takes pairs of sites mirrored through the centre, so that
# its centroid is the centre. A capacitor of odd count first takes three
# sites whose offsets sum to zero, and its twin of the other half takes
# their mirrors. The pairs go out from the centre, nearest first, each to
# the capacitor with the largest share of its pairs still to place, so that
# every capacitor spreads over the whole core. The centre site and the
# outermost pairs that are left over hold dummies.
#
# Every unit has both plates, its met3 tab and its met4 strip drawn alike,
# the dummies included, and the same tracks pass over and under every row.

# ---------------------------------------------------------------- routing
# Each row has a channel under it, into which every unit drops a met3 tab
# from its bottom plate across the met4 bottom-plate buses, one for each
# bottom net and vss, and lands a via3 on its own. The top-plate buses run
# on met5 over the row, one for each top net and vss, and every unit's met4
# strip lands a via4 on its own. Top plates sit at vcmi in both phases, so
# their buses may cross the units; the bottom plates swing and keep to the
# channels. A band of met5 trunks on the left joins each net's buses.
TABLE       = filter_cell.CAPACITOR_TABLE
TOP_NETS    = tuple(dict.fromkeys(top for _, _, top, _, _ in TABLE)) + ("vss",)
BOTTOM_NETS = tuple(dict.fromkeys(bottom for _, _, _, bottom, _ in TABLE)) + ("vss",)
TRUNK_NETS  = tuple(sorted(set(TOP_NETS) | set(BOTTOM_NETS)))

# ---------------------------------------------------------------- sizes
# Sizes in nm, each from the kit rules named in it
PLATE_EDGE     = nm(kit.RULES["capm.3"])                                    # 140
PLATE_GAP      = nm(kit.RULES["capm.2b"])                                   # 1200
VIA4           = nm(kit.RULES["via4.1"])                                    # 800
BOTTOM_BUS     = max(nm(kit.RULES["m4.1"]), prim.VIA3 + 2 * nm(kit.RULES["m4.3"]))   # 330
BOTTOM_BUS_GAP = nm(kit.RULES["m4.2"])                                      # 300
STRIP_CLEAR    = nm(kit.RULES["m4.2"]) - PLATE_EDGE                         # 160, plate to bus
TAB_END        = nm(kit.RULES["via3.5"]) - (BOTTOM_BUS - prim.VIA3) // 2    # 25, tab past bus
TOP_BUS        = max(nm(kit.RULES["m5.1"]), VIA4 + 2 * nm(kit.RULES["m5.3"]))          # 1600
TOP_BUS_GAP    = nm(kit.RULES["m5.2"])                                      # 1600
TRUNK          = TOP_BUS
TRUNK_GAP      = TOP_BUS_GAP
TRUNK_CLEAR    = TOP_BUS_GAP                                                # bus ends to trunk


@dataclass(frozen=True)
class Units:
    w:      int
    l:      int
    counts: dict


@dataclass(frozen=True, kw_only=True)
class ArrayFootprint(prim.Footprint):
    rows:         int
    columns:      int
    units:        int
    dummies:      int
    pitch_um:     float
    row_pitch_um: float


# ---------------------------------------------------------------- units
def units(design: dict) -> Units:
    """Unit plate in nm and unit count of each capacitor, in table order."""
    _, mim = filter_cell.devices(design)
    prefixes = {group: prefix for prefix, _, _, _, group in TABLE}
    counts = {prefix: 0 for prefix, _, _, _, _ in TABLE}
    for cap in mim:
        counts[prefixes[cap.group]] += 1

    least = kit.RULES["capm.1"]
    w, l = mim[0].w, mim[0].l
    if w < least or l < least:
        raise ValueError(f"filter unit capacitor {w:g} um by {l:g} um is below capm.1 ({least:g} um)")
    for prefix, count in counts.items():
        if count == 1:
            raise ValueError(f"{prefix} has a single unit, which cannot share the array's centroid")
    return Units(prim.grid(nm(w)), prim.grid(nm(l)), counts)


def core_size(count: int, odd: bool) -> tuple[int, int]:
    """Rows and columns of the core nearest to a square that holds count units."""
    step = 2 if odd else 1
    columns = 1
    while columns * columns < count:
        columns += step
    rows = 1
    while rows * columns < count:
        rows += step
    return rows, columns


def _sites(rows: int, columns: int) -> list[tuple[int, int]]:
    """Core sites as doubled offsets from the centre, nearest first."""
    sites = [(2 * column - (columns - 1), 2 * row - (rows - 1))
             for row in range(rows) for column in range(columns)]
    return sorted(sites, key=lambda site: (site[0] ** 2 + site[1] ** 2, site[1], site[0]))


def _mirror(site: tuple[int, int]) -> tuple[int, int]:
    return -site[0], -site[1]


def _triple(sites: list, free: set) -> tuple | None:
    """Nearest three free sites that sum to zero and whose mirrors are free."""
    for index, first in enumerate(sites):
        for second in sites[index + 1:]:
            third = (-first[0] - second[0], -first[1] - second[1])
            chosen = {first, second, third}
            both = chosen | {_mirror(site) for site in chosen}
            if len(both) == 6 and both <= free:
                return first, second, third
    return None


def pattern(design: dict) -> tuple[tuple[str, ...], ...]:
    """Capacitor of every site, dummy ring included, rows from the bottom."""
    unit = units(design)
    counts = unit.counts
    total = sum(counts.values())
    odd = any(count % 2 for count in counts.values())
    rows, columns = core_size(total, odd)
    sites = _sites(rows, columns)
    free = set(sites) - {(0, 0)}
    owner = {}

    # odd counts, the p half on a triple and the n half on its mirror
    prefixes = [prefix for prefix, _, _, _, _ in TABLE]
    halves = {}
    for prefix, key, _, _, _ in TABLE:
        halves.setdefault(key, []).append(prefix)
    for first, second in halves.values():
        if counts[first] % 2 == 0:
            continue
        triple = _triple(sites, free)
        if triple is None:
            raise ValueError(f"a core of {rows} by {columns} units holds no common centroid for {first}")
        for site in triple:
            owner[site], owner[_mirror(site)] = first, second
            free -= {site, _mirror(site)}

    # mirrored pairs, nearest first
    needed = {prefix: (count - 3 * (count % 2)) // 2 for prefix, count in counts.items()}
    left = dict(needed)
    for site in sites:
        if site not in free:
            continue
        waiting = [prefix for prefix in prefixes if left[prefix]]
        if not waiting:
            break
        prefix = max(waiting, key=lambda name: left[name] / needed[name])
        owner[site] = owner[_mirror(site)] = prefix
        left[prefix] -= 1
        free -= {site, _mirror(site)}

    # core and dummy ring
    grid = [[DUMMY] * (columns + 2) for _ in range(rows + 2)]
    for (x, y), prefix in owner.items():
        grid[(y + rows - 1) // 2 + 1][(x + columns - 1) // 2 + 1] = prefix
    return tuple(tuple(row) for row in grid)


# ---------------------------------------------------------------- footprint
def _band(tracks: int, width: int, gap: int) -> int:
    return tracks * width + (tracks - 1) * gap


def footprint(design: dict) -> ArrayFootprint:
    unit = units(design)
    grid = pattern(design)
    rows, columns = len(grid), len(grid[0])
    count = sum(unit.counts.values())

    # unit site
    pitch = unit.w + 2 * PLATE_EDGE + PLATE_GAP
    plate = unit.l + 2 * PLATE_EDGE
    row_height = max(plate, _band(len(TOP_NETS), TOP_BUS, TOP_BUS_GAP))
    channel = STRIP_CLEAR + _band(len(BOTTOM_NETS), BOTTOM_BUS, BOTTOM_BUS_GAP) + TAB_END + PLATE_GAP
    row_pitch = row_height + channel

    # array with its trunks
    trunks = TRUNK_CLEAR + _band(len(TRUNK_NETS), TRUNK, TRUNK_GAP)
    width = trunks + columns * pitch - PLATE_GAP
    height = rows * row_pitch
    return ArrayFootprint(
        rows         = rows,
        columns      = columns,
        units        = count,
        dummies      = rows * columns - count,
        pitch_um     = prim.um(pitch),
        row_pitch_um = prim.um(row_pitch),
        width_um     = prim.um(width),
        height_um    = prim.um(height),
    )
