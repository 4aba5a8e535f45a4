# ------------------------------------------------------------------------
# router.py    channel routing between stacked device rows
# ------------------------------------------------------------------------

from collections import defaultdict
from dataclasses import dataclass

import klayout.db as db

from apuzel.layout import primitives as prim

# ---------------------------------------------------------------- sizes
# Sizes in nm
TRACK        = 400          # met3 track width, m3.1
TRACK_PITCH  = 800          # m3.2 and m3.3cd with margin
TRACK_END    = 300          # track past its last via
CHANNEL_EDGE = 500          # row box to the nearest track edge
CAP_EDGE     = 1600         # capm.2b, cap bottom plate to other met3
CHANNEL_MIN  = 2000         # nwell.2a between the wells of two rows
RISER        = prim.CONNECTOR
CAP_RISER    = prim.CAP_RISER
RISER_END    = 200          # riser past the via at its track
VIA_COVER    = 160          # riser past the via1 at its terminal, m2.5
TRUNK        = 400          # met2 trunk width
TRUNK_PITCH  = 800
TRUNK_CLEAR  = 1500         # rows to the first trunk
TRUNK_END    = 300
PIN          = 400          # pin box height on a trunk


@dataclass
class Track:
    net:  str
    y:    int
    xs:   list


class Router:
    def __init__(self, layout: db.Layout, top: db.Cell):
        self.layout = layout
        self.top = top
        self.canvas = prim.Canvas(layout, top)
        self.tracks: list[Track] = []
        self.right = 0

    # ------------------------------------------------------------ stack
    def stack(self, rows: list, open_top: bool = False) -> None:
        """Place rows bottom to top, leaving a channel under each and, if open_top, one over the last."""
        placed = []
        below = []
        base = 0
        for index, row in enumerate(rows):
            ups = below
            downs = [t for t in row.terminals if not t.up]
            up_nets = sorted({t.net for t in ups})
            down_nets = sorted({t.net for t in downs})

            edge_top = CAP_EDGE if row.name == "caps" else CHANNEL_EDGE
            height = CHANNEL_EDGE + edge_top + (len(up_nets) + len(down_nets)) * TRACK_PITCH
            if index > 0:
                height = max(height, CHANNEL_MIN)
            dy = base + height - row.box.bottom

            up_y = {net: base + CHANNEL_EDGE + TRACK // 2 + i * TRACK_PITCH
                    for i, net in enumerate(up_nets)}
            down_y = {net: base + height - edge_top - TRACK // 2 - i * TRACK_PITCH
                      for i, net in enumerate(down_nets)}

            for terminal in ups:
                self._riser(terminal, terminal.y, up_y[terminal.net], up=True)
            for terminal in downs:
                self._riser(terminal, terminal.y + dy, down_y[terminal.net], up=False)
            self._collect(ups, up_y)
            self._collect(downs, down_y)

            self.top.insert(db.CellInstArray(row.cell.cell_index(), db.Trans(0, dy)))
            box = row.box.moved(0, dy)
            placed.append(box)
            self.right = max(self.right, box.right)
            below = [prim.Terminal(t.net, t.x, t.y + dy, t.up, t.layer) for t in row.terminals if t.up]
            base = box.top
        if below and not open_top:
            raise ValueError("the top row has terminals that point up")

        # channel over the top row
        up_y = {net: base + CHANNEL_EDGE + TRACK // 2 + i * TRACK_PITCH
                for i, net in enumerate(sorted({t.net for t in below}))}
        for terminal in below:
            self._riser(terminal, terminal.y, up_y[terminal.net], up=True)
        self._collect(below, up_y)

    def _collect(self, terminals: list, heights: dict) -> None:
        xs = defaultdict(list)
        for terminal in terminals:
            xs[terminal.net].append(terminal.x)
        for net, y in heights.items():
            self.tracks.append(Track(net, y, sorted(xs[net])))

    def _riser(self, terminal, start: int, track_y: int, up: bool) -> None:
        x = terminal.x
        if terminal.layer == "met4":
            width, via, size = CAP_RISER, "via3", prim.VIA3
            start = start + RISER_END if not up else start - RISER_END
        else:
            width, via, size = RISER, "via2", prim.VIA2
            start = start - VIA_COVER if up else start + VIA_COVER
        end = track_y + RISER_END if up else track_y - RISER_END
        self.canvas.box(terminal.layer, x - width // 2, start, x + width // 2, end)
        self.canvas.centred(via, x, track_y, size, size)

    # ------------------------------------------------------------ route
    def route(self, ports) -> None:
        """Draw the tracks and join each net's tracks on a met2 trunk."""
        counts = defaultdict(int)
        for track in self.tracks:
            counts[track.net] += 1
        trunk_nets = sorted(net for net in counts if counts[net] > 1 or net in ports)
        missing = sorted(set(ports) - set(counts))
        if missing:
            raise ValueError(f"ports with no terminal in the layout: {missing}")

        trunk_x = {net: self.right + TRUNK_CLEAR + TRUNK // 2 + i * TRUNK_PITCH
                   for i, net in enumerate(trunk_nets)}

        for track in self.tracks:
            left = track.xs[0] - TRACK_END
            right = track.xs[-1] + TRACK_END
            if track.net in trunk_x:
                right = trunk_x[track.net] + TRACK_END
                self.canvas.centred("via2", trunk_x[track.net], track.y, prim.VIA2, prim.VIA2)
            self.canvas.box("met3", left, track.y - TRACK // 2, right, track.y + TRACK // 2)

        for net, x in trunk_x.items():
            heights = [t.y for t in self.tracks if t.net == net]
            bottom = min(heights) - TRUNK_END
            top = max(heights) + TRUNK_END
            self.canvas.box("met2", x - TRUNK // 2, bottom, x + TRUNK // 2, top)
            if net in ports:
                self.canvas.label("met2", net, x, bottom + PIN // 2, TRUNK, PIN)
