# ------------------------------------------------------------------------
# ota.py    layout of the folded-cascode OTA hpf1_ota
# ------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from apuzel import ota
from apuzel.layout import primitives as prim
from apuzel.layout.router import Router

# ---------------------------------------------------------------- placement
# Device rows from bottom to top, each inside its own guard ring. The halves
# of the core mirror about the middle of their row.
ROWS = (
    ("nbias",  ("MB1", "MB1C", "MB2C", "MB2", "MB5", "MB6", "MST")),
    ("nbot",   ("MNCP", "MSKP", "MSKN", "MNCN")),
    ("cmfb_n", ("MC1VN", "MC1ON", "MC1R", "MC1C", "MC2C", "MC2R", "MC2ON", "MC2VN")),
    ("cmfb_p", ("MC1VP", "MC1OP", "MC2OP", "MC2VP")),
    ("pbias",  ("MB3", "MB3C", "MB4", "MB4C", "MB7")),
    ("ptop",   ("MPCP", "MPSP", "MPSN", "MPCN")),
    ("tail",   ("MTAIL",)),
    ("pair",   ("MINP", "MINN")),
)
CAPS = ("CC1", "CM1", "CM2", "CC2")

DEVICE_GAP = 500        # between the boxes of neighbouring devices
CAP_GAP    = 1500       # capm.2b between bottom plates, with margin


@dataclass
class Row:
    name:      str
    cell:      db.Cell
    box:       db.Box
    terminals: list


# ---------------------------------------------------------------- rows
def ring_of(name: str, devices: list) -> tuple[str, str]:
    if name == "pair":
        return "n", devices[0].b
    if devices[0].channel == "p":
        return "n", "vdd"
    return "p", "vss"


def draw_row(layout: db.Layout, name: str, devices: list, prefix: str = ota.CELL) -> Row:
    cell = layout.create_cell(f"{prefix}_{name}")
    canvas = prim.Canvas(layout, cell)
    terminals = []
    boxes = []

    if name == "pair":
        first, second = devices
        if first.nf != second.nf or first.nf % 2:
            raise ValueError("the input pair needs equal, even finger counts")
        owners = prim.interdigitated_pattern(first.nf)
        arrays = [(first, owners, [prim.Device(m.name, m.d, m.g, m.s) for m in devices])]
    else:
        arrays = [(m, prim.single_pattern(m.nf), [prim.Device(m.name, m.d, m.g, m.s)])
                  for m in devices]

    cursor = 0
    diffusion = db.Region()
    for mos, owners, members in arrays:
        x0 = cursor + prim.PAD_OFFSET + prim.PAD // 2
        drawn = prim.finger_array(canvas, x0, 0, mos.channel, prim.nm(mos.w), prim.nm(mos.l),
                                  owners, members)
        boxes.append(drawn.box)
        terminals.extend(drawn.terminals)
        diffusion.insert(drawn.diffusion)
        cursor = drawn.box.right + DEVICE_GAP

    # One lvtn box covers a row of low-threshold devices, so that no lvtn
    # edge falls between two of its gates.
    low = [m.model.endswith("_lvt") for m in devices]
    if any(low) and not all(low):
        raise ValueError(f"row {name} mixes low-threshold and regular devices")
    if all(low):
        cover = diffusion.bbox().enlarged(prim.LVT_ENCLOSE, prim.LVT_ENCLOSE)
        canvas.box("lvtn", cover.left, cover.bottom, cover.right, cover.top)

    union = boxes[0]
    for box in boxes[1:]:
        union = union + box
    kind, net = ring_of(name, devices)
    ring = prim.guard_ring(canvas, union.enlarged(prim.RING_CLEAR, prim.RING_CLEAR), kind, net)
    terminals.extend(ring.terminals)
    return Row(name, cell, ring.box, terminals)


def draw_caps(layout: db.Layout, capacitors: list) -> Row:
    cell = layout.create_cell(f"{ota.CELL}_caps")
    canvas = prim.Canvas(layout, cell)
    terminals = []
    box = None
    x = 0
    for cap in capacitors:
        drawn = prim.mim(canvas, x, 0, prim.nm(cap.w), prim.nm(cap.l), cap.top, cap.bottom)
        terminals.extend(drawn.terminals)
        box = drawn.box if box is None else box + drawn.box
        x = drawn.box.right + CAP_GAP + prim.CAP_ENCLOSE
    return Row("caps", cell, box, terminals)


# ---------------------------------------------------------------- cell
def build(design: dict) -> db.Layout:
    mos, mim = ota.devices(design)
    by_name = {m.name: m for m in mos}
    caps_by_name = {c.name: c for c in mim}

    placed = [name for _, names in ROWS for name in names]
    missing = sorted(set(by_name) - set(placed))
    if missing or len(placed) != len(set(placed)):
        raise ValueError(f"OTA rows do not place every device once: {missing}")
    if sorted(CAPS) != sorted(caps_by_name):
        raise ValueError("OTA capacitor row does not place every capacitor once")

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(ota.CELL)

    rows = [draw_row(layout, name, [by_name[n] for n in names]) for name, names in ROWS]
    rows.append(draw_caps(layout, [caps_by_name[n] for n in CAPS]))

    router = Router(layout, top)
    router.stack(rows)
    router.route(ota.PORTS)

    top.flatten(True)
    return layout


def write(design: dict, path: Path) -> None:
    layout = build(design)
    layout.write(str(path))


def footprint(design: dict) -> prim.Footprint:
    layout = build(design)
    return prim.footprint(layout.cell(ota.CELL).bbox())
