# ------------------------------------------------------------------------
# floorplan.py    floorplan and footprint of the filter hpf1
# ------------------------------------------------------------------------

from dataclasses import dataclass

from apuzel import filter as filter_cell
from apuzel.layout import array
from apuzel.layout import ota as ota_layout
from apuzel.layout import primitives as prim
from apuzel.layout import router
from apuzel.layout import switches as switch_layout

# ---------------------------------------------------------------- channels
# The OTA, the switches and the capacitor array stand side by side in that
# order, bottom-aligned. A vertical channel between two parts holds one
# track at the router's pitch for each net that crosses it: the OTA's pins
# on the left, the array's plate nets and vss on the right.
OTA_NETS   = tuple(sorted(set(filter_cell.OTA_CONNECTIONS.values())))
ARRAY_NETS = array.TRUNK_NETS

# Sizes in nm, no narrower than the nwell.2a gap that router.CHANNEL_MIN keeps
EDGES         = 2 * router.CHANNEL_EDGE
OTA_CHANNEL   = max(router.CHANNEL_MIN, EDGES + len(OTA_NETS) * router.TRACK_PITCH)     # 10600
ARRAY_CHANNEL = max(router.CHANNEL_MIN, EDGES + len(ARRAY_NETS) * router.TRACK_PITCH)   # 9800


@dataclass(frozen=True, kw_only=True)
class Floorplan(prim.Footprint):
    ota:      prim.Footprint
    switches: prim.Footprint
    array:    array.ArrayFootprint


# ---------------------------------------------------------------- floorplan
def arrange(ota: prim.Footprint, switches: prim.Footprint,
            capacitors: array.ArrayFootprint) -> Floorplan:
    parts = (ota, switches, capacitors)
    width = sum(prim.nm(part.width_um) for part in parts) + OTA_CHANNEL + ARRAY_CHANNEL
    height = max(prim.nm(part.height_um) for part in parts)
    return Floorplan(width_um=prim.um(width), height_um=prim.um(height),
                     ota=ota, switches=switches, array=capacitors)


def footprint(design: dict) -> Floorplan:
    return arrange(ota_layout.footprint(design), switch_layout.footprint(design),
                   array.footprint(design))
