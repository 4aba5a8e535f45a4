# ------------------------------------------------------------------------
# step.py    full-scale step, slew, settling and supply of hpf1
# ------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from apuzel.sim import bench

SETTLE_CYCLES = 32
CM_LIMIT      = 10.0    # output common mode against vcm before the steps, mV
LONG          = 10      # reference phases, in nominal phases
LOW, HIGH     = 0.2, 0.8
FIT_POINTS    = 41
RESUME        = 1e-9    # quiet time before the first resumed edge

# Resumed runs: lengthened phases of the three measured cycles
VARIANTS = {
    "short":  ((1, 1), (1, 1), (1, 1)),
    "long":   ((LONG, LONG), (LONG, LONG), (LONG, 1)),
    "long2":  ((1, LONG), (1, LONG), (1, 1)),
    "long1":  ((LONG, 1), (LONG, 1), (LONG, 1)),
}

# Phase ends at which the output is compared: cycle of the resumed run, phase
INSTANTS = ((0, 2), (1, 1), (1, 2), (2, 1))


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


def settling(short: list, reference: list, full_scale: float) -> float:
    """Largest error of the short run against the reference, % of full scale."""
    if len(short) != len(reference) or not short:
        raise bench.BenchError("settling: runs give different numbers of phase ends")
    errors = [abs(a - b) for a, b in zip(short, reference)]
    if not all(np.isfinite(errors)):
        raise bench.BenchError("settling: an output is not finite")
    return 100 * max(errors) / full_scale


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


def measured_cycles(conditions: bench.Conditions, lengths: tuple) -> list:
    vref = conditions.vref
    # u = 0 in each, so that the output swings between -Vref and +Vref and each
    # input plate of Cs moves by Vref in phase 1
    inputs = ((-vref, -1), (vref, 1), (-vref, -1))
    return [bench.Cycle(x=x, y=y, phase1=one, phase2=two)
            for (x, y), (one, two) in zip(inputs, lengths)]


def transient(conditions: bench.Conditions, plans: dict, name: str, initial: dict,
              snapshot: bool, stop: float | None = None) -> dict:
    """One ngspice run of a copy of the filter for each plan; the runs by copy."""
    folder = conditions.folder
    deck = bench.Deck(conditions, plans, initial=initial)
    deck.prepare_netlist(hold=False)
    first = next(iter(plans.values()))
    stop = stop or max(plan.stop for plan in plans.values())
    step = first.half / bench.STEPS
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


def measure(conditions: bench.Conditions, operating: bench.Operating) -> dict:
    folder = conditions.folder
    figures = {}

    # power-up to the state before the measured cycles, all clocks low at its end
    start = bench.Schedule(power_up_cycles(conditions), conditions.half, operating)
    first = transient(conditions, {"": start}, "power_up", {}, snapshot=True)[""]
    # The check reads the end of phase 2, where the next stage takes the output,
    # in the last two cycles, so that a common mode still moving is caught.
    last = len(start.cycles) - 1
    for index in (last - 1, last):
        instant = start.sample(index, 2)
        error = common_mode_error(bench.at(first.times, first.outp, instant),
                                  bench.at(first.times, first.outn, instant), operating.vcm)
        check_common_mode(error, f"at the end of phase 2 of cycle {index + 1}")
        figures[f"cm{index - last + 2}_mv"] = error
    instant = start.sample(last, 1)
    figures["cm_phase1_mv"] = common_mode_error(bench.at(first.times, first.outp, instant),
                                                bench.at(first.times, first.outn, instant),
                                                operating.vcm)
    initial = bench.state(folder / "power_up_state.raw")

    # the measured cycles, one copy for each set of phase lengths, all resumed
    # from that state after a quiet nanosecond
    plans = {name: bench.Schedule(measured_cycles(conditions, lengths), conditions.half, operating,
                                  start=RESUME, ramp=0.0)
             for name, lengths in VARIANTS.items()}
    stop = max(plan.sample(2, 1) for plan in plans.values()) + RESUME
    runs = transient(conditions, plans, "measured", initial, snapshot=False, stop=stop)

    # slew of both transfers
    short = runs["short"]
    rates = []
    for index in (0, 1):
        begin, _ = short.plan.phase(index, 2)
        rates.append(slew(short.times, short.output, begin, short.plan.sample(index, 2)))
    figures["slew_rise_v_us"] = rates[0] / 1e6
    figures["slew_fall_v_us"] = rates[1] / 1e6
    figures["slew_v_us"] = slowest(rates) / 1e6

    # settling against one run with both phases long, and the partial runs
    full_scale = 2 * conditions.vref
    values = {name: [run.value(*instant) for instant in INSTANTS] for name, run in runs.items()}
    figures["settle_pct"] = settling(values["short"], values["long"], full_scale)
    figures["settle_phase2_pct"] = settling(values["short"], values["long2"], full_scale)
    figures["settle_phase1_pct"] = settling(values["short"], values["long1"], full_scale)
    for (index, which), value in zip(INSTANTS, values["short"]):
        figures[f"out{index}{which}_v"] = value

    # supply over the two whole measured cycles
    begin = short.plan.phase(0, 1)[0]
    end = short.plan.phase(2, 1)[0]
    figures["supply_ua"] = mean_supply(short.times, short.vdd, begin, end) * 1e6
    return figures


def phase_two_outputs(conditions: bench.Conditions, operating: bench.Operating, cycles: list) -> list:
    """Differential output at the end of every phase 2, from power-up."""
    plan = bench.Schedule(cycles, conditions.half, operating)
    run = transient(conditions, {"": plan}, "cycles", {}, snapshot=False)[""]
    return [run.value(index, 2) for index in range(len(cycles))]
