# ------------------------------------------------------------------------
# test_noise.py    noise bench on fixture filters and its combination
# ------------------------------------------------------------------------

import dataclasses
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from apuzel.sim import bench, netlist, noise, noise_study
from test_benches import CASES, OPERATING, ROOT, bump_held_source, conditions, signoff_environment
from test_benches import fixture as filter_fixture
from test_gmid import _raw

BOLTZMANN = 1.380649e-23
KELVIN    = 300.15          # tt
FS        = 28.57e6

# Fixture values, as in tests/cases/ideal_filter.spice and noise_ota.spice
CS, CI, CR   = 4e-12, 8e-12, 16e-12
COUT, CLOAD  = 0.2e-12, 0.5e-12
GM, ROUT     = 20e-3, 100e3
GENERATOR    = 1e3          # resistor of the noise generator, Ohm

# Played noise of the transient-noise run
PLAY_STEP   = 0.25e-9
PLAY_SEED   = 1229
PLAY_CYCLES = 200
PLAY_SETTLE = 10
PLAY_LOW    = 1e6           # the played noise starts here, and the bench counts from here
FLICKER_KF  = 5e-10         # 1/f corner near 30 MHz

HAND_TOLERANCE      = 0.03
TRANSIENT_TOLERANCE = 0.30  # in power, against a factor of 2


# ---------------------------------------------------------------- helpers
def fixture(folder: Path, filter_file: str, **parameters) -> Path:
    """A fixture filter with the noise OTA, and parameters set for the test."""
    return filter_fixture(folder, filter_file, "noise_ota.spice", **parameters)


def generator_white(gain: float) -> float:
    return gain ** 2 * 4 * BOLTZMANN * KELVIN * GENERATOR


def hand_variances(white: float, cin: float) -> tuple:
    """s1 and s2 of a white input noise in the single-pole loops of the two phases.

    s2 is the summing node in phase 2 and s1 the output in phase 1, where the
    summing node floats on Ci and cin.
    """
    cx = CS + CR + cin
    beta = CI / (CI + cx)
    load = COUT + CLOAD + CI * cx / (CI + cx)
    pole = (GM * beta + 1 / ROUT) / (2 * math.pi * load)
    s2 = white * (GM * beta / (GM * beta + 1 / ROUT)) ** 2 * math.pi / 2 * pole

    beta = CI / (CI + cin)
    load = COUT + CLOAD + CR + CI * cin / (CI + cin)
    pole = (GM * beta + 1 / ROUT) / (2 * math.pi * load)
    s1 = white * (GM / (GM * beta + 1 / ROUT)) ** 2 * math.pi / 2 * pole
    return s1, s2


def raw_file(folder: Path, names: tuple, columns: list, complex_values: bool = False) -> Path:
    """An ngspice binary raw file of the given columns, folder/test.raw."""
    table = np.array(columns, dtype=complex if complex_values else float).T
    if complex_values:
        values = np.stack([table.real, table.imag], axis=-1).ravel()
        return _raw(folder, table.shape[0], list(values), flags="complex", names=names)
    return _raw(folder, table.shape[0], list(table.ravel()), names=names)


def noise_file(folder: Path, sources: dict, total=None, frequency=None) -> Path:
    """A .noise spectrum of the given sources in V/rtHz, with their total unless given."""
    frequency = np.geomspace(1e3, 1e11, 9) if frequency is None else frequency
    columns = {name: np.full(frequency.size, value) if np.isscalar(value) else value
               for name, value in sources.items()}
    if total is None:
        total = np.sqrt(sum(values ** 2 for values in columns.values()))
    names = ("frequency", "onoise_spectrum", *columns)
    return raw_file(folder, names, [frequency, np.broadcast_to(total, frequency.shape), *columns.values()])


# ---------------------------------------------------------------- switch noise
@pytest.fixture(scope="module")
def switches(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switches")
    return noise.measure(conditions(folder, fixture(folder, "resistor_filter.spice", gm="200m")), OPERATING)


def test_resistor_switches_give_20_kt_over_cs(switches):
    assert switches["switch_kt"] == pytest.approx(20, rel=0.05)
    assert switches["total_uv"] == pytest.approx(1e6 * math.sqrt(20 * BOLTZMANN * KELVIN / CS), rel=0.03)


def test_noiseless_ota_adds_nothing(switches):
    assert switches["ota_uv"] < 1e-3 * switches["switch_uv"]
    assert switches["hold1_mv"] < 0.01 and switches["hold2_mv"] < 0.01


# ---------------------------------------------------------------- white OTA noise
@pytest.fixture(scope="module")
def white(tmp_path_factory):
    folder = tmp_path_factory.mktemp("white")
    return noise.measure(conditions(folder, fixture(folder, "ideal_filter.spice", gain=1, cin="1p")), OPERATING)


def test_white_ota_noise_against_25_s2_plus_8_s1(white):
    s1, s2 = hand_variances(generator_white(1), 1e-12)
    assert white["total_uv"] == pytest.approx(1e6 * math.sqrt(25 * s2 + 8 * s1), rel=HAND_TOLERANCE)
    assert white["s1_uv"] == pytest.approx(1e6 * math.sqrt(s1), rel=HAND_TOLERANCE)
    assert white["s2_uv"] == pytest.approx(1e6 * math.sqrt(s2), rel=HAND_TOLERANCE)


def test_white_density_at_half_fs_against_25_s2_plus_16_s1(white):
    s1, s2 = hand_variances(generator_white(1), 1e-12)
    density = 2 / FS * (25 * s2 + 16 * s1)
    assert white["density_nv"] == pytest.approx(1e9 * math.sqrt(density), rel=HAND_TOLERANCE)


def test_summing_node_share_is_cin_over_ci(white):
    assert white["qh"] == pytest.approx(1e-12 / CI, rel=0.01)
    assert white["switch_uv"] < 1e-3 * white["ota_uv"]


# ---------------------------------------------------------------- transient noise
def played_outputs(folder: Path, netlist: Path, density, cycles: int, seed: int = PLAY_SEED) -> np.ndarray:
    """Outputs at the end of each phase 1 of a transient in which the OTA's e plays fixed-seed noise."""
    run = conditions(folder, netlist)
    plan = bench.Schedule([bench.Cycle(x=run.vref, y=1) for _ in range(PLAY_SETTLE + cycles + 1)],
                          run.half, OPERATING)
    count = int(math.ceil(plan.stop / PLAY_STEP)) + 2
    sequence = noise.shaped_noise(density, count, PLAY_STEP, seed)
    points = [(index * PLAY_STEP, float(value)) for index, value in enumerate(sequence)]
    placeholder = "vplay play  vss   dc 0"
    text = netlist.read_text()
    assert placeholder in text
    played = folder / "played.spice"
    played.write_text(text.replace(placeholder, f"{placeholder} {bench.pwl(points)}"))

    run = dataclasses.replace(run, netlist=played)
    deck = bench.Deck(run, {"": plan})
    deck.prepare_netlist(hold=False)
    control = ["set filetype = binary",
               f"tran {PLAY_STEP:.6e} {plan.stop:.6e} 0 {PLAY_STEP:.6e} uic",
               "write played.raw v(outp) v(outn)"]
    bench.run(deck.text("played input noise", control), run.folder, "played")
    wave = bench.waveform(run.folder / "played.raw", ("v(outp)", "v(outn)"))
    times = np.real(wave["time"])
    output = np.real(wave["v(outp)"]) - np.real(wave["v(outn)"])
    return np.array([bench.at(times, output, plan.sample(index, 1))
                     for index in range(PLAY_SETTLE, PLAY_SETTLE + cycles + 1)])


def flicker_density(gain: float = 1.0):
    white_part = generator_white(gain)

    def density(frequency):
        return np.where(frequency >= PLAY_LOW, white_part + gain ** 2 * FLICKER_KF / frequency, 0.0)
    return density


def test_white_and_flicker_against_a_transient_noise_run(tmp_path):
    netlist = fixture(tmp_path / "fixture", "ideal_filter.spice", gain=1, kf=FLICKER_KF, cin="1p")
    figures = noise.measure(conditions(tmp_path / "bench", netlist), OPERATING, f_low=PLAY_LOW)
    assert figures["flicker_uv"] > 0.5 * figures["total_uv"]

    outputs = played_outputs(tmp_path / "played", netlist, flicker_density(), PLAY_CYCLES)
    inputs = noise.input_sequence(outputs, CS / CI, CR / CI)
    ratio = np.var(inputs) / (1e-6 * figures["total_uv"]) ** 2
    assert 1 - TRANSIENT_TOLERANCE < ratio < 1 + TRANSIENT_TOLERANCE


def test_played_noise_repeats_from_run_to_run(tmp_path):
    netlist = fixture(tmp_path / "fixture", "ideal_filter.spice", gain=1, cin="1p")
    first = played_outputs(tmp_path / "first", netlist, flicker_density(), 4)
    second = played_outputs(tmp_path / "second", netlist, flicker_density(), 4)
    assert np.array_equal(first, second)
    assert np.ptp(noise.input_sequence(first, CS / CI, CR / CI)) > 1e-5


def test_played_noise_follows_its_seed():
    density = flicker_density()
    first = noise.shaped_noise(density, 4096, PLAY_STEP, PLAY_SEED)
    assert np.array_equal(first, noise.shaped_noise(density, 4096, PLAY_STEP, PLAY_SEED))
    assert not np.allclose(first, noise.shaped_noise(density, 4096, PLAY_STEP, PLAY_SEED + 1))


def test_millivolt_on_a_held_source_fails_the_noise_bench(tmp_path, monkeypatch):
    bump_held_source(monkeypatch, "op2.raw")
    netlist = fixture(tmp_path, "ideal_filter.spice", gain=1, cin="1p")
    with pytest.raises(bench.BenchError, match="held point of phase 2 moved the outputs"):
        noise.measure(conditions(tmp_path, netlist), OPERATING)


# ---------------------------------------------------------------- combination
def transfers(frequency, c1=-1.0, z=2.5, e=1.0) -> noise.Transfers:
    ones = np.ones(frequency.size, dtype=complex)
    return noise.Transfers(frequency, c1 * ones, z * ones, e * ones)


def one_source(frequency, density, c1=-1.0, z=2.5, e=1.0) -> noise.Sums:
    """The sums of one source with real transfers c1, z and e."""
    p1, pz, pe = density * c1 ** 2, density * z ** 2, density * e ** 2
    return noise.Sums(p1, pz, pe, np.sqrt(p1 * pz), np.sqrt(pz * pe), density * c1 * e, np.zeros(frequency.size))


FREQUENCY = np.geomspace(1e3, 1e11, 161)


def test_low_frequency_noise_keeps_its_correlation():
    # Far below Fs the OTA's e1 cancels and 2.5 e2 stays: 6.25, where powers would add to 8.25
    corner = 1e5
    density = 1e-16 / (1 + (FREQUENCY / corner) ** 2) ** 2
    result = noise.sampled(FREQUENCY, one_source(FREQUENCY, density), transfers(FREQUENCY), FS)
    power = 1e-16 * (math.pi * corner / 4 - 1e3)
    assert result.variance == pytest.approx(6.25 * power, rel=0.01)


def test_white_noise_adds_as_powers_and_peaks_at_half_fs():
    density = np.where(FREQUENCY <= 1e10, 1e-18, 0.0)
    result = noise.sampled(FREQUENCY, one_source(FREQUENCY, density), transfers(FREQUENCY), FS)
    power = 1e-18 * 1e10
    assert result.variance == pytest.approx(8.25 * power, rel=0.01)
    # at Fs/2, 2.5 e2 and the difference of e1 give 6.25 + 4
    assert result.density * FS / 2 == pytest.approx(10.25 * power, rel=0.01)


def test_output_noise_of_phase_one_vanishes_at_half_fs():
    # e[n] + e[n+1], as a white output noise refers to the input: twice its power, none at Fs/2
    density = np.where(FREQUENCY <= 1e10, 1e-18, 0.0)
    group = one_source(FREQUENCY, density, c1=1.0, z=0.0, e=1.0)
    result = noise.sampled(FREQUENCY, group, transfers(FREQUENCY, c1=1.0, e=1.0), FS)
    assert result.variance == pytest.approx(2 * 1e-18 * 1e10, rel=0.01)
    assert result.density < 1e-3 * 2 * 1e-18 * 1e10 / (FS / 2)


def test_sources_in_one_phase_only_add_as_powers():
    density = np.where(FREQUENCY <= 1e10, 1e-18, 0.0)
    group = one_source(FREQUENCY, density, c1=-0.5, z=0.0, e=0.0)
    result = noise.sampled(FREQUENCY, group, transfers(FREQUENCY), FS)
    assert result.variance == pytest.approx(0.25 * 1e-18 * 1e10, rel=0.01)


def last_decade(share: float) -> noise.Sampled:
    # equal power in each decade below 10 GHz, and the last decade raised to the share
    density = 1e-9 / FREQUENCY
    density[FREQUENCY >= 1e10] *= 7 * share / (1 - share)
    return noise.sampled(FREQUENCY, one_source(FREQUENCY, density, z=0.0, e=0.0), transfers(FREQUENCY), FS)


def test_share_of_the_last_decade():
    assert last_decade(1 / 8).top == pytest.approx(1 / 8, rel=0.02)


def test_noise_in_the_last_decade_just_past_its_share_fails():
    noise.check_top(last_decade(noise.TOP_LIMIT - 0.005))
    with pytest.raises(bench.BenchError, match="last decade"):
        noise.check_top(last_decade(noise.TOP_LIMIT + 0.005))


@pytest.mark.parametrize("frequency", [np.geomspace(1e4, 1e11, 141), np.geomspace(1e3, 1e8, 101)])
def test_sweep_short_of_the_band_fails(frequency):
    group = one_source(frequency, np.full(frequency.size, 1e-18))
    with pytest.raises(bench.BenchError, match="does not cover"):
        noise.sampled(frequency, group, transfers(frequency), FS)


def test_transfers_of_another_sweep_fail():
    group = one_source(FREQUENCY, np.full(FREQUENCY.size, 1e-18))
    with pytest.raises(bench.BenchError, match="differ in frequency"):
        noise.sampled(FREQUENCY, group, transfers(FREQUENCY * 1.01), FS)


def test_phase_two_quantity_from_three_runs():
    w, s, qh = np.array([2.0, -1.0]), np.array([0.5, 3.0]), 0.4
    z = noise.phase_two({"a": w ** 2}, {"a": s ** 2}, {"a": (w + s) ** 2}, qh)
    assert np.allclose(z["a"], (w - qh * s) ** 2)


def test_phase_two_runs_of_other_sources_fail():
    one = {"a": np.ones(2)}
    with pytest.raises(bench.BenchError, match="different sources"):
        noise.phase_two(one, one, {"b": np.ones(2)}, 0.1)


def test_real_cross_term_from_three_runs():
    first, second = np.array([2.0, 0.5]), np.array([-1.0, 3.0])
    cross = noise.real_cross({"a": first ** 2}, {"a": second ** 2}, {"a": (first + second) ** 2})
    assert np.allclose(cross["a"], first * second)


@pytest.mark.parametrize("past, fails", [(0.9, False), (1.1, True)])
def test_real_cross_term_just_past_its_bound(past, fails):
    # |F + S|^2 read as if the cross term were (1 + past CROSS_LIMIT) |F S|
    both = 1 + 4 + 2 * 2 * (1 + past * noise.CROSS_LIMIT)
    run = lambda: noise.real_cross({"a": np.array([1.0])}, {"a": np.array([4.0])}, {"a": np.array([both])})
    if fails:
        with pytest.raises(bench.BenchError, match="disagree"):
            run()
    else:
        assert run()["a"][0] == pytest.approx(2.0)


def test_real_cross_term_of_a_faint_source_passes_with_the_rounding_of_the_runs():
    # a switch's series resistance at 1 kHz, 1e-12 of the other run and rounded at 5e-9 of it
    faint, strong = np.array([1.2e-59]), np.array([1.2e-36])
    cross = noise.real_cross({"a": faint}, {"a": strong}, {"a": strong * (1 - 5e-9)})
    assert abs(cross["a"][0]) <= math.sqrt(faint[0] * strong[0])


def test_real_cross_of_other_sources_fails():
    one = {"a": np.ones(2)}
    with pytest.raises(bench.BenchError, match="different sources"):
        noise.real_cross(one, one, {"b": np.ones(2)})


def test_negative_density_fails():
    density = np.full(FREQUENCY.size, 1e-18)
    parts = noise.Parts(FREQUENCY, {"a": density}, {"a": -density}, {"a": density}, {"a": 0 * density})
    with pytest.raises(bench.BenchError, match="negative"):
        noise.sums(parts, ["a"])


# ---------------------------------------------------------------- spectra
def test_device_totals_are_dropped_and_mechanisms_kept(tmp_path):
    path = noise_file(tmp_path, {
        "onoise.m.x1.m1":        math.sqrt(5) * 1e-9,
        "onoise.m.x1.m1.id":     2e-9,
        "onoise.m.x1.m1.1overf": 1e-9,
        "onoise_r.x1.r10":        3e-9,
        "onoise_r.x1.r10_thermal": 3e-9,
    }, total=math.sqrt(14) * 1e-9)
    _, sources = noise.source_spectra(path)
    assert sorted(sources) == [".m.x1.m1.1overf", ".m.x1.m1.id", "_r.x1.r10_thermal"]
    assert sources[".m.x1.m1.id"][0] == pytest.approx(4e-18)


@pytest.mark.parametrize("share, fails", [(1 + 0.9 * noise.SUM_LIMIT, False), (1 + 1.1 * noise.SUM_LIMIT, True),
                                          (1 - 1.1 * noise.SUM_LIMIT, True)])
def test_sources_against_the_total_just_past_the_limit(tmp_path, share, fails):
    path = noise_file(tmp_path, {"onoise_r1_thermal": 1e-9}, total=1e-9 / math.sqrt(share))
    if fails:
        with pytest.raises(bench.BenchError, match="add up"):
            noise.source_spectra(path)
    else:
        noise.source_spectra(path)


def test_spectrum_without_its_total_fails(tmp_path):
    frequency = np.geomspace(1e3, 1e11, 9)
    path = raw_file(tmp_path, ("frequency", "onoise_r1_thermal"), [frequency, np.ones(9)])
    with pytest.raises(bench.BenchError, match="no .noise spectrum"):
        noise.source_spectra(path)


def test_spectrum_without_sources_fails(tmp_path):
    path = noise_file(tmp_path, {}, total=1e-9)
    with pytest.raises(bench.BenchError, match="no source"):
        noise.source_spectra(path)


def test_spectrum_that_is_not_finite_fails(tmp_path):
    values = np.full(9, 1e-9)
    values[4] = np.nan
    path = noise_file(tmp_path, {"onoise_r1_thermal": values}, total=1e-9)
    with pytest.raises(bench.BenchError, match="not finite"):
        noise.source_spectra(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(Exception, match="missing|No such file|not found"):
        noise.source_spectra(tmp_path / "noise1_e.raw")


def test_garbled_spectrum_fails(tmp_path):
    path = noise_file(tmp_path, {"onoise_r1_thermal": 1e-9})
    path.write_bytes(path.read_bytes()[:-20])
    with pytest.raises(Exception):
        noise.source_spectra(path)


# ---------------------------------------------------------------- qh
def qh_file(folder: Path, ratio: complex, summing: float = 1e-3) -> Path:
    frequency = np.geomspace(1e3, 1e11, 9)
    ones = np.ones(9, dtype=complex)
    return raw_file(folder, ("frequency", "v(outp)", "v(outn)", "v(sumn)", "v(sump)"),
                    [frequency * ones, ratio * summing / 2 * ones, -ratio * summing / 2 * ones,
                     summing / 2 * ones, -summing / 2 * ones], complex_values=True)


def test_qh_from_the_output_over_the_summing_node(tmp_path):
    assert noise.summing_share(qh_file(tmp_path, 1.385)) == pytest.approx(0.385)


@pytest.mark.parametrize("angle, fails", [(noise.QH_ANGLE - 0.1, False), (noise.QH_ANGLE + 0.1, True)])
def test_qh_of_a_turning_ratio_just_past_the_limit(tmp_path, angle, fails):
    path = qh_file(tmp_path, 1.2 * np.exp(1j * np.radians(angle)))
    if fails:
        with pytest.raises(bench.BenchError, match="does not float"):
            noise.summing_share(path)
    else:
        noise.summing_share(path)


@pytest.mark.parametrize("ratio, message", [(0.4, "no capacitance"), (1.2, "do not move")])
def test_qh_unread_fails(tmp_path, ratio, message):
    path = qh_file(tmp_path, ratio, summing=0.0 if message == "do not move" else 1e-3)
    with pytest.raises(bench.BenchError, match=message):
        noise.summing_share(path)


# ---------------------------------------------------------------- sequences
def test_input_sequence_of_a_known_filter():
    inputs = np.array([0.1, -0.2, 0.3, 0.05])
    outputs = [0.0]
    for u in inputs:
        outputs.append(-outputs[-1] + 0.5 * u)
    assert np.allclose(noise.input_sequence(outputs, 0.5, 2.0), inputs)


@pytest.mark.parametrize("outputs", [[0.1, 0.2], [0.1, np.nan, 0.2, 0.3]])
def test_input_sequence_of_short_or_garbled_outputs_fails(outputs):
    with pytest.raises(bench.BenchError, match="fewer than three or not finite"):
        noise.input_sequence(outputs, 0.5, 2.0)


def test_shaped_noise_holds_its_density():
    step, count = 1e-9, 2 ** 16
    sequence = noise.shaped_noise(lambda f: np.full(f.size, 1e-16), count, step, 7)
    assert np.var(sequence) == pytest.approx(1e-16 / (2 * step), rel=0.03)
    again = noise.shaped_noise(lambda f: np.full(f.size, 1e-16), count, step, 7)
    assert np.array_equal(sequence, again)


def test_shaped_noise_leaves_nothing_below_its_band():
    step, count = 1e-9, 2 ** 14
    sequence = noise.shaped_noise(lambda f: np.where(f >= 1e7, 1e-16, 0.0), count, step, 7)
    spectrum = np.abs(np.fft.rfft(sequence)) ** 2
    frequency = np.fft.rfftfreq(count, step)
    assert np.max(spectrum[frequency < 1e7]) < 1e-12 * np.max(spectrum)


def test_shaped_noise_of_a_negative_density_fails():
    with pytest.raises(bench.BenchError, match="not a finite positive"):
        noise.shaped_noise(lambda f: -np.ones(f.size), 64, 1e-9, 7)


# ---------------------------------------------------------------- netlist edit
def test_ota_inputs_move_off_the_summing_nodes(tmp_path):
    netlist_path = fixture(tmp_path, "ideal_filter.spice")
    subckts = netlist.read(netlist_path)
    netlist.insert_inputs(subckts)
    ota = [e for e in subckts[netlist.FILTER].elements if e.model == netlist.OTA]
    assert ota[0].terminals[:2] == ["probe_in_sump", "probe_in_sumn"]
    plates = [e for e in subckts[netlist.FILTER].elements if e.name in ("b2p", "b2n")]
    assert {net for e in plates for net in e.terminals} >= {"sump", "sumn"}


def test_flat_input_pair_moves_off_the_summing_nodes():
    subckts = netlist.read(CASES / "flat_filter.spice")
    netlist.insert_inputs(subckts)
    gates = {e.name: e.terminals[1] for e in subckts[netlist.FILTER].elements if e.name in ("X10", "X11")}
    assert gates == {"X10": "probe_in_sump", "X11": "probe_in_sumn"}
    capacitor = [e for e in subckts[netlist.FILTER].elements if e.name == "X6"][0]
    assert capacitor.terminals == ["sumn", "outp"]


def test_netlist_without_an_ota_input_fails(tmp_path):
    text = (CASES / "flat_filter.spice").read_text().replace("X11 xota_foldn sumn", "X11 xota_foldn xota_x")
    path = tmp_path / "flat.spice"
    path.write_text(text)
    with pytest.raises(netlist.NetlistError, match="no OTA input on sumn"):
        netlist.insert_inputs(netlist.read(path))


# ---------------------------------------------------------------- command
def run_command(environment: dict) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_noise_command_prints_its_figures(tmp_path):
    netlist_path = fixture(tmp_path, "ideal_filter.spice", gain=1, cin="1p")
    done = run_command(signoff_environment(tmp_path, netlist_path))
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert {"total_uv", "density_nv", "ota_uv", "switch_uv", "qh", "hold1_mv", "hold2_mv"} <= set(printed)
    assert all(re.fullmatch(r"-?[0-9.e+-]+", value) for value in printed.values())


def test_noise_command_on_a_netlist_without_the_filter_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text((CASES / "noise_ota.spice").read_text())
    done = run_command(signoff_environment(tmp_path, path))
    assert done.returncode != 0
    assert "no .subckt hpf1" in done.stderr
    assert done.stdout == ""


# ---------------------------------------------------------------- study
def test_study_finds_the_cs_of_the_limit_by_log_interpolation():
    # noise falling as Cs^-0.5 through 250 uV at 4 pF
    points = [(cs, 250 * math.sqrt(4e-12 / cs)) for cs in (2e-12, 3e-12, 5e-12, 8e-12)]
    assert noise_study.needed(points, 250) == pytest.approx(4e-12, rel=1e-9)
    assert noise_study.needed(points[::-1], 250) == pytest.approx(4e-12, rel=1e-9)


def test_study_limit_is_the_specification_row():
    assert noise_study.limit_uv() == 250


def test_study_without_a_crossing_fails():
    with pytest.raises(bench.BenchError, match="does not cross"):
        noise_study.needed([(2e-12, 300.0), (4e-12, 260.0)], 250)
