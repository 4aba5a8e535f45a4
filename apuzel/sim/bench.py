# ------------------------------------------------------------------------
# bench.py    clocks, sources, holds and runs of the filter benches
# ------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from apuzel import design as design_file
from apuzel import filter as filter_cell
from apuzel import kit, ota, spec
from apuzel.gmid import raw
from apuzel.sim import netlist

# ---------------------------------------------------------------- constants
RAMP       = 10e-9    # power-up ramp of supplies and references
START      = 20e-9    # first clock edge
HOLD_L     = 1e9      # inductance of a hold, H
HOLD_LIMIT = 5.0      # outputs at a held point against the transient, mV
OPTIONS    = ".options reltol=1e-4 method=gear"
STEPS      = 50       # largest time step, in parts of a phase

# Output error that moves each held net, differential on the summing nodes and
# common mode on the CMFB node
DIFFERENCE = "v(outp)-v(outn)-v(target_p)+v(target_n)"
SERVO = {
    "sump": f"-0.25*({DIFFERENCE})",
    "sumn": f"0.25*({DIFFERENCE})",
    "cmc":  "0.5*(v(outp)+v(outn)-v(target_p)-v(target_n))",
}
SERVO_STEPS = 4

ERROR_MARKERS = ("Error", "error:", "Fatal", "doAnalyses", "aborted", "singular matrix",
                 "Timestep too small")


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- conditions
@dataclass(frozen=True)
class Conditions:
    corner:  str
    vdd:     float
    temp:    float
    fs:      float
    vref:    float
    cload:   float
    header:  Path
    netlist: Path
    folder:  Path

    @property
    def half(self) -> float:
        return 0.5 / self.fs


ENVIRONMENT = {
    "corner":  "SIGNOFF_CORNER",
    "vdd":     "SIGNOFF_VDD",
    "temp":    "SIGNOFF_TEMP",
    "fs":      "SIGNOFF_FS",
    "vref":    "SIGNOFF_VREF",
    "cload":   "SIGNOFF_CLOAD",
    "header":  "SIGNOFF_HEADER",
    "netlist": "SIGNOFF_NETLIST",
    "folder":  "SIGNOFF_DIR",
}


def from_environment(environment=os.environ) -> Conditions:
    values = {}
    for key, variable in ENVIRONMENT.items():
        text = environment.get(variable, "").strip()
        if not text:
            raise BenchError(f"{variable} is not set")
        values[key] = text
    for key in ("vdd", "temp", "fs", "vref", "cload"):
        try:
            values[key] = float(values[key])
        except ValueError:
            raise BenchError(f"{ENVIRONMENT[key]} = {values[key]!r} is no number") from None
    for key in ("header", "netlist"):
        values[key] = Path(values[key])
        if not values[key].is_file():
            raise BenchError(f"{ENVIRONMENT[key]} names no file: {values[key]}")
    values["folder"] = Path(values["folder"])
    return Conditions(**values)


def for_corner(name: str, netlist_path: Path, folder: Path, limits: Path = spec.LIMITS) -> Conditions:
    """Conditions of one corner of the limits file, with a header like signoff's."""
    corner = spec.load(limits).corner(name)

    # ngspice runs inside the folder, so every path that a deck names is absolute
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join([
        f"* {name}",
        f".lib {kit.model_library()} {corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        *(f".param {key}={value:g}" for key, value in corner.params.items()),
    ]) + "\n")
    params = corner.params
    return Conditions(name, corner.vdd, corner.temp, params["fs"], params["vref"], params["cload"],
                      header, Path(netlist_path).resolve(), folder)


# ---------------------------------------------------------------- operating values
@dataclass(frozen=True)
class Operating:
    vcm:        float
    vcmi:       float
    ibias:      float
    edge:       float
    nonoverlap: float
    delay:      float


def operating(design: dict) -> Operating:
    settings = filter_cell.settings(design)
    reference = ota.positive(design["ota"], "ibias_ua", "OTA section")
    return Operating(settings.vcm, settings.vcmi, reference * 1e-6, settings.edge_ns * 1e-9,
                     settings.nonoverlap_ns * 1e-9, settings.delay_ns * 1e-9)


def load_operating(path: Path = design_file.DESIGN) -> Operating:
    return operating(design_file.load(path))


# ---------------------------------------------------------------- clock schedule
@dataclass(frozen=True)
class Cycle:
    x:      float          # differential input sampled in phase 1
    y:      int            # decision applied in phase 2
    phase1: float = 1.0    # lengths in nominal phases
    phase2: float = 1.0    # 0 ends a run after the phase 1 of its last cycle


@dataclass
class Schedule:
    """Phases of the clocked run. A resumed run has no ramp and starts with phase 1."""

    cycles:    list
    half:      float
    operating: Operating
    start:     float = START
    ramp:      float = RAMP
    starts:    list = field(init=False)

    def __post_init__(self):
        last = len(self.cycles) - 1
        for index, cycle in enumerate(self.cycles):
            if cycle.y not in (-1, 1):
                raise BenchError(f"cycle {index}: decision {cycle.y!r} is neither +1 nor -1")
            ended = index == last and cycle.phase2 == 0
            if cycle.phase1 < 1 or (cycle.phase2 < 1 and not ended):
                raise BenchError(f"cycle {index}: a phase is shorter than nominal")
        if self.ramp > 0 and self.start <= self.ramp:
            raise BenchError("the first clock edge lies inside the power-up ramp")
        self.starts = []
        time = self.start
        for cycle in self.cycles:
            self.starts.append((time, time + cycle.phase1 * self.half))
            time += (cycle.phase1 + cycle.phase2) * self.half
        self.stop = time

    # phase windows and sample instants
    def phase(self, index: int, which: int) -> tuple:
        first, second = self.starts[index]
        if which == 1:
            return first, second
        end = self.starts[index + 1][0] if index + 1 < len(self.starts) else self.stop
        return second, end

    def sample(self, index: int, which: int) -> float:
        """The instant that the early clock of the phase begins to open."""
        begin, end = self.phase(index, which)
        if end <= begin:
            raise BenchError(f"cycle {index} has no phase {which}")
        clock = self.operating
        return end - clock.nonoverlap - clock.edge - clock.delay

    # waveforms
    def _pulses(self, windows: list, delayed: bool, high: float) -> list:
        clock = self.operating
        points = [(0.0, 0.0)]
        for begin, end in windows:
            if end <= begin:
                continue
            rise = begin + (clock.delay if delayed else 0.0)
            fall = end - clock.nonoverlap - clock.edge - (0.0 if delayed else clock.delay)
            points += [(rise, 0.0), (rise + clock.edge, high), (fall, high), (fall + clock.edge, 0.0)]
        return points

    def clocks(self, high: float) -> dict:
        count = len(self.cycles)
        phase1 = [self.phase(n, 1) for n in range(count)]
        phase2 = [self.phase(n, 2) for n in range(count)]
        plus = [self.phase(n, 2) for n in range(count) if self.cycles[n].y > 0]
        minus = [self.phase(n, 2) for n in range(count) if self.cycles[n].y < 0]
        return {
            "ck1":  self._pulses(phase1, False, high),
            "ck1d": self._pulses(phase1, True, high),
            "ck2":  self._pulses(phase2, False, high),
            "ck2d": self._pulses(phase2, True, high),
            "ck2p": self._pulses(plus, True, high),
            "ck2n": self._pulses(minus, True, high),
        }

    def inputs(self, vcm: float) -> tuple:
        """inp and inn, each changing while the input switches are open."""
        positive = self.rising(vcm + self.cycles[0].x / 2)
        negative = self.rising(vcm - self.cycles[0].x / 2)
        for index in range(1, len(self.cycles)):
            change = self.phase(index - 1, 2)[0] + self.operating.delay
            for points, sign in ((positive, 1), (negative, -1)):
                points += [(change, points[-1][1]),
                           (change + self.operating.edge, vcm + sign * self.cycles[index].x / 2)]
        return positive, negative

    def rising(self, level: float) -> list:
        if self.ramp > 0:
            return [(0.0, 0.0), (self.ramp, level)]
        return [(0.0, level)]

    def held_levels(self, index: int, which: int, high: float) -> dict:
        """Static clock levels of one phase, and the inputs of that cycle."""
        cycle = self.cycles[index]
        one = high if which == 1 else 0.0
        two = high if which == 2 else 0.0
        levels = {"ck1": one, "ck1d": one, "ck2": two, "ck2d": two,
                  "ck2p": two if cycle.y > 0 else 0.0, "ck2n": two if cycle.y < 0 else 0.0}
        for name in list(levels):
            levels[name + "b"] = high - levels[name]
        levels["inp"] = self.operating.vcm + cycle.x / 2
        levels["inn"] = self.operating.vcm - cycle.x / 2
        return levels


def pwl(points: list) -> str:
    pairs = []
    last = -1.0
    for time, value in points:
        if time < last - 1e-18:
            raise BenchError(f"waveform goes back in time at {time:g} s")
        time = max(time, last + 1e-13) if pairs else time
        pairs.append(f"{time:.6e} {value:.6g}")
        last = time
    lines = []
    for start in range(0, len(pairs), 6):
        lines.append("+ " + "  ".join(pairs[start:start + 6]))
    return "pwl(\n" + "\n".join(lines) + " )"


def complement(points: list, high: float, plan: Schedule) -> list:
    return plan.rising(high) + [(time, high - value) for time, value in points[1:]]


# ---------------------------------------------------------------- deck
def net(name: str, copy: str) -> str:
    """A top-level net of one copy of the filter."""
    if name == "0" or not copy:
        return name
    return f"{name}_{copy}"


def instance(copy: str) -> str:
    return f"xdut_{copy}" if copy else "xdut"


@dataclass
class Deck:
    """One circuit of one or more copies of hpf1, each with its own sources."""

    conditions: Conditions
    copies:     dict                  # copy name to its schedule, "" for a single copy
    probes:     bool = False
    inputs:     bool = False          # sources in series with the OTA inputs
    extra:      list = field(default_factory=list)    # more lines of the circuit
    held:       dict = field(default_factory=dict)
    initial:    dict = field(default_factory=dict)    # copy name to its node voltages

    def sources(self, copy: str, plan: Schedule) -> list[str]:
        c = self.conditions
        o = plan.operating

        def n(name: str) -> str:
            return net(name, copy)

        def level(value: float) -> str:
            if plan.ramp > 0:
                return f"dc {value:.9g} pwl(0 0 {plan.ramp:g} {value:.9g})"
            return f"dc {value:.9g}"

        lines = [
            f"* supplies and references{' of ' + copy if copy else ''}",
            f"v{n('dd')}   {n('vdd')}   0  {level(c.vdd)}",
            f"v{n('sup')}  {n('vsup')}  0  {level(c.vdd)}",
            f"i{n('ref')}  {n('vsup')}  {n('ibias')}  {level(o.ibias)}",
            f"v{n('vcm')}  {n('vcm')}   0  {level(o.vcm)}",
            f"v{n('vcmi')} {n('vcmi')}  0  {level(o.vcmi)}",
            f"v{n('refp')} {n('refp')}  0  {level(o.vcm + c.vref / 2)}",
            f"v{n('refn')} {n('refn')}  0  {level(o.vcm - c.vref / 2)}",
            f"c{n('lp')}   {n('outp')}  0  {c.cload:g}",
            f"c{n('ln')}   {n('outn')}  0  {c.cload:g}",
        ]
        positive, negative = plan.inputs(o.vcm)
        lines.append(f"v{n('inp')}  {n('inp')}  0  dc {positive[-1][1]:g} {pwl(positive)}")
        lines.append(f"v{n('inn')}  {n('inn')}  0  dc {negative[-1][1]:g} {pwl(negative)}")
        for name, points in plan.clocks(c.vdd).items():
            lines.append(f"v{n(name)} {n(name)} 0 dc 0 {pwl(points)}")
            lines.append(f"v{n(name + 'b')} {n(name + 'b')} 0 dc {c.vdd:g} "
                         f"{pwl(complement(points, c.vdd, plan))}")
        return lines

    def holds(self) -> list[str]:
        lines = [
            "",
            "* holds: a 1e9 H inductor is stiff at DC and open in the transient and in AC.",
            "* While vservo is 1, each source follows the output error with about unit gain,",
            "* and repeated operating points bring the outputs to their targets.",
            "vservo   servo    0  dc 0",
            "vtarget_p target_p 0  dc 0",
            "vtarget_n target_n 0  dc 0",
        ]
        for key, name in self.held.items():
            lines += [
                f"lhold_{key} {name} hold_{key} {HOLD_L:g}",
                f"bhold_{key} hold_{key} 0 v = 'v(zero_{key}) + v(servo)*({SERVO[key]})'",
                f"vzero_{key} zero_{key} 0 dc 0",
            ]
        return lines

    def probe_sources(self) -> list[str]:
        lines = ["", "* loop probes, a zero voltage source and a current source into the forward side"]
        for output in ("outp", "outn"):
            sign = "p" if output == "outp" else "n"
            ci = netlist.PREFIX + "ci_" + output
            ota = netlist.PREFIX + "ota_" + output
            lines += [
                f"vpa_{sign} {ci} {output} dc 0 ac 0",
                f"ipa_{sign} 0 {ci} dc 0 ac 0",
                f"vpb_{sign} {output} {ota} dc 0 ac 0",
                f"ipb_{sign} 0 {output} dc 0 ac 0",
            ]
        return lines

    def input_sources(self) -> list[str]:
        lines = ["", "* sources in series with the OTA inputs, and currents into the outputs"]
        for summing in ("sump", "sumn"):
            lines.append(f"vin_{summing} {netlist.PREFIX}in_{summing} {summing} dc 0 ac 0")
        for output in ("outp", "outn"):
            lines.append(f"iout_{output} 0 {output} dc 0 ac 0")
        return lines

    def initial_conditions(self, copy: str) -> list[str]:
        # Nodes that a voltage source drives take no .ic, which would fight it.
        driven = {"vsup", *filter_cell.PORTS} - {"outp", "outn", "ibias"}
        lines = []
        for node, value in self.initial[copy].items():
            if node in driven:
                continue
            if node.startswith("xdut."):
                name = instance(copy) + node[len("xdut"):]
            elif "." in node:
                continue
            else:
                name = net(node, copy)
            lines.append(f".ic v({name})={value:.12g}")
        return lines

    def text(self, title: str, control: list[str]) -> str:
        c = self.conditions
        lines = [
            f"* {title}",
            f".include {c.header}",
            f".include {self.netlist_copy}",
            OPTIONS,
        ]
        for copy, plan in self.copies.items():
            ports = [net("0" if port == "vss" else port, copy) for port in filter_cell.PORTS]
            lines += ["", f"{instance(copy)} {' '.join(ports)} {netlist.FILTER}", *self.sources(copy, plan)]
            if copy in self.initial:
                lines += self.initial_conditions(copy)
        if self.held:
            lines += self.holds()
        if self.probes:
            lines += self.probe_sources()
        if self.inputs:
            lines += self.input_sources()
        lines += self.extra
        lines += ["", ".control", *control, ".endc", ".end"]
        return "\n".join(lines) + "\n"

    @property
    def netlist_copy(self) -> Path:
        return self.conditions.folder / "filter.spice"

    def prepare_netlist(self, hold: bool) -> dict:
        """The netlist with probe breaks, and with its held nets made global where held."""
        held = netlist.prepare(self.conditions.netlist, self.netlist_copy, self.probes, hold, self.inputs)
        self.held = held if hold else {}
        return held


# ---------------------------------------------------------------- runs
def ngspice() -> str:
    program = shutil.which("ngspice")
    if program is None:
        raise BenchError("ngspice is not on PATH")
    return program


def run(deck: str, folder: Path, name: str) -> str:
    """One ngspice run on one thread in the given folder; its log."""
    program = ngspice()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = kit.spice_init().read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run([program, "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=environment)
    log = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice ended with code {done.returncode} on {path}")
    for line in log.splitlines():
        if any(marker in line for marker in ERROR_MARKERS):
            raise BenchError(f"ngspice reported {line.strip()!r} on {path}")
    return log


def deck_run(deck: Path, netlist_path: Path, corner: spec.Corner, folder: Path) -> str:
    """A plain deck at one corner, with the header that signoff puts after its title; the log."""
    title, *rest = Path(deck).read_text().splitlines()
    header = [
        f".lib {kit.model_library()} {corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        *(f".param {key}={value:g}" for key, value in corner.params.items()),
        f".include {Path(netlist_path).resolve()}",
    ]
    return run("\n".join([title, *header, *rest]) + "\n", folder, Path(deck).stem)


def waveform(path: Path, names: tuple) -> dict:
    plot = raw.read(path)
    missing = [name for name in names if name not in plot]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    return {name: np.real(plot[name]) if not np.iscomplexobj(plot[name]) else plot[name]
            for name in (*names, plot.names[0])}


def state(path: Path, instant: float | None = None) -> dict:
    """Node voltages at an instant of a run, its last point by default, for a resumed run."""
    plot = raw.read(path)
    times = np.real(plot[plot.names[0]])
    values = {}
    for name in plot.names[1:]:
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if "#" in node:
            continue
        trace = np.real(plot[name])
        values[node] = float(trace[-1]) if instant is None else at(times, trace, instant)
    if not values:
        raise BenchError(f"{path} holds no node voltage")
    return values


def at(times: np.ndarray, values: np.ndarray, instant: float) -> float:
    if not times[0] <= instant <= times[-1]:
        raise BenchError(f"{instant:g} s lies outside the run's {times[0]:g} to {times[-1]:g} s")
    return float(np.interp(instant, times, values))


def hold_error(transient: dict, held: dict) -> float:
    """Largest move at the held point against the transient, in mV.

    The outputs count as differential and common mode, every other net on its
    own, so that a servo that had to move a held net far is seen as well.
    """
    if set(transient) != set(held) or not {"outp", "outn"} <= set(held):
        raise BenchError(f"hold check: the transient gives {sorted(transient)}, "
                         f"the held point {sorted(held)}")
    for source in (transient, held):
        if not all(np.isfinite(value) for value in source.values()):
            raise BenchError("hold check: a value is not finite")
    moves = [
        (held["outp"] - held["outn"]) - (transient["outp"] - transient["outn"]),
        (held["outp"] + held["outn"]) / 2 - (transient["outp"] + transient["outn"]) / 2,
    ]
    moves += [held[name] - transient[name] for name in held if name not in ("outp", "outn")]
    return 1e3 * max(abs(move) for move in moves)


def hold_control(levels: dict, held: dict, tag) -> list[str]:
    """Control lines of a static phase: servo to the transient's outputs, then the frozen point.

    The transient's values must stand in the variables t<tag>_outp, t<tag>_outn
    and h<tag>_<key> of every held net.
    """
    lines = [f"alter v{name} dc = {value:.9g}" for name, value in levels.items()]
    lines += [f"alter vtarget_p dc = $t{tag}_outp", f"alter vtarget_n dc = $t{tag}_outn"]
    lines += [f"alter vzero_{key} dc = $h{tag}_{key}" for key in held]
    lines += ["alter vservo dc = 1", "op", f"repeat {SERVO_STEPS}"]
    follow = []
    for key, name in held.items():
        follow += [f"  let next = v({name})", f"  alter vzero_{key} dc = next"]
    lines += follow + ["  op", "end"]
    lines += [line.strip() for line in follow]
    lines += ["alter vservo dc = 0", "op"]
    return lines


def transient_lines(plan: Schedule, held: dict, raw: str) -> list[str]:
    """Control lines of the clocked transient from power-up, writing the outputs and held nets."""
    step = plan.half / STEPS
    vectors = " ".join(f"v({name})" for name in held.values())
    return [
        "set filetype = binary",
        f"tran {step:.6e} {plan.stop:.6e} 0 {step:.6e} uic",
        f"write {raw} v(outp) v(outn) {vectors}",
    ]


def transient_values(held: dict, tag, instant: float) -> list[str]:
    """Control lines that keep the outputs and held nets at an instant of the transient."""
    lines = []
    for key, name in held.items():
        lines += [f"meas tran h{tag}_{key} find v({name}) at={instant:.9e}",
                  f"set h{tag}_{key} = \"$&h{tag}_{key}\""]
    for output in ("outp", "outn"):
        lines += [f"meas tran t{tag}_{output} find v({output}) at={instant:.9e}",
                  f"set t{tag}_{output} = \"$&t{tag}_{output}\""]
    return lines


def held_point_error(transient_path: Path, point_path: Path, instant: float, held: dict) -> float:
    """Outputs and hold sources at a frozen held point against the transient, in mV.

    A hold source, not its net, is compared, since a hold that leaks shows as a
    source that the servo had to move away from its net.
    """
    names = ("outp", "outn", *held.values())
    transient = waveform(transient_path, tuple(f"v({name})" for name in names))
    times = np.real(transient["time"])
    during = {name: at(times, np.real(transient[f"v({name})"]), instant) for name in names}
    sources = {"outp": "outp", "outn": "outn", **{name: f"hold_{key}" for key, name in held.items()}}
    point = waveform(point_path, tuple(f"v({node})" for node in sources.values()))
    frozen = {name: float(np.real(point[f"v({node})"][0])) for name, node in sources.items()}
    return hold_error(during, frozen)


def check_hold(error_mv: float, where: str):
    if not error_mv <= HOLD_LIMIT:
        raise BenchError(f"held point of {where} moved the outputs by {error_mv:.3g} mV, "
                         f"more than {HOLD_LIMIT:g} mV")


def report(prefix: str, figures: dict):
    """Figures as signoff reads them; a figure of several values prints a line for each."""
    for name, value in figures.items():
        for item in (value if isinstance(value, (list, tuple)) else (value,)):
            print(f"{prefix}{name} = {item:.6g}")


def command(name: str, measure) -> int:
    """A command bench of signoff: figures on standard output, or an error and code 1."""
    try:
        conditions = from_environment()
        figures = measure(conditions, load_operating())
    except (BenchError, netlist.NetlistError, raw.RawError, OSError, KeyError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    report("", figures)
    return 0
