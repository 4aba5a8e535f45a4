# ------------------------------------------------------------------------
# ota.py    device list of the folded-cascode OTA hpf1_ota
# ------------------------------------------------------------------------

import math
from dataclasses import dataclass

from apuzel import kit

CELL = "hpf1_ota"

PORTS = (
    "inp", "inn", "outp", "outn", "vcm", "ibias",
    "ck1", "ck1b", "ck2", "ck2b", "vdd", "vss",
)

MODELS = {
    "nfet_01v8":     kit.NFET,
    "pfet_01v8":     kit.PFET,
    "nfet_01v8_lvt": kit.NFET_LVT,
    "pfet_01v8_lvt": kit.PFET_LVT,
}


@dataclass(frozen=True)
class Mos:
    name:  str
    model: str
    w:     float
    l:     float
    nf:    int
    d:     str
    g:     str
    s:     str
    b:     str
    group: str

    @property
    def channel(self) -> str:
        return "p" if self.model.startswith("pfet") else "n"

    @property
    def total_width(self) -> float:
        return round(self.w * self.nf, 6)

    @property
    def kit_model(self) -> str:
        return MODELS[self.model]


@dataclass(frozen=True)
class Mim:
    name:   str
    w:      float
    l:      float
    top:    str
    bottom: str
    group:  str


# ---------------------------------------------------------------- device table
# name, size key, drain, gate, source, body, layout group
MOS_TABLE = (
    # core
    ("MTAIL",  "tail",     "tail",  "vbp",   "vdd",  "vdd",  "tail"),
    ("MINP",   "input",    "foldn", "inp",   "tail", "tail", "pair"),
    ("MINN",   "input",    "foldp", "inn",   "tail", "tail", "pair"),
    ("MPSP",   "psrc",     "srcp",  "vbp",   "vdd",  "vdd",  "ptop"),
    ("MPSN",   "psrc",     "srcn",  "vbp",   "vdd",  "vdd",  "ptop"),
    ("MPCP",   "pcas",     "outp",  "vbpc",  "srcp", "vdd",  "ptop"),
    ("MPCN",   "pcas",     "outn",  "vbpc",  "srcn", "vdd",  "ptop"),
    ("MNCP",   "ncas",     "outp",  "vbnc",  "foldp", "vss", "nbot"),
    ("MNCN",   "ncas",     "outn",  "vbnc",  "foldn", "vss", "nbot"),
    ("MSKP",   "sink",     "foldp", "cmc",   "vss",  "vss",  "nbot"),
    ("MSKN",   "sink",     "foldn", "cmc",   "vss",  "vss",  "nbot"),

    # wide-swing bias
    ("MB1C",   "bias_nc",  "ibias", "vbnc",  "nb1",  "vss",  "nbias"),
    ("MB1",    "bias_n",   "nb1",   "ibias", "vss",  "vss",  "nbias"),
    ("MB2C",   "bias_nc",  "vbp",   "vbnc",  "nb2",  "vss",  "nbias"),
    ("MB2",    "bias_n",   "nb2",   "ibias", "vss",  "vss",  "nbias"),
    ("MB5",    "bias_nd",  "vbnc",  "vbnc",  "vss",  "vss",  "nbias"),
    ("MB6",    "bias_n",   "vbpc",  "ibias", "vss",  "vss",  "nbias"),
    ("MB3",    "bias_p",   "pb3",   "vbp",   "vdd",  "vdd",  "pbias"),
    ("MB3C",   "bias_pc",  "vbp",   "vbpc",  "pb3",  "vdd",  "pbias"),
    ("MB4",    "bias_p",   "pb4",   "vbp",   "vdd",  "vdd",  "pbias"),
    ("MB4C",   "bias_pc",  "vbnc",  "vbpc",  "pb4",  "vdd",  "pbias"),
    ("MB7",    "bias_pd",  "vbpc",  "vbpc",  "vdd",  "vdd",  "pbias"),

    # start-up: pulls vbnc up while the reference branch takes no current and
    # ibias rises, and is off once ibias sits below vbnc
    ("MST",    "startup",  "vdd",   "ibias", "vbnc", "vss",  "nbias"),

    # switched-capacitor common-mode feedback
    ("MC1VN",  "switch_n", "cm1a",  "ck1",   "vcm",  "vss",  "cmfb_n"),
    ("MC1VP",  "switch_p", "cm1a",  "ck1b",  "vcm",  "vdd",  "cmfb_p"),
    ("MC1ON",  "switch_n", "cm1a",  "ck2",   "outp", "vss",  "cmfb_n"),
    ("MC1OP",  "switch_p", "cm1a",  "ck2b",  "outp", "vdd",  "cmfb_p"),
    ("MC1R",   "switch_n", "cm1b",  "ck1",   "ibias", "vss", "cmfb_n"),
    ("MC1C",   "switch_n", "cm1b",  "ck2",   "cmc",  "vss",  "cmfb_n"),
    ("MC2VN",  "switch_n", "cm2a",  "ck1",   "vcm",  "vss",  "cmfb_n"),
    ("MC2VP",  "switch_p", "cm2a",  "ck1b",  "vcm",  "vdd",  "cmfb_p"),
    ("MC2ON",  "switch_n", "cm2a",  "ck2",   "outn", "vss",  "cmfb_n"),
    ("MC2OP",  "switch_p", "cm2a",  "ck2b",  "outn", "vdd",  "cmfb_p"),
    ("MC2R",   "switch_n", "cm2b",  "ck1",   "ibias", "vss", "cmfb_n"),
    ("MC2C",   "switch_n", "cm2b",  "ck2",   "cmc",  "vss",  "cmfb_n"),
)

# name, size key, top plate, bottom plate
MIM_TABLE = (
    ("CC1", "sense",   "cmc",  "outp"),
    ("CC2", "sense",   "cmc",  "outn"),
    ("CM1", "refresh", "cm1b", "cm1a"),
    ("CM2", "refresh", "cm2b", "cm2a"),
)


# ---------------------------------------------------------------- build
def body_channel(body: str) -> str:
    # nfets sit on the p substrate, which is tied to vss. Every other body is an
    # n-well, the input pair's own well on tail included, so it holds pfets.
    return "n" if body == "vss" else "p"


def field(size: dict, name: str, owner: str):
    if name not in size:
        raise KeyError(f"{owner} gives no {name}")
    return size[name]


def positive(size: dict, name: str, owner: str) -> float:
    value = field(size, name, owner)
    try:
        number = float(value)
    except (TypeError, ValueError):
        number = math.nan
    if isinstance(value, bool) or not 0 < number < math.inf:
        raise ValueError(f"{owner} has {name} {value!r}, which is no positive number")
    return number


def whole(size: dict, name: str, owner: str) -> int:
    number = positive(size, name, owner)
    if not number.is_integer():
        raise ValueError(f"{owner} has {name} {size[name]!r}, which is no whole number")
    return int(number)


def _table(ota: dict, name: str) -> dict:
    if not isinstance(ota.get(name), dict):
        raise KeyError(f"design's OTA section holds no {name}")
    return ota[name]


def entry(table: dict, key: str, owner: str) -> dict:
    if key not in table:
        raise KeyError(f"design holds no size for {owner}")
    if not isinstance(table[key], dict):
        raise ValueError(f"{owner} is no mapping of sizes")
    return table[key]


def transistor(name: str, size: dict, owner: str, terminals: tuple, group: str) -> Mos:
    model = field(size, "model", owner)
    if not isinstance(model, str) or model not in MODELS:
        raise ValueError(f"{owner} has unknown model {model!r}")
    d, g, s, b = terminals
    device = Mos(name, model, positive(size, "w", owner), positive(size, "l", owner),
                 whole(size, "nf", owner), d, g, s, b, group)
    channel = body_channel(b)
    if device.channel != channel:
        raise ValueError(f"{owner} has {device.channel}-channel model {model!r}, but its "
                         f"device {name} sits on body {b!r}, which takes {channel}-channel models")
    return device


def devices(design: dict) -> tuple[list[Mos], list[Mim]]:
    ota = design["ota"]
    if not isinstance(ota, dict):
        raise ValueError("design's OTA section is no mapping")
    sizes = _table(ota, "devices")
    plates = _table(ota, "capacitors")

    # transistors
    mos = []
    for name, key, d, g, s, b, group in MOS_TABLE:
        owner = f"OTA device group {key!r}"
        mos.append(transistor(name, entry(sizes, key, owner), owner, (d, g, s, b), group))

    # capacitors
    mim = []
    for name, key, top, bottom in MIM_TABLE:
        owner = f"OTA capacitor {key!r}"
        plate = entry(plates, key, owner)
        mim.append(Mim(name, positive(plate, "w", owner), positive(plate, "l", owner),
                       top, bottom, "caps"))
    return mos, mim


def nets(design: dict) -> list[str]:
    mos, mim = devices(design)
    names = set(PORTS)
    for m in mos:
        names.update((m.d, m.g, m.s, m.b))
    for c in mim:
        names.update((c.top, c.bottom))
    return sorted(names)
