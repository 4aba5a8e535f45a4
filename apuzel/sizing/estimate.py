# ------------------------------------------------------------------------
# estimate.py    OTA branch currents and GBW worked by hand
# ------------------------------------------------------------------------

import math
from dataclasses import dataclass

from apuzel.gmid.table import Tables

# ---------------------------------------------------------------- hand bias
# Terminal voltages assumed at vocm 0.9 V with the pair's gates at vcmi.
PAIR_VDS  = 1.0
SINK_VDS  = 0.35
NCAS_VDS  = 0.55
NCAS_VSB  = 0.35
PCAS_VDS  = 0.5
PCAS_VSB  = 0.35

# ---------------------------------------------------------------- phase 2 load
CS       = 4e-12
CI       = 2 * CS
CR       = 4 * CS
MIM_AREA = 2.0e-15          # F/um2, between the kit's low and high corners
MIM_EDGE = 0.03e-15         # F/um

SINK_RULE = 0.02            # relative mismatch allowed between a sink and its load


@dataclass(frozen=True)
class Currents:
    tail:   float
    branch: float
    sink:   float

    @property
    def sink_needed(self) -> float:
        return self.tail / 2 + self.branch

    @property
    def sink_error(self) -> float:
        return (self.sink - self.sink_needed) / self.sink_needed


@dataclass(frozen=True)
class Gbw:
    gm:       float
    fold:     float
    cin:      float
    load:     float

    @property
    def hz(self) -> float:
        return self.gm * self.fold / (2 * math.pi * self.load)


# ---------------------------------------------------------------- currents
def _width(sizes: dict, key: str) -> float:
    if key not in sizes:
        raise KeyError(f"design holds no size for OTA device group {key!r}")
    size = sizes[key]
    return float(size["w"]) * int(size["nf"])


def _same_length(sizes: dict, mirror: str, reference: str):
    if float(sizes[mirror]["l"]) != float(sizes[reference]["l"]):
        raise ValueError(f"{mirror} (L = {sizes[mirror]['l']}) mirrors {reference} "
                         f"(L = {sizes[reference]['l']}), so the two need one length")


def currents(design: dict) -> Currents:
    """Tail, branch and sink currents in A from the mirror ratios."""
    ota = design["ota"]
    sizes = ota["devices"]
    reference = float(ota["ibias_ua"]) * 1e-6
    for mirror, ref in (("tail", "bias_p"), ("psrc", "bias_p"), ("sink", "bias_n")):
        _same_length(sizes, mirror, ref)

    # MB2 copies the reference one to one into MB3, whose gate feeds the tail and the sources.
    tail = reference * _width(sizes, "tail") / _width(sizes, "bias_p")
    branch = reference * _width(sizes, "psrc") / _width(sizes, "bias_p")
    sink = reference * _width(sizes, "sink") / _width(sizes, "bias_n")
    return Currents(tail, branch, sink)


def check_sinks(design: dict, tolerance: float = SINK_RULE) -> Currents:
    """Each sink must carry half the tail plus its branch at the refresh reference."""
    flow = currents(design)
    if abs(flow.sink_error) > tolerance:
        raise ValueError(f"sink mirrors {flow.sink * 1e3:.3f} mA where half the tail plus the "
                         f"branch needs {flow.sink_needed * 1e3:.3f} mA "
                         f"({flow.sink_error * 100:+.1f} %, allowed {tolerance * 100:.0f} %)")
    return flow


# ---------------------------------------------------------------- GBW
def _plate(design: dict, key: str) -> float:
    plate = design["ota"]["capacitors"][key]
    w, l = float(plate["w"]), float(plate["l"])
    return MIM_AREA * w * l + MIM_EDGE * 2 * (w + l)


def gbw(design: dict, tables: Tables, cload: float) -> Gbw:
    """Differential GBW with the phase 2 load, from the tables at the hand bias."""
    sizes = design["ota"]["devices"]
    flow = currents(design)

    pair = sizes["input"]
    pair_width = _width(sizes, "input")
    pair_at = tables.at_density("pfet", float(pair["l"]), flow.tail / 2 / pair_width, PAIR_VDS, 0.0)
    gm = pair_at["gm"] * pair_width
    cin = pair_at["cgg"] * pair_width

    # The pair's signal current splits between the cascode and the other conductances at the fold.
    sink_width = _width(sizes, "sink")
    sink_at = tables.at_density("nfet", float(sizes["sink"]["l"]), flow.sink / sink_width, SINK_VDS, 0.0)
    ncas_width = _width(sizes, "ncas")
    ncas_at = tables.at_density("nfet", float(sizes["ncas"]["l"]), flow.branch / ncas_width,
                                NCAS_VDS, NCAS_VSB)
    pcas_width = _width(sizes, "pcas")
    pcas_at = tables.at_density("pfet", float(sizes["pcas"]["l"]), flow.branch / pcas_width,
                                PCAS_VDS, PCAS_VSB)
    cascode = (ncas_at["gm"] + ncas_at["gmb"]) * ncas_width
    fold = cascode / (cascode + sink_at["gds"] * sink_width + pair_at["gds"] * pair_width)

    # Ci in series with the summing node, the next stage, the CMFB plates and the drains.
    summing = CS + CR + cin
    load = (cload + CI * summing / (CI + summing)
            + _plate(design, "sense") + _plate(design, "refresh")
            + (ncas_at["cdb"] + ncas_at["cgd"]) * ncas_width
            + (pcas_at["cdb"] + pcas_at["cgd"]) * pcas_width)
    return Gbw(gm, fold, cin, load)
