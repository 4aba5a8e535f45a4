# ------------------------------------------------------------------------
# kit.py    SKY130 layers, rules, models and corners
# ------------------------------------------------------------------------

import os
from pathlib import Path

# ---------------------------------------------------------------- kit
KIT_NAME = "sky130A"


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root)


def kit_dir(kit: str = KIT_NAME) -> Path:
    path = pdk_root() / kit
    if not path.is_dir():
        raise FileNotFoundError(f"process kit {kit!r} is not installed under {pdk_root()}")
    return path


def model_library(kit: str = KIT_NAME) -> Path:
    path = kit_dir(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise FileNotFoundError(f"model library missing: {path}")
    return path


def spice_init(kit: str = KIT_NAME) -> Path:
    path = kit_dir(kit) / "libs.tech" / "combined" / "spinit"
    if not path.is_file():
        raise FileNotFoundError(f"ngspice set-up missing: {path}")
    return path


def xschem_rc(kit: str = KIT_NAME) -> Path:
    path = kit_dir(kit) / "libs.tech" / "xschem" / "xschemrc"
    if not path.is_file():
        raise FileNotFoundError(f"xschem set-up missing: {path}")
    return path


# ---------------------------------------------------------------- devices
NFET     = "sky130_fd_pr__nfet_01v8"
PFET     = "sky130_fd_pr__pfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
MIM      = "sky130_fd_pr__cap_mim_m3_1"

# ---------------------------------------------------------------- corners
PROCESSES    = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)

# ---------------------------------------------------------------- layers
# GDS layer and datatype of each drawn layer
LAYERS = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "licon":   (66, 44),
    "npc":     (95, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "lvtn":    (125, 44),
    "hvtp":    (78, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "via4":    (71, 44),
    "met5":    (72, 20),
    "capm":    (89, 44),
    "boundary": (235, 4),
}

# Label and pin purposes of the routing layers
LABELS = {
    "li":   (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}
PINS = {
    "li":   (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
    "met5": (72, 16),
}

# Layout database unit in um
DBU = 0.001

# ---------------------------------------------------------------- rules
# Drawn rule values in um, keyed by the kit's rule name
RULES = {
    # grid
    "x.1b":       0.005,   # manufacturing grid

    # wells and diffusion
    "nwell.1":    0.84,    # nwell width
    "nwell.2a":   1.27,    # nwell spacing
    "difftap.1":  0.15,    # diff and tap width
    "difftap.2":  0.42,    # transistor width
    "difftap.3":  0.27,    # diff and tap spacing
    "difftap.8":  0.18,    # nwell enclosure of p-diffusion
    "difftap.9":  0.34,    # n-diffusion to nwell
    "difftap.10": 0.18,    # nwell enclosure of n-tap
    "difftap.11": 0.13,    # p-tap to nwell
    "nsd.5a":     0.125,   # implant enclosure of diff and tap
    "nsd.1":      0.38,    # implant spacing
    "nsd.2":      0.38,    # implant width

    # low-threshold implant
    "lvtn.1a":    0.38,    # lvtn width
    "lvtn.2":     0.38,    # lvtn spacing
    "lvtn.4b":    0.18,    # lvtn enclosure of gate

    # poly
    "poly.1a":    0.15,    # poly width
    "poly.2":     0.21,    # poly spacing
    "poly.4":     0.075,   # field poly to diff
    "poly.5":     0.055,   # field poly to tap
    "poly.7":     0.25,    # diff beyond gate
    "poly.8":     0.13,    # poly beyond gate
    "npc.1":      0.27,    # npc width
    "npc.2":      0.27,    # npc spacing
    "npc.4":      0.09,    # npc to gate

    # licon
    "licon.1":    0.17,    # licon size
    "licon.2":    0.17,    # licon spacing
    "licon.5a":   0.04,    # diff enclosure of licon
    "licon.5c":   0.06,    # diff enclosure of licon, one direction
    "licon.7":    0.12,    # tap enclosure of licon, one direction
    "licon.8":    0.05,    # poly enclosure of licon
    "licon.8a":   0.08,    # poly enclosure of licon, one direction
    "licon.9":    0.11,    # poly licon to psdm
    "licon.11":   0.055,   # diff licon to gate
    "licon.13":   0.09,    # npc to diff licon
    "licon.14":   0.19,    # poly licon to diff
    "licon.15":   0.10,    # npc enclosure of poly licon

    # li and mcon
    "li.1":       0.17,    # li width
    "li.3":       0.17,    # li spacing
    "li.5":       0.08,    # li enclosure of licon, one direction
    "li.6":       0.0561,  # li area, um2
    "ct.1":       0.17,    # mcon size
    "ct.2":       0.19,    # mcon spacing

    # metal 1 and via
    "m1.1":       0.14,    # met1 width
    "m1.2":       0.14,    # met1 spacing
    "m1.4":       0.03,    # met1 enclosure of mcon
    "m1.5":       0.06,    # met1 enclosure of mcon, one direction
    "m1.6":       0.083,   # met1 area, um2
    "via.1a":     0.15,    # via size
    "via.2":      0.17,    # via spacing
    "via.4a":     0.055,   # met1 enclosure of via
    "via.5a":     0.085,   # met1 enclosure of via, one direction

    # metal 2 and via2
    "m2.1":       0.14,    # met2 width
    "m2.2":       0.14,    # met2 spacing
    "m2.4":       0.055,   # met2 enclosure of via
    "m2.5":       0.085,   # met2 enclosure of via, one direction
    "m2.6":       0.0676,  # met2 area, um2
    "via2.1a":    0.20,    # via2 size
    "via2.2":     0.20,    # via2 spacing
    "via2.4":     0.04,    # met2 enclosure of via2
    "via2.4a":    0.085,   # met2 enclosure of via2, one direction

    # metal 3 and via3
    "m3.1":       0.30,    # met3 width
    "m3.2":       0.30,    # met3 spacing
    "m3.3cd":     0.40,    # met3 spacing beside met3 wider than 3 um
    "m3.4":       0.065,   # met3 enclosure of via2
    "m3.6":       0.24,    # met3 area, um2
    "via3.1":     0.20,    # via3 size
    "via3.2":     0.20,    # via3 spacing
    "via3.4":     0.06,    # met3 enclosure of via3
    "via3.5":     0.09,    # met3 enclosure of via3, one direction

    # metal 4
    "m4.1":       0.30,    # met4 width
    "m4.2":       0.30,    # met4 spacing
    "m4.3":       0.065,   # met4 enclosure of via3
    "m4.4a":      0.24,    # met4 area, um2
    "m4.5ab":     0.40,    # met4 spacing beside met4 wider than 3 um
    "via4.1":     0.80,    # via4 size
    "via4.2":     0.80,    # via4 spacing
    "via4.4":     0.19,    # met4 enclosure of via4

    # metal 5
    "m5.1":       1.60,    # met5 width
    "m5.2":       1.60,    # met5 spacing
    "m5.3":       0.31,    # met5 enclosure of via4

    # MIM capacitor
    "capm.1":     1.00,    # capm width
    "capm.2a":    0.84,    # capm spacing
    "capm.2b":    1.20,    # bottom plate to bottom plate or other met3
    "capm.3":     0.14,    # met3 enclosure of capm
    "capm.4":     0.14,    # capm enclosure of via3
    "capm.5":     0.14,    # capm to via3 outside it
    "capm.8":     0.14,    # capm to via2
    "capm.11":    0.50,    # capm to met3 not under it

    # latch-up
    "lu.2":       15.0,    # n-diffusion to p-tap contact
    "lu.3":       15.0,    # p-diffusion to n-tap contact
}
