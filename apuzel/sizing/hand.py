# ------------------------------------------------------------------------
# hand.py    today's hand sizing of hpf1
# ------------------------------------------------------------------------

import copy
import math
from dataclasses import dataclass

from apuzel import filter as filter_cell
from apuzel import ota, spec
from apuzel.gmid.table import Tables
from apuzel.sizing import bias, model

# ---------------------------------------------------------------- rules
DC_GAIN_DB     = 45      # the thesis's least gain for this structure
GAIN_MARGIN_DB = 6
GBW_FS         = 5       # OTA GBW with its phase 2 load, in units of Fs
SLEW_FS        = 4       # slew in units of Fs Vref
SWITCH_KT      = 4       # switch noise in kT/Cs, taken as the whole noise row

# The array draws every capacitor about the common centre, which a single unit cannot share.
LEAST_UNITS = 2

# Device groups the rules size; every other group keeps its size
MIRRORS   = {"tail": "bias_p", "psrc": "bias_p", "sink": "bias_n"}
CASCODES  = ("pcas", "ncas")
SWITCHES  = ("plate_vcmi", "plate_sum", "input_n", "input_p", "ref_n", "ref_p", "cross_n",
             "cross_p", "common_n", "common_p")
PASSES    = 4


class HandError(ValueError):
    pass


@dataclass(frozen=True)
class Targets:
    cs_units: int
    gbw_hz:   float
    slew:     float      # V/s
    a0_db:    float
    load:     float      # phase 2 load of one output, F
    gm:       float
    tail:     float
    branch:   float


# ---------------------------------------------------------------- helpers
def _ratio(size: dict, reference: dict) -> float:
    return float(size["w"]) * int(size["nf"]) / (float(reference["w"]) * int(reference["nf"]))


def _fingers(total_width: float, finger: float, even: bool = False) -> int:
    count = max(1, math.ceil(total_width / finger - 1e-9))
    if even and count % 2:
        count += 1
    return count


def phase_two_load(design: dict, corner: model.Conditions, cin: float) -> float:
    """The hand load: cload, the CMFB plates and Ci in series with Cs, Cr and the pair."""
    caps = model.capacitors(design)
    summing = caps["cs"] + caps["cr"] + cin
    return (corner.cload + model.plate(design, "sense") + model.plate(design, "refresh")
            + caps["ci"] * summing / (caps["ci"] + summing))


# ---------------------------------------------------------------- method
def gain_db(design: dict, typical: Tables, vdd: float) -> float:
    macro = model.amplifier(bias.solve(design, typical, vdd), float(typical.meta["noise_hz"]), True)
    return 20 * math.log10(macro.a0)


def size(template: dict, specification: spec.Specification, typical: Tables) -> tuple:
    """The hand design and its targets, from the committed design and the tables at tt.

    Every device group keeps the current density, so the gm/ID, and the length
    that it has in the template. The rules set Cs, the pair's gm, the tail and
    branch currents and the widths that carry them. The switches follow Cs, so
    that each keeps the time constant that it has in the template.
    """
    corner = model.conditions(specification.corner("tt"))
    hottest = max(c.temp for c in specification.corners)
    noise_row = specification.row("noise").maximum
    settle_row = specification.row("settling").maximum
    if noise_row is None or settle_row is None:
        raise HandError("the noise and settling rows need an upper bound for the hand method")
    design = copy.deepcopy(template)
    design["origin"] = "hand method"
    devices = design["ota"]["devices"]
    section = filter_cell._section(design)
    counts = filter_cell._table(section, "capacitors")

    # Cs from 4kT/Cs at the hottest corner
    kt = model.BOLTZMANN * (hottest + 273.15)
    units = max(LEAST_UNITS,
                math.ceil(SWITCH_KT * kt / (noise_row * 1e-6) ** 2 / model.unit_capacitance(design)))
    scale = units / ota.whole(counts, "cs", "filter capacitor table")
    counts.update(cs=units, ci=2 * units, cr=4 * units)
    b = 0.5

    # GBW of 5 Fs, or the GBW whose tau = (3 + b)/(2 pi GBW) settles in the phase
    settings = filter_cell.settings(design)
    settle_time = corner.half - settings.dead_ns * 1e-9
    gbw = max(GBW_FS * corner.fs,
              (3 + b) * math.log(100 / settle_row) / (2 * math.pi * settle_time))
    slew = SLEW_FS * corner.fs * corner.vref

    # densities of the template at tt
    state = bias.solve(template, typical, corner.vdd)
    density = {name: device.id / device.w for name, device in state.devices.items()}
    cin_per_width = state.devices["input"].cgg / state.devices["input"].w
    reference = ota.positive(design["ota"], "ibias_ua", "OTA section") * 1e-6

    cin = state.devices["input"].cgg
    for _ in range(PASSES):
        load = phase_two_load(design, corner, cin)
        gm = 2 * math.pi * gbw * load
        pair_current = gm / (state.devices["input"].gm / state.devices["input"].id)
        tail = 2 * pair_current
        branch = slew * load / 2

        # pair
        finger = float(devices["input"]["w"])
        devices["input"]["nf"] = _fingers(pair_current / density["input"], finger, even=True)
        cin = cin_per_width * finger * devices["input"]["nf"]

        # mirrors: whole fingers of their reference's current each
        for name, current in (("tail", tail), ("psrc", branch)):
            unit = reference * _ratio({"w": devices[name]["w"], "nf": 1}, devices[MIRRORS[name]])
            devices[name]["nf"] = max(1, math.ceil(current / unit - 1e-9))
        tail_unit = reference * _ratio({"w": devices["tail"]["w"], "nf": 1}, devices["bias_p"])
        branch_unit = reference * _ratio({"w": devices["psrc"]["w"], "nf": 1}, devices["bias_p"])
        sink_unit = reference * _ratio({"w": devices["sink"]["w"], "nf": 1}, devices["bias_n"])
        needed = devices["tail"]["nf"] * tail_unit / 2 + devices["psrc"]["nf"] * branch_unit
        while abs(round(needed / sink_unit) * sink_unit - needed) > 1e-3 * needed:
            devices["psrc"]["nf"] += 1
            needed = devices["tail"]["nf"] * tail_unit / 2 + devices["psrc"]["nf"] * branch_unit
        devices["sink"]["nf"] = int(round(needed / sink_unit))

        # cascodes at the branch current
        actual_branch = devices["psrc"]["nf"] * branch_unit
        for name in CASCODES:
            devices[name]["nf"] = _fingers(actual_branch / density[name], float(devices[name]["w"]))

    # switches scale with Cs
    switches = filter_cell._table(section, "switches")
    for name in SWITCHES:
        switches[name]["nf"] = max(1, int(round(int(switches[name]["nf"]) * scale)))

    # DC gain of 45 dB with margin at tt: the cascodes grow longer at their gm/ID
    target = DC_GAIN_DB + GAIN_MARGIN_DB
    lengths = list(typical.grid.l)
    while True:
        a0_db = gain_db(design, typical, corner.vdd)
        if a0_db >= target:
            break
        longer = [l for l in lengths if l > float(devices["ncas"]["l"]) + 1e-9]
        if not longer:
            raise HandError(f"the hand design reaches {a0_db:.1f} dB at tt with the longest "
                            f"cascodes, under the {target:g} dB of its rule")
        for name in CASCODES:
            device = state.devices[name]
            point = typical.lookup(device.channel, longer[0], device.gm / device.id, device.vds,
                                   device.vsb)
            devices[name]["l"] = longer[0]
            devices[name]["nf"] = _fingers(actual_branch / point["id"], float(devices[name]["w"]))

    targets = Targets(units, gbw, slew, a0_db, load, gm, tail, branch)
    return design, targets


# ---------------------------------------------------------------- file
def _mapping(values: dict) -> str:
    return "{" + ", ".join(f"{key}: {_scalar(value)}" for key, value in values.items()) + "}"


def _scalar(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return f"{value:g}" if value != int(value) else f"{value:.1f}"
    return str(value)


def _table(name: str, entries: dict, indent: str) -> list:
    width = max(len(key) for key in entries) + 1
    lines = [f"{indent}{name}:"]
    for key, values in entries.items():
        label = f"{key}:"
        lines.append(f"{indent}  {label:<{width}} {_mapping(values)}")
    return lines


def text(design: dict, targets: Targets, source: str) -> str:
    """The hand design in the layout of the committed design file."""
    section = design["filter"]
    capacitors = section["capacitors"]
    lines = [
        "# ------------------------------------------------------------------------",
        "# hpf1_hand.yaml    hpf1 sized by today's hand method",
        "# ------------------------------------------------------------------------",
        f"# Generated by apuzel size --method hand from {source} and the gm/ID",
        "# tables at tt. Edits are overwritten.",
        "",
        f"origin: {design['origin']}",
        "",
        "# the method's own figures at tt",
        "hand:",
        f"  cs_units:  {targets.cs_units}",
        f"  gbw_mhz:   {targets.gbw_hz / 1e6:.2f}",
        f"  slew_v_us: {targets.slew / 1e6:.2f}",
        f"  a0_db:     {targets.a0_db:.2f}",
        f"  load_pf:   {targets.load * 1e12:.3f}",
        f"  gm_ms:     {targets.gm * 1e3:.3f}",
        f"  tail_ma:   {targets.tail * 1e3:.4f}",
        f"  branch_ma: {targets.branch * 1e3:.4f}",
        "",
        "ota:",
        f"  ibias_ua: {_scalar(design['ota']['ibias_ua'])}",
        "",
        *_table("devices", design["ota"]["devices"], "  "),
        "",
        *_table("capacitors", design["ota"]["capacitors"], "  "),
        "",
        "filter:",
        f"  vcm:  {_scalar(section['vcm'])}",
        f"  vcmi: {_scalar(section['vcmi'])}",
        f"  clock: {_mapping(section['clock'])}",
        "  capacitors:",
        f"    unit: {_mapping(capacitors['unit'])}",
        f"    cs: {capacitors['cs']}",
        f"    ci: {capacitors['ci']}",
        f"    cr: {capacitors['cr']}",
        *_table("switches", section["switches"], "  "),
    ]
    return "\n".join(lines) + "\n"
