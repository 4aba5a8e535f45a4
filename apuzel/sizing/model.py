# ------------------------------------------------------------------------
# model.py    predicted figures of hpf1 at every corner
# ------------------------------------------------------------------------

import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from apuzel import filter as filter_cell
from apuzel import ota, spec
from apuzel.gmid import table
from apuzel.gmid.table import TableError, Tables
from apuzel.sim.coef import MIM_DENSITY, MIM_GROW
from apuzel.sim.step import MEASURED, OUTPUTS, cycles_for
from apuzel.sizing import bias, network

BOLTZMANN = 1.380649e-23

# ---------------------------------------------------------------- analyses
FREQUENCY = np.logspace(3, 11, 8 * 20 + 1)   # 1 kHz to 100 GHz, 20 points a decade
LOOP_BAND = np.logspace(5, 11, 6 * 40 + 1)

SWITCH_NOISE = 20      # kT/Cs of ideal switches, differential and input-referred
STEP         = 10e-12  # transient step of the nominal phases
LONG         = 10      # reference phases, in nominal phases, as the step bench runs them

# The schematic netlist gives its devices no drain and source areas, so it
# simulates without junctions, while the drawn and extracted devices have them.
VIEWS = {"schematic": False, "layout": True}

# Switch flavours of the tables, by model and length
FLAVOURS = {
    ("nfet_01v8", 0.15):     ("nfet", "regular"),
    ("pfet_01v8", 0.15):     ("pfet", "regular"),
    ("nfet_01v8_lvt", 0.15): ("nfet", "lvt"),
    ("pfet_01v8_lvt", 0.35): ("pfet", "lvt"),
}


class ModelError(ValueError):
    pass


# ---------------------------------------------------------------- conditions
@dataclass(frozen=True)
class Conditions:
    corner: str
    vdd:    float
    temp:   float
    fs:     float
    vref:   float
    cload:  float
    rload:  float

    @property
    def half(self) -> float:
        return 0.5 / self.fs


def conditions(corner: spec.Corner) -> Conditions:
    values = {}
    for key in ("fs", "vref", "cload", "rload"):
        value = corner.params.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ModelError(f"corner {corner.name!r} gives {key} = {value!r}, no positive number")
        values[key] = float(value)
    return Conditions(corner.name, corner.vdd, corner.temp, **values)


# ---------------------------------------------------------------- capacitors
def mim(size: dict, owner: str) -> float:
    w = ota.positive(size, "w", owner)
    l = ota.positive(size, "l", owner)
    return MIM_DENSITY * (w + MIM_GROW) * (l + MIM_GROW)


def unit_capacitance(design: dict) -> float:
    owner = "filter unit capacitor"
    return mim(ota.entry(filter_cell._table(filter_cell._section(design), "capacitors"), "unit", owner),
               owner)


def plate(design: dict, key: str) -> float:
    owner = f"OTA capacitor {key!r}"
    return mim(ota.entry(design["ota"]["capacitors"], key, owner), owner)


def capacitors(design: dict) -> dict:
    counts = filter_cell._table(filter_cell._section(design), "capacitors")
    unit = unit_capacitance(design)
    return {key: unit * ota.whole(counts, key, "filter capacitor table") for key in ("cs", "ci", "cr")}


# ---------------------------------------------------------------- switches
@dataclass(frozen=True)
class Gate:
    """The devices of one switch of a half, by the tables' channel and flavour."""
    parts: tuple    # (channel, flavour, total width, length)


def _part(size: dict, owner: str) -> tuple:
    model = ota.field(size, "model", owner)
    length = ota.positive(size, "l", owner)
    flavour = FLAVOURS.get((model, round(length, 6)))
    if flavour is None:
        raise ModelError(f"{owner} is {model} at L = {length:g} um, for which the switch tables "
                         f"hold no resistance")
    return (*flavour, ota.positive(size, "w", owner) * ota.whole(size, "nf", owner), length)


def gate(design: dict, *keys: str) -> Gate:
    switches = filter_cell._table(filter_cell._section(design), "switches")
    return Gate(tuple(_part(ota.entry(switches, key, f"filter switch {key!r}"), f"filter switch {key!r}")
                      for key in keys))


def ota_gate(design: dict, *keys: str) -> Gate:
    devices = design["ota"]["devices"]
    return Gate(tuple(_part(ota.entry(devices, key, f"OTA device group {key!r}"),
                            f"OTA device group {key!r}")
                      for key in keys))


def conductance(tables: Tables, switch: Gate) -> np.ndarray:
    """On-conductance over the tables' signal levels."""
    total = np.zeros_like(tables.signal)
    for channel, flavour, width, _ in switch.parts:
        total = total + width / tables.ron(channel, flavour)
    return total


def at_level(tables: Tables, values: np.ndarray, level: float) -> float:
    return float(np.interp(level, tables.signal, values))


def least(tables: Tables, values: np.ndarray, low: float, high: float) -> float:
    inside = (tables.signal >= low - 1e-9) & (tables.signal <= high + 1e-9)
    if not np.any(inside):
        raise ModelError(f"no switch table level lies from {low:g} to {high:g} V")
    return float(np.min(values[inside]))


def capacitance(tables: Tables, switch: Gate, level: float, on: bool, vdd: float,
                junctions: bool) -> float:
    """The switch's drain capacitance and gate overlap on one terminal, and half its channel when closed.

    The tables hold regular devices only, so the low-threshold ones take the
    regular device's capacitance per width at their own length.
    """
    total = 0.0
    for channel, _, width, length in switch.parts:
        reverse = level if channel == "nfet" else vdd - level
        point = tables.at_vgs(channel, length, 0.0, min(max(reverse, 0.0), vdd), 0.0)
        drain = point["cdb"] if junctions else point["cdb"] - point["cjd"]
        total += (drain + point["cgd"]) * width
        if on:
            drive = vdd - level if channel == "nfet" else level
            body = min(max(level if channel == "nfet" else vdd - level, 0.0), tables.grid.vsb[-1])
            channel_point = tables.at_vgs(channel, length, drive, 0.0, body)
            total += channel_point["cgg"] * width / 2
    return total


# ---------------------------------------------------------------- parts of a half
def elements(design: dict, tables: Tables, corner: Conditions, state: bias.Bias,
             worst: bool, junctions: bool) -> network.Elements:
    """Capacitors and switches of one half, at the common mode or at the worst level of the swing."""
    caps = capacitors(design)
    vcm, vcmi = state.nodes["out"], state.nodes["sum"]
    low, high = vcm - corner.vref / 2, vcm + corner.vref / 2
    cmc = state.devices["sink"].vgs

    vcmi_gate = gate(design, "plate_vcmi")
    sum_gate = gate(design, "plate_sum")
    input_gate = gate(design, "input_n", "input_p")
    reference_gate = gate(design, "ref_n", "ref_p")
    cross_gate = gate(design, "cross_n", "cross_p")
    common_gate = gate(design, "common_n", "common_p")
    cmfb_gate = ota_gate(design, "switch_n", "switch_p")
    cmfb_n = ota_gate(design, "switch_n")

    def on(switch: Gate, level: float, swing: tuple | None = None) -> float:
        values = conductance(tables, switch)
        if worst and swing is not None:
            return least(tables, values, *swing)
        return at_level(tables, values, level)

    reference = (on(reference_gate, low) + on(reference_gate, high)) / 2
    if worst:
        reference = min(on(reference_gate, low), on(reference_gate, high))

    def cap(switch: Gate, level: float, closed: bool) -> float:
        return capacitance(tables, switch, level, closed, corner.vdd, junctions)

    junction = {}
    for phase in (1, 2):
        one, two = phase == 1, phase == 2
        junction[phase] = {
            "out":     cap(cross_gate, vcm, one) + cap(cmfb_gate, vcm, two),
            "sum":     cap(sum_gate, vcmi, two),
            "top":     cap(sum_gate, vcmi, two) + cap(vcmi_gate, vcmi, one),
            "csb":     cap(input_gate, vcm, one) + 2 * cap(reference_gate, vcm, False)
                       + (cap(reference_gate, vcm, True) - cap(reference_gate, vcm, False)) * two,
            "crb":     cap(cross_gate, vcm, one) + cap(common_gate, vcm, two),
            "plate_a": cap(cmfb_gate, vcm, one) + cap(cmfb_gate, vcm, two),
            "plate_b": cap(cmfb_n, cmc, one) + cap(cmfb_n, cmc, two),
        }

    return network.Elements(
        cs=caps["cs"], ci=caps["ci"], cr=caps["cr"],
        cload=corner.cload, rload=corner.rload,
        sense=plate(design, "sense"), refresh=plate(design, "refresh"),
        vcmi_on=on(vcmi_gate, vcmi),
        sum_on=on(sum_gate, vcmi),
        input_on=on(input_gate, vcm, (low, high)),
        reference_on=reference,
        cross_on=on(cross_gate, vcm, (low, high)),
        common_on=on(common_gate, vcm),
        refresh_a=on(cmfb_gate, vcm),
        refresh_b=on(cmfb_n, cmc),
        junction=junction,
    )


# ---------------------------------------------------------------- OTA
def amplifier(state: bias.Bias, noise_hz: float, junctions: bool) -> network.Ota:
    """The OTA as a transconductance with its folding pole, from the device figures."""
    d = state.devices
    pair, sink, ncas, pcas, psrc = d["input"], d["sink"], d["ncas"], d["pcas"], d["psrc"]

    # folding node
    cascode = ncas.gm + ncas.gmb + ncas.gds
    loss = sink.gds + pair.gds
    fold = cascode / (cascode + loss)
    node = (pair.drain(junctions) + pair.cgd + sink.drain(junctions) + sink.cgd + ncas.cgs
            + ncas.source(junctions))
    tau = node / (cascode + loss)

    # output resistance of the two cascodes
    down = 1 / ncas.gds + (1 + (ncas.gm + ncas.gmb) / ncas.gds) / loss
    up = 1 / pcas.gds + (1 + (pcas.gm + pcas.gmb) / pcas.gds) / psrc.gds
    gout = 1 / down + 1 / up

    # Noise of the fold reaches the output like the pair's current, that of
    # the source nearly whole. Each half adds its own, so the differential
    # input-referred density is twice a half's.
    transfer = (pair.gm * fold) ** 2
    white = 2 * ((pair.sth + sink.sth) * fold ** 2 + psrc.sth) / transfer
    flicker = 2 * ((pair.sfl + sink.sfl) * fold ** 2 + psrc.sfl) / transfer
    return network.Ota(
        gm=pair.gm, fold=fold, tau=tau, gout=gout,
        cout=ncas.drain(junctions) + ncas.cgd + pcas.drain(junctions) + pcas.cgd,
        csum=pair.cgg, slew=state.branch,
        white=white, flicker=flicker * noise_hz,
    )


# ---------------------------------------------------------------- figures
@dataclass(frozen=True)
class Figures:
    a0_db:       float
    ugf1_mhz:    float
    pm1_deg:     float
    ugf2_mhz:    float
    pm2_deg:     float
    ugf_mhz:     float
    pm_deg:      float
    gbw_mhz:     float
    gm_ms:       float
    slew_v_us:   float
    settle_pct:  float
    noise_uv:    float
    switch_uv:   float
    ota_uv:      float
    supply_ua:   float
    gain:        float
    pole_error:  float
    qh:          float
    area_um2:    float


# Specification row of each predicted figure
ROWS = {
    "dc_gain":          "a0_db",
    "loop_ugf":         "ugf_mhz",
    "phase_margin":     "pm_deg",
    "slew":             "slew_v_us",
    "settling":         "settle_pct",
    "noise":            "noise_uv",
    "area":             "area_um2",
    "supply_current":   "supply_ua",
    "gain_coefficient": "gain",
    "pole_match":       "pole_error",
}


def loop(ota: network.Ota, parts: network.Elements, phase: int) -> tuple:
    circuit = network.build(ota, parts, phase)
    gain, amplifier_gain = network.loop_gain(circuit, LOOP_BAND)
    ugf, pm = network.unity(LOOP_BAND, gain, f"loop gain of phase {phase}")
    gbw, _ = network.unity(LOOP_BAND, amplifier_gain, f"OTA gain of phase {phase}")
    return ugf, pm, gbw


def load_capacitance(ota: network.Ota, parts: network.Elements) -> float:
    """Capacitance that a slewing output drives in phase 2."""
    junction = parts.junction[2]
    summing = ota.csum + junction["sum"] + junction["top"] + parts.cs + parts.cr
    return (ota.cout + parts.sense + junction["out"] + parts.cload + parts.refresh
            + parts.ci * summing / (parts.ci + summing))


def sampled_noise(ota: network.Ota, parts: network.Elements, corner: Conditions,
                  qh: float) -> tuple:
    """Switch and OTA noise referred to the input, the OTA's as 25 s2 + 8 s1."""
    density = ota.white + ota.flicker / FREQUENCY
    two = network.noise_transfer(network.build(ota, parts, 2), FREQUENCY, ota)
    one = network.noise_transfer(network.build(ota, parts, 1), FREQUENCY, ota)
    index = network.NODES.index
    z = two[:, index("out")] - (1 + qh) * two[:, index("sum")]
    b, r = parts.cs / parts.ci, parts.cr / parts.ci
    s2 = np.trapezoid(density * np.abs(z) ** 2, FREQUENCY) / (b + r) ** 2
    s1 = np.trapezoid(density * np.abs(one[:, index("load")]) ** 2, FREQUENCY)
    kt = BOLTZMANN * (corner.temp + 273.15)
    switches = SWITCH_NOISE * kt / parts.cs
    amplifier_part = ((b + r) ** 2 * s2 + 2 * s1) / b ** 2
    return math.sqrt(switches), math.sqrt(amplifier_part)


def settling(ota: network.Ota, parts: network.Elements, corner: Conditions, dead: float) -> float:
    """Largest error of the step bench's transfers, % of full scale.

    Each transfer runs from a settled output, once with nominal phases and
    once with both of its phases ten times as long, and the outputs are
    compared at the end of the transfer and of the following phase 1, as the
    bench reads them. The output current clips at the branch current.
    """
    on = corner.half - dead
    if not on > 0:
        raise ModelError(f"the clock leaves no time in a phase of {corner.half * 1e9:g} ns")
    short = int(round(on / STEP))
    steppers = {(phase, length): network.stepper(network.build(ota, parts, phase),
                                                 on * length / short, ota.slew)
                for phase in (1, 2) for length in (1, LONG)}

    def phase(state, which, length, level):
        source = "input" if which == 1 else "reference"
        return steppers[(which, length)].advance(state, {source: level}, short)

    out = network.NODES.index("out")
    vref = corner.vref
    cycles = cycles_for(OUTPUTS, vref)
    full_scale = 2 * vref
    worst = 0.0
    for transfer in MEASURED:
        previous = OUTPUTS[transfer - 1] * vref
        cycle = cycles[transfer]

        # a settled output at the previous level, from rest
        start = np.zeros(len(network.NODES))
        start = phase(start, 1, LONG, (2 * previous + vref) / 2)
        start = phase(start, 2, LONG, vref / 2)

        readings = {}
        for name, lengths in (("short", (1, 1, 1)), ("both", (LONG, LONG, LONG)), ("alone", (LONG, 1))):
            state = phase(start, 1, lengths[0], cycle.x / 2)
            state = phase(state, 2, lengths[1], cycle.y * vref / 2)
            ends = [2 * state[out]]
            if len(lengths) > 2:
                state = phase(state, 1, lengths[2], 0.0)
                ends.append(2 * state[out])
            readings[name] = ends
        errors = [a - b for a, b in zip(readings["short"], readings["both"])]
        errors.append(readings["alone"][0] - readings["both"][0])
        worst = max(worst, max(abs(e) for e in errors))
    return 100 * worst / full_scale


def corner_figures(design: dict, tables: Tables, corner: Conditions, area: float,
                   view: str = "layout") -> Figures:
    if view not in VIEWS:
        raise ModelError(f"no view {view!r}, only {', '.join(VIEWS)}")
    junctions = VIEWS[view]
    state = bias.solve(design, tables, corner.vdd)
    amplifier_macro = amplifier(state, float(tables.meta["noise_hz"]), junctions)
    common = elements(design, tables, corner, state, worst=False, junctions=junctions)
    swing = elements(design, tables, corner, state, worst=True, junctions=junctions)
    settings = filter_cell.settings(design)

    ugf1, pm1, _ = loop(amplifier_macro, common, 1)
    ugf2, pm2, gbw = loop(amplifier_macro, common, 2)

    # ratios, gain and pole of the charge balance
    b, r = common.cs / common.ci, common.cr / common.ci
    qh = (amplifier_macro.csum + common.junction[1]["sum"]) / common.ci
    q = (amplifier_macro.csum + common.junction[2]["sum"] + common.junction[2]["top"]) / common.ci
    a0 = amplifier_macro.a0
    gain = b * a0 / (a0 + 1 + r + b + q)
    pole = ((r - 1) * a0 - 1 - q) / (a0 + 1 + r + b + q)
    thesis = (a0 - 0.99) / (a0 + 3.51)

    switches, amplifier_noise = sampled_noise(amplifier_macro, common, corner, qh)
    slew = 2 * amplifier_macro.slew / load_capacitance(amplifier_macro, common)
    return Figures(
        a0_db=20 * math.log10(a0),
        ugf1_mhz=ugf1 / 1e6, pm1_deg=pm1, ugf2_mhz=ugf2 / 1e6, pm2_deg=pm2,
        ugf_mhz=min(ugf1, ugf2) / 1e6, pm_deg=min(pm1, pm2),
        gbw_mhz=gbw / 1e6,
        gm_ms=amplifier_macro.gm * 1e3,
        slew_v_us=slew / 1e6,
        settle_pct=settling(amplifier_macro, swing, corner, settings.dead_ns * 1e-9),
        noise_uv=1e6 * math.hypot(switches, amplifier_noise),
        switch_uv=1e6 * switches, ota_uv=1e6 * amplifier_noise,
        supply_ua=state.supply * 1e6,
        gain=gain, pole_error=pole - thesis, qh=qh,
        area_um2=area,
    )


# ---------------------------------------------------------------- prediction
@dataclass(frozen=True)
class Prediction:
    corners: dict           # corner name to Figures
    worst:   dict           # row name to its worst corner

    def figure(self, name: str) -> dict:
        return {corner: getattr(values, name) for corner, values in self.corners.items()}


def worst_corner(values: dict, minimum: float | None, maximum: float | None) -> str:
    """The corner nearest to failing a row: least for a lower bound, greatest for an upper."""
    if not values:
        raise ModelError("no corner to pick the worst of")
    for corner, value in values.items():
        if not math.isfinite(value):
            raise ModelError(f"corner {corner!r} has no finite value")
    if minimum is None and maximum is None:
        raise ModelError("a row without a bound has no worst corner")

    def margin(corner: str) -> float:
        value = values[corner]
        spare = []
        if minimum is not None:
            spare.append(value - minimum)
        if maximum is not None:
            spare.append(maximum - value)
        return min(spare)

    return min(values, key=margin)


def load_tables(names: list, folder: Path = table.TABLES) -> dict:
    loaded = {}
    for name in names:
        try:
            loaded[name] = table.load_corner(name, folder)
        except TableError as error:
            raise ModelError(str(error)) from None
    return loaded


def predict(design: dict, specification: spec.Specification, tables: dict,
            area: float, view: str = "layout") -> Prediction:
    corners = {}
    for corner in specification.corners:
        if corner.name not in tables:
            raise ModelError(f"no table for corner {corner.name!r}")
        try:
            corners[corner.name] = corner_figures(design, tables[corner.name], conditions(corner),
                                                  area, view)
        except (TableError, bias.BiasError, network.NetworkError) as error:
            raise ModelError(f"corner {corner.name}: {error}") from None
    worst = {}
    for row in specification.rows:
        if row.name not in ROWS:
            raise ModelError(f"the model predicts no figure for row {row.name!r}")
        figure = ROWS[row.name]
        values = {name: getattr(corners[name], figure) for name in row.corners}
        worst[row.name] = worst_corner(values, row.minimum, row.maximum)
    return Prediction(corners, worst)


FIELDS = tuple(f.name for f in fields(Figures))


# ---------------------------------------------------------------- table
# Printed figures: name, unit, format, and the row that judges it
PRINTED = (
    ("a0_db",      "dB",    "{:.2f}",  "dc_gain"),
    ("ugf_mhz",    "MHz",   "{:.1f}",  "loop_ugf"),
    ("ugf1_mhz",   "MHz",   "{:.1f}",  None),
    ("ugf2_mhz",   "MHz",   "{:.1f}",  None),
    ("pm_deg",     "deg",   "{:.1f}",  "phase_margin"),
    ("pm1_deg",    "deg",   "{:.1f}",  None),
    ("pm2_deg",    "deg",   "{:.1f}",  None),
    ("gbw_mhz",    "MHz",   "{:.0f}",  None),
    ("gm_ms",      "mS",    "{:.2f}",  None),
    ("slew_v_us",  "V/us",  "{:.1f}",  "slew"),
    ("settle_pct", "%",     "{:.4f}",  "settling"),
    ("noise_uv",   "uV",    "{:.1f}",  "noise"),
    ("switch_uv",  "uV",    "{:.1f}",  None),
    ("ota_uv",     "uV",    "{:.1f}",  None),
    ("supply_ua",  "uA",    "{:.0f}",  "supply_current"),
    ("gain",       "",      "{:.5f}",  "gain_coefficient"),
    ("pole_error", "",      "{:.2e}",  "pole_match"),
    ("qh",         "",      "{:.3f}",  None),
    ("area_um2",   "um2",   "{:.0f}",  "area"),
)


def table_text(prediction: Prediction) -> str:
    """One column a corner, the worst corner of each row marked with *."""
    corners = list(prediction.corners)
    rows = []
    for name, unit, form, row in PRINTED:
        cells = []
        for corner in corners:
            cell = form.format(getattr(prediction.corners[corner], name))
            if row is not None and prediction.worst.get(row) == corner:
                cell += "*"
            cells.append(cell)
        rows.append([name, unit, *cells])
    header = ["figure", "unit", *corners]
    widths = [max(len(line[i]) for line in [header, *rows]) for i in range(len(header))]
    lines = ["  ".join(text.ljust(width) if i < 2 else text.rjust(width)
                       for i, (text, width) in enumerate(zip(line, widths)))
             for line in [header, *rows]]
    return "\n".join(lines) + "\n"
