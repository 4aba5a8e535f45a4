# ------------------------------------------------------------------------
# noise.py    sampled noise of hpf1 referred to its input
# ------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from apuzel.gmid import raw
from apuzel.sim import bench, coef, loop

BOLTZMANN = 1.380649e-23

# ---------------------------------------------------------------- sweep
F_LOW    = 1e3       # lowest frequency counted, Hz
F_HIGH   = 1e11      # highest frequency simulated, Hz
DECADE   = 20        # points of the sweeps per decade
SWEEP    = f"dec {DECADE} {F_LOW:g} {F_HIGH:g}"
LOW_GRID = 400       # points of the integration grid below Fs
FINE     = 32        # points of the integration grid per Fs above Fs

# ---------------------------------------------------------------- checks
SUM_LIMIT   = 1e-3    # sources against ngspice's own total, relative
CROSS_LIMIT = 1e-2    # a real cross term past the product of its magnitudes, relative
ROUNDING    = 1e-6    # of the three runs' sum, allowed beside it
TOP_LIMIT   = 0.25    # share of the total in the sweep's last decade
QH_BAND     = 1e5     # qh is read below this frequency, Hz
QH_ANGLE    = 5.0     # largest phase of the output over the summing node there, deg

# .noise outputs of each phase, by the name of their raw file
PHASE1 = {"c1": "v(nz_c1)", "e": "v(outp,outn)", "c1e": "v(nz_c1e)"}
PHASE2 = {"w": "v(nz_w)", "s": "v(sumn,sump)", "ws": "v(nz_ws)"}


# ---------------------------------------------------------------- quantities
def _across(plates: tuple) -> str:
    top, bottom = plates
    return f"v({_node(top)})-v({_node(bottom)})"


def _node(name: str) -> str:
    # held nets and outputs are top-level nets, the plates lie inside the filter
    return name if name.startswith(("sum", "out")) else f"xdut.{name}"


def _differential(key: str) -> str:
    p, n = coef.PLATES["p"][key], coef.PLATES["n"][key]
    return f"({_across(p)})-({_across(n)})"


def quantity_sources(ratios: coef.Ratios) -> list[str]:
    """B-sources whose voltages are the held quantities that .noise reads.

    c1 is the phase 1 part of the charge equation, -b A - r B - qs T - (1 - r) E,
    with A and B across Cs and Cr, T the top plates and E the output, and c1e
    adds E, which gives each source's real part of C1 times E conjugate. w is
    the voltage across Ci, output minus summing node, and ws adds the summing
    node, from which the phase 2 quantity w - qh s is formed per source.
    """
    sampling = _differential("cs")
    crossed = _differential("cr")
    top = f"v({_node(coef.PLATES['p']['cs'][0])})-v({_node(coef.PLATES['n']['cs'][0])})"
    output = "v(outp)-v(outn)"
    # Ci's plates are listed summing node first, so its voltage is bottom minus top
    w = f"-({_differential('ci')})"
    summing = "v(sumn)-v(sump)"
    c1 = (f"-{ratios.b:.9g}*({sampling}) - {ratios.r:.9g}*({crossed}) - {ratios.qs:.9g}*({top})"
          f" - {1 - ratios.r:.9g}*({output})")
    return [
        "",
        "* held quantities, noiseless",
        f"bnz_c1 nz_c1 0 v = '{c1}'",
        f"bnz_c1e nz_c1e 0 v = '{c1} + {output}'",
        f"bnz_w  nz_w  0 v = '{w}'",
        f"bnz_ws nz_ws 0 v = '{w} + {summing}'",
    ]


# ---------------------------------------------------------------- control
def _inject(on: str) -> list[str]:
    """AC drive of the OTA input sources ("input") or the output currents ("output")."""
    lines = []
    for first, second, kind in (("vin_sump", "vin_sumn", "input"), ("iout_outp", "iout_outn", "output")):
        magnitude = 0.5 if on == kind else 0
        lines += [f"alter @{first}[acmag] = {magnitude}", f"alter @{second}[acmag] = {magnitude}",
                  f"alter @{second}[acphase] = 180"]
    return lines


def _noise(output: str, path: str) -> list[str]:
    # .noise leaves its integrated plot current, made just after the spectra
    return [f"noise {output} vin_sump {SWEEP} 1", "setplot previous", f"write {path}"]


def control(plan: bench.Schedule, held: dict, vdd: float) -> list[str]:
    lines = [*loop.transient_control(plan, held), *loop.held_phase(plan, held, 2, vdd), *_inject("input"),
             f"ac {SWEEP}", "write ac2.raw v(nz_w) v(sumn) v(sump)"]
    for key, output in PHASE2.items():
        lines += _noise(output, f"noise2_{key}.raw")

    lines += [*loop.held_phase(plan, held, 1, vdd), f"ac {SWEEP}", "write ac1.raw v(nz_c1) v(outp) v(outn)"]
    for key, output in PHASE1.items():
        lines += _noise(output, f"noise1_{key}.raw")

    return lines + [*_inject("output"), f"ac {SWEEP}", "write qh.raw v(outp) v(outn) v(sumn) v(sump)"]


# ---------------------------------------------------------------- spectra
def source_spectra(path: Path) -> tuple:
    """Frequencies and the power density of every noise source at the output of one .noise run.

    ngspice prints a device's total beside its mechanisms, so a vector whose
    name heads others is dropped, and the sources must add up to the run's
    own total.
    """
    plot = raw.read(path)
    if "frequency" not in plot or "onoise_spectrum" not in plot:
        raise bench.BenchError(f"{path} is no .noise spectrum")
    frequency = np.real(plot["frequency"])
    total = np.real(plot["onoise_spectrum"]) ** 2
    names = [name for name in plot.names if name.startswith("onoise") and name != "onoise_spectrum"]
    heads = {name for name in names
             if any(other.startswith(name + separator) for other in names for separator in "._")}
    sources = {name[len("onoise"):]: np.real(plot[name]) ** 2 for name in names if name not in heads}
    if not sources:
        raise bench.BenchError(f"{path} holds no source of its own")
    for name, values in [("total", total), *sources.items()]:
        if values.shape != frequency.shape or not np.all(np.isfinite(values)):
            raise bench.BenchError(f"{path}: {name} is not finite at every frequency")
    added = np.sum(list(sources.values()), axis=0)
    if np.any(np.abs(added - total) > SUM_LIMIT * total + 1e-300):
        worst = float(np.max(np.abs(added - total) / np.maximum(total, 1e-300)))
        raise bench.BenchError(f"{path}: the sources add up to {worst:.3g} off the total")
    return frequency, sources


def same_frequencies(first: np.ndarray, second: np.ndarray, what: str):
    if first.shape != second.shape or not np.allclose(first, second, rtol=1e-9, atol=0):
        raise bench.BenchError(f"{what}: the sweeps differ in frequency")


@dataclass
class Parts:
    """Per-source power densities of the three held quantities, V2/Hz."""

    frequency: np.ndarray
    c1:        dict
    z:         dict
    e:         dict
    c1e:       dict      # real part of C1 times E conjugate

    def names(self) -> list:
        return sorted(self.c1)


def real_cross(first: dict, second: dict, both: dict) -> dict:
    """Re(F S*) of each source from |F|^2, |S|^2 and |F + S|^2, which may not exceed |F S|."""
    if not (set(first) == set(second) == set(both)):
        raise bench.BenchError("runs of one phase name different sources")
    cross = {}
    for name in first:
        values = (both[name] - first[name] - second[name]) / 2
        bound = np.sqrt(first[name] * second[name])
        # the difference of three runs carries their rounding, about 1e-8 of their sum
        allowed = (1 + CROSS_LIMIT) * bound + ROUNDING * (first[name] + second[name] + both[name])
        if np.any(np.abs(values) > allowed):
            raise bench.BenchError(f"{name}: the runs of one phase disagree on its cross term")
        cross[name] = np.clip(values, -bound, bound)
    return cross


def phase_two(w: dict, s: dict, ws: dict, qh: float) -> dict:
    """|W - qh S|^2 of each source from |W|^2, |S|^2 and |W + S|^2."""
    cross = real_cross(w, s, ws)
    return {name: np.maximum(w[name] + qh ** 2 * s[name] - 2 * qh * cross[name], 0.0) for name in w}


def read_parts(folder: Path, qh: float) -> Parts:
    spectra = {}
    frequency = None
    for phase, runs in ((1, PHASE1), (2, PHASE2)):
        for key in runs:
            path = Path(folder) / f"noise{phase}_{key}.raw"
            f, sources = source_spectra(path)
            if frequency is None:
                frequency = f
            same_frequencies(frequency, f, str(path))
            spectra[key] = sources
    z = phase_two(spectra["w"], spectra["s"], spectra["ws"], qh)
    c1e = real_cross(spectra["c1"], spectra["e"], spectra["c1e"])
    if set(spectra["c1"]) != set(z):
        raise bench.BenchError("the two phases name different sources")
    return Parts(frequency, spectra["c1"], z, spectra["e"], c1e)


# ---------------------------------------------------------------- transfers
@dataclass
class Transfers:
    """Complex transfers of the OTA input source to the held quantities."""

    frequency: np.ndarray
    c1:        np.ndarray
    z:         np.ndarray
    e:         np.ndarray


def summing_share(path: Path) -> float:
    """qh, the capacitance left on the summing node in phase 1 over Ci.

    With the node floating, charge keeps the output at (1 + qh) times the
    summing node for a current into the output, whatever the OTA's gain.
    """
    plot = bench.waveform(path, ("v(outp)", "v(outn)", "v(sumn)", "v(sump)"))
    frequency = np.real(plot["frequency"])
    band = frequency <= QH_BAND
    if not np.any(band):
        raise bench.BenchError(f"{path} has no point below {QH_BAND:g} Hz")
    summing = plot["v(sumn)"][band] - plot["v(sump)"][band]
    if np.any(summing == 0):
        raise bench.BenchError(f"{path}: the summing nodes do not move")
    ratio = (plot["v(outp)"][band] - plot["v(outn)"][band]) / summing
    if not np.all(np.isfinite(ratio)):
        raise bench.BenchError(f"{path}: output over summing node is not finite")
    angle = np.degrees(np.abs(np.angle(ratio)))
    if np.max(angle) > QH_ANGLE:
        raise bench.BenchError(f"{path}: output over summing node turns {np.max(angle):.1f} deg, "
                               "so the summing node does not float")
    qh = float(np.median(np.real(ratio))) - 1
    if not qh > -0.5:
        raise bench.BenchError(f"{path}: qh = {qh:.3g} is no capacitance")
    return qh


def read_transfers(folder: Path, qh: float) -> Transfers:
    folder = Path(folder)
    one = bench.waveform(folder / "ac1.raw", ("v(nz_c1)", "v(outp)", "v(outn)"))
    two = bench.waveform(folder / "ac2.raw", ("v(nz_w)", "v(sumn)", "v(sump)"))
    frequency = np.real(one["frequency"])
    same_frequencies(frequency, np.real(two["frequency"]), "the OTA input's transfers")
    c1 = one["v(nz_c1)"]
    e = one["v(outp)"] - one["v(outn)"]
    z = two["v(nz_w)"] - qh * (two["v(sumn)"] - two["v(sump)"])
    for name, values in (("c1", c1), ("e", e), ("z", z)):
        if not np.all(np.isfinite(values)) or np.any(values == 0):
            raise bench.BenchError(f"the OTA input's transfer to {name} is zero or not finite")
    return Transfers(frequency, c1, z, e)


# ---------------------------------------------------------------- combination
@dataclass
class Sums:
    """Power densities of a group of sources and their cross terms, V2/Hz."""

    c1:      np.ndarray
    z:       np.ndarray
    e:       np.ndarray
    c1z:     np.ndarray     # magnitudes of C1 Z* and Z E*
    ze:      np.ndarray
    c1e_re:  np.ndarray     # real part of C1 E*, and the magnitude of its imaginary part
    c1e_im:  np.ndarray


def sums(parts: Parts, names: list) -> Sums:
    shape = parts.frequency.shape
    if not names:
        zero = np.zeros(shape)
        return Sums(zero, zero, zero, zero, zero, zero, zero)
    c1 = np.array([parts.c1[n] for n in names])
    z = np.array([parts.z[n] for n in names])
    e = np.array([parts.e[n] for n in names])
    real = np.array([parts.c1e[n] for n in names])
    for group in (c1, z, e):
        if np.any(group < 0):
            raise bench.BenchError("a source has a negative power density")
    imaginary = np.sqrt(np.maximum(c1 * e - real ** 2, 0.0))
    return Sums(c1.sum(0), z.sum(0), e.sum(0), np.sqrt(c1 * z).sum(0), np.sqrt(z * e).sum(0),
                real.sum(0), imaginary.sum(0))


def _log_interp(grid: np.ndarray, frequency: np.ndarray, values: np.ndarray) -> np.ndarray:
    floor = 1e-300
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(values, floor))))


def _phasor(grid: np.ndarray, frequency: np.ndarray, values: np.ndarray) -> np.ndarray:
    unit = values / np.abs(values)
    x = np.log(grid)
    xp = np.log(frequency)
    return np.angle(np.interp(x, xp, unit.real) + 1j * np.interp(x, xp, unit.imag))


@dataclass
class Sampled:
    variance: float     # of b times the input-referred sequence, V2
    density:  float     # of the same at Fs/2, one-sided, V2/Hz
    top:      float     # share of the variance in the sweep's last decade


def sampled(frequency: np.ndarray, group: Sums, transfers: Transfers, fs: float,
            f_low: float = F_LOW) -> Sampled:
    """Variance and density at Fs/2 of c1[n] + z[n] + e[n+1] over the sampled band.

    Each source adds |C1 + Z exp(j phi) + E exp(j 2 phi)|^2 with phi = pi f/Fs,
    the phase 2 sample half a period and the next phase 1 a whole period after
    the first. Per-source magnitudes and the real part of C1 E* come from
    .noise. The angles of the cross terms between the phases, and the sign of
    the imaginary part of C1 E*, come from the OTA input source. That is exact
    for the OTA's own noise, leaves the cross terms of a switch, on in one
    phase only, near zero, and at the aliases of Fs/2 needs no angle for C1 E*.
    """
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise bench.BenchError("the noise sweep is not a rising list of frequencies")
    same_frequencies(frequency, np.real(transfers.frequency), "the noise sweep and the transfers")
    if not (frequency[0] <= f_low * (1 + 1e-9) and f_low < fs / 2 and frequency[-1] > 10 * fs):
        raise bench.BenchError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover "
                               f"{f_low:g} Hz to ten times Fs")
    top = frequency[-1]
    low = np.geomspace(f_low, fs, LOW_GRID)
    high = np.arange(fs, top, fs / FINE)
    grid = np.unique(np.concatenate([low, high, [top]]))

    def integrand(points: np.ndarray) -> np.ndarray:
        phi = np.pi * points / fs
        values = {key: _log_interp(points, frequency, getattr(group, key))
                  for key in ("c1", "z", "e", "c1z", "ze", "c1e_im")}
        # the real cross term goes over as its share of the magnitudes, which keeps it bounded
        product = np.sqrt(group.c1 * group.e)
        share = np.divide(group.c1e_re, product, out=np.zeros_like(product), where=product > 0)
        real = np.interp(np.log(points), np.log(frequency), share) * np.sqrt(values["c1"] * values["e"])
        c1 = _phasor(points, frequency, transfers.c1)
        z = _phasor(points, frequency, transfers.z)
        e = _phasor(points, frequency, transfers.e)
        quadrature = np.sign(np.sin(c1 - e)) * values["c1e_im"]
        return (values["c1"] + values["z"] + values["e"]
                + 2 * values["c1z"] * np.cos(c1 - z - phi)
                + 2 * (real * np.cos(2 * phi) + quadrature * np.sin(2 * phi))
                + 2 * values["ze"] * np.cos(z - e - phi))

    values = integrand(grid)
    variance = float(np.trapezoid(values, grid))
    if not np.isfinite(variance) or variance < 0:
        raise bench.BenchError(f"the sampled variance is {variance!r}")
    upper = grid >= top / 10
    share = float(np.trapezoid(values[upper], grid[upper])) / variance if variance > 0 else 0.0

    aliases = (np.arange(int(top / fs - 0.5) + 1) + 0.5) * fs
    aliases = aliases[aliases <= top]
    density = 2 * float(np.sum(integrand(aliases)))
    return Sampled(variance, density, share)


def check_top(result: Sampled):
    if not result.top <= TOP_LIMIT:
        raise bench.BenchError(f"{100 * result.top:.3g} % of the noise lies in the last decade of the "
                               "sweep, so the sweep stops short of it")


# ---------------------------------------------------------------- bench
def is_ota(name: str) -> bool:
    return ".xota." in name


def is_flicker(name: str) -> bool:
    return name.endswith("1overf")


def measure(conditions: bench.Conditions, operating: bench.Operating, f_low: float = F_LOW) -> dict:
    plan = loop.schedule(conditions, operating)
    capacitors = coef.ratios(conditions.netlist)
    deck = bench.Deck(conditions, {"": plan}, inputs=True, extra=quantity_sources(capacitors))
    deck.prepare_netlist(hold=True)
    text = deck.text("sampled noise of hpf1", control(plan, deck.held, conditions.vdd))
    bench.run(text, conditions.folder, "noise")

    folder = conditions.folder
    holds = loop.hold_errors(folder, plan, deck.held)
    for which, error in holds.items():
        bench.check_hold(error, f"phase {which}")

    qh = summing_share(folder / "qh.raw")
    parts = read_parts(folder, qh)
    transfers = read_transfers(folder, qh)
    b, r, fs = capacitors.b, capacitors.r, conditions.fs
    names = parts.names()
    groups = {
        "total":   names,
        "flicker": [n for n in names if is_flicker(n)],
        "ota":     [n for n in names if is_ota(n)],
        "switch":  [n for n in names if not is_ota(n)],
    }
    # a flat netlist names no OTA instance, and then the split is left out
    if not groups["ota"]:
        del groups["ota"], groups["switch"]
    results = {key: sampled(parts.frequency, sums(parts, members), transfers, fs, f_low)
               for key, members in groups.items()}
    check_top(results["total"])
    kt_cs = BOLTZMANN * (conditions.temp + 273.15) / capacitors.cs

    def referred(key: str) -> float:
        return results[key].variance / b ** 2

    figures = {
        "total_uv":   1e6 * np.sqrt(referred("total")),
        "density_nv": 1e9 * np.sqrt(results["total"].density) / b,
        "flicker_uv": 1e6 * np.sqrt(referred("flicker")),
        "total_kt":   referred("total") / kt_cs,
    }
    if "ota" in groups:
        # the OTA's held variances, added as powers like the hand formula
        ota = groups["ota"]
        s1 = _variance(parts.frequency, np.sum([parts.e[n] for n in ota], axis=0), f_low)
        s2 = _variance(parts.frequency, np.sum([parts.z[n] for n in ota], axis=0), f_low) / (b + r + capacitors.qs) ** 2
        figures.update({
            "ota_uv":      1e6 * np.sqrt(referred("ota")),
            "switch_uv":   1e6 * np.sqrt(referred("switch")),
            "ota_kt":      referred("ota") / kt_cs,
            "switch_kt":   referred("switch") / kt_cs,
            "hand_ota_uv": 1e6 * np.sqrt(((b + r) ** 2 * s2 + 2 * s1) / b ** 2),
            "s1_uv":       1e6 * np.sqrt(s1),
            "s2_uv":       1e6 * np.sqrt(s2),
        })
    figures.update({
        "qh":       qh,
        "top_pct":  100 * results["total"].top,
        "hold1_mv": holds[1],
        "hold2_mv": holds[2],
    })
    return figures


def _variance(frequency: np.ndarray, density: np.ndarray, f_low: float) -> float:
    """Integral of a density from f_low to the end of the sweep."""
    grid = np.geomspace(f_low, frequency[-1], LOW_GRID * 4)
    return float(np.trapezoid(_log_interp(grid, frequency, density), grid))


# ---------------------------------------------------------------- time domain
def shaped_noise(density, count: int, step: float, seed: int) -> np.ndarray:
    """count samples, step apart, of Gaussian noise of a one-sided density(f) in V2/Hz.

    The density is drawn bin by bin over the samples' own frequencies, so a
    density that is zero below some frequency leaves nothing there.
    """
    if count < 4 or not step > 0:
        raise bench.BenchError(f"shaped noise of {count} samples {step!r} s apart")
    frequency = np.fft.rfftfreq(count, step)
    values = np.asarray(density(frequency[1:]), dtype=float)
    if values.shape != frequency[1:].shape or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise bench.BenchError("the noise density is not a finite positive array")
    spacing = 1 / (count * step)
    generator = np.random.default_rng(seed)
    amplitude = np.zeros(frequency.size, dtype=complex)
    amplitude[1:] = count / 2 * np.sqrt(values * spacing) * (generator.standard_normal(values.size)
                                                             - 1j * generator.standard_normal(values.size))
    if count % 2 == 0:
        amplitude[-1] = 0
    return np.fft.irfft(amplitude, count)


def input_sequence(outputs, b: float, r: float) -> np.ndarray:
    """The input that a noiseless filter needs for the sampled outputs o[n].

    o[n+1] - (1 - r) o[n] = b u[n], so each pair of outputs gives one input.
    """
    outputs = np.asarray(outputs, dtype=float)
    if outputs.ndim != 1 or outputs.size < 3 or not np.all(np.isfinite(outputs)):
        raise bench.BenchError("the sampled outputs are fewer than three or not finite")
    if not b > 0:
        raise bench.BenchError(f"b = {b!r}")
    return (outputs[1:] - (1 - r) * outputs[:-1]) / b
