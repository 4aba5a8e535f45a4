# ------------------------------------------------------------------------
# switches.py    rows of the filter's switches and their footprint
# ------------------------------------------------------------------------

import klayout.db as db

from apuzel import filter as filter_cell
from apuzel import kit
from apuzel.layout import ota as ota_layout
from apuzel.layout import primitives as prim
from apuzel.layout.router import Router

CELL = f"{filter_cell.CELL}_switches"

# ---------------------------------------------------------------- placement
# Rows from bottom to top, each inside its own guard ring. The nfet and
# pfet rows of a half hold the transmission gates in one order, and the n
# half mirrors the p half about the middle.
ROWS = (
    ("p_plate", ("MNVCMI_P", "MNSUM_P")),
    ("p_nmos",  ("MNIN_P", "MNREFP_P", "MNREFN_P", "MNCROSS_P", "MNCM_P")),
    ("p_pmos",  ("MPIN_P", "MPREFP_P", "MPREFN_P", "MPCROSS_P", "MPCM_P")),
    ("n_pmos",  ("MPIN_N", "MPREFN_N", "MPREFP_N", "MPCROSS_N", "MPCM_N")),
    ("n_nmos",  ("MNIN_N", "MNREFN_N", "MNREFP_N", "MNCROSS_N", "MNCM_N")),
    ("n_plate", ("MNVCMI_N", "MNSUM_N")),
)


# ---------------------------------------------------------------- cell
def build(design: dict) -> db.Layout:
    mos, _ = filter_cell.devices(design)
    by_name = {m.name: m for m in mos}

    placed = [name for _, names in ROWS for name in names]
    missing = sorted(set(by_name) - set(placed))
    if missing or len(placed) != len(set(placed)):
        raise ValueError(f"switch rows do not place every switch once: {missing}")

    layout = db.Layout()
    layout.dbu = kit.DBU
    top = layout.create_cell(CELL)
    rows = [ota_layout.draw_row(layout, name, [by_name[n] for n in names], prefix=CELL)
            for name, names in ROWS]

    # Every net of the switches leaves the block, so each gets a trunk and a pin.
    router = Router(layout, top)
    router.stack(rows, open_top=True)
    router.route(sorted({t.net for row in rows for t in row.terminals}))
    return layout


def footprint(design: dict) -> prim.Footprint:
    layout = build(design)
    return prim.footprint(layout.cell(CELL).bbox())
