# ------------------------------------------------------------------------
# step.py    transfers, slew, settling and supply of hpf1
# ------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from apuzel.sim import bench

SETTLE_CYCLES = 32
CM_LIMIT      = 10.0    # output common mode against vcm before the steps, mV
LONG          = 10      # reference phases, in nominal phases
LOW, HIGH     = 0.2, 0.8
FIT_POINTS    = 41
RESUME        = 1e-9    # quiet time before the first resumed edge
STEPS         = 50      # largest time step of the transfer runs, in parts of a phase

# Outputs of the measured cycles in units of Vref, from the -Vref that the
# power-up leaves. The first two transfers are the full-scale steps, rising
# and falling, that give the slew.
OUTPUTS = (1.0, -1.0, 0.0, 0.3, -1.0, 0.5, 0.2)
SLEWED  = (0, 1)

# Settled transfers: the level that Cr captures goes over 0 to Vref and the
# step over 0.3 to 2 Vref
MEASURED = (1, 2, 3, 4, 5, 6)

# Runs of one transfer, resumed at the start of its phase 1: lengths of its
# phases and of the following phase 1
RUNS = {
    "short":  ((1, 1), (1, 0)),
    "both":   ((LONG, LONG), (LONG, 0)),
    "alone":  ((LONG, 1),),
    "phase1": ((1, LONG),),
}

# The references run on their own, since their long phases would hold every
# other copy to the small time step for three times as long. The other runs
# go three transfers to an ngspice run, because the solver's time grows
# faster than the number of copies.
GROUPS = {
    "transfers":  ("short", "alone", "phase1"),
    "references": ("both",),
}
PER_RUN = {"transfers": 3, "references": 6}

# Phase ends at which each run is read, as cycle of the resumed run and phase
READ = {
    "short":  ((0, 2), (1, 1)),
    "both":   ((0, 2), (1, 1)),
    "alone":  ((0, 2),),
    "phase1": ((0, 2),),
}


# ---------------------------------------------------------------- figures
def common_mode_error(outp: float, outn: float, vcm: float) -> float:
    for value in (outp, outn, vcm):
        if not np.isfinite(value):
            raise bench.BenchError("no finite output for the common-mode check")
    return 1e3 * abs((outp + outn) / 2 - vcm)


def check_common_mode(error_mv: float, where: str):
    if not error_mv <= CM_LIMIT:
        raise bench.BenchError(f"output common mode {where} lies {error_mv:.3g} mV from vcm, "
                               f"more than {CM_LIMIT:g} mV, so it has not settled")


def slew(times: np.ndarray, values: np.ndarray, begin: float, end: float) -> float:
    """Slope in the direction of the transfer, fitted from 20 to 80 % after the edge, V/s."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 2:
        raise bench.BenchError("slew: times and values differ in length or are empty")
    inside = (times >= begin) & (times <= end)
    if np.count_nonzero(inside) < 4:
        raise bench.BenchError(f"slew: fewer than four points from {begin:g} to {end:g} s")
    start = bench.at(times, values, begin)
    stop = bench.at(times, values, end)
    change = stop - start
    if abs(change) < 1e-3:
        raise bench.BenchError(f"slew: the output moved by {change * 1e3:.3g} mV only")

    # progress along the transfer, so that one search serves both directions
    t = times[inside]
    progress = (values[inside] - start) / change
    over = np.flatnonzero(progress >= HIGH)
    if over.size == 0:
        raise bench.BenchError("slew: the output never reaches 80 % of its change")
    top = over[0]
    under = np.flatnonzero(progress[:top] < LOW)
    if under.size == 0:
        raise bench.BenchError("slew: the output starts above 20 % of its change")
    low = under[-1]

    def crossing(index: int, level: float) -> float:
        share = (level - progress[index]) / (progress[index + 1] - progress[index])
        return t[index] + share * (t[index + 1] - t[index])

    t20 = crossing(low, LOW)
    t80 = crossing(top - 1, HIGH)
    grid = np.linspace(t20, t80, FIT_POINTS)
    fitted = np.polyfit(grid, np.interp(grid, times, values), 1)[0]
    return fitted * np.sign(change)


def slowest(rates: list) -> float:
    """The lower slew of the transfers, each signed in its own direction."""
    if not rates or not all(np.isfinite(rates)):
        raise bench.BenchError("slew: a transfer gave no finite slope")
    return min(rates)


def transfer_errors(values: dict, full_scale: float) -> dict:
    """Signed errors of one transfer in % of full scale, each run against the reference.

    both is the short run against the run with both phases of the transfer
    long, at the end of its phase 2 and of the following phase 1. alone is
    the transfer phase by itself, phase 1 long in both runs. phase1 is the
    capture by itself, a diagnostic.
    """
    missing = [name for name in RUNS if name not in values]
    if missing:
        raise bench.BenchError(f"settling: the transfer lacks its {', '.join(missing)} run")
    for name, outputs in values.items():
        if len(outputs) != len(READ[name]) or not all(np.isfinite(outputs)):
            raise bench.BenchError(f"settling: the {name} run gives no finite output at each phase end")
    if not full_scale > 0:
        raise bench.BenchError(f"settling: full scale of {full_scale!r} V")
    reference = values["both"]

    def percent(a: float, b: float) -> float:
        return 100 * (a - b) / full_scale

    return {
        "both":   max((percent(a, b) for a, b in zip(values["short"], reference)), key=abs),
        "alone":  percent(values["alone"][0], reference[0]),
        "phase1": percent(values["phase1"][0], reference[0]),
    }


def worst(errors: dict, keys: tuple = ("both", "alone")) -> tuple:
    """The transfer and reading of the largest error magnitude, and that magnitude."""
    if not errors:
        raise bench.BenchError("settling: no transfer was measured")
    candidates = []
    for transfer, readings in errors.items():
        for key in keys:
            if key not in readings or not np.isfinite(readings[key]):
                raise bench.BenchError(f"settling: transfer {transfer} has no {key} reading")
            candidates.append((abs(readings[key]), transfer, key))
    size, transfer, key = max(candidates)
    return transfer, key, size


def cycles_for(outputs: tuple, vref: float, start: float = -1.0) -> list:
    """Inputs and decisions that take the ideal output through outputs, in units of Vref.

    The ideal filter gives v[n] = -v[n-1] + 0.5 (x - y Vref), so each target
    needs u = 2 (v[n] + v[n-1]), made of a decision and an input inside +-Vref.
    """
    cycles = []
    previous = start
    for index, target in enumerate(outputs):
        if not abs(target) <= 1:
            raise bench.BenchError(f"output {index}: {target!r} Vref lies outside the swing")
        needed = 2 * (target + previous)
        y = 1 if needed < 0 else -1
        x = needed + y
        if not abs(x) <= 1 + 1e-9:
            raise bench.BenchError(f"output {index}: {target:g} Vref cannot follow {previous:g} Vref")
        cycles.append(bench.Cycle(x=x * vref, y=y))
        previous = target
    return cycles


def alternates(values: list, floor: float) -> bool:
    """Whether the output changes sign every cycle, each time by more than floor."""
    values = [float(value) for value in values]
    if len(values) < 3 or not all(np.isfinite(values)):
        raise bench.BenchError("sign check: fewer than three finite outputs")
    pairs = zip(values[:-1], values[1:])
    return all(a * b < 0 and min(abs(a), abs(b)) > floor for a, b in pairs)


def mean_supply(times: np.ndarray, current: np.ndarray, begin: float, end: float) -> float:
    """Mean current out of the supply source over a window, A."""
    inside = (times >= begin) & (times <= end)
    if np.count_nonzero(inside) < 2:
        raise bench.BenchError("supply: fewer than two points in the window")
    t = np.concatenate(([begin], times[inside], [end]))
    i = np.concatenate(([bench.at(times, current, begin)], current[inside],
                        [bench.at(times, current, end)]))
    return -float(np.trapezoid(i, t)) / (end - begin)


# ---------------------------------------------------------------- runs
@dataclass
class Run:
    plan:  bench.Schedule
    times: np.ndarray
    outp:  np.ndarray
    outn:  np.ndarray
    vdd:   np.ndarray

    @property
    def output(self) -> np.ndarray:
        return self.outp - self.outn

    def value(self, index: int, which: int) -> float:
        return bench.at(self.times, self.output, self.plan.sample(index, which))


def power_up_cycles(conditions: bench.Conditions) -> list:
    vref = conditions.vref
    # u = 0 while the common mode settles, then u = -2 Vref puts the output at -Vref
    cycles = [bench.Cycle(x=vref, y=1) for _ in range(SETTLE_CYCLES)]
    cycles.append(bench.Cycle(x=-vref, y=1))
    return cycles


def sequence_cycles(conditions: bench.Conditions, outputs: tuple = OUTPUTS) -> list:
    """The measured cycles, and a last phase 1 for the reading after the last transfer."""
    cycles = cycles_for(outputs, conditions.vref)
    return cycles + [bench.Cycle(x=0.0, y=1, phase2=0)]


def resumed_cycles(cycles: list, index: int, lengths: tuple) -> list:
    return [bench.Cycle(x=cycle.x, y=cycle.y, phase1=one, phase2=two)
            for cycle, (one, two) in zip(cycles[index:], lengths)]


def transient(conditions: bench.Conditions, plans: dict, name: str, initial: dict,
              snapshot: bool, steps: int = bench.STEPS) -> dict:
    """One ngspice run of a copy of the filter for each plan; the runs by copy."""
    folder = conditions.folder
    deck = bench.Deck(conditions, plans, initial=initial)
    deck.prepare_netlist(hold=False)
    first = next(iter(plans.values()))
    stop = max(plan.stop for plan in plans.values())
    step = first.half / steps
    vectors = []
    for copy in plans:
        vectors += [f"v({bench.net('outp', copy)})", f"v({bench.net('outn', copy)})",
                    f"i({bench.net('vdd', copy)})"]
    control = [
        "set filetype = binary",
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e}" + ("" if initial else " uic"),
        f"write {name}.raw {' '.join(vectors)}",
    ]
    if snapshot:
        control.append(f"write {name}_state.raw all")
    bench.run(deck.text(f"step of hpf1, {name} run", control), folder, name)

    data = bench.waveform(folder / f"{name}.raw", tuple(vectors))
    times = np.real(data["time"])
    runs = {}
    for copy, plan in plans.items():
        runs[copy] = Run(plan, times, np.real(data[f"v({bench.net('outp', copy)})"]),
                         np.real(data[f"v({bench.net('outn', copy)})"]),
                         np.real(data[f"i({bench.net('vdd', copy)})"]))
    return runs


def copy_name(transfer: int, run: str) -> str:
    return f"t{transfer}{run}"


def measure(conditions: bench.Conditions, operating: bench.Operating,
            outputs: tuple = OUTPUTS, measured: tuple = MEASURED, slewed: tuple = SLEWED,
            transfers: bool = True) -> dict:
    folder = conditions.folder
    figures = {}

    # power-up and the measured cycles at nominal phases, in one run
    settle = power_up_cycles(conditions)
    cycles = sequence_cycles(conditions, outputs)
    first = len(settle)
    plan = bench.Schedule(settle + cycles, conditions.half, operating)
    sequence = transient(conditions, {"": plan}, "sequence", {}, snapshot=True)[""]

    # The check reads the end of phase 2, where the next stage takes the output,
    # in the last two cycles before the measured ones, so that a common mode
    # still moving is caught.
    for index in (first - 2, first - 1):
        instant = plan.sample(index, 2)
        error = common_mode_error(bench.at(sequence.times, sequence.outp, instant),
                                  bench.at(sequence.times, sequence.outn, instant), operating.vcm)
        check_common_mode(error, f"at the end of phase 2 of cycle {index + 1}")
        figures[f"cm{index - first + 3}_mv"] = error
    instant = plan.sample(first, 1)
    figures["cm_phase1_mv"] = common_mode_error(bench.at(sequence.times, sequence.outp, instant),
                                                bench.at(sequence.times, sequence.outn, instant),
                                                operating.vcm)

    # slew of the full-scale transfers
    rates = []
    for index in slewed:
        begin, _ = plan.phase(first + index, 2)
        rates.append(slew(sequence.times, sequence.output, begin, plan.sample(first + index, 2)))
    for index, rate in zip(slewed, rates):
        figures[f"slew{index}_v_us"] = rate / 1e6
    figures["slew_v_us"] = slowest(rates) / 1e6

    # supply over the whole measured cycles
    begin = plan.phase(first, 1)[0]
    end = plan.phase(first + len(outputs) - 1, 2)[1]
    figures["supply_ua"] = mean_supply(sequence.times, sequence.vdd, begin, end) * 1e6
    # outputs at the phase 2 ends, from the one before the measured cycles
    ends = [sequence.value(first + index, 2) for index in range(-1, len(outputs))]
    for index, value in enumerate(ends[1:]):
        figures[f"out{index}_v"] = value
    if not transfers:
        return figures

    # Each transfer resumes every one of its runs from the sequence at the start
    # of its phase 1, so that they are alike up to there.
    snapshot = folder / "sequence_state.raw"
    states = {transfer: bench.state(snapshot, plan.phase(first + transfer, 1)[0]) for transfer in measured}
    runs = {}
    for group, names in GROUPS.items():
        size = PER_RUN[group]
        chunks = [measured[start:start + size] for start in range(0, len(measured), size)]
        for index, chunk in enumerate(chunks):
            plans, initial = {}, {}
            for transfer in chunk:
                for run in names:
                    copy = copy_name(transfer, run)
                    plans[copy] = bench.Schedule(resumed_cycles(cycles, transfer, RUNS[run]),
                                                 conditions.half, operating, start=RESUME, ramp=0.0)
                    initial[copy] = states[transfer]
            name = group if len(chunks) == 1 else f"{group}{index + 1}"
            runs.update(transient(conditions, plans, name, initial, snapshot=False, steps=STEPS))

    # settling of each transfer, and the worst
    full_scale = 2 * conditions.vref
    errors = {}
    for transfer in measured:
        values = {run: [runs[copy_name(transfer, run)].value(*instant) for instant in READ[run]]
                  for run in RUNS}
        errors[transfer] = transfer_errors(values, full_scale)
        figures[f"t{transfer}_level_v"] = abs(ends[transfer])
        figures[f"t{transfer}_step_v"] = abs(ends[transfer + 1] - ends[transfer])
        for key, value in errors[transfer].items():
            figures[f"t{transfer}_{key}_pct"] = value
    transfer, key, size = worst(errors)
    figures["settle_both_pct"] = worst(errors, ("both",))[2]
    figures["settle_alone_pct"] = worst(errors, ("alone",))[2]
    figures["settle_phase1_pct"] = worst(errors, ("phase1",))[2]
    figures["settle_worst_transfer"] = transfer
    figures["settle_pct"] = size
    return figures


def phase_two_outputs(conditions: bench.Conditions, operating: bench.Operating, cycles: list) -> list:
    """Differential output at the end of every phase 2, from power-up."""
    plan = bench.Schedule(cycles, conditions.half, operating)
    run = transient(conditions, {"": plan}, "cycles", {}, snapshot=False)[""]
    return [run.value(index, 2) for index in range(len(cycles))]
