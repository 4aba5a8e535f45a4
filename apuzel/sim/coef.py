# ------------------------------------------------------------------------
# coef.py    fitted coefficients and pole of hpf1
# ------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from apuzel.sim import bench, netlist, step

# ---------------------------------------------------------------- records
SETTLE_CYCLES = 16        # power-up cycles of u = 0
RECORD        = 40        # fitted cycles of the coef bench
POLE_RECORD   = 20        # fitted cycles of the pole bench
ZERO_CYCLES   = 3         # cycles that bring the output back to zero and hold it there
LONG          = 10        # phases of the pole bench, in nominal phases
INPUT_SEED    = 1103
POLE_SEED     = 2207
POLE_STEP     = 0.08      # largest input step of the pole bench, V differential
POLE_BOUND    = 0.04      # largest ideal output of the pole bench, V differential

# ---------------------------------------------------------------- checks
CONDITION_LIMIT = 100.0   # of the regressors, each scaled to unit length
FIT_SHARE       = 3       # least cycles for each fitted coefficient
A0_FREQUENCY    = 10.0    # Hz
AC_SWEEP        = "ac dec 10 10 1k"
SIGN_LIMIT      = 45.0    # phase of the OTA's gain at A0_FREQUENCY, deg

# ---------------------------------------------------------------- capacitors
# Top and bottom plates of Cs, Cr and Ci in each half. In phase 2 the top
# plates of Cs and Cr join the summing node through the plate switch.
PLATES = {
    "p": {"summing": ("sumn", "topp"), "cs": ("topp", "csp"), "cr": ("topp", "crp"), "ci": ("sumn", "outp")},
    "n": {"summing": ("sump", "topn"), "cs": ("topn", "csn"), "cr": ("topn", "crn"), "ci": ("sump", "outn")},
}

# The kit's typical cap_mim_m3_1: sw_cap_mim_ca per um2, each side grown by sw_cap_mim_dw
MIM_DENSITY = 2e-15
MIM_GROW    = 0.15

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}


# ---------------------------------------------------------------- sequences
def coefficient_sequence(count: int, vref: float, seed: int = INPUT_SEED) -> tuple:
    """Inputs over the full range, and decisions of a first-order loop around the ideal filter.

    The inputs are evenly spaced levels from -Vref to Vref in a shuffled
    order, so that every record reaches both ends. The comparator sees the
    previous output and takes the polarity that shrinks it, so that the
    output stays within Vref while the inputs stay independent of it.
    """
    x = np.random.default_rng(seed).permutation(np.linspace(-vref, vref, count))
    y = np.empty(count, dtype=int)
    v = 0.0
    for n in range(count):
        y[n] = -1 if v >= 0 else 1
        v = -v + 0.5 * (x[n] - y[n] * vref)
    return x, y


def pole_sequence(count: int, vref: float, seed: int = POLE_SEED) -> tuple:
    """Decisions at random, and inputs that leave u = x - y Vref within POLE_STEP.

    u is drawn at random, and its sign turned where the ideal output would
    otherwise leave POLE_BOUND, so that the output stays at tens of mV.
    """
    generator = np.random.default_rng(seed)
    y = generator.choice((-1, 1), count)
    u = generator.uniform(-POLE_STEP, POLE_STEP, count)
    v = 0.0
    for n in range(count):
        if abs(-v + 0.5 * u[n]) > POLE_BOUND:
            u[n] = -u[n]
        v = -v + 0.5 * u[n]
    return y * vref + u, y


def ideal_outputs(x, y, vref: float, start: float = 0.0, p: float = 1.0, gx: float = 0.5,
                  gy: float = 0.5) -> np.ndarray:
    """v[n] = -p v[n-1] + gx x[n] - gy Vref y[n], the start first."""
    v = [start]
    for xn, yn in zip(x, y):
        v.append(-p * v[-1] + gx * xn - gy * vref * yn)
    return np.array(v)


# ---------------------------------------------------------------- fit
def least_squares(target, columns: dict) -> tuple:
    """Coefficients by name and the rms residual."""
    target = np.asarray(target, dtype=float)
    matrix = []
    for name, column in columns.items():
        column = np.asarray(column, dtype=float)
        if column.shape != target.shape:
            raise bench.BenchError(f"fit: {name} has {column.size} values for {target.size} outputs")
        matrix.append(column)
    matrix = np.column_stack(matrix)
    if not (np.all(np.isfinite(matrix)) and np.all(np.isfinite(target))):
        raise bench.BenchError("fit: a value is not finite")
    if target.size < FIT_SHARE * len(columns):
        raise bench.BenchError(f"fit: {target.size} outputs for {len(columns)} coefficients")
    lengths = np.linalg.norm(matrix, axis=0)
    if not np.all(lengths > 0):
        raise bench.BenchError("fit: a regressor is zero throughout")
    condition = np.linalg.cond(matrix / lengths)
    if not condition <= CONDITION_LIMIT:
        raise bench.BenchError(f"fit: regressors of condition number {condition:.3g}, "
                               f"more than {CONDITION_LIMIT:g}, cannot be told apart")
    solution, _, _, _ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ solution
    return dict(zip(columns, solution)), float(np.sqrt(np.mean(residual ** 2)))


def fit_coefficients(outputs, x, y, vref: float, before: int) -> dict:
    """p, gx, gy, k and c of v[n] = -p v[n-1] + gx x[n] - gy Vref y[n] + k y[n-1] + c.

    outputs holds the output before the first fitted cycle, then one a cycle,
    and before is the decision of the cycle before the first. The switches
    leave a charge that follows the decision on the summing node when phase 2
    ends, and it stays there into the next transfer, so k y[n-1] is fitted as
    well. Left out, it biases p, since the decisions follow the output.
    """
    v = np.asarray(outputs, dtype=float)
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if v.ndim != 1 or v.size != x.size + 1 or y.size != x.size:
        raise bench.BenchError(f"fit: {v.size} outputs, {x.size} inputs and {y.size} decisions; "
                               "one output more than cycles is needed")
    if before not in (-1, 1) or not np.all(np.isin(y, (-1, 1))):
        raise bench.BenchError("fit: a decision is neither +1 nor -1")
    values, residual = least_squares(v[1:], {
        "p":  -v[:-1],
        "gx": x,
        "gy": -vref * y,
        "k":  np.concatenate(([before], y[:-1])),
        "c":  np.ones(x.size),
    })
    return {**values, "residual": residual}


# ---------------------------------------------------------------- poles
def thesis_pole(a0: float) -> float:
    """The pole of the reference thesis for an OTA gain a0, the customer's compared figure."""
    if not (np.isfinite(a0) and a0 > 0):
        raise bench.BenchError(f"pole: OTA gain of {a0!r}")
    return (a0 - 0.99) / (a0 + 3.51)


def ratio_pole(a0: float, b: float, r: float, qh: float, qs: float = 0.0) -> float:
    """The pole by charge balance for the ratios to Ci.

    b = Cs/Ci and r = Cr/Ci, qh of the capacitance that stays on the OTA input
    in both phases and qs of the parasitics of the plates of Cs and Cr that
    join it in phase 2 and return to vcmi in phase 1.
    """
    return ((r - 1) * a0 - 1 - qh) / (a0 + 1 + r + b + qh + qs)


def implied_qh(p: float, a0: float, b: float, r: float, qs: float = 0.0) -> float:
    """The qh for which the charge-balance pole equals p."""
    return ((r - 1) * a0 - 1 - p * (a0 + 1 + r + b + qs)) / (1 + p)


def spice_number(text: str, parameters: dict | None = None) -> float:
    """A number with an engineering suffix, or the name of a .param that holds one."""
    word = text.strip().lower().strip("{}'")
    if parameters and word in parameters:
        return parameters[word]
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        head = word[:-len(suffix)] if word.endswith(suffix) else ""
        if head:
            try:
                return float(head) * SUFFIXES[suffix]
            except ValueError:
                continue
    try:
        return float(word)
    except ValueError:
        raise netlist.NetlistError(f"{text!r} is no number") from None


def netlist_parameters(lines: list) -> dict:
    """Plain .param values of the netlist, by lower-case name."""
    values = {}
    for line in lines:
        words = line.replace("=", " = ").split()
        if not words or words[0].lower() != ".param":
            continue
        text = " ".join(words[1:])
        for entry in text.split(","):
            name, _, value = entry.partition("=")
            if not value.strip():
                raise netlist.NetlistError(f"unread .param line: {line}")
            try:
                values[name.strip().lower()] = spice_number(value.strip(), values)
            except netlist.NetlistError:
                continue
    return values


def _parameters(element: netlist.Element, parameters: dict) -> dict:
    values = {}
    for word in element.words[element.nodes.stop:]:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = spice_number(value, parameters)
    return values


def capacitance(element: netlist.Element, parameters: dict | None = None) -> float | None:
    """The capacitance of a capacitor or MIM instance, None for other elements."""
    parameters = parameters or {}
    if element.kind == "c":
        if len(element.words) < 4:
            raise netlist.NetlistError(f"capacitor without value: {element.text()}")
        return spice_number(element.words[3], parameters)
    if element.kind == "x" and element.model.lower() == netlist.MIM:
        values = _parameters(element, parameters)
        if "w" not in values or "l" not in values:
            raise netlist.NetlistError(f"MIM instance without W and L: {element.text()}")
        count = values.get("m", 1) * values.get("mult", 1)
        return count * MIM_DENSITY * (values["w"] + MIM_GROW) * (values["l"] + MIM_GROW)
    return None


@dataclass(frozen=True)
class Ratios:
    b:  float
    r:  float
    qh: float
    qs: float
    cs: float     # Cs of a half, F


def ratios(path: Path) -> Ratios:
    """b, r, qh and qs of the netlist's capacitors, the mean of the two halves.

    Device capacitances, the OTA's input pair and the switch junctions, are
    not capacitors of the netlist, so qh and qs read here miss them.
    """
    subckts = netlist.read(path)
    if netlist.FILTER not in subckts:
        raise netlist.NetlistError(f"netlist holds no .subckt {netlist.FILTER}")
    top = subckts[netlist.FILTER]
    parameters = netlist_parameters(subckts.outside + top.others)
    capacitors = []
    for element in top.elements:
        value = capacitance(element, parameters)
        if value is not None:
            capacitors.append((set(element.terminals[:2]), value))

    halves = []
    for half, plates in PLATES.items():
        summing, top_plates = plates["summing"]
        named = {}
        for key in ("cs", "cr", "ci"):
            named[key] = sum(value for nets, value in capacitors if nets == set(plates[key]))
            if not named[key] > 0:
                raise netlist.NetlistError(f"no {key} between {' and '.join(plates[key])} in half {half}")
        ends = {summing, top_plates} | {plates[key][1] for key in ("cs", "cr", "ci")}

        def parasitic(node: str) -> float:
            return sum(value for nets, value in capacitors if node in nets and not nets <= ends)

        halves.append(Ratios(named["cs"] / named["ci"], named["cr"] / named["ci"],
                             parasitic(summing) / named["ci"], parasitic(top_plates) / named["ci"],
                             named["cs"]))
    return Ratios(*(float(np.mean([getattr(h, key) for h in halves])) for key in ("b", "r", "qh", "qs", "cs")))


# ---------------------------------------------------------------- run
@dataclass
class Record:
    outputs: np.ndarray     # differential output at the end of each phase 2, the one before the record first
    gain:    float          # OTA gain at the held point, V/V
    hold_mv: float
    end_v:   float          # output at the held point


def power_up_cycles(vref: float) -> list:
    # u = 0, so that the output stays at zero while the common mode settles.
    # Half the step bench's 32 cycles moved no coefficient by more than 3e-6
    # at tt and ss_cold.
    return [bench.Cycle(x=vref, y=1) for _ in range(SETTLE_CYCLES)]


def closing_cycles(last: float, vref: float) -> list:
    """Cycles that take the ideal output from last to zero and keep it there."""
    return step.cycles_for((0.0,) * ZERO_CYCLES, vref, start=last / vref)


def ota_gain(path: Path) -> float:
    """Differential output over differential summing node at A0_FREQUENCY."""
    plot = bench.waveform(path, ("v(outp)", "v(outn)", "v(sump)", "v(sumn)"))
    frequency = np.real(plot["frequency"])
    if frequency.size == 0 or not np.isclose(frequency[0], A0_FREQUENCY):
        raise bench.BenchError(f"{path} does not start at {A0_FREQUENCY:g} Hz")
    summing = plot["v(sump)"][0] - plot["v(sumn)"][0]
    if summing == 0:
        raise bench.BenchError("OTA gain: the summing nodes do not move")
    gain = (plot["v(outp)"][0] - plot["v(outn)"][0]) / summing
    if not np.isfinite(gain):
        raise bench.BenchError("OTA gain is not finite")
    if abs(np.degrees(np.angle(gain))) > SIGN_LIMIT:
        raise bench.BenchError(f"OTA gain has a phase of {np.degrees(np.angle(gain)):.1f} deg at "
                               f"{A0_FREQUENCY:g} Hz, so the filter does not feed back negatively")
    return float(abs(gain))


def record(conditions: bench.Conditions, operating: bench.Operating, cycles: list, name: str) -> Record:
    """Power-up, the record and the closing cycles in one run, then A0 at the held end.

    Long phases keep the largest time step of nominal ones. At ten times that
    step the pole bench read p at tt 2.3e-4 high.
    """
    vref = conditions.vref
    settle = power_up_cycles(vref)
    plan = bench.Schedule(settle + cycles, conditions.half, operating)

    deck = bench.Deck(conditions, {"": plan})
    held = deck.prepare_netlist(hold=True)
    final = len(plan.cycles) - 1
    instant = plan.sample(final, 2)
    held_vectors = " ".join(f"v({name})" for name in held.values())
    hold_vectors = " ".join(f"v(hold_{key})" for key in held)
    control = [
        *bench.transient_lines(plan, held, f"{name}.raw"),
        *bench.transient_values(held, 2, instant),
        "",
        "* held phase 2 at the end",
        *bench.hold_control(plan.held_levels(final, 2, conditions.vdd), held, 2),
        f"write {name}_op.raw v(outp) v(outn) {held_vectors} {hold_vectors}",
        "alter @vrefp[acmag] = 1",
        "alter @vrefn[acmag] = 1",
        "alter @vrefn[acphase] = 180",
        AC_SWEEP,
        f"write {name}_ac.raw v(outp) v(outn) v(sump) v(sumn)",
    ]
    bench.run(deck.text(f"{name} of hpf1", control), conditions.folder, name)

    folder = conditions.folder
    hold = bench.held_point_error(folder / f"{name}.raw", folder / f"{name}_op.raw", instant, held)
    bench.check_hold(hold, "the end of the record")
    data = bench.waveform(folder / f"{name}.raw", ("v(outp)", "v(outn)"))
    times = np.real(data["time"])
    output = np.real(data["v(outp)"]) - np.real(data["v(outn)"])
    first = len(settle) - 1
    outputs = np.array([bench.at(times, output, plan.sample(index, 2)) for index in range(first, final + 1)])
    return Record(outputs, ota_gain(folder / f"{name}_ac.raw"), hold,
                  bench.at(times, output, instant))


def decibels(gain: float) -> float:
    return 20 * np.log10(gain)


def measure(conditions: bench.Conditions, operating: bench.Operating, count: int = RECORD) -> dict:
    vref = conditions.vref
    x, y = coefficient_sequence(count, vref)
    ideal = ideal_outputs(x, y, vref)
    cycles = [bench.Cycle(x=float(xn), y=int(yn)) for xn, yn in zip(x, y)]
    cycles += closing_cycles(ideal[-1], vref)
    run = record(conditions, operating, cycles, "coef")

    fitted = fit_coefficients(run.outputs[:count + 1], x, y, vref, power_up_cycles(vref)[-1].y)
    return {
        "a0_db":       decibels(run.gain),
        "gain":        [fitted["gx"], fitted["gy"]],
        "gain_x":      fitted["gx"],
        "gain_y":      fitted["gy"],
        "pole":        fitted["p"],
        "carry_mv":    1e3 * fitted["k"],
        "offset_mv":   1e3 * fitted["c"],
        "residual_mv": 1e3 * fitted["residual"],
        "swing_v":     float(np.max(np.abs(run.outputs))),
        "end_mv":      1e3 * run.end_v,
        "hold_mv":     run.hold_mv,
    }


def measure_pole(conditions: bench.Conditions, operating: bench.Operating, count: int = POLE_RECORD) -> dict:
    vref = conditions.vref
    x, y = pole_sequence(count, vref)
    ideal = ideal_outputs(x, y, vref)
    cycles = [bench.Cycle(x=float(xn), y=int(yn), phase1=LONG, phase2=LONG) for xn, yn in zip(x, y)]
    cycles += [bench.Cycle(c.x, c.y, LONG, LONG) for c in closing_cycles(ideal[-1], vref)]
    run = record(conditions, operating, cycles, "pole")

    fitted = fit_coefficients(run.outputs[:count + 1], x, y, vref, power_up_cycles(vref)[-1].y)
    thesis = thesis_pole(run.gain)
    capacitors = ratios(conditions.netlist)
    return {
        "error":       fitted["p"] - thesis,
        "pole":        fitted["p"],
        "thesis_pole": thesis,
        "a0_db":       decibels(run.gain),
        "gain_x":      fitted["gx"],
        "gain_y":      fitted["gy"],
        "carry_uv":    1e6 * fitted["k"],
        "b":           capacitors.b,
        "r":           capacitors.r,
        "qh":          capacitors.qh,
        "qs":          capacitors.qs,
        "ratio_pole":  ratio_pole(run.gain, capacitors.b, capacitors.r, capacitors.qh, capacitors.qs),
        "qh_fit":      implied_qh(fitted["p"], run.gain, capacitors.b, capacitors.r, capacitors.qs),
        "residual_uv": 1e6 * fitted["residual"],
        "swing_mv":    1e3 * float(np.max(np.abs(run.outputs))),
        "hold_mv":     run.hold_mv,
    }
