# ------------------------------------------------------------------------
# guard_rings.py    test layouts for the guard-ring check
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

from apuzel import kit

CELL = "ring_case"

# ---------------------------------------------------------------- dimensions in um
RING_WIDTH   = 0.5
HOLE         = 10.0
CUT          = 0.17
CUT_PITCH    = 0.5
IMPLANT_OVER = 0.125
WELL_OVER    = 0.5
SLOT         = 1.0
DEVICE_PITCH = 20.0

SIDES = ("bottom", "right", "top", "left")


class Sketch:
    def __init__(self, cell: str = CELL):
        self.layout = db.Layout()
        self.layout.dbu = kit.DBU
        self.cell = self.layout.create_cell(cell)

    def box(self, layer: str, x1: float, y1: float, x2: float, y2: float):
        index = self.layout.layer(*kit.LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def write(self, path: Path) -> Path:
        self.layout.write(str(path))
        return path


# ---------------------------------------------------------------- devices
def mos(sketch: Sketch, kind: str, x: float, y: float, fingers: int = 1):
    length, width, pitch = 0.15, 1.0, 0.6
    left = x - pitch * fingers / 2
    right = x + pitch * fingers / 2
    sketch.box("diff", left, y - width / 2, right, y + width / 2)
    for finger in range(fingers):
        centre = left + pitch * (finger + 0.5)
        sketch.box("poly", centre - length / 2, y - width / 2 - 0.25, centre + length / 2, y + width / 2 + 0.25)
    implant = "nsdm" if kind == "n" else "psdm"
    sketch.box(implant, left - IMPLANT_OVER, y - width / 2 - IMPLANT_OVER,
               right + IMPLANT_OVER, y + width / 2 + IMPLANT_OVER)


def well(sketch: Sketch, x: float, y: float, half: float):
    sketch.box("nwell", x - half, y - half, x + half, y + half)


# ---------------------------------------------------------------- ring
def _side_box(side: str, x1: float, y1: float, x2: float, y2: float) -> tuple:
    w = RING_WIDTH
    return {
        "bottom": (x1 - w, y1 - w, x2 + w, y1),
        "top":    (x1 - w, y2, x2 + w, y2 + w),
        "left":   (x1 - w, y1, x1, y2),
        "right":  (x2, y1, x2 + w, y2),
    }[side]


def _run(start: float, end: float) -> list[float]:
    positions = []
    position = start
    while position + CUT <= end + 1e-9:
        positions.append(position)
        position += CUT_PITCH
    return positions


def _run_back(start: float, end: float) -> list[float]:
    positions = []
    position = end - CUT
    while position >= start - 1e-9:
        positions.append(position)
        position -= CUT_PITCH
    return positions


def _cut_positions(side: str, x1: float, y1: float, x2: float, y2: float, gap: float | None,
                   slot: bool) -> list[tuple[float, float]]:
    w = RING_WIDTH
    margin = (w - CUT) / 2
    if side in ("bottom", "top"):
        start, end = x1 - w + margin, x2 + w - margin
        across = (y1 - w if side == "bottom" else y2) + margin
    else:
        start, end = y1 + CUT_PITCH - CUT, y2 - CUT_PITCH + CUT
        across = (x1 - w if side == "left" else x2) + margin

    middle = (start + end) / 2
    if gap is not None:
        along = _run_back(start, middle - gap / 2) + _run(middle + gap / 2, end)
    elif slot:
        along = _run_back(start, middle - SLOT / 2 - CUT_PITCH) + _run(middle + SLOT / 2 + CUT_PITCH, end)
    else:
        along = _run(start, end)

    if side in ("bottom", "top"):
        return [(position, across) for position in along]
    return [(across, position) for position in along]


# slot cuts its layers across the open side, bare leaves its cut layers off the open side,
# and gap = (cut layer, length) leaves that stretch free of the cut in the middle of the top side.
def ring(sketch: Sketch, kind: str, x: float, y: float, *, slot: tuple = (), bare: tuple = (),
         gap: tuple | None = None, open_side: str = "right"):
    x1, y1, x2, y2 = x - HOLE / 2, y - HOLE / 2, x + HOLE / 2, y + HOLE / 2
    implant = "psdm" if kind == "p" else "nsdm"

    for side in SIDES:
        bx1, by1, bx2, by2 = _side_box(side, x1, y1, x2, y2)
        sketch.box(implant, bx1 - IMPLANT_OVER, by1 - IMPLANT_OVER, bx2 + IMPLANT_OVER, by2 + IMPLANT_OVER)
        if kind == "n":
            sketch.box("nwell", bx1 - WELL_OVER, by1 - WELL_OVER, bx2 + WELL_OVER, by2 + WELL_OVER)

        for layer in ("tap", "li", "met1"):
            if side == open_side and layer in slot:
                sketch.box(layer, bx1, by1, bx2, y - SLOT / 2)
                sketch.box(layer, bx1, y + SLOT / 2, bx2, by2)
            else:
                sketch.box(layer, bx1, by1, bx2, by2)

        for layer in ("licon", "mcon"):
            if side == open_side and layer in bare:
                continue
            stretch = gap[1] if gap is not None and side == "top" and layer == gap[0] else None
            for cx, cy in _cut_positions(side, x1, y1, x2, y2, stretch, side == open_side and bool(slot)):
                sketch.box(layer, cx, cy, cx + CUT, cy + CUT)


# ---------------------------------------------------------------- cases
def guarded_nfet(sketch: Sketch):
    mos(sketch, "n", 0, 0)
    ring(sketch, "p", 0, 0)


def guarded_fingers(sketch: Sketch):
    mos(sketch, "n", 0, 0, fingers=4)
    ring(sketch, "p", 0, 0)


def open_ring(sketch: Sketch):
    mos(sketch, "n", 0, 0)
    ring(sketch, "p", 0, 0, slot=("tap", "li", "met1"))


def no_ring(sketch: Sketch):
    mos(sketch, "n", 0, 0)


def nfet_in_ntap(sketch: Sketch):
    mos(sketch, "n", 0, 0)
    ring(sketch, "n", 0, 0)


def pfet_in_ptap(sketch: Sketch):
    mos(sketch, "p", 0, 0)
    well(sketch, 0, 0, 3.0)
    ring(sketch, "p", 0, 0)


def guarded_pfet(sketch: Sketch):
    mos(sketch, "p", 0, 0)
    well(sketch, 0, 0, HOLE / 2 + RING_WIDTH + WELL_OVER)
    ring(sketch, "n", 0, 0)


def both_kinds(sketch: Sketch):
    guarded_nfet(sketch)
    mos(sketch, "p", DEVICE_PITCH, 0)
    well(sketch, DEVICE_PITCH, 0, HOLE / 2 + RING_WIDTH + WELL_OVER)
    ring(sketch, "n", DEVICE_PITCH, 0)


def bare_side(sketch: Sketch):
    mos(sketch, "n", 0, 0)
    ring(sketch, "p", 0, 0, bare=("licon", "mcon"))


def li_open(sketch: Sketch):
    mos(sketch, "n", 0, 0)
    ring(sketch, "p", 0, 0, slot=("li",))


def met1_open(sketch: Sketch):
    mos(sketch, "n", 0, 0)
    ring(sketch, "p", 0, 0, slot=("met1",))


def contact_gap(sketch: Sketch, layer: str, length: float):
    mos(sketch, "n", 0, 0)
    ring(sketch, "p", 0, 0, gap=(layer, length))


def one_guarded(sketch: Sketch, guarded: int):
    for index in range(2):
        mos(sketch, "n", index * DEVICE_PITCH, 0)
    ring(sketch, "p", guarded * DEVICE_PITCH, 0)


def twin_rings(sketch: Sketch, bare_ring: int):
    pitch = HOLE + RING_WIDTH
    for index in range(2):
        mos(sketch, "n", index * pitch, 0)
        ring(sketch, "p", index * pitch, 0, bare=("licon", "mcon") if index == bare_ring else (),
             open_side="left" if index == 0 else "right")


def nfet_in_well(sketch: Sketch):
    mos(sketch, "n", 0, 0)
    well(sketch, 0, 0, 3.0)
    ring(sketch, "p", 0, 0)


def no_mos(sketch: Sketch):
    ring(sketch, "p", 0, 0)


CASES = {
    "guarded_nfet":    guarded_nfet,
    "guarded_fingers": guarded_fingers,
    "open_ring":       open_ring,
    "no_ring":         no_ring,
    "nfet_in_ntap":    nfet_in_ntap,
    "pfet_in_ptap":    pfet_in_ptap,
    "guarded_pfet":    guarded_pfet,
    "both_kinds":      both_kinds,
    "bare_side":       bare_side,
    "li_open":         li_open,
    "met1_open":       met1_open,
    "contact_gap":     contact_gap,
    "one_guarded":     one_guarded,
    "twin_rings":      twin_rings,
    "nfet_in_well":    nfet_in_well,
    "no_mos":          no_mos,
}


def write(folder: Path, name: str, *args, cell: str = CELL) -> Path:
    sketch = Sketch(cell)
    CASES[name](sketch, *args)
    suffix = "_".join(str(arg) for arg in args)
    return sketch.write(Path(folder) / (f"{name}_{suffix}.gds" if suffix else f"{name}.gds"))


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: guard_rings.py FOLDER")
        return 2
    folder = Path(argv[0])
    folder.mkdir(parents=True, exist_ok=True)
    for name in CASES:
        if name == "contact_gap":
            print(write(folder, name, "licon", 4.95))
        elif name in ("one_guarded", "twin_rings"):
            print(write(folder, name, 0))
        else:
            print(write(folder, name))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
