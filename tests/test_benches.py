# ------------------------------------------------------------------------
# test_benches.py    loop and step benches on fixture filters
# ------------------------------------------------------------------------

import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from apuzel import design
from apuzel.schematic import xschem
from apuzel.sim import bench, loop, step

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# The fixture cases keep the clock that they were written for, 0.2 ns edges,
# so that a change of the design's clock does not move their thresholds.
OPERATING = dataclasses.replace(bench.operating(design.load(ROOT / design.DESIGN)),
                                edge=0.2e-9, nonoverlap=0.5e-9, delay=0.5e-9)

# Fixture values, as in tests/cases/ideal_filter.spice and filter_ota.spice
CS, CI, CR, CIN, COUT = 4e-12, 8e-12, 16e-12, 1e-12, 0.5e-12
GM, ROUT, CLOAD       = 40e-3, 100e3, 0.5e-12

HAND_LOOP = 0.02
HAND_SLEW = 0.10


# ---------------------------------------------------------------- helpers
def fixture(folder: Path, filter_file: str = "ideal_filter.spice", ota_file: str = "filter_ota.spice",
            **parameters) -> Path:
    """A fixture filter with a fixture OTA, the ideal filter and the clipped OTA by default."""
    text = (CASES / filter_file).read_text() + (CASES / ota_file).read_text()
    for name, value in parameters.items():
        lines = [line for line in text.splitlines() if line.startswith(f".param fixture_{name} ")]
        assert len(lines) == 1, name
        text = text.replace(lines[0], f".param fixture_{name} = {value}")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "fixture.spice"
    path.write_text(text)
    return path


def conditions(folder: Path, netlist: Path, corner: str = "tt") -> bench.Conditions:
    return bench.for_corner(corner, netlist, folder / "run", ROOT / "signoff" / "hpf1.limits.toml")


def edited_runs(monkeypatch, old: str, new: str):
    """Every deck that the bench runs gets one edit, which must apply."""
    original = bench.run

    def run(deck: str, folder, name):
        assert old in deck, old
        return original(deck.replace(old, new), folder, name)

    monkeypatch.setattr(bench, "run", run)


def bump_held_source(monkeypatch, point: str):
    """1 mV onto the phase 2 summing-node source once the servo is frozen, before point is written."""
    freeze = f"alter vservo dc = 0\nop\nwrite {point}"
    edited_runs(monkeypatch, freeze,
                f"alter vservo dc = 0\nlet bumped = v(sump) + 1e-3\nalter vzero_sump dc = bumped\n"
                f"op\nwrite {point}")


def hand_loop(beta: float, load: float) -> tuple:
    """Unity frequency in MHz and margin of gm beta over the output's admittance."""
    omega = math.sqrt((GM * beta) ** 2 - (1 / ROUT) ** 2) / load
    return omega / (2 * math.pi) / 1e6, 180 - math.degrees(math.atan(omega * load * ROUT))


# ---------------------------------------------------------------- loop
@pytest.fixture(scope="module")
def single_pole(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    return loop.measure(conditions(folder, fixture(folder)), OPERATING)


def test_phase_two_loop_against_hand(single_pole):
    cx = CS + CR + CIN
    ugf, pm = hand_loop(CI / (CI + cx), COUT + CLOAD + CI * cx / (CI + cx))
    assert single_pole["ugf2_mhz"] == pytest.approx(ugf, rel=HAND_LOOP)
    assert single_pole["pm2_deg"] == pytest.approx(pm, rel=HAND_LOOP)


def test_phase_one_loop_against_hand(single_pole):
    # Cr of the other half loads the output, and only the OTA's input shunts Ci
    ugf, pm = hand_loop(CI / (CI + CIN), COUT + CLOAD + CR + CI * CIN / (CI + CIN))
    assert single_pole["ugf1_mhz"] == pytest.approx(ugf, rel=HAND_LOOP)
    assert single_pole["pm1_deg"] == pytest.approx(pm, rel=HAND_LOOP)


def test_gbw_with_the_phase_two_load_against_hand(single_pole):
    cx = CS + CR + CIN
    load = COUT + CLOAD + CI * cx / (CI + cx)
    assert single_pole["gbw_mhz"] == pytest.approx(GM / (2 * math.pi * load) / 1e6, rel=HAND_LOOP)
    assert single_pole["a0_db"] == pytest.approx(20 * math.log10(GM * ROUT), abs=0.2)


def test_lower_phase_is_reported(single_pole):
    assert single_pole["ugf_mhz"] == min(single_pole["ugf1_mhz"], single_pole["ugf2_mhz"])
    assert single_pole["hold1_mv"] < 0.01 and single_pole["hold2_mv"] < 0.01


def test_millivolt_on_a_held_source_fails_the_hold_check(tmp_path, monkeypatch):
    bump_held_source(monkeypatch, "op2.raw")
    with pytest.raises(bench.BenchError, match="held point of phase 2 moved the outputs"):
        loop.measure(conditions(tmp_path, fixture(tmp_path)), OPERATING)


def leaky(folder: Path) -> Path:
    # an off nfet on a summing node leaks about a nanoampere at 125 C
    path = fixture(folder)
    text = path.read_text().replace(
        "cip   sumn  outp  {fixture_ci}",
        "cip   sumn  outp  {fixture_ci}\nxleak sumn vss vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15")
    path.write_text(text)
    return path


def test_leaky_node_at_125c_holds_on_the_inductor(tmp_path):
    figures = loop.measure(conditions(tmp_path, leaky(tmp_path), "tt_hot"), OPERATING)
    assert figures["hold1_mv"] < bench.HOLD_LIMIT


def test_leaky_node_at_125c_fails_on_a_resistor(tmp_path, monkeypatch):
    edited_runs(monkeypatch, "lhold_sumn sumn hold_sumn 1e+09", "rhold_sumn sumn hold_sumn 1e12")
    with pytest.raises(bench.BenchError, match="held point of phase . moved"):
        loop.measure(conditions(tmp_path, leaky(tmp_path), "tt_hot"), OPERATING)


# ---------------------------------------------------------------- step
def test_clipped_output_current_slews_at_i_over_c(tmp_path):
    imax = 300e-6
    figures = step.measure(conditions(tmp_path, fixture(tmp_path, imax="300u")), OPERATING)
    cx = CS + CR + CIN
    load = COUT + CLOAD + CI * cx / (CI + cx)
    assert figures["slew_v_us"] == pytest.approx(2 * imax / load / 1e6, rel=HAND_SLEW)


def test_partial_errors_add_on_the_full_scale_transfer(tmp_path):
    # a slow OTA for the transfer and resistive switches for the capture of phase 1
    figures = step.measure(conditions(tmp_path, fixture(tmp_path, gm="12.5m", ron1="12")), OPERATING)
    both, alone, phase1 = (figures[f"t1_{key}_pct"] for key in ("both", "alone", "phase1"))
    assert abs(alone) > 0.02 and abs(phase1) > 0.02
    assert both == pytest.approx(alone + phase1, rel=0.05)
    assert figures["settle_pct"] == pytest.approx(abs(both))


def test_second_transfer_does_not_carry_the_first(tmp_path):
    # Clipped at 200 uA, the output cannot recharge Cr from a full-scale level
    # in phase 1, while the second transfer starts near zero and settles.
    run = conditions(tmp_path, fixture(tmp_path, imax="200u"))
    figures = step.measure(run, OPERATING, outputs=(0.0, 0.3), measured=(0, 1), slewed=(0,))
    assert abs(figures["t0_both_pct"]) > 5
    assert abs(figures["t1_both_pct"]) < 0.01
    assert abs(figures["t1_alone_pct"]) < 0.01
    assert figures["settle_worst_transfer"] == 0


def test_errors_that_cancel_at_one_level_do_not_hide_another(tmp_path):
    # From 0.3 to 0.7 Vref the short capture and the short transfer err in
    # opposite directions, from 0.7 to 0.2 Vref in the same one.
    run = conditions(tmp_path, fixture(tmp_path, gm="10m", ron1="12"))
    figures = step.measure(run, OPERATING, outputs=(0.3, 0.7, 0.2), measured=(1, 2), slewed=(0,))
    cancelled = [figures[f"t1_{key}_pct"] for key in ("both", "alone", "phase1")]
    added = [figures[f"t2_{key}_pct"] for key in ("both", "alone", "phase1")]
    assert cancelled[1] * cancelled[2] < 0
    assert abs(cancelled[0]) < min(abs(cancelled[1]), abs(cancelled[2]))
    assert max(abs(value) for value in cancelled[:2]) < 0.1
    assert added[1] * added[2] > 0
    assert abs(added[0]) > 0.1
    assert figures["settle_pct"] == pytest.approx(abs(added[0]))
    assert figures["settle_worst_transfer"] == 2


def test_step_of_an_ideal_filter_settles(tmp_path):
    figures = step.measure(conditions(tmp_path, fixture(tmp_path)), OPERATING)
    assert figures["settle_pct"] < 0.01
    vref = 0.5
    for index, target in enumerate(step.OUTPUTS):
        assert figures[f"out{index}_v"] == pytest.approx(target * vref, abs=0.005)


def test_missing_reference_run_fails(tmp_path, monkeypatch):
    # the references' deck writes one copy's outputs under another name
    original = bench.run

    def run(deck: str, folder, name):
        if name == "references":
            assert "v(outp_t1both)" in deck
            deck = deck.replace("v(outp_t1both)", "v(outp_t2both)")
        return original(deck, folder, name)

    monkeypatch.setattr(bench, "run", run)
    with pytest.raises(bench.BenchError, match=r"lacks v\(outp_t1both\)"):
        step.measure(conditions(tmp_path, fixture(tmp_path)), OPERATING, measured=(1, 2))


# ---------------------------------------------------------------- filter sign
@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    views = xschem.write_views(design.load(ROOT / design.DESIGN), folder / "xschem", folder / "spice")
    return views["hpf1"]


def with_fixture_ota(netlist: Path, folder: Path) -> Path:
    """The drawn filter's netlist, its OTA replaced by the fixture OTA."""
    text = netlist.read_text()
    text = re.sub(r"(?ms)^\.subckt hpf1_ota .*?^\.ends\s*$", "", text)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "filter.spice"
    path.write_text(text + (CASES / "filter_ota.spice").read_text())
    return path


def sign_cycles(vref: float) -> list:
    # u = 0 while the common mode settles, one cycle of u = -Vref/2, then u = 0
    cycles = [bench.Cycle(vref, 1) for _ in range(4)]
    cycles.append(bench.Cycle(0.0, 1))
    return cycles + [bench.Cycle(vref, 1) for _ in range(6)]


def test_crossed_cr_makes_the_output_change_sign_every_cycle(schematic, tmp_path):
    run = conditions(tmp_path, with_fixture_ota(schematic, tmp_path))
    outputs = step.phase_two_outputs(run, OPERATING, sign_cycles(run.vref))
    assert outputs[4] == pytest.approx(-run.vref / 2, rel=0.05)
    assert step.alternates(outputs[4:], 0.1)


def test_uncrossed_cr_fails_the_sign_check(schematic, tmp_path):
    text = with_fixture_ota(schematic, tmp_path).read_text()
    text = re.sub(r"(?m)^(XM[NP]CROSS_P crp \S+) outn", r"\1 outp", text)
    text = re.sub(r"(?m)^(XM[NP]CROSS_N crn \S+) outp", r"\1 outn", text)
    path = tmp_path / "uncrossed.spice"
    path.write_text(text)
    run = conditions(tmp_path, path)
    outputs = step.phase_two_outputs(run, OPERATING, sign_cycles(run.vref))
    assert not step.alternates(outputs[4:], 0.1)


# ---------------------------------------------------------------- command benches
def command(script: str, environment: dict) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def signoff_environment(folder: Path, netlist: Path) -> dict:
    run = conditions(folder, netlist)
    return dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27",
                SIGNOFF_FS="28570000.0", SIGNOFF_VREF="0.5", SIGNOFF_CLOAD="5e-13",
                SIGNOFF_HEADER=str(run.header), SIGNOFF_NETLIST=str(netlist),
                SIGNOFF_DIR=str(run.folder))


def test_loop_command_prints_its_figures(tmp_path):
    done = command("loop.py", signoff_environment(tmp_path, fixture(tmp_path)))
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert {"ugf_mhz", "pm_deg", "gbw_mhz", "hold1_mv", "hold2_mv"} <= set(printed)
    assert all(re.fullmatch(r"-?[0-9.e+-]+", value) for value in printed.values())


@pytest.mark.parametrize("script", ["loop.py", "step.py", "coef.py", "pole.py"])
def test_command_without_its_netlist_fails(tmp_path, script):
    environment = signoff_environment(tmp_path, fixture(tmp_path))
    environment["SIGNOFF_NETLIST"] = str(tmp_path / "missing.spice")
    done = command(script, environment)
    assert done.returncode != 0
    assert "names no file" in done.stderr
    assert done.stdout == ""


def test_command_on_a_garbled_netlist_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt hpf1 inp inn\nq1 a b c npn\n.ends\n")
    done = command("step.py", signoff_environment(tmp_path, path))
    assert done.returncode != 0
    assert "unknown kind" in done.stderr
