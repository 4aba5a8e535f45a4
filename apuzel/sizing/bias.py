# ------------------------------------------------------------------------
# bias.py    operating point of hpf1_ota from the device tables
# ------------------------------------------------------------------------

from dataclasses import dataclass

from apuzel import ota
from apuzel.gmid.table import TableError, Tables

# ---------------------------------------------------------------- solver
ITERATIONS = 60
TOLERANCE  = 1e-7       # V, between two passes of the node voltages

# Core groups whose small-signal figures the model reads
CORE = ("tail", "input", "psrc", "pcas", "ncas", "sink")

# Groups that the model reads from the tables of the regular devices
TABLED = CORE + ("bias_n", "bias_nc", "bias_nd", "bias_p", "bias_pc", "bias_pd")

# Copies of the reference that the bias branches draw from vdd: the vbp,
# vbnc and vbpc diodes
BIAS_BRANCHES = 3

# Per-width quantities of the tables and the voltages, kept apart
PER_WIDTH = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdb", "cjd", "sth", "sfl")


class BiasError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    group:   str
    channel: str
    w:       float      # total width, um
    l:       float
    id:      float
    vgs:     float      # magnitudes for the pfets, as the tables hold them
    vds:     float
    vsb:     float
    vdsat:   float
    gm:      float
    gds:     float
    gmb:     float
    cgg:     float
    cgs:     float
    cgd:     float
    cdb:     float      # drain to body, junction included
    cjd:     float      # the drain junction alone
    sth:     float      # white drain-current noise, A2/Hz
    sfl:     float      # flicker drain-current noise at the tables' noise frequency, A2/Hz

    @property
    def margin(self) -> float:
        return self.vds - self.vdsat

    def drain(self, junctions: bool) -> float:
        return self.cdb if junctions else self.cdb - self.cjd

    def source(self, junctions: bool) -> float:
        """The source junction, taken as large as the drain's."""
        return self.cjd if junctions else 0.0


@dataclass(frozen=True)
class Bias:
    corner:    str
    reference: float
    tail:      float
    branch:    float
    sink:      float
    nodes:     dict
    devices:   dict

    @property
    def supply(self) -> float:
        return self.tail + 2 * self.branch + BIAS_BRANCHES * self.reference

    @property
    def least_margin(self) -> tuple:
        group = min(CORE, key=lambda name: self.devices[name].margin)
        return group, self.devices[group].margin


# ---------------------------------------------------------------- sizes
@dataclass(frozen=True)
class Size:
    channel: str
    w:       float
    l:       float


def sizes(design: dict) -> dict:
    """Channel, total width and length of every OTA device group."""
    mos, _ = ota.devices(design)
    groups = {}
    for name, key, *_ in ota.MOS_TABLE:
        device = next(m for m in mos if m.name == name)
        if key in TABLED and device.model not in ("nfet_01v8", "pfet_01v8"):
            raise BiasError(f"OTA device group {key!r} is {device.model}, and the tables hold "
                            f"the regular devices only")
        groups[key] = Size(device.channel + "fet", device.total_width, device.l)
    return groups


def device(tables: Tables, group: str, size: Size, current: float, vds: float, vsb: float) -> Device:
    """One device group at a drain current, from the tables."""
    if not current > 0:
        raise BiasError(f"OTA device group {group!r} carries no current ({current:g} A)")
    try:
        point = tables.at_density(size.channel, size.l, current / size.w, vds, vsb)
    except TableError as error:
        raise BiasError(f"OTA device group {group!r} at {tables.corner}: {error}") from None
    scaled = {q: point[q] * size.w for q in PER_WIDTH}
    return Device(group, size.channel, size.w, size.l, scaled["id"], point["vgs"], vds, vsb,
                  point["vdsat"], scaled["gm"], scaled["gds"], scaled["gmb"], scaled["cgg"],
                  scaled["cgs"], scaled["cgd"], scaled["cdb"], scaled["cjd"], scaled["sth"],
                  scaled["sfl"])


def mirrored(tables: Tables, group: str, size: Size, vgs: float, vds: float) -> float:
    """Drain current of a mirror device at its reference's VGS."""
    try:
        point = tables.at_vgs(size.channel, size.l, vgs, vds, 0.0)
    except TableError as error:
        raise BiasError(f"OTA device group {group!r} at {tables.corner}: {error}") from None
    return point["id"] * size.w


def diode(tables: Tables, group: str, size: Size, current: float) -> float:
    """VGS of a diode-connected device, VDS equal to VGS."""
    vgs = 0.6
    for _ in range(ITERATIONS):
        new = device(tables, group, size, current, vgs, 0.0).vgs
        if abs(new - vgs) < TOLERANCE:
            return new
        vgs = new
    raise BiasError(f"diode {group!r} at {tables.corner} did not converge")


# ---------------------------------------------------------------- operating point
def solve(design: dict, tables: Tables, vdd: float) -> Bias:
    """Currents, node voltages and device figures with the outputs at vcm.

    The CMFB sets the sinks to the pair's half of the tail plus the branch,
    so their VGS follows from that current rather than from a mirror.
    """
    group = sizes(design)
    reference = ota.positive(design["ota"], "ibias_ua", "OTA section") * 1e-6
    section = design["filter"]
    vcm = ota.positive(section, "vcm", "filter section")
    vcmi = ota.positive(section, "vcmi", "filter section")

    # bias diodes
    vbpc = vdd - diode(tables, "bias_pd", group["bias_pd"], reference)
    vbnc = diode(tables, "bias_nd", group["bias_nd"], reference)

    # vbp from MB3 under its cascode MB3C
    pb3 = (vbpc + vdd) / 2
    for _ in range(ITERATIONS):
        top = device(tables, "bias_p", group["bias_p"], reference, vdd - pb3, 0.0)
        cascode = device(tables, "bias_pc", group["bias_pc"], reference, pb3 - (vdd - top.vgs),
                         vdd - pb3)
        new = vbpc + cascode.vgs
        if abs(new - pb3) < TOLERANCE:
            break
        pb3 = new
    else:
        raise BiasError(f"vbp at {tables.corner} did not converge")
    vsg_bp = top.vgs

    # core loop: tail, fold and source nodes
    tail_node, fold, src = (vcmi + vdd) / 2, vbnc / 2, (vcm + vdd) / 2
    for _ in range(ITERATIONS):
        tail = mirrored(tables, "tail", group["tail"], vsg_bp, vdd - tail_node)
        branch = mirrored(tables, "psrc", group["psrc"], vsg_bp, vdd - src)
        pair = device(tables, "input", group["input"], tail / 2, tail_node - fold, 0.0)
        ncas = device(tables, "ncas", group["ncas"], branch, vcm - fold, fold)
        pcas = device(tables, "pcas", group["pcas"], branch, src - vcm, vdd - src)
        new = (vcmi + pair.vgs, vbnc - ncas.vgs, vbpc + pcas.vgs)
        moved = max(abs(a - b) for a, b in zip(new, (tail_node, fold, src)))
        tail_node, fold, src = new
        if moved < TOLERANCE:
            break
    else:
        raise BiasError(f"OTA operating point at {tables.corner} did not converge")

    # devices at the final nodes
    sink = tail / 2 + branch
    devices = {
        "tail":  device(tables, "tail", group["tail"], tail, vdd - tail_node, 0.0),
        "input": device(tables, "input", group["input"], tail / 2, tail_node - fold, 0.0),
        "psrc":  device(tables, "psrc", group["psrc"], branch, vdd - src, 0.0),
        "pcas":  device(tables, "pcas", group["pcas"], branch, src - vcm, vdd - src),
        "ncas":  device(tables, "ncas", group["ncas"], branch, vcm - fold, fold),
        "sink":  device(tables, "sink", group["sink"], sink, fold, 0.0),
    }
    nodes = {"tail": tail_node, "fold": fold, "src": src, "vbp": vdd - vsg_bp,
             "vbpc": vbpc, "vbnc": vbnc, "out": vcm, "sum": vcmi}
    return Bias(tables.corner, reference, tail, branch, sink, nodes, devices)
