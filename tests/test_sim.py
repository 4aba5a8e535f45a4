# ------------------------------------------------------------------------
# test_sim.py    checks and netlist edits of the filter benches
# ------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from apuzel import cli, design, spec
from apuzel.sim import bench, loop, netlist, step
from test_gmid import _raw as raw_file

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

OPERATING = bench.operating(design.load(ROOT / design.DESIGN))


# ---------------------------------------------------------------- netlist edits
def test_probes_break_the_fixture_at_ci_and_at_the_ota(tmp_path):
    subckts = netlist.read(CASES / "ideal_filter.spice")
    netlist.insert_probes(subckts)
    top = subckts[netlist.FILTER]
    lines = {element.name: element.terminals for element in top.elements}
    assert lines["cip"] == ["sumn", "probe_ci_outp"]
    assert lines["cin"] == ["sump", "probe_ci_outn"]
    assert lines["xota"][2:4] == ["probe_ota_outp", "probe_ota_outn"]
    # Cr of the other half stays on the output, between the two breaks
    assert "outp" in lines["b6n"]


def test_probes_break_a_flat_netlist_at_the_cascodes(tmp_path):
    subckts = netlist.read(CASES / "flat_filter.spice")
    held = netlist.held_nets(subckts)
    netlist.insert_probes(subckts)
    lines = {element.name: element.terminals for element in subckts[netlist.FILTER].elements}
    assert held == {"sump": "sump", "sumn": "sumn", "cmc": "xota_cmc"}
    assert lines["X0"][0] == lines["X1"][0] == "probe_ota_outp"
    assert lines["X2"][0] == lines["X3"][0] == "probe_ota_outn"
    assert lines["X6"] == lines["X7"] == ["sumn", "probe_ci_outp"]
    assert lines["C0"] == ["probe_ci_outp", "sumn"]
    # the CMFB switch and sense capacitor and Cr's switch are driven, not driving
    assert lines["X4"][2] == lines["X5"][1] == lines["X9"][2] == "outp"
    assert lines["C1"][0] == "outp"


def test_probes_need_ci(tmp_path):
    text = (CASES / "ideal_filter.spice").read_text().replace("cip   sumn  outp", "cip   sumn  topp")
    path = tmp_path / "no_ci.spice"
    path.write_text(text)
    with pytest.raises(netlist.NetlistError, match="no capacitor between outp and sumn"):
        netlist.insert_probes(netlist.read(path))


def test_probes_need_an_output_driver(tmp_path):
    text = (CASES / "flat_filter.spice").read_text().replace("xota_vbpc", "xota_vbp").replace(
        "xota_vbnc", "xota_vbn")
    path = tmp_path / "no_cascode.spice"
    path.write_text(text)
    with pytest.raises(netlist.NetlistError, match="no OTA device that drives outp"):
        netlist.insert_probes(netlist.read(path))


def test_held_nets_need_one_cmfb_node(tmp_path):
    text = (CASES / "flat_filter.spice").read_text().replace("xota_cmc", "xota_cmx")
    path = tmp_path / "no_cmc.spice"
    path.write_text(text)
    with pytest.raises(netlist.NetlistError, match="no single CMFB node"):
        netlist.held_nets(netlist.read(path))


def test_held_nets_need_the_summing_nodes(tmp_path):
    text = (CASES / "flat_filter.spice").read_text().replace("sump", "sumx")
    path = tmp_path / "no_sump.spice"
    path.write_text(text)
    with pytest.raises(netlist.NetlistError, match="has no net sump"):
        netlist.held_nets(netlist.read(path))


@pytest.mark.parametrize("text, message", [
    ("+ x y\n.subckt hpf1 a b\n.ends\n", "begins with a continuation line"),
    (".subckt hpf1 a b\nq1 a b c npn\n.ends\n", "element of unknown kind"),
    (".subckt hpf1 a b\nr1 a b 1k\n", "has no .ends"),
    (".subckt hpf1 a b\nr1 a\n.ends\n", "too few nodes"),
])
def test_garbled_netlists_fail(tmp_path, text, message):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="netlist missing"):
        netlist.read(tmp_path / "none.spice")


def fixture(tmp_path, ota="filter_ota.spice", **parameters) -> Path:
    """The ideal filter with a fixture OTA, and parameters set for the test."""
    text = (CASES / "ideal_filter.spice").read_text() + (CASES / ota).read_text()
    for name, value in parameters.items():
        lines = [line for line in text.splitlines() if line.startswith(f".param fixture_{name} ")]
        assert len(lines) == 1, name
        text = text.replace(lines[0], f".param fixture_{name} = {value}")
    path = tmp_path / "fixture.spice"
    path.write_text(text)
    return path


def test_edited_copy_keeps_parameters_and_globals_only_when_held(tmp_path):
    source = fixture(tmp_path)
    netlist.prepare(source, tmp_path / "held.spice", probes=True, hold=True)
    netlist.prepare(source, tmp_path / "plain.spice", probes=False, hold=False)
    held = (tmp_path / "held.spice").read_text()
    plain = (tmp_path / "plain.spice").read_text()
    assert ".param fixture_ci = 8p" in plain.replace("   ", " ").replace("  ", " ")
    assert ".global sump sumn cmc probe_ci_outp" in held
    assert ".global" not in plain


# ---------------------------------------------------------------- mixed view
def test_mixed_view_takes_the_ota_from_the_other_netlist(tmp_path):
    source = fixture(tmp_path, ota="ideal_ota.spice")
    netlist.substitute(source, CASES / "filter_ota.spice", tmp_path / "mixed.spice")
    mixed = netlist.read(tmp_path / "mixed.spice")
    before = netlist.read(source)
    other = netlist.read(CASES / "filter_ota.spice")
    assert [e.text() for e in mixed[netlist.OTA].elements] == [e.text() for e in other[netlist.OTA].elements]
    assert [e.text() for e in mixed[netlist.FILTER].elements] == [e.text() for e in before[netlist.FILTER].elements]
    assert ".param fixture_ci = 8p" in (tmp_path / "mixed.spice").read_text().replace("   ", " ").replace("  ", " ")


def test_mixed_view_with_other_ports_fails(tmp_path):
    text = (CASES / "filter_ota.spice").read_text()
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(text.replace(".subckt hpf1_ota inp inn outp outn", ".subckt hpf1_ota inn inp outp outn"))
    with pytest.raises(netlist.NetlistError, match="has the ports inn inp"):
        netlist.substitute(fixture(tmp_path), swapped, tmp_path / "mixed.spice")
    assert not (tmp_path / "mixed.spice").exists()


def test_mixed_view_without_the_ota_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="holds no .subckt hpf1_ota"):
        netlist.substitute(CASES / "ideal_filter.spice", CASES / "filter_ota.spice", tmp_path / "mixed.spice")
    with pytest.raises(netlist.NetlistError, match="holds no .subckt hpf1_ota"):
        netlist.substitute(fixture(tmp_path), CASES / "ideal_filter.spice", tmp_path / "mixed.spice")


def test_mixed_view_from_a_garbled_or_missing_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text((CASES / "filter_ota.spice").read_text().replace(".ends", "*"))
    with pytest.raises(netlist.NetlistError, match="has no .ends"):
        netlist.substitute(fixture(tmp_path), garbled, tmp_path / "mixed.spice")
    assert cli.main(["mixed", "--filter", str(fixture(tmp_path)), "--ota", str(tmp_path / "none.spice"),
                     "--out", str(tmp_path / "mixed.spice")]) == 1


# ---------------------------------------------------------------- conditions
ENVIRONMENT = {
    "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_FS": "28570000.0",
    "SIGNOFF_VREF": "0.5", "SIGNOFF_CLOAD": "5e-13",
}


def environment(tmp_path, **changes):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    values = dict(ENVIRONMENT, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                  SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path))
    values.update(changes)
    return {key: value for key, value in values.items() if value is not None}


def test_conditions_from_signoff(tmp_path):
    conditions = bench.from_environment(environment(tmp_path))
    assert conditions.half == pytest.approx(17.5e-9, rel=1e-3)
    assert conditions.cload == 5e-13


def test_conditions_of_a_corner_name_absolute_paths_from_a_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "cells.spice").write_text("* cells\n")
    conditions = bench.for_corner("ss_hot", Path("cells.spice"), Path("runs/ss_hot"), ROOT / spec.LIMITS)
    assert conditions.header == tmp_path / "runs" / "ss_hot" / "header.spice"
    assert conditions.netlist == tmp_path / "cells.spice"
    assert conditions.folder.is_absolute() and conditions.header.is_file()
    assert ".temp 125" in conditions.header.read_text()


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_FS": None}, "SIGNOFF_FS is not set"),
    ({"SIGNOFF_VREF": "half"}, "is no number"),
    ({"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "names no file"),
])
def test_conditions_missing_or_garbled_fail(tmp_path, changes, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.from_environment(environment(tmp_path, **changes))


# ---------------------------------------------------------------- clocks
def plan(cycles=3, **lengths):
    return bench.Schedule([bench.Cycle(0.5, 1, **lengths) for _ in range(cycles)], 17.5e-9, OPERATING)


def level(points, time):
    times, values = zip(*points)
    return np.interp(time, times, values)


def test_clocks_do_not_overlap_and_open_the_summing_plates_first():
    schedule = plan()
    clocks = schedule.clocks(1.8)
    for index in range(3):
        for which, early, delayed, other in ((1, "ck1", "ck1d", "ck2"), (2, "ck2", "ck2d", "ck1")):
            begin, end = schedule.phase(index, which)
            sample = schedule.sample(index, which)
            assert level(clocks[early], sample) == pytest.approx(1.8)
            assert level(clocks[early], sample + OPERATING.edge) == pytest.approx(0.0)
            assert level(clocks[delayed], sample + OPERATING.edge) == pytest.approx(1.8)
            # the other phase rises only once this delayed phase has fallen
            assert level(clocks[delayed], end - OPERATING.nonoverlap) == pytest.approx(0.0)
            assert level(clocks[other], end - 1e-12) == pytest.approx(0.0)


def test_decisions_gate_the_delayed_phase_two():
    cycles = [bench.Cycle(0.0, 1), bench.Cycle(0.0, -1)]
    schedule = bench.Schedule(cycles, 17.5e-9, OPERATING)
    clocks = schedule.clocks(1.8)
    first, second = schedule.sample(0, 2), schedule.sample(1, 2)
    assert level(clocks["ck2p"], first) == 1.8 and level(clocks["ck2n"], first) == 0.0
    assert level(clocks["ck2p"], second) == 0.0 and level(clocks["ck2n"], second) == 1.8


def test_long_phases_stretch_only_their_phase():
    short, long = plan(), plan(phase1=10)
    assert long.phase(1, 2)[1] - long.phase(1, 2)[0] == pytest.approx(17.5e-9)
    assert long.phase(1, 1)[1] - long.phase(1, 1)[0] == pytest.approx(175e-9)
    assert short.sample(0, 2) < long.sample(0, 2)


@pytest.mark.parametrize("cycle, message", [
    (bench.Cycle(0.0, 0), "neither"),
    (bench.Cycle(0.0, 1, phase2=0.5), "shorter than nominal"),
])
def test_bad_cycles_fail(cycle, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.Schedule([cycle], 17.5e-9, OPERATING)


def test_run_may_end_after_a_last_phase_one():
    cycles = [bench.Cycle(0.5, 1), bench.Cycle(0.0, 1, phase1=10, phase2=0)]
    schedule = bench.Schedule(cycles, 17.5e-9, OPERATING)
    assert schedule.stop == pytest.approx(schedule.phase(1, 1)[1])
    assert schedule.sample(1, 1) < schedule.stop
    with pytest.raises(bench.BenchError, match="cycle 1 has no phase 2"):
        schedule.sample(1, 2)
    clocks = schedule.clocks(1.8)
    assert level(clocks["ck2"], schedule.stop - 1e-12) == 0.0
    assert all(time <= schedule.phase(1, 1)[0] for time, _ in clocks["ck2"])


def test_phase_two_of_zero_before_the_last_cycle_fails():
    cycles = [bench.Cycle(0.5, 1, phase2=0), bench.Cycle(0.0, 1)]
    with pytest.raises(bench.BenchError, match="cycle 0: a phase is shorter"):
        bench.Schedule(cycles, 17.5e-9, OPERATING)


def test_state_at_an_instant(tmp_path):
    times = [0.0, 1e-9, 2e-9]
    rows = zip(times, [0.0, 1.0, 3.0], times)
    path = raw_file(tmp_path, 3, [value for row in rows for value in row],
                    names=("time", "v(outp)", "v(m.x#body)"))
    state = bench.state(path, 1.5e-9)
    assert state == {"outp": pytest.approx(2.0)}
    assert bench.state(path) == {"outp": 3.0}
    with pytest.raises(bench.BenchError, match="outside the run"):
        bench.state(path, 3e-9)


def test_waveform_going_back_in_time_fails():
    with pytest.raises(bench.BenchError, match="back in time"):
        bench.pwl([(0.0, 0.0), (2e-9, 1.0), (1e-9, 0.0)])


# ---------------------------------------------------------------- hold check
POINT = {"outp": 1.15, "outn": 0.65, "sump": 0.35, "sumn": 0.35, "cmc": 0.8}


def moved(**changes):
    return dict(POINT, **changes)


def test_hold_error_reads_differential_common_mode_and_held_nets():
    assert bench.hold_error(POINT, POINT) == 0
    assert bench.hold_error(POINT, moved(outp=1.151, outn=0.651)) == pytest.approx(1.0)
    assert bench.hold_error(POINT, moved(outp=1.152)) == pytest.approx(2.0)
    assert bench.hold_error(POINT, moved(cmc=0.803)) == pytest.approx(3.0)


def test_hold_error_takes_the_largest_in_either_order():
    first = moved(outp=1.152, cmc=0.804)
    second = moved(outp=1.154, cmc=0.802)
    assert bench.hold_error(POINT, first) == pytest.approx(4.0)
    assert bench.hold_error(POINT, second) == pytest.approx(4.0)


def test_hold_check_limit():
    bench.check_hold(4.99, "phase 2")
    with pytest.raises(bench.BenchError, match="more than 5 mV"):
        bench.check_hold(5.01, "phase 2")


@pytest.mark.parametrize("held", [moved(outp=math.nan), {"outp": 1.15, "outn": 0.65}])
def test_hold_check_garbled_fails(held):
    with pytest.raises(bench.BenchError, match="hold check"):
        bench.hold_error(POINT, held)


# ---------------------------------------------------------------- loop figures
FREQUENCY = np.logspace(1, 10, 361)


def single_pole(gain, pole, extra=None):
    value = gain / (1 + 1j * FREQUENCY / pole)
    if extra is not None:
        value = value / (1 + 1j * FREQUENCY / extra)
    return value


def test_unity_and_margin_of_a_two_pole_loop():
    loop_gain = single_pole(1000, 1e5, extra=300e6)
    ugf, pm = loop.margin(FREQUENCY, loop_gain, "test")
    # |T| = 1 where f = 1e8 / sqrt(1 + (f/3e8)^2), about 95.2 MHz
    expected = 1e8 / math.sqrt(1 + (95.2e6 / 300e6) ** 2)
    assert ugf == pytest.approx(expected / 1e6, rel=2e-3)
    assert pm == pytest.approx(180 - 90 - math.degrees(math.atan(ugf * 1e6 / 300e6)), abs=0.3)


def test_loop_without_a_crossing_fails():
    with pytest.raises(bench.BenchError, match="no unity crossing"):
        loop.margin(FREQUENCY, single_pole(1e12, 1e3), "test")


def test_loop_that_crosses_unity_twice_fails():
    ratio = FREQUENCY / 2e9
    resonant = single_pole(1000, 1e5) * (1 + 1j * ratio / (1 - ratio**2 + 0.02j))
    with pytest.raises(bench.BenchError, match="rises above unity again"):
        loop.margin(FREQUENCY, resonant, "test")


def test_loop_below_unity_fails():
    with pytest.raises(bench.BenchError, match="below unity"):
        loop.margin(FREQUENCY, single_pole(0.5, 1e3), "test")


def test_positive_feedback_fails():
    with pytest.raises(bench.BenchError, match="does not feed back negatively"):
        loop.margin(FREQUENCY, -single_pole(1000, 1e5), "test")


@pytest.mark.parametrize("turn, fails", [(44.0, False), (46.0, True)])
def test_loop_sign_limit(turn, fails):
    turned = single_pole(1000, 1e5) * np.exp(-1j * np.radians(turn))
    if fails:
        with pytest.raises(bench.BenchError, match="does not feed back negatively"):
            loop.margin(FREQUENCY, turned, "test")
    else:
        loop.margin(FREQUENCY, turned, "test")


def test_garbled_loop_fails():
    broken = single_pole(1000, 1e5)
    broken[100] = np.nan
    with pytest.raises(bench.BenchError, match="not finite"):
        loop.margin(FREQUENCY, broken, "test")
    with pytest.raises(bench.BenchError, match="differ in length"):
        loop.margin(FREQUENCY[:-1], single_pole(1000, 1e5), "test")


def test_worse_phase_in_either_order():
    first = {"ugf1_mhz": 150.0, "ugf2_mhz": 200.0, "pm1_deg": 60.0, "pm2_deg": 50.0}
    second = {"ugf1_mhz": 200.0, "ugf2_mhz": 150.0, "pm1_deg": 50.0, "pm2_deg": 60.0}
    assert loop.worse(first) == loop.worse(second) == (150.0, 50.0)
    with pytest.raises(bench.BenchError, match="no finite"):
        loop.worse(dict(first, pm2_deg=math.nan))


# ---------------------------------------------------------------- step figures
def ramp(rate, dip=0.0, start=-0.5, stop=0.5):
    """A transfer that dips against its direction, then slews at rate, then holds."""
    times = np.linspace(0, 20e-9, 2001)
    direction = np.sign(stop - start)
    values = np.full_like(times, start)
    slewing = start + direction * rate * (times - 1e-9)
    values = np.where(times > 1e-9, slewing, values)
    values = np.clip(values, min(start, stop), max(start, stop))
    values = values - direction * dip * np.exp(-((times - 1e-9) / 0.3e-9) ** 2)
    return times, values


@pytest.mark.parametrize("start, stop", [(-0.5, 0.5), (0.5, -0.5)])
def test_slew_of_a_clean_ramp(start, stop):
    times, values = ramp(100e6, start=start, stop=stop)
    assert step.slew(times, values, 0.0, 19e-9) == pytest.approx(100e6, rel=1e-3)


def test_slew_is_read_after_the_feedthrough_edge():
    times, values = ramp(100e6, dip=0.3)
    assert step.slew(times, values, 0.0, 19e-9) == pytest.approx(100e6, rel=1e-2)


def test_slew_that_never_reaches_80_percent_fails():
    # the output jumps between the last point inside the window and the next
    times = np.linspace(0, 20e-9, 2001)
    values = np.where(times < 10.005e-9, -0.5, 0.5)
    with pytest.raises(bench.BenchError, match="never reaches 80 %"):
        step.slew(times, values, 0.0, 10.0075e-9)


def test_slew_of_garbled_data_fails():
    times, values = ramp(100e6)
    with pytest.raises(bench.BenchError, match="differ in length"):
        step.slew(times[:-1], values, 0.0, 19e-9)
    with pytest.raises(bench.BenchError, match="moved by"):
        step.slew(times, np.zeros_like(times), 0.0, 19e-9)


def test_slowest_transfer_in_either_order():
    assert step.slowest([120e6, 90e6]) == step.slowest([90e6, 120e6]) == 90e6
    # a transfer against its direction reads negative and is the slowest
    assert step.slowest([120e6, -5e6]) == -5e6
    with pytest.raises(bench.BenchError, match="no finite slope"):
        step.slowest([120e6, math.nan])


def transfer(short=(0.4990, -0.4990), both=(0.5, -0.5), alone=0.5, phase1=0.5) -> dict:
    return {"short": list(short), "both": list(both), "alone": [alone], "phase1": [phase1]}


def test_transfer_errors_are_signed_against_the_reference():
    errors = step.transfer_errors(transfer(short=(0.4990, -0.4985), alone=0.5004, phase1=0.4997), 1.0)
    assert errors["both"] == pytest.approx(0.15)
    assert errors["alone"] == pytest.approx(0.04)
    assert errors["phase1"] == pytest.approx(-0.03)


def test_settling_row_just_past_its_limit():
    limit = spec.load(ROOT / "signoff" / "hpf1.limits.toml").row("settling").maximum
    assert limit == pytest.approx(0.1)
    inside = {1: step.transfer_errors(transfer(short=(0.49901, -0.49901), alone=0.49901), 1.0)}
    past = {1: step.transfer_errors(transfer(short=(0.5, -0.5), alone=0.498999), 1.0)}
    assert step.worst(inside)[2] <= limit
    assert step.worst(past)[2] > limit
    assert step.worst(past)[:2] == (1, "alone")


def test_worst_transfer_in_either_order():
    small = {"both": 0.05, "alone": -0.02, "phase1": 0.3}
    large = {"both": -0.12, "alone": 0.01, "phase1": 0.0}
    assert step.worst({1: small, 2: large}) == (2, "both", pytest.approx(0.12))
    assert step.worst({1: large, 2: small}) == (1, "both", pytest.approx(0.12))
    # the phase 1 diagnostic is no reading of the row
    assert step.worst({1: small})[2] == pytest.approx(0.05)
    assert step.worst({1: small}, ("phase1",))[2] == pytest.approx(0.3)


def test_transfer_without_its_reference_run_fails():
    values = transfer()
    del values["both"]
    with pytest.raises(bench.BenchError, match="lacks its both run"):
        step.transfer_errors(values, 1.0)
    with pytest.raises(bench.BenchError, match="no transfer"):
        step.worst({})
    with pytest.raises(bench.BenchError, match="has no alone reading"):
        step.worst({1: {"both": 0.01}})


def test_garbled_transfer_runs_fail():
    with pytest.raises(bench.BenchError, match="no finite output"):
        step.transfer_errors(transfer(short=(0.5,)), 1.0)
    with pytest.raises(bench.BenchError, match="no finite output"):
        step.transfer_errors(transfer(alone=math.nan), 1.0)
    with pytest.raises(bench.BenchError, match="full scale"):
        step.transfer_errors(transfer(), 0.0)


def test_cycles_reach_each_output():
    vref = 0.5
    outputs = step.OUTPUTS
    cycles = step.cycles_for(outputs, vref)
    previous = -vref
    for target, cycle in zip(outputs, cycles):
        assert abs(cycle.x) <= vref + 1e-12
        assert -previous + 0.5 * (cycle.x - cycle.y * vref) == pytest.approx(target * vref)
        previous = target * vref


def test_measured_transfers_cover_levels_and_steps():
    levels, steps = [], []
    previous = -1.0
    for index, target in enumerate(step.OUTPUTS):
        if index in step.MEASURED:
            levels.append(abs(previous))
            steps.append(abs(target - previous))
        previous = target
    assert min(levels) == 0.0 and max(levels) == 1.0
    assert min(steps) == pytest.approx(0.3) and max(steps) == 2.0


def test_output_out_of_reach_fails():
    with pytest.raises(bench.BenchError, match="outside the swing"):
        step.cycles_for((1.2,), 0.5)
    with pytest.raises(bench.BenchError, match="cannot follow"):
        step.cycles_for((1.0, 0.5), 0.5)


def test_common_mode_check_limit():
    assert step.common_mode_error(0.9 + 0.0099, 0.9 + 0.0099, 0.9) == pytest.approx(9.9)
    step.check_common_mode(9.99, "before the steps")
    with pytest.raises(bench.BenchError, match="has not settled"):
        step.check_common_mode(10.01, "before the steps")
    with pytest.raises(bench.BenchError, match="no finite output"):
        step.common_mode_error(math.nan, 0.9, 0.9)


def test_mean_supply_over_whole_cycles():
    times = np.linspace(0, 70e-9, 701)
    current = -1e-3 * (1 + np.sin(2 * np.pi * times / 35e-9))
    assert step.mean_supply(times, current, 0.0, 70e-9) == pytest.approx(1e-3, rel=1e-4)
    with pytest.raises(bench.BenchError, match="fewer than two points"):
        step.mean_supply(times, current, 1e-12, 2e-12)


def test_sign_check():
    assert step.alternates([0.25, -0.25, 0.25, -0.25], 0.1)
    assert not step.alternates([0.25, 0.75, 2.25, 6.75], 0.1)
    assert not step.alternates([0.25, -0.25, 0.05, -0.05], 0.1)
    with pytest.raises(bench.BenchError, match="fewer than three"):
        step.alternates([0.25, math.nan, 0.25], 0.1)
