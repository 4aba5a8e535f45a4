# ------------------------------------------------------------------------
# primitives.py    MOS finger arrays, guard rings and MIM capacitors
# ------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from apuzel import kit


def nm(value_um: float) -> int:
    return int(round(value_um * 1000))


def grid(value: int) -> int:
    step = nm(kit.RULES["x.1b"])
    return step * round(value / step)


# ---------------------------------------------------------------- drawn sizes
# Sizes in nm, each at or above the kit rule named beside it.
LICON     = nm(kit.RULES["licon.1"])
LICON_GAP = nm(kit.RULES["licon.2"])
MCON      = nm(kit.RULES["ct.1"])
MCON_GAP  = nm(kit.RULES["ct.2"])
VIA1      = nm(kit.RULES["via.1a"])
VIA2      = nm(kit.RULES["via2.1a"])
VIA3      = nm(kit.RULES["via3.1"])

GATE_TO_LICON = nm(kit.RULES["licon.11"])          # 55
END_LICON     = 65                                 # licon.5c 60
SD_INNER      = 2 * GATE_TO_LICON + LICON          # 280
SD_END        = END_LICON + LICON + GATE_TO_LICON  # 290
DIFF_LICON    = 60                                 # licon.5c
POLY_END      = nm(kit.RULES["poly.8"])            # 130
LI_END        = nm(kit.RULES["li.5"])              # 80
STRIP         = 260                                # met1 over mcon, via.4a
BAR           = 330                                # poly over licon, licon.8a
BAR_GAP       = 350                                # poly.2 past the other device's gate ends
BAR_OVERHANG  = 100                                # licon.8
NPC_MARGIN    = nm(kit.RULES["licon.15"])          # 100
PAD           = 320                                # met1 pad of a gate contact
PAD_OFFSET    = 400                                # gate contact left of the diffusion
STRAP         = 320                                # drain and source straps, via.5a
STRAP_GAP     = 650                                # diffusion edge to strap
SPLIT_STRAP   = (200, 460)                         # second drain strap on met2
SPLIT_TOP     = 490                                # its met1 strips end here
SPLIT_END     = 160                                # m2.5 at the strap ends
CONNECTOR     = 300                                # met2 riser
IMPLANT       = nm(kit.RULES["nsd.5a"])            # 125

RING_TAP      = 290                                # tap width of a guard ring
RING_PITCH    = 500                                # contact pitch along a ring
RING_CLEAR    = 400                                # devices to ring
NWELL_TAP     = nm(kit.RULES["difftap.10"])        # 180
LVT_ENCLOSE   = nm(kit.RULES["lvtn.4b"])           # 180

CAP_ENCLOSE   = nm(kit.RULES["capm.3"])            # 140
CAP_VIA_PITCH = 2 * VIA3
CAP_VIA_EDGE  = 200                                # capm.4 140
CAP_TAB       = (1000, 1200)                       # bottom-plate tab, width and depth
CAP_RISER     = 400                                # met4 riser


# ---------------------------------------------------------------- canvas
class Canvas:
    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.layout = layout
        self.cell = cell
        self.indices = {name: layout.layer(*spec) for name, spec in kit.LAYERS.items()}

    def box(self, layer: str, x1: int, y1: int, x2: int, y2: int):
        left, right = sorted((grid(x1), grid(x2)))
        bottom, top = sorted((grid(y1), grid(y2)))
        if left == right or bottom == top:
            raise ValueError(f"empty {layer} box at ({x1}, {y1})")
        self.cell.shapes(self.indices[layer]).insert(db.Box(left, bottom, right, top))

    def centred(self, layer: str, x: int, y: int, width: int, height: int):
        self.box(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def region(self, layer: str, region: db.Region):
        self.cell.shapes(self.indices[layer]).insert(region)

    def label(self, layer: str, net: str, x: int, y: int, width: int, height: int):
        label = self.layout.layer(*kit.LABELS[layer])
        pin = self.layout.layer(*kit.PINS[layer])
        self.cell.shapes(label).insert(db.Text(net, db.Trans(db.Point(grid(x), grid(y)))))
        self.cell.shapes(pin).insert(db.Box(grid(x - width // 2), grid(y - height // 2),
                                            grid(x + width // 2), grid(y + height // 2)))


def cut_row(start: int, stop: int, size: int, gap: int) -> list[int]:
    """Centres of the cuts that fit between start and stop."""
    span = stop - start
    if span < size:
        return []
    count = (span - size) // (size + gap) + 1
    used = count * size + (count - 1) * gap
    first = start + (span - used) // 2 + size // 2
    return [first + i * (size + gap) for i in range(count)]


# ---------------------------------------------------------------- terminals
@dataclass(frozen=True)
class Terminal:
    net:   str
    x:     int
    y:     int
    up:    bool
    layer: str = "met2"


@dataclass
class Drawn:
    box:       db.Box
    terminals: list = field(default_factory=list)
    diffusion: list = field(default_factory=list)


# ---------------------------------------------------------------- mos
@dataclass(frozen=True)
class Device:
    """One device of a finger array: its nets and the side of its gate bar."""
    name:  str
    d:     str
    g:     str
    s:     str


def single_pattern(nf: int) -> list[int]:
    return [0] * nf


def interdigitated_pattern(nf: int) -> list[int]:
    """ABBA units of two fingers each, so that both devices share one centroid."""
    if nf % 2:
        raise ValueError(f"an interdigitated pair needs an even finger count, not {nf}")
    letters = []
    unit = (0, 1, 1, 0)
    while len(letters) < nf:
        letters.append(unit[len(letters) % 4])
    return [owner for letter in letters for owner in (letter, letter)]


def finger_array(canvas: Canvas, x0: int, y0: int, channel: str, w: int, l: int,
                 owners: list[int], devices: list[Device]) -> Drawn:
    """Draw fingers whose gates belong to devices 0 and 1, sources shared.

    Device 0 has its gate bar above the diffusion and its drain strap on met1 above that.
    Device 1, if any, has its gate bar below and its drain strap on met2 just above the diffusion.
    """
    if w < nm(kit.RULES["difftap.2"]) or l < nm(kit.RULES["poly.1a"]):
        raise ValueError(f"finger {w} nm by {l} nm is below the kit's least transistor")
    nf = len(owners)
    top = y0 + w

    # regions and gates
    region_left = [x0]
    region_right = [x0 + SD_END]
    gate_left = []
    for i in range(nf):
        gate_left.append(region_right[-1])
        region_left.append(gate_left[-1] + l)
        width = SD_END if i == nf - 1 else SD_INNER
        region_right.append(region_left[-1] + width)
    right = region_right[-1]

    kinds = []
    for i in range(nf + 1):
        left_owner = owners[i - 1] if i > 0 else None
        right_owner = owners[i] if i < nf else None
        is_drain = (i % 2 == 1)
        if is_drain:
            if left_owner is not None and right_owner is not None and left_owner != right_owner:
                raise ValueError("a drain region lies between gates of two devices")
            kinds.append(("d", left_owner if left_owner is not None else right_owner))
        else:
            kinds.append(("s", None))

    centres = []
    for i in range(nf + 1):
        if i == 0:
            centres.append(region_right[0] - GATE_TO_LICON - LICON // 2)
        elif i == nf:
            centres.append(region_left[i] + GATE_TO_LICON + LICON // 2)
        else:
            centres.append((region_left[i] + region_right[i]) // 2)

    # diffusion and implant
    canvas.box("diff", x0, y0, right, top)
    implant = "psdm" if channel == "p" else "nsdm"
    canvas.box(implant, x0 - IMPLANT, y0 - IMPLANT, right + IMPLANT, top + IMPLANT)

    # source and drain contacts
    licons = cut_row(y0 + DIFF_LICON, top - DIFF_LICON, LICON, LICON_GAP)
    if not licons:
        raise ValueError(f"finger width {w} nm holds no contact")
    li_bottom = licons[0] - LICON // 2 - LI_END
    li_top = licons[-1] + LICON // 2 + LI_END
    mcons = cut_row(li_bottom, li_top, MCON, MCON_GAP)
    for x in centres:
        for y in licons:
            canvas.centred("licon", x, y, LICON, LICON)
        canvas.box("li", x - LICON // 2, li_bottom, x + LICON // 2, li_top)
        for y in mcons:
            canvas.centred("mcon", x, y, MCON, MCON)

    strip_bottom = mcons[0] - MCON // 2 - 60
    strip_top = mcons[-1] + MCON // 2 + 60
    strap_a = (top + STRAP_GAP, top + STRAP_GAP + STRAP)
    strap_s = (y0 - STRAP_GAP - STRAP, y0 - STRAP_GAP)
    split = (top + SPLIT_STRAP[0], top + SPLIT_STRAP[1])

    # met1 strips to the straps
    sources, drains = [], {0: [], 1: []}
    for x, (kind, owner) in zip(centres, kinds):
        if kind == "s":
            canvas.box("met1", x - STRIP // 2, strap_s[0], x + STRIP // 2, strip_top)
            sources.append(x)
        elif owner == 0:
            canvas.box("met1", x - STRIP // 2, strip_bottom, x + STRIP // 2, strap_a[1])
            drains[0].append(x)
        else:
            canvas.box("met1", x - STRIP // 2, strip_bottom, x + STRIP // 2, top + SPLIT_TOP)
            canvas.centred("via1", x, sum(split) // 2, VIA1, VIA1)
            drains[1].append(x)

    terminals = []
    canvas.box("met1", sources[0] - STRIP // 2, strap_s[0], sources[-1] + STRIP // 2, strap_s[1])
    canvas.centred("via1", sources[0], sum(strap_s) // 2, VIA1, VIA1)
    terminals.append(Terminal(devices[0].s, sources[0], sum(strap_s) // 2, up=False))

    if drains[0]:
        canvas.box("met1", drains[0][0] - STRIP // 2, strap_a[0], drains[0][-1] + STRIP // 2, strap_a[1])
        canvas.centred("via1", drains[0][0], sum(strap_a) // 2, VIA1, VIA1)
        terminals.append(Terminal(devices[0].d, drains[0][0], sum(strap_a) // 2, up=True))
    if drains[1]:
        if drains[0] and drains[1][0] - CONNECTOR < drains[0][0] + CONNECTOR:
            raise ValueError("the second device's drains begin left of the first device's riser")
        canvas.box("met2", drains[1][0] - SPLIT_END, split[0], drains[1][-1] + SPLIT_END, split[1])
        terminals.append(Terminal(devices[1].d, drains[1][-1], sum(split) // 2, up=True))

    # gates and their bars
    pad_x = x0 - PAD_OFFSET
    for owner in sorted(set(owners)):
        above = (owner == 0)
        if above:
            bar = (top + BAR_GAP, top + BAR_GAP + BAR)
        else:
            bar = (y0 - BAR_GAP - BAR, y0 - BAR_GAP)
        owned = [gate_left[i] for i in range(nf) if owners[i] == owner]
        for i in range(nf):
            if owners[i] != owner:
                continue
            if above:
                canvas.box("poly", gate_left[i], y0 - POLY_END, gate_left[i] + l, bar[1])
            else:
                canvas.box("poly", gate_left[i], bar[0], gate_left[i] + l, top + POLY_END)
        canvas.box("poly", owned[0] - BAR_OVERHANG, bar[0], owned[-1] + l + BAR_OVERHANG, bar[1])

        licon_y = sum(bar) // 2
        licon_x = [x + l // 2 for x in owned]
        kept = []
        for x in licon_x:
            if not kept or x - kept[-1] >= LICON + LICON_GAP:
                kept.append(x)
        for x in kept:
            canvas.centred("licon", x, licon_y, LICON, LICON)
        canvas.box("npc", kept[0] - LICON // 2 - NPC_MARGIN, licon_y - LICON // 2 - NPC_MARGIN,
                   kept[-1] + LICON // 2 + NPC_MARGIN, licon_y + LICON // 2 + NPC_MARGIN)
        canvas.box("li", pad_x - PAD // 2, licon_y - LICON // 2, kept[-1] + LICON // 2 + LI_END,
                   licon_y + LICON // 2)

        # gate contact
        canvas.centred("li", pad_x, licon_y, PAD, PAD)
        canvas.centred("mcon", pad_x, licon_y, MCON, MCON)
        canvas.centred("met1", pad_x, licon_y, PAD, PAD)
        canvas.centred("via1", pad_x, licon_y, VIA1, VIA1)
        terminals.append(Terminal(devices[owner].g, pad_x, licon_y, up=above))

    box = db.Box(pad_x - PAD // 2, strap_s[0], right, strap_a[1])
    return Drawn(box, terminals, [db.Box(x0, y0, right, top)])


# ---------------------------------------------------------------- guard ring
def guard_ring(canvas: Canvas, inner: db.Box, kind: str, net: str) -> Drawn:
    """Closed tap ring around inner, contacted to met1 all round."""
    outer = inner.enlarged(RING_TAP, RING_TAP)
    ring = db.Region(outer) - db.Region(inner)
    canvas.region("tap", ring)
    implant = "nsdm" if kind == "n" else "psdm"
    canvas.region(implant, db.Region(outer.enlarged(IMPLANT, IMPLANT)) - db.Region(inner.enlarged(-IMPLANT, -IMPLANT)))
    canvas.region("li", ring)
    canvas.region("met1", ring)

    # contacts on each side, clear of the corners
    half = RING_TAP // 2
    sides = (
        ((inner.left, inner.bottom - half), (inner.right, inner.bottom - half)),
        ((inner.left, inner.top + half), (inner.right, inner.top + half)),
        ((inner.left - half, inner.bottom), (inner.left - half, inner.top)),
        ((inner.right + half, inner.bottom), (inner.right + half, inner.top)),
    )
    for (x1, y1), (x2, y2) in sides:
        horizontal = (y1 == y2)
        start, stop = (x1, x2) if horizontal else (y1 + RING_PITCH // 2, y2 - RING_PITCH // 2)
        for cut, size, gap in (("licon", LICON, RING_PITCH - LICON), ("mcon", MCON, RING_PITCH - MCON)):
            for position in cut_row(start, stop, size, gap):
                if horizontal:
                    canvas.centred(cut, position, y1, size, size)
                else:
                    canvas.centred(cut, x1, position, size, size)

    # nwell and tie
    if kind == "n":
        canvas.box("nwell", outer.left - NWELL_TAP, outer.bottom - NWELL_TAP,
                   outer.right + NWELL_TAP, outer.top + NWELL_TAP)
    tie_x = inner.left - half
    tie_y = inner.top + half
    canvas.centred("via1", tie_x, tie_y, VIA1, VIA1)
    canvas.centred("met1", tie_x, tie_y, PAD, PAD)
    box = outer.enlarged(NWELL_TAP, NWELL_TAP) if kind == "n" else outer.enlarged(IMPLANT, IMPLANT)
    return Drawn(box, [Terminal(net, tie_x, tie_y, up=True)])


# ---------------------------------------------------------------- mim capacitor
def mim(canvas: Canvas, x0: int, y0: int, w: int, l: int, top: str, bottom: str) -> Drawn:
    """cap_mim_m3_1 with its top plate on met4 and a bottom-plate tab below it."""
    canvas.box("capm", x0, y0, x0 + w, y0 + l)
    canvas.box("met4", x0, y0, x0 + w, y0 + l)
    for x in cut_row(x0 + CAP_VIA_EDGE, x0 + w - CAP_VIA_EDGE, VIA3, CAP_VIA_PITCH - VIA3):
        for y in cut_row(y0 + CAP_VIA_EDGE, y0 + l - CAP_VIA_EDGE, VIA3, CAP_VIA_PITCH - VIA3):
            canvas.centred("via3", x, y, VIA3, VIA3)

    # bottom plate and its tab
    plate = db.Box(x0 - CAP_ENCLOSE, y0 - CAP_ENCLOSE, x0 + w + CAP_ENCLOSE, y0 + l + CAP_ENCLOSE)
    tab_width, tab_depth = CAP_TAB
    tab = db.Box(plate.right - tab_width, plate.bottom - tab_depth, plate.right, plate.bottom)
    canvas.region("met3", db.Region(plate) + db.Region(tab))
    tab_x = tab.center().x
    tab_y = tab.bottom + 400
    canvas.centred("via3", tab_x, tab_y, VIA3, VIA3)
    canvas.centred("met4", tab_x, tab_y, CAP_RISER, CAP_RISER)

    top_x = x0 + CAP_RISER
    box = db.Box(plate.left, tab.bottom, plate.right, plate.top)
    terminals = [
        Terminal(top, top_x, y0, up=False, layer="met4"),
        Terminal(bottom, tab_x, tab_y, up=False, layer="met4"),
    ]
    return Drawn(box, terminals)


# ---------------------------------------------------------------- footprint
@dataclass(frozen=True)
class Footprint:
    width_um:  float
    height_um: float

    @property
    def area_um2(self) -> float:
        return round(self.width_um * self.height_um, 6)


def um(value: int) -> float:
    return round(value * kit.DBU, 6)


def footprint(box: db.Box) -> Footprint:
    return Footprint(um(box.width()), um(box.height()))
