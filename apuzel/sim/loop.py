# ------------------------------------------------------------------------
# loop.py    differential loop gain of hpf1 in both phases
# ------------------------------------------------------------------------

import numpy as np

from apuzel.sim import bench, netlist

SETTLE_CYCLES = 34
AC_SWEEP      = "ac dec 40 10 10g"
SIGN_LIMIT    = 45.0    # phase of a negative-feedback loop at 10 Hz, deg


# ---------------------------------------------------------------- loop figures
def tian(forward: np.ndarray, back: np.ndarray, branch: np.ndarray) -> np.ndarray:
    """Loop gain from a voltage and a current injection, differential."""
    tv = -back / forward
    returned = branch
    ti = returned / (1 - returned)
    return (tv * ti - 1) / (tv + ti + 2)


def unity(frequency: np.ndarray, gain: np.ndarray, what: str) -> tuple:
    """First falling unity crossing and the phase there, in Hz and degrees."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain)
    if frequency.ndim != 1 or frequency.size != gain.size or frequency.size < 2:
        raise bench.BenchError(f"{what}: frequency and gain differ in length or are empty")
    if not np.all(np.isfinite(gain)):
        raise bench.BenchError(f"{what}: gain is not finite at every frequency")
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 0:
        raise bench.BenchError(f"{what}: below unity at {frequency[0]:g} Hz")
    below = np.flatnonzero(magnitude <= 0)
    if below.size == 0:
        raise bench.BenchError(f"{what}: no unity crossing up to {frequency[-1]:g} Hz")
    upper = below[0]
    lower = upper - 1
    if np.any(magnitude[upper:] > 0):
        again = frequency[upper + int(np.argmax(magnitude[upper:] > 0))]
        raise bench.BenchError(f"{what}: rises above unity again at {again:g} Hz, so no single "
                               "unity frequency and margin can be read")
    share = magnitude[lower] / (magnitude[lower] - magnitude[upper])
    log_f = np.log10(frequency[lower]) + share * (np.log10(frequency[upper]) - np.log10(frequency[lower]))
    angle = phase[lower] + share * (phase[upper] - phase[lower])
    return 10 ** log_f, angle, phase[0]


def margin(frequency: np.ndarray, loop: np.ndarray, what: str) -> tuple:
    """Unity frequency in MHz and phase margin in degrees of a negative-feedback loop."""
    crossing, angle, start = unity(frequency, loop, what)
    if abs(start) > SIGN_LIMIT:
        raise bench.BenchError(f"{what}: phase {start:.1f} deg at {frequency[0]:g} Hz, "
                               "so the loop does not feed back negatively")
    return crossing / 1e6, 180 + angle


def worse(figures: dict) -> tuple:
    """The lower unity frequency and the worse margin of the two phases."""
    values = [figures[key] for key in ("ugf1_mhz", "ugf2_mhz", "pm1_deg", "pm2_deg")]
    if not all(np.isfinite(values)):
        raise bench.BenchError("a phase gave no finite unity frequency or margin")
    return min(values[0], values[1]), min(values[2], values[3])


# ---------------------------------------------------------------- bench
def schedule(conditions: bench.Conditions, operating: bench.Operating) -> bench.Schedule:
    # u = 0 in every cycle, so that the output stays at zero and the common mode settles
    cycles = [bench.Cycle(x=conditions.vref, y=1) for _ in range(SETTLE_CYCLES)]
    return bench.Schedule(cycles, conditions.half, operating)


def _inject(source: str, on: bool) -> list[str]:
    magnitude = 1 if on else 0
    return [f"alter @{source}_p[acmag] = {magnitude}",
            f"alter @{source}_n[acmag] = {magnitude}",
            f"alter @{source}_n[acphase] = 180"]


# ---------------------------------------------------------------- held phases
def held_cycles(plan: bench.Schedule) -> dict:
    """The cycle of each held phase, phase 2 of the second last and phase 1 of the last."""
    last = len(plan.cycles) - 1
    return {2: last - 1, 1: last}


def transient_control(plan: bench.Schedule, held: dict) -> list[str]:
    """The clocked transient, with its outputs and held nets at the end of each held phase."""
    lines = bench.transient_lines(plan, held, "tran.raw")
    for which, index in held_cycles(plan).items():
        lines += bench.transient_values(held, which, plan.sample(index, which))
    return lines


def held_phase(plan: bench.Schedule, held: dict, which: int, vdd: float) -> list[str]:
    """The frozen held point of one phase, written to op<which>.raw."""
    held_vectors = " ".join(f"v({net})" for net in held.values())
    hold_vectors = " ".join(f"v(hold_{key})" for key in held)
    index = held_cycles(plan)[which]
    return [
        "",
        f"* held phase {which}",
        *bench.hold_control(plan.held_levels(index, which, vdd), held, which),
        f"write op{which}.raw v(outp) v(outn) {held_vectors} {hold_vectors}",
    ]


def hold_errors(folder, plan: bench.Schedule, held: dict) -> dict:
    """Outputs and hold sources at each frozen held point against the transient."""
    return {which: bench.held_point_error(folder / "tran.raw", folder / f"op{which}.raw",
                                          plan.sample(index, which), held)
            for which, index in held_cycles(plan).items()}


# ---------------------------------------------------------------- control
def control(plan: bench.Schedule, held: dict, vdd: float) -> list[str]:
    lines = transient_control(plan, held)
    probes = {2: ("vpa", "ipa"), 1: ("vpb", "ipb")}
    for which in (2, 1):
        voltage, current = probes[which]
        forward = [f"v({netlist.PREFIX}ci_{o})" if which == 2 else f"v({o})" for o in ("outp", "outn")]
        back = [f"v({o})" if which == 2 else f"v({netlist.PREFIX}ota_{o})" for o in ("outp", "outn")]
        lines += [
            *held_phase(plan, held, which, vdd),
            *_inject(voltage, True),
            AC_SWEEP,
            f"write ac{which}v.raw {' '.join(forward + back)} v(sump) v(sumn)",
            *_inject(voltage, False),
            *_inject(current, True),
            AC_SWEEP,
            f"write ac{which}i.raw i({voltage}_p) i({voltage}_n)",
            *_inject(current, False),
        ]
    return lines


def _differential(plot: dict, first: str, second: str) -> np.ndarray:
    return plot[first] - plot[second]


def phase_loop(folder, which: int) -> tuple:
    if which == 2:
        forward = (f"v({netlist.PREFIX}ci_outp)", f"v({netlist.PREFIX}ci_outn)")
        back = ("v(outp)", "v(outn)")
        source = "vpa"
    else:
        forward = ("v(outp)", "v(outn)")
        back = (f"v({netlist.PREFIX}ota_outp)", f"v({netlist.PREFIX}ota_outn)")
        source = "vpb"
    voltage = bench.waveform(folder / f"ac{which}v.raw", forward + back + ("v(sump)", "v(sumn)"))
    current = bench.waveform(folder / f"ac{which}i.raw", (f"i({source}_p)", f"i({source}_n)"))
    frequency = np.real(voltage["frequency"])
    loop = tian(_differential(voltage, *forward), _differential(voltage, *back),
                (current[f"i({source}_p)"] - current[f"i({source}_n)"]) / 2)
    return frequency, loop, voltage


def measure(conditions: bench.Conditions, operating: bench.Operating) -> dict:
    plan = schedule(conditions, operating)
    deck = bench.Deck(conditions, {"": plan}, probes=True)
    deck.prepare_netlist(hold=True)
    text = deck.text("loop gain of hpf1 in both phases",
                     control(plan, deck.held, conditions.vdd))
    bench.run(text, conditions.folder, "loop")

    folder = conditions.folder
    holds = hold_errors(folder, plan, deck.held)
    for which, error in holds.items():
        bench.check_hold(error, f"phase {which}")

    figures = {}
    for which in (1, 2):
        frequency, loop, voltage = phase_loop(folder, which)
        ugf, pm = margin(frequency, loop, f"phase {which} loop")
        figures[f"ugf{which}_mhz"] = ugf
        figures[f"pm{which}_deg"] = pm
        if which == 2:
            # The probe's source also feeds the output node, so the OTA's gain is
            # the loop gain over the feedback network's transfer to the summing node.
            forward = _differential(voltage, f"v({netlist.PREFIX}ci_outp)", f"v({netlist.PREFIX}ci_outn)")
            beta = _differential(voltage, "v(sump)", "v(sumn)") / forward
            gain = np.abs(loop / beta)
            gbw, _, _ = unity(frequency, gain, "OTA gain in phase 2")
            figures["gbw_mhz"] = gbw / 1e6
            figures["a0_db"] = 20 * np.log10(abs(gain[0]))

    figures["ugf_mhz"], figures["pm_deg"] = worse(figures)
    figures["hold1_mv"] = holds[1]
    figures["hold2_mv"] = holds[2]
    return figures
