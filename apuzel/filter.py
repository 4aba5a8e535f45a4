# ------------------------------------------------------------------------
# filter.py    device list of the switched-capacitor filter hpf1
# ------------------------------------------------------------------------

from dataclasses import dataclass

from apuzel import ota
from apuzel.ota import Mim, Mos

CELL         = "hpf1"
OTA_INSTANCE = "xota"

# Each phase lasts at most 17.5 ns at Fs = 28.57 MHz. Its two edges, the
# non-overlap and the delay together must stay under a quarter of that.
PHASE_NS = 17.5

# ---------------------------------------------------------------- ports
# name, direction, function
PORT_TABLE = (
    ("inp",   "in",    "differential input x, positive side"),
    ("inn",   "in",    "differential input x, negative side"),
    ("outp",  "out",   "differential output, positive side"),
    ("outn",  "out",   "differential output, negative side"),
    ("refp",  "in",    "DAC reference, vcm plus 0.25 V"),
    ("refn",  "in",    "DAC reference, vcm minus 0.25 V"),
    ("vcm",   "in",    "signal and output common mode"),
    ("vcmi",  "in",    "summing-node common mode"),
    ("ibias", "in",    "bias reference current"),
    ("ck1",   "in",    "phase 1"),
    ("ck1d",  "in",    "delayed phase 1"),
    ("ck2",   "in",    "phase 2"),
    ("ck2d",  "in",    "delayed phase 2"),
    ("ck1b",  "in",    "phase 1, complement"),
    ("ck1db", "in",    "delayed phase 1, complement"),
    ("ck2b",  "in",    "phase 2, complement"),
    ("ck2db", "in",    "delayed phase 2, complement"),
    ("ck2p",  "in",    "delayed phase 2 gated by the decision"),
    ("ck2n",  "in",    "delayed phase 2 gated by the inverse decision"),
    ("ck2pb", "in",    "gated phase 2 of the decision, complement"),
    ("ck2nb", "in",    "gated phase 2 of the inverse decision, complement"),
    ("vdd",   "inout", "supply, 1.8 V"),
    ("vss",   "inout", "ground"),
)

PORTS      = tuple(name for name, _, _ in PORT_TABLE)
DIRECTIONS = {name: direction for name, direction, _ in PORT_TABLE}

# ---------------------------------------------------------------- OTA instance
# pin of hpf1_ota, net of hpf1
OTA_CONNECTIONS = {
    "inp":   "sump",
    "inn":   "sumn",
    "outp":  "outp",
    "outn":  "outn",
    "vcm":   "vcm",
    "ibias": "ibias",
    "ck1":   "ck1",
    "ck1b":  "ck1b",
    "ck2":   "ck2",
    "ck2b":  "ck2b",
    "vdd":   "vdd",
    "vss":   "vss",
}


@dataclass(frozen=True)
class Settings:
    vcm:           float
    vcmi:          float
    edge_ns:       float
    nonoverlap_ns: float
    delay_ns:      float

    @property
    def dead_ns(self) -> float:
        return 2 * self.edge_ns + self.nonoverlap_ns + self.delay_ns


# ---------------------------------------------------------------- device table
# Switch names give the channel, the switch and the half: MNREFP_N is the NMOS
# to refp in the n half. The p half integrates onto outp through sumn.
#
# name, size key, drain, gate, source, body, sheet group
SWITCH_TABLE = (
    # p half plates
    ("MNVCMI_P",  "plate_vcmi", "topp", "ck1",   "vcmi", "vss", "p_plate"),
    ("MNSUM_P",   "plate_sum",  "topp", "ck2",   "sumn", "vss", "p_plate"),

    # p half input and references
    ("MNIN_P",    "input_n",    "csp",  "ck1d",  "inp",  "vss", "p_input"),
    ("MPIN_P",    "input_p",    "csp",  "ck1db", "inp",  "vdd", "p_input"),
    ("MNREFP_P",  "ref_n",      "csp",  "ck2p",  "refp", "vss", "p_reference"),
    ("MPREFP_P",  "ref_p",      "csp",  "ck2pb", "refp", "vdd", "p_reference"),
    ("MNREFN_P",  "ref_n",      "csp",  "ck2n",  "refn", "vss", "p_reference"),
    ("MPREFN_P",  "ref_p",      "csp",  "ck2nb", "refn", "vdd", "p_reference"),

    # p half Cr, sampling the opposite output
    ("MNCROSS_P", "cross_n",    "crp",  "ck1d",  "outn", "vss", "p_cross"),
    ("MPCROSS_P", "cross_p",    "crp",  "ck1db", "outn", "vdd", "p_cross"),
    ("MNCM_P",    "common_n",   "crp",  "ck2d",  "vcm",  "vss", "p_common"),
    ("MPCM_P",    "common_p",   "crp",  "ck2db", "vcm",  "vdd", "p_common"),

    # n half plates
    ("MNVCMI_N",  "plate_vcmi", "topn", "ck1",   "vcmi", "vss", "n_plate"),
    ("MNSUM_N",   "plate_sum",  "topn", "ck2",   "sump", "vss", "n_plate"),

    # n half input and references, the decision gates swapped
    ("MNIN_N",    "input_n",    "csn",  "ck1d",  "inn",  "vss", "n_input"),
    ("MPIN_N",    "input_p",    "csn",  "ck1db", "inn",  "vdd", "n_input"),
    ("MNREFN_N",  "ref_n",      "csn",  "ck2p",  "refn", "vss", "n_reference"),
    ("MPREFN_N",  "ref_p",      "csn",  "ck2pb", "refn", "vdd", "n_reference"),
    ("MNREFP_N",  "ref_n",      "csn",  "ck2n",  "refp", "vss", "n_reference"),
    ("MPREFP_N",  "ref_p",      "csn",  "ck2nb", "refp", "vdd", "n_reference"),

    # n half Cr, sampling the opposite output
    ("MNCROSS_N", "cross_n",    "crn",  "ck1d",  "outp", "vss", "n_cross"),
    ("MPCROSS_N", "cross_p",    "crn",  "ck1db", "outp", "vdd", "n_cross"),
    ("MNCM_N",    "common_n",   "crn",  "ck2d",  "vcm",  "vss", "n_common"),
    ("MPCM_N",    "common_p",   "crn",  "ck2db", "vcm",  "vdd", "n_common"),
)

# name prefix, unit count key, top plate, bottom plate, sheet group
CAPACITOR_TABLE = (
    ("CIP", "ci", "sumn", "outp", "p_ci"),
    ("CSP", "cs", "topp", "csp",  "p_cs"),
    ("CRP", "cr", "topp", "crp",  "p_cr"),
    ("CIN", "ci", "sump", "outn", "n_ci"),
    ("CSN", "cs", "topn", "csn",  "n_cs"),
    ("CRN", "cr", "topn", "crn",  "n_cr"),
)


# ---------------------------------------------------------------- build
def _section(design: dict) -> dict:
    if "filter" not in design:
        raise KeyError("design holds no filter section")
    section = design["filter"]
    if not isinstance(section, dict):
        raise ValueError("design's filter section is no mapping")
    return section


def _table(section: dict, name: str) -> dict:
    if name not in section:
        raise KeyError(f"design's filter section holds no {name}")
    if not isinstance(section[name], dict):
        raise ValueError(f"design's filter {name} is no mapping")
    return section[name]


def settings(design: dict) -> Settings:
    section = _section(design)
    clock = _table(section, "clock")

    owner = "filter clock"
    values = Settings(
        vcm           = ota.positive(section, "vcm", "filter section"),
        vcmi          = ota.positive(section, "vcmi", "filter section"),
        edge_ns       = ota.positive(clock, "edge_ns", owner),
        nonoverlap_ns = ota.positive(clock, "nonoverlap_ns", owner),
        delay_ns      = ota.positive(clock, "delay_ns", owner),
    )
    if not values.dead_ns < PHASE_NS / 4:
        raise ValueError(f"{owner} spends 2 edge_ns + nonoverlap_ns + delay_ns = {values.dead_ns:g} ns "
                         f"of each phase, which is not under a quarter of {PHASE_NS:g} ns")
    return values


def devices(design: dict) -> tuple[list[Mos], list[Mim]]:
    section = _section(design)
    switches = _table(section, "switches")
    capacitors = _table(section, "capacitors")

    # switches
    mos = []
    for name, key, d, g, s, b, group in SWITCH_TABLE:
        owner = f"filter switch {key!r}"
        mos.append(ota.transistor(name, ota.entry(switches, key, owner), owner, (d, g, s, b), group))

    # capacitor units
    unit = ota.entry(capacitors, "unit", "filter unit capacitor")
    w = ota.positive(unit, "w", "filter unit capacitor")
    l = ota.positive(unit, "l", "filter unit capacitor")
    mim = []
    for prefix, key, top, bottom, group in CAPACITOR_TABLE:
        count = ota.whole(capacitors, key, "filter capacitor table")
        mim.extend(Mim(f"{prefix}{index}", w, l, top, bottom, group) for index in range(1, count + 1))
    return mos, mim


def nets(design: dict) -> list[str]:
    mos, mim = devices(design)
    names = set(PORTS) | set(OTA_CONNECTIONS.values())
    for m in mos:
        names.update((m.d, m.g, m.s, m.b))
    for c in mim:
        names.update((c.top, c.bottom))
    return sorted(names)
