# ------------------------------------------------------------------------
# guard_ring.py    guard-ring check of every MOS gate in a cell
# ------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from apuzel import kit

# ---------------------------------------------------------------- limits
# A 0.29 um p-tap at 197 ohm/sq holds 3.4 kOhm over this length of ring.
MAX_CONTACT_GAP  = 5.0   # um

# Tap gaps up to twice this width are reported as an open ring, wider ones as no ring.
OPEN_RING_BRIDGE = 2.5   # um

# ---------------------------------------------------------------- names
GDS_HEADER  = b"\x00\x06\x00\x02"
READ_LAYERS = ("nwell", "diff", "tap", "poly", "nsdm", "psdm", "licon", "li", "mcon", "met1")
DEVICE      = {"n": "nfet", "p": "pfet"}
RING_OF     = {"n": "p-tap", "p": "n-tap"}


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Gate:
    kind:    str
    polygon: db.Polygon


@dataclass
class Ring:
    kind:     str
    hole:     db.Polygon
    gates:    list = field(default_factory=list)
    problems: list = field(default_factory=list)


@dataclass
class Result:
    gates:      list
    rings:      list
    ring_lines: list
    gate_lines: list

    @property
    def lines(self) -> list:
        return self.ring_lines + self.gate_lines

    @property
    def passed(self) -> bool:
        return not self.lines

    def summary(self) -> str:
        if self.passed:
            return f"guard rings: PASS ({len(self.gates)} gates in {len(self.rings)} rings)"
        return (f"guard rings: FAIL ({len(self.gate_lines)} of {len(self.gates)} gates unguarded, "
                f"{len(self.ring_lines)} ring problems)")


# ---------------------------------------------------------------- formatting
def _point(x: float, y: float, dbu: float) -> str:
    return f"({x * dbu:.3f}, {y * dbu:.3f})"


def _where(polygon: db.Polygon, dbu: float) -> str:
    centre = polygon.bbox().center()
    return _point(centre.x, centre.y, dbu)


def _label(ring: Ring, dbu: float) -> str:
    box = ring.hole.bbox()
    return f"{ring.kind} ring {_point(box.left, box.bottom, dbu)}-{_point(box.right, box.top, dbu)}"


# ---------------------------------------------------------------- reading
def load(path: Path, cell_name: str) -> tuple[db.Layout, db.Cell]:
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS file at {path}")
    with open(path, "rb") as handle:
        header = handle.read(len(GDS_HEADER))
    if header != GDS_HEADER:
        raise CheckError(f"{path} is not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from error

    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{path} holds no cell {cell_name!r}")
    return layout, cell


def shapes_of(layout: db.Layout, cell: db.Cell) -> dict[str, db.Region]:
    shapes = {}
    for name in READ_LAYERS:
        index = layout.find_layer(*kit.LAYERS[name])
        shapes[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    return shapes


# ---------------------------------------------------------------- gates
def find_gates(shapes: dict[str, db.Region]) -> list[Gate]:
    gates = (shapes["poly"] & shapes["diff"]).merged()
    nwell, nsdm, psdm = shapes["nwell"], shapes["nsdm"], shapes["psdm"]
    pfets = set(gates.inside(nwell).inside(psdm).not_overlapping(nsdm).each())
    nfets = set(gates.not_overlapping(nwell).inside(nsdm).not_overlapping(psdm).each())

    found = []
    for polygon in gates.each():
        kind = "p" if polygon in pfets else "n" if polygon in nfets else ""
        found.append(Gate(kind, polygon))
    found.sort(key=lambda gate: (gate.polygon.bbox().left, gate.polygon.bbox().bottom))
    return found


def _encloses(hole: db.Polygon, polygon: db.Polygon) -> bool:
    if not polygon.bbox().inside(hole.bbox()):
        return False
    return not db.Region(polygon).inside(db.Region(hole)).is_empty()


# ---------------------------------------------------------------- taps
def tap_regions(shapes: dict[str, db.Region]) -> dict[str, db.Region]:
    tap, nwell, nsdm, psdm = shapes["tap"], shapes["nwell"], shapes["nsdm"], shapes["psdm"]
    return {
        "p-tap": (((tap & psdm) - nsdm) - nwell).merged(),
        "n-tap": (((tap & nsdm) - psdm) & nwell).merged(),
    }


def holes_of(polygon: db.Polygon) -> list[db.Polygon]:
    return [db.Polygon(list(polygon.each_point_hole(i))) for i in range(polygon.holes())]


def _closed_around(region: db.Region, hole: db.Polygon) -> bool:
    wanted = db.Region(hole)
    for polygon in region.merged().each():
        for inner in holes_of(polygon):
            if (wanted - db.Region(inner)).is_empty():
                return True
    return False


# ---------------------------------------------------------------- contour
def _contour(polygon: db.Polygon) -> tuple[list, float]:
    points = [(p.x, p.y) for p in polygon.each_point_hull()]
    edges = []
    start = 0.0
    for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]):
        length = math.hypot(x2 - x1, y2 - y1)
        edges.append((x1, y1, x2, y2, start, length))
        start += length
    return edges, start


def _project(edges: list, x: float, y: float) -> tuple[float, float, float, float]:
    best = None
    for x1, y1, x2, y2, start, length in edges:
        ux, uy = (x2 - x1) / length, (y2 - y1) / length
        t = min(max((x - x1) * ux + (y - y1) * uy, 0.0), length)
        distance = math.hypot(x1 + t * ux - x, y1 + t * uy - y)
        if best is None or distance < best[0]:
            best = (distance, start + t, ux, uy)
    return best


def _point_at(edges: list, perimeter: float, position: float) -> tuple[float, float]:
    position %= perimeter
    for edge in edges:
        x1, y1, x2, y2, start, length = edge
        if position <= start + length or edge is edges[-1]:
            t = min((position - start) / length, 1.0)
            return x1 + t * (x2 - x1), y1 + t * (y2 - y1)


def _gaps(spans: list, perimeter: float) -> list[tuple[float, float]]:
    spans = sorted(spans)
    gaps = []
    reach = spans[0][1]
    for start, end in spans[1:]:
        if start > reach:
            gaps.append((start - reach, (start + reach) / 2))
        reach = max(reach, end)

    wrap = spans[0][0] + perimeter - reach
    if wrap > 0:
        gaps.append((wrap, reach + wrap / 2))
    return gaps


# ---------------------------------------------------------------- contacts
def _cut_problems(name: str, cuts: list, hole: db.Polygon, dbu: float) -> list[str]:
    if not cuts:
        return [f"no {name} on the ring"]

    # Stretches are measured along the inner edge, which runs short of the ring's centre line
    # by about one ring width at each corner.
    edges, perimeter = _contour(hole)
    spans = []
    for box in cuts:
        centre = box.center()
        _, position, ux, uy = _project(edges, centre.x, centre.y)
        extent = abs(ux) * box.width() + abs(uy) * box.height()
        spans.append((position - extent / 2, position + extent / 2))

    limit = MAX_CONTACT_GAP / dbu
    problems = []
    for length, middle in _gaps(spans, perimeter):
        if length > limit:
            x, y = _point_at(edges, perimeter, middle)
            problems.append(f"{name} gap of {length * dbu:.3f} um at {_point(x, y, dbu)}, "
                            f"over {MAX_CONTACT_GAP:.3f} um")
    return problems


def _owners(cuts: db.Region, holes: list) -> list[tuple[db.Box, set]]:
    contours = [_contour(hole)[0] for hole in holes]
    owned = []
    for polygon in cuts.each():
        box = polygon.bbox()
        centre = box.center()
        distances = [_project(edges, centre.x, centre.y)[0] for edges in contours]
        nearest = min(distances)
        owned.append((box, {i for i, distance in enumerate(distances) if distance <= nearest + 1}))
    return owned


def contact_problems(shapes: dict[str, db.Region], tap: db.Polygon, wanted: list[int],
                     dbu: float) -> dict[int, list[str]]:
    ring = db.Region(tap)
    holes = holes_of(tap)
    licons = shapes["licon"].inside(ring & shapes["li"])
    mcons = shapes["mcon"].inside(shapes["li"] & shapes["met1"]).overlapping(ring)
    cuts = {"licon": _owners(licons, holes), "mcon": _owners(mcons, holes)}

    problems = {}
    for index in wanted:
        hole = holes[index]
        found = []

        # closed layers
        for layer in ("li", "met1"):
            if not _closed_around(shapes[layer] & ring, hole):
                found.append(f"{layer} not closed around the ring")

        # cut spacing
        for name, owned in cuts.items():
            boxes = [box for box, owners in owned if index in owners]
            found += _cut_problems(name, boxes, hole, dbu)
        problems[index] = found
    return problems


# ---------------------------------------------------------------- rings
def find_rings(shapes: dict[str, db.Region], taps: dict[str, db.Region], gates: list[Gate],
               dbu: float) -> list[Ring]:
    rings = []
    for kind, region in taps.items():
        for tap in region.each():
            holes = holes_of(tap)
            enclosed = {}
            for index, hole in enumerate(holes):
                inside = [i for i, gate in enumerate(gates) if _encloses(hole, gate.polygon)]
                if inside:
                    enclosed[index] = inside
            if not enclosed:
                continue

            problems = contact_problems(shapes, tap, list(enclosed), dbu)
            for index, inside in enclosed.items():
                rings.append(Ring(kind, holes[index], inside, problems[index]))
    rings.sort(key=lambda ring: (ring.hole.bbox().left, ring.hole.bbox().bottom, ring.kind))
    return rings


def _open_ring(gate: db.Polygon, taps: db.Region, bridged: db.Region) -> bool:
    for tap in taps.each():
        if gate.bbox().inside(tap.bbox()):
            return True
    return any(_encloses(hole, gate) for tap in bridged.each() for hole in holes_of(tap))


def gate_problems(gates: list[Gate], rings: list[Ring], taps: dict[str, db.Region],
                  dbu: float) -> list[str]:
    bridge = round(OPEN_RING_BRIDGE / dbu)
    bridged = {kind: region.sized(bridge).sized(-bridge) for kind, region in taps.items()}

    lines = []
    for index, gate in enumerate(gates):
        where = _where(gate.polygon, dbu)
        if not gate.kind:
            lines.append(f"gate at {where}: neither an nfet (nsdm, no nwell) nor a pfet (psdm in nwell)")
            continue

        wanted = RING_OF[gate.kind]
        around = [ring for ring in rings if index in ring.gates]
        right = [ring for ring in around if ring.kind == wanted]
        if any(not ring.problems for ring in right):
            continue

        if right:
            reason = f"not contacted, {_label(right[0], dbu)}"
        elif _open_ring(gate.polygon, taps[wanted], bridged[wanted]):
            reason = f"ring open, no closed {wanted} ring"
        elif around:
            reason = f"wrong tap, {_label(around[0], dbu)}"
        else:
            reason = "no ring"
        lines.append(f"{DEVICE[gate.kind]} gate at {where}: {reason}")
    return lines


# ---------------------------------------------------------------- check
def check(path: Path, cell_name: str) -> Result:
    layout, cell = load(path, cell_name)
    dbu = layout.dbu
    shapes = shapes_of(layout, cell)

    gates = find_gates(shapes)
    if not gates:
        raise CheckError(f"cell {cell_name!r} holds no MOS gate (poly over diff)")

    taps = tap_regions(shapes)
    rings = find_rings(shapes, taps, gates, dbu)
    ring_lines = [f"{_label(ring, dbu)}: {problem}" for ring in rings for problem in ring.problems]
    gate_lines = gate_problems(gates, rings, taps, dbu)
    return Result(gates, rings, ring_lines, gate_lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m apuzel.checks.guard_ring",
                                     description="Checks that every MOS gate lies in a closed, contacted guard ring.")
    parser.add_argument("gds", type=Path, help="layout to check")
    parser.add_argument("--cell", required=True, help="cell to flatten and check")
    options = parser.parse_args(argv)

    try:
        result = check(options.gds, options.cell)
    except CheckError as error:
        print(f"guard rings: FAIL ({error})")
        return 2

    for line in result.lines:
        print(line)
    print(result.summary())
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
