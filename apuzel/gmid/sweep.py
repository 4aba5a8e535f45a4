# ------------------------------------------------------------------------
# sweep.py    ngspice decks and runs behind the device tables
# ------------------------------------------------------------------------

import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from apuzel import kit
from apuzel.gmid import raw


# ---------------------------------------------------------------- grid
def steps(start: float, stop: float, step: float) -> tuple:
    count = int(round((stop - start) / step)) + 1
    return tuple(round(start + i * step, 6) for i in range(count))


@dataclass(frozen=True)
class Grid:
    l:   tuple
    vgs: tuple
    vds: tuple
    vsb: tuple

    @property
    def shape(self) -> tuple:
        return (len(self.l), len(self.vsb), len(self.vds), len(self.vgs))


# Lengths reach into every bin of the kit's models from 0.15 to 4 um.
GRID = Grid(
    l   = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0),
    vgs = steps(0.0, 1.8, 0.025),
    vds = steps(0.0, 1.8, 0.05),
    vsb = steps(0.0, 0.8, 0.2),
)

# ---------------------------------------------------------------- devices
CHANNELS = {"nfet": kit.NFET, "pfet": kit.PFET}

# One finger as wide as the core devices' fingers, with half of an inner
# source and drain strip on each side, as the layout draws them.
FINGER_WIDTH = 5.0
STRIP        = (2 * kit.RULES["licon.11"] + kit.RULES["licon.1"]) / 2

# Operating-point parameters read from each device
PARAMETERS = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdb", "capbd",
              "cgso", "cgdo", "cgbo", "vth", "vdsat")

# Table quantities, per um of width except the voltages
PER_WIDTH  = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdb", "cjd", "sth", "sfl")
VOLTAGES   = ("vth", "vdsat")
QUANTITIES = PER_WIDTH + VOLTAGES

# Noise is read at one frequency, where the thermal part is white.
NOISE_FREQUENCY = 1e6

# ---------------------------------------------------------------- switches
SUPPLY      = 1.8
SIGNAL      = steps(0.0, 1.8, 0.01)
SWITCH_STEP = 1e-3

# flavour: nfet model, its length, pfet model, its length
# The kit's pfet_01v8_lvt starts at 0.35 um.
FLAVOURS = {
    "regular": (kit.NFET,     0.15, kit.PFET,     0.15),
    "lvt":     (kit.NFET_LVT, 0.15, kit.PFET_LVT, 0.35),
}
SWITCHES = ("nfet", "pfet", "tgate")

# ---------------------------------------------------------------- corners
TEMPERATURE_SUFFIX = {27: "", -40: "_cold", 125: "_hot"}


def corner_name(process: str, temp: int) -> str:
    if process not in kit.PROCESSES:
        raise ValueError(f"unknown process corner {process!r}")
    if temp not in TEMPERATURE_SUFFIX:
        raise ValueError(f"no table temperature {temp} C")
    return process + TEMPERATURE_SUFFIX[temp]


def corners() -> list[tuple[str, str, int]]:
    return [(corner_name(p, t), p, t) for p in kit.PROCESSES for t in kit.TEMPERATURES]


class SweepError(RuntimeError):
    pass


# ---------------------------------------------------------------- deck text
def _instance(name: str, d: str, g: str, s: str, b: str, model: str, l: float,
              width: float = FINGER_WIDTH) -> str:
    area = width * STRIP
    perimeter = width + 2 * STRIP
    return (f"x{name} {d} {g} {s} {b} {model} w={width:g} l={l:g} nf=1 "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def _switch(switch: str, flavour: str, a: str, b: str) -> list[str]:
    """A closed switch between nodes a and b, gates and bodies at the rails."""
    if switch not in SWITCHES or flavour not in FLAVOURS:
        raise ValueError(f"unknown switch {switch!r} of flavour {flavour!r}")
    nmodel, nl, pmodel, pl = FLAVOURS[flavour]
    lines = []
    if switch in ("nfet", "tgate"):
        lines.append(_instance(f"sn_{switch}_{flavour}", a, "sup", b, "0", nmodel, nl))
    if switch in ("pfet", "tgate"):
        lines.append(_instance(f"sp_{switch}_{flavour}", a, "0", b, "sup", pmodel, pl))
    return lines


def device_path(name: str, model: str) -> str:
    return f"m.x{name}.m{model}"


def table_device(channel: str, li: int, bi: int) -> str:
    return f"{channel[0]}{li}_{bi}"


def _header(title: str, process: str, temp: float, library: Path) -> list[str]:
    return [
        f"* {title}",
        f'.lib "{library}" {process}',
        f".temp {temp:g}",
        ".option itl1=500 itl2=200",
    ]


def _control(commands: list[str]) -> list[str]:
    """A control block on one thread that writes binary raw files."""
    head = ["", ".control", "set num_threads = 1", "set filetype = binary"]
    return head + commands + ["quit", ".endc", ".end"]


def _values(grid_values: tuple) -> str:
    return " ".join(f"{v:g}" for v in grid_values)


def _even(values: tuple, axis: str) -> float:
    step = values[1] - values[0] if len(values) > 1 else 0.0
    if step <= 0 or any(abs(b - a - step) > 1e-9 for a, b in zip(values, values[1:])):
        raise ValueError(f"the {axis} grid of a DC sweep must rise in equal steps, not {values}")
    return step


def table_deck(process: str, temp: float, library: Path, grid: Grid = GRID) -> str:
    vgs_step = _even(grid.vgs, "vgs")
    vds_step = _even(grid.vds, "vds")
    lines = _header(f"device tables {process} {temp:g} C", process, temp, library)

    # ---------------------------------------------------------- swept devices
    # Every source sits at 0 V. Each pfet sees the nfet's voltages reflected
    # through ground, and the two sense sources carry the drain currents to
    # the noise output.
    lines += [
        "",
        "vgs  gn   0    dc 0",
        "vds  d    0    dc 0 ac 1",
        "egp  gp   0    gn 0 -1",
        "vsp  dp   dpx  dc 0",
        "edp  dpx  0    d  0 -1",
        "hn   on   0    vds 1",
        "hp   op   0    vsp 1",
    ]
    for bi, vsb in enumerate(grid.vsb):
        lines.append(f"vbn{bi} bn{bi} 0 dc {-vsb:g}")
        lines.append(f"vbp{bi} bp{bi} 0 dc {vsb:g}")
    for bi in range(len(grid.vsb)):
        for li, l in enumerate(grid.l):
            lines.append(_instance(table_device("nfet", li, bi), "d", "gn", "0", f"bn{bi}", kit.NFET, l))
            lines.append(_instance(table_device("pfet", li, bi), "dp", "gp", "0", f"bp{bi}", kit.PFET, l))

    # ---------------------------------------------------------- switches
    # Each switch passes the signal to a node one step above it, and its
    # resistance is that step over the current of the step's source.
    lines += ["", f"vsup sup 0 dc {SUPPLY:g}", "vsig sig 0 dc 0"]
    for flavour in FLAVOURS:
        for switch in SWITCHES:
            node = f"s_{switch}_{flavour}"
            lines.append(f"vstep_{switch}_{flavour} {node} sig dc {SWITCH_STEP:g}")
            lines += _switch(switch, flavour, node, "sig")

    # ---------------------------------------------------------- saved parameters
    lines.append("")
    for bi in range(len(grid.vsb)):
        for li in range(len(grid.l)):
            for channel, model in CHANNELS.items():
                path = device_path(table_device(channel, li, bi), model)
                lines.append(".save " + " ".join(f"@{path}[{p}]" for p in PARAMETERS))

    # ---------------------------------------------------------- analyses
    vgs, vds = grid.vgs, grid.vds
    switch_currents = " ".join(f"vstep_{s}_{f}#branch" for f in FLAVOURS for s in SWITCHES)
    control = _control([
        "set appendwrite",
        "",
        f"dc vgs {vgs[0]:g} {vgs[-1]:g} {vgs_step:g} vds {vds[0]:g} {vds[-1]:g} {vds_step:g}",
        "write devices.raw",
        "destroy all",
        "",
        "* Saved parameters would displace the noise densities, and each costs a",
        "* device query at every point, so the saves end before the noise loop.",
        "delete all",
        f"foreach vd {_values(vds)}",
        "  alter vds dc = $vd",
        f"  foreach vg {_values(vgs)}",
        "    alter vgs dc = $vg",
        f"    noise v(on,op) vds lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g} 1",
        "    setplot noise1",
        "    let bias_vds = $vd",
        "    let bias_vgs = $vg",
        "    write noise.raw",
        "    destroy all",
        "  end",
        "end",
        "",
        f"save {switch_currents}",
        f"dc vsig {SIGNAL[0]:g} {SIGNAL[-1]:g} {SIGNAL[1] - SIGNAL[0]:g}",
        "write switches.raw",
    ])
    return "\n".join(lines + control) + "\n"


def point_deck(process: str, temp: float, library: Path, channel: str, l: float,
               vgs: float, vds: float, vsb: float) -> str:
    sign = 1 if channel == "nfet" else -1
    model = CHANNELS[channel]
    path = device_path("m0", model)
    lines = _header(f"device point {channel} {process} {temp:g} C", process, temp, library)
    lines += [
        "",
        f"vgs  g    0  dc {sign * vgs:g}",
        f"vds  d    0  dc {sign * vds:g} ac 1",
        f"vbs  b    0  dc {-sign * vsb:g}",
        "hn   out  0  vds 1",
        _instance("m0", "d", "g", "0", "b", model, l),
    ]
    lines += _control(
        ["op"]
        + [f"let p_{p} = @{path}[{p}]" for p in PARAMETERS]
        + [
            "write point_op.raw " + " ".join(f"p_{p}" for p in PARAMETERS),
            f"noise v(out) vds lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g} 1",
            "setplot noise1",
            "write point_noise.raw",
        ]
    )
    return "\n".join(lines) + "\n"


def switch_point_deck(process: str, temp: float, library: Path, switch: str, flavour: str,
                      level: float, current: float = 1e-6) -> str:
    lines = _header(f"switch point {switch} {flavour} {process} {temp:g} C", process, temp, library)
    lines += [
        "",
        f"vsup  sup  0    dc {SUPPLY:g}",
        f"vsig  sig  0    dc {level:g}",
        f"ipush 0    out  dc {current:g}",
    ]
    lines += _switch(switch, flavour, "out", "sig")
    lines += _control([
        "op",
        f"let ron_w = (v(out) - v(sig)) / {current:g} * {FINGER_WIDTH:g}",
        "write switch_point.raw ron_w",
    ])
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- ngspice
ERROR_MARKERS = ("Error", "error:", "aborted", "singular matrix", "Timestep too small",
                 "simulation(s) aborted")


def ngspice() -> str:
    path = shutil.which("ngspice")
    if path is None:
        raise SweepError("ngspice is not on PATH")
    return path


def run(deck: str, folder: Path, name: str, kit_name: str = kit.KIT_NAME) -> Path:
    """Run one deck in an emptied folder of its own, on one thread."""
    program = ngspice()
    init = kit.spice_init(kit_name).read_text()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(init)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        result = subprocess.run([program, "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SweepError(f"ngspice ended with code {result.returncode} on {path}, see {log}")
    for line in text.splitlines():
        if any(marker in line for marker in ERROR_MARKERS):
            raise SweepError(f"ngspice reported {line.strip()!r} on {path}, see {log}")
    return log


# ---------------------------------------------------------------- figures
def figures(values: dict, width: float = FINGER_WIDTH) -> dict:
    """Table quantities from operating-point parameters and noise densities."""
    # ngspice gives intrinsic transcapacitances, negative between two
    # terminals, and the overlap and junction parts on their own.
    return {
        "id":    np.abs(values["id"]) / width,
        "gm":    values["gm"] / width,
        "gds":   values["gds"] / width,
        "gmb":   values["gmbs"] / width,
        "cgg":   (values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]) / width,
        "cgs":   (-values["cgs"] + values["cgso"]) / width,
        "cgd":   (-values["cgd"] + values["cgdo"]) / width,
        "cdb":   (-values["cdb"] + values["capbd"]) / width,
        "cjd":   values["capbd"] / width,
        "sth":   values["sth"] / width,
        "sfl":   values["sfl"] / width,
        "vth":   np.abs(values["vth"]),
        "vdsat": np.abs(values["vdsat"]),
    }


def noise_split(plot: raw.Plot, path: str, source: str) -> tuple:
    """Thermal and flicker drain-current densities of one device, in A2/Hz."""
    total = _vector(plot, f"onoise.{path}", source)
    flicker = _vector(plot, f"onoise.{path}.1overf", source)
    # Each density is in V/rtHz through a sense of 1 Ohm, and the device's
    # total is the root sum of squares of its generators.
    return total ** 2 - flicker ** 2, flicker ** 2


def _vector(plot: raw.Plot, name: str, source: str) -> np.ndarray:
    # ngspice wraps a saved device current in i() and a voltage in v().
    for key in (name, f"i({name})", f"v({name})"):
        if key in plot:
            return plot[key]
    raise SweepError(f"{source} holds no {name}")


def _read(folder: Path, name: str) -> raw.Plot:
    try:
        return raw.read(folder / name)
    except raw.RawError as error:
        raise SweepError(str(error)) from None


def _check_sweep(vector, expected, source: str):
    vector = np.asarray(vector)
    if vector.shape != np.shape(expected) or not np.allclose(vector, expected, atol=1e-6):
        raise SweepError(f"{source} does not follow the table grid")


def _noise_points(folder: Path, grid: Grid) -> raw.Plot:
    """Every noise point of the table run as one plot, a row a point."""
    try:
        plots = raw.read_plots(folder / "noise.raw")
    except raw.RawError as error:
        raise SweepError(str(error)) from None
    nd, ng = len(grid.vds), len(grid.vgs)
    if len(plots) != nd * ng:
        raise SweepError(f"noise.raw holds {len(plots)} points where the grid has {nd * ng}")
    if any(plot.names != plots[0].names or len(plot.values) != 1 for plot in plots):
        raise SweepError("noise.raw points differ in their vectors")
    points = raw.Plot(plots[0].names, np.concatenate([plot.values for plot in plots]))
    bias = np.column_stack([_vector(points, "bias_vds", "noise.raw"),
                            _vector(points, "bias_vgs", "noise.raw")])
    _check_sweep(bias, [[vd, vg] for vd in grid.vds for vg in grid.vgs], "noise.raw")
    return points


def parse_tables(folder: Path, grid: Grid = GRID) -> dict:
    nl, nb, nd, ng = grid.shape
    devices = _read(folder, "devices.raw")
    _check_sweep(devices.get("v(v-sweep)", []), np.tile(grid.vgs, nd), "devices.raw")
    noise = _noise_points(folder, grid)

    tables = {}
    for channel, model in CHANNELS.items():
        block = {q: np.empty(grid.shape) for q in QUANTITIES}
        for li in range(nl):
            for bi in range(nb):
                path = device_path(table_device(channel, li, bi), model)
                values = {p: _vector(devices, f"@{path}[{p}]", "devices.raw").reshape(nd, ng)
                          for p in PARAMETERS}
                thermal, flicker = noise_split(noise, path, "noise.raw")
                values["sth"] = thermal.reshape(nd, ng)
                values["sfl"] = flicker.reshape(nd, ng)
                for q, array in figures(values).items():
                    block[q][li, bi] = array
        tables[channel] = block
    return tables


def parse_switches(folder: Path) -> dict:
    vectors = _read(folder, "switches.raw")
    _check_sweep(vectors.get("v(v-sweep)", []), np.array(SIGNAL), "switches.raw")
    out = {}
    for flavour in FLAVOURS:
        for switch in SWITCHES:
            current = np.abs(_vector(vectors, f"vstep_{switch}_{flavour}", "switches.raw"))
            if not np.all(current > 0):
                raise SweepError(f"the {flavour} {switch} switch passes no current at some signal level")
            out[f"{switch}.{flavour}"] = SWITCH_STEP / current * FINGER_WIDTH
    return out


def parse_point(folder: Path, channel: str) -> dict:
    op = _read(folder, "point_op.raw")
    values = {p: _vector(op, f"p_{p}", "point_op.raw") for p in PARAMETERS}
    path = device_path("m0", CHANNELS[channel])
    values["sth"], values["sfl"] = noise_split(_read(folder, "point_noise.raw"), path, "point_noise.raw")
    return {q: float(v[0]) for q, v in figures(values).items()}


# ---------------------------------------------------------------- runs
def measure_corner(process: str, temp: int, folder: Path, grid: Grid = GRID,
                   kit_name: str = kit.KIT_NAME) -> tuple[dict, dict]:
    """Device and switch tables of one corner and temperature."""
    library = kit.model_library(kit_name)
    run(table_deck(process, temp, library, grid), folder, "tables", kit_name)
    return parse_tables(folder, grid), parse_switches(folder)


def measure_point(process: str, temp: int, channel: str, l: float, vgs: float, vds: float,
                  vsb: float, folder: Path, kit_name: str = kit.KIT_NAME) -> dict:
    """Table quantities of one device at one bias, from an ngspice run of its own."""
    if channel not in CHANNELS:
        raise ValueError(f"unknown channel {channel!r}")
    library = kit.model_library(kit_name)
    run(point_deck(process, temp, library, channel, l, vgs, vds, vsb), folder, "point", kit_name)
    return parse_point(folder, channel)


def measure_switch(process: str, temp: int, switch: str, flavour: str, level: float,
                   folder: Path, current: float = 1e-6, kit_name: str = kit.KIT_NAME) -> float:
    """Ron times width of one switch at one signal level, forced by a current."""
    library = kit.model_library(kit_name)
    deck = switch_point_deck(process, temp, library, switch, flavour, level, current)
    run(deck, folder, "switch_point", kit_name)
    return float(_vector(_read(folder, "switch_point.raw"), "ron_w", "switch_point.raw")[0])
