# ------------------------------------------------------------------------
# test_model.py    tests of the filter model and the hand method
# ------------------------------------------------------------------------

import copy
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from apuzel import cli, design, spec
from apuzel.gmid import table
from apuzel.sizing import bias, hand, model, network

ROOT   = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "hpf1.yaml"
HAND   = ROOT / "design" / "hpf1_hand.yaml"
TABLES = ROOT / table.TABLES
LIMITS = ROOT / spec.LIMITS


# ---------------------------------------------------------------- fixtures
@pytest.fixture(scope="module")
def committed():
    return design.load(DESIGN)


@pytest.fixture(scope="module")
def specification():
    return spec.load(LIMITS)


@pytest.fixture(scope="module")
def typical():
    return model.load_tables(["tt"], TABLES)["tt"]


@pytest.fixture(scope="module")
def corner(specification):
    return model.conditions(specification.corner("tt"))


@pytest.fixture(scope="module")
def figures(committed, typical, corner):
    return model.corner_figures(committed, typical, corner, 0.0, view="schematic")


@pytest.fixture(scope="module")
def parts(committed, typical, corner):
    state = bias.solve(committed, typical, corner.vdd)
    macro = model.amplifier(state, float(typical.meta["noise_hz"]), junctions=False)
    common = model.elements(committed, typical, corner, state, worst=False, junctions=False)
    return state, macro, common


# ---------------------------------------------------------------- hand values
def test_a0_is_the_pair_over_the_two_cascodes(parts, figures):
    state, _, _ = parts
    d = state.devices
    pair, sink, ncas, pcas, psrc = d["input"], d["sink"], d["ncas"], d["pcas"], d["psrc"]
    cascode = ncas.gm + ncas.gmb + ncas.gds
    short_circuit = pair.gm * cascode / (cascode + sink.gds + pair.gds)
    down = 1 / ncas.gds + (1 + (ncas.gm + ncas.gmb) / ncas.gds) / (sink.gds + pair.gds)
    up = 1 / pcas.gds + (1 + (pcas.gm + pcas.gmb) / pcas.gds) / psrc.gds
    a0 = short_circuit * down * up / (down + up)
    assert figures.a0_db == pytest.approx(20 * math.log10(a0), abs=1e-9)
    assert 55 < figures.a0_db < 70


def test_slew_is_twice_the_branch_over_the_load(parts, figures):
    state, macro, common = parts
    junction = common.junction[2]
    summing = macro.csum + junction["sum"] + junction["top"] + common.cs + common.cr
    load = (macro.cout + common.sense + junction["out"] + common.cload + common.refresh
            + common.ci * summing / (common.ci + summing))
    assert figures.slew_v_us == pytest.approx(2 * state.branch / load / 1e6, rel=1e-9)


def test_switch_noise_is_20_kt_over_cs(committed, corner, figures):
    cs = 5 * model.unit_capacitance(committed)
    kt = model.BOLTZMANN * (27 + 273.15)
    assert cs == pytest.approx(4.06e-12, rel=0.01)
    assert figures.switch_uv == pytest.approx(1e6 * math.sqrt(20 * kt / cs), rel=1e-9)


def test_supply_is_the_tail_two_branches_and_three_references(parts, figures):
    state, _, _ = parts
    expected = state.tail + 2 * state.branch + 3 * 40e-6
    assert figures.supply_ua == pytest.approx(expected * 1e6, rel=1e-9)


def test_gain_and_pole_follow_the_charge_balance(parts, figures):
    _, macro, common = parts
    a0 = macro.a0
    q = (macro.csum + common.junction[2]["sum"] + common.junction[2]["top"]) / common.ci
    assert figures.gain == pytest.approx(0.5 * a0 / (a0 + 3.5 + q), rel=1e-9)
    pole = (a0 - 1 - q) / (a0 + 3.5 + q)
    assert figures.pole_error == pytest.approx(pole - (a0 - 0.99) / (a0 + 3.51), rel=1e-6)


def test_layout_view_adds_the_junctions(committed, typical, corner, figures):
    drawn = model.corner_figures(committed, typical, corner, 0.0, view="layout")
    assert drawn.slew_v_us < figures.slew_v_us
    assert drawn.gbw_mhz < figures.gbw_mhz
    assert drawn.a0_db == pytest.approx(figures.a0_db)


def test_unknown_view_fails(committed, typical, corner):
    with pytest.raises(model.ModelError, match="no view"):
        model.corner_figures(committed, typical, corner, 0.0, view="extracted")


# ---------------------------------------------------------------- network
def single_pole(gm=10e-3, load=1e-12, feedback=0.25):
    frequency = np.logspace(5, 11, 601)
    gain = gm * feedback / (2j * np.pi * frequency * load)
    return frequency, gain


def test_unity_of_a_single_pole_loop():
    frequency, gain = single_pole()
    crossing, margin = network.unity(frequency, gain, "fixture")
    assert crossing == pytest.approx(10e-3 * 0.25 / (2 * np.pi * 1e-12), rel=1e-3)
    assert margin == pytest.approx(90, abs=0.1)


def test_gain_that_never_reaches_unity_fails():
    frequency, gain = single_pole()
    with pytest.raises(network.NetworkError, match="no crossing"):
        network.unity(frequency, gain * 1e-6, "fixture")


def test_gain_that_stays_above_unity_fails():
    frequency, gain = single_pole()
    with pytest.raises(network.NetworkError, match="stays above"):
        network.unity(frequency, gain * 1e6, "fixture")


def test_clipped_output_slews_at_its_limit(parts):
    # With a small current limit the output ramps at the limit over its load.
    _, macro, common = parts
    circuit = network.build(macro, common, 2)
    limit = 50e-6
    stepper = network.stepper(circuit, 10e-12, limit)
    out = circuit.index["out"]
    state = stepper.advance(np.zeros(len(network.NODES)), {"reference": 0.25}, 100)
    later = stepper.advance(state, {"reference": 0.25}, 100)
    slope = (later[out] - state[out]) / 1e-9
    assert abs(slope) == pytest.approx(limit / model.load_capacitance(macro, common), rel=0.1)


def test_linear_step_follows_a_second_integration(parts):
    # The exact propagation of one phase against scipy's own integrator.
    from scipy.integrate import solve_ivp

    _, macro, common = parts
    circuit = network.build(macro, common, 2)
    stepper = network.stepper(circuit, 10e-12, 1.0)
    state = stepper.advance(np.zeros(len(network.NODES)), {"reference": 1e-3}, 300)

    index, conductance = circuit.sources["reference"]
    drive = np.zeros(len(network.NODES))
    drive[index] = conductance * 1e-3
    inverse = np.linalg.inv(circuit.c)
    solved = solve_ivp(lambda t, x: inverse @ (drive - circuit.g @ x), (0, 3e-9),
                       np.zeros(len(network.NODES)), method="Radau", rtol=1e-9, atol=1e-15)
    out = circuit.index["out"]
    assert state[out] == pytest.approx(solved.y[out, -1], rel=1e-5)
    assert abs(state[out]) > 1e-4


def test_node_without_capacitance_fails(parts):
    _, macro, common = parts
    circuit = network.build(macro, common, 1)
    circuit.c[:, circuit.index["crb"]] = 0.0
    circuit.c[circuit.index["crb"], :] = 0.0
    with pytest.raises(network.NetworkError, match="no capacitance"):
        network.stepper(circuit, 10e-12, 1e-3)


# ---------------------------------------------------------------- worst corner
@pytest.mark.parametrize("values", [{"tt": 150.0, "ss_hot": 140.0}, {"ss_hot": 140.0, "tt": 150.0}])
def test_worst_of_a_lower_bound_is_the_least(values):
    assert model.worst_corner(values, 143, None) == "ss_hot"


@pytest.mark.parametrize("values", [{"tt": 0.05, "ss_hot": 0.06}, {"ss_hot": 0.06, "tt": 0.05}])
def test_worst_of_an_upper_bound_is_the_greatest(values):
    assert model.worst_corner(values, None, 0.1) == "ss_hot"


@pytest.mark.parametrize("values", [{"tt": 0.490, "ss": 0.503}, {"ss": 0.503, "tt": 0.490}])
def test_worst_of_a_window_is_the_nearest_edge(values):
    assert model.worst_corner(values, 0.485, 0.505) == "ss"


def test_worst_of_a_value_that_is_no_number_fails():
    with pytest.raises(model.ModelError, match="finite"):
        model.worst_corner({"tt": float("nan")}, 0, None)


# ---------------------------------------------------------------- inputs
def test_missing_design_entry_fails(committed, typical, corner):
    broken = copy.deepcopy(committed)
    del broken["ota"]["devices"]["ncas"]
    with pytest.raises(KeyError, match="ncas"):
        model.corner_figures(broken, typical, corner, 0.0)


def test_garbled_design_entry_fails(committed, typical, corner):
    broken = copy.deepcopy(committed)
    broken["ota"]["devices"]["input"]["w"] = "twenty"
    with pytest.raises(ValueError, match="input.*no positive number"):
        model.corner_figures(broken, typical, corner, 0.0)


def test_switch_of_a_length_without_table_fails(committed, typical, corner):
    broken = copy.deepcopy(committed)
    broken["filter"]["switches"]["cross_p"]["l"] = 0.5
    with pytest.raises(model.ModelError, match="cross_p.*no resistance"):
        model.corner_figures(broken, typical, corner, 0.0)


def test_core_device_of_another_flavour_fails(committed, typical, corner):
    broken = copy.deepcopy(committed)
    broken["ota"]["devices"]["sink"]["model"] = "nfet_01v8_lvt"
    with pytest.raises(bias.BiasError, match="sink"):
        model.corner_figures(broken, typical, corner, 0.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(model.ModelError, match="table missing.*make tables"):
        model.load_tables(["tt"], tmp_path)


def test_garbled_table_fails(tmp_path):
    shutil.copy(ROOT / "tests" / "cases" / "table_garbled.npz", tmp_path / "tt.npz")
    with pytest.raises(model.ModelError, match="unreadable"):
        model.load_tables(["tt"], tmp_path)


def test_corner_without_rload_fails(specification):
    corner = specification.corner("tt")
    params = {key: value for key, value in corner.params.items() if key != "rload"}
    with pytest.raises(model.ModelError, match="rload"):
        model.conditions(spec.Corner(corner.name, corner.process, corner.vdd, corner.temp, params))


def test_corner_with_a_rload_that_is_no_number_fails(specification):
    corner = specification.corner("tt")
    params = dict(corner.params, rload="200")
    with pytest.raises(model.ModelError, match="rload"):
        model.conditions(spec.Corner(corner.name, corner.process, corner.vdd, corner.temp, params))


# ---------------------------------------------------------------- hand method
@pytest.fixture(scope="module")
def hand_design(committed, specification, typical):
    return hand.size(committed, specification, typical)


def test_hand_cs_meets_4kt_at_the_hottest_corner(hand_design, committed):
    sized, targets = hand_design
    kt = model.BOLTZMANN * (125 + 273.15)
    units = sized["filter"]["capacitors"]["cs"]
    unit = model.unit_capacitance(committed)
    assert units == targets.cs_units == max(hand.LEAST_UNITS, math.ceil(4 * kt / 250e-6 ** 2 / unit))
    assert 4 * kt / (units * unit) <= (250e-6) ** 2
    assert sized["filter"]["capacitors"]["ci"] == 2 * units
    assert sized["filter"]["capacitors"]["cr"] == 4 * units


def test_hand_gbw_is_the_settling_rule_above_5_fs(hand_design):
    _, targets = hand_design
    settle = 0.5 / 28.57e6 - 2.0e-9
    assert targets.gbw_hz == pytest.approx(3.5 * math.log(1000) / (2 * math.pi * settle), rel=1e-9)
    assert targets.gbw_hz > 5 * 28.57e6


def test_hand_slew_is_4_fs_vref(hand_design):
    _, targets = hand_design
    assert targets.slew == pytest.approx(4 * 28.57e6 * 0.5)
    assert targets.branch == pytest.approx(targets.slew * targets.load / 2)


def test_hand_design_keeps_the_sink_rule(hand_design):
    from apuzel.sizing import estimate
    sized, _ = hand_design
    flow = estimate.check_sinks(sized)
    assert flow.sink == pytest.approx(flow.tail / 2 + flow.branch, rel=1e-9)


def test_hand_design_meets_its_own_gain_rule(hand_design):
    _, targets = hand_design
    assert targets.a0_db >= hand.DC_GAIN_DB + hand.GAIN_MARGIN_DB


def test_hand_gain_rule_lengthens_the_cascodes(committed, specification, typical, monkeypatch):
    # Raise the margin past what the template's lengths give.
    plain = hand.size(committed, specification, typical)[0]
    monkeypatch.setattr(hand, "GAIN_MARGIN_DB", 20)
    longer, targets = hand.size(committed, specification, typical)
    assert targets.a0_db >= hand.DC_GAIN_DB + 20
    assert longer["ota"]["devices"]["ncas"]["l"] > plain["ota"]["devices"]["ncas"]["l"]


def test_hand_gain_rule_out_of_reach_fails(committed, specification, typical, monkeypatch):
    monkeypatch.setattr(hand, "GAIN_MARGIN_DB", 60)
    with pytest.raises(hand.HandError, match="longest cascodes"):
        hand.size(committed, specification, typical)


def test_committed_hand_file_is_the_generator_output(tmp_path):
    out = tmp_path / "hpf1_hand.yaml"
    assert cli.main(["--design", str(DESIGN), "size", "--method", "hand", "--out", str(out),
                     "--tables", str(TABLES), "--limits", str(LIMITS)]) == 0
    written = out.read_text().replace(str(DESIGN), "design/hpf1.yaml")
    assert written == HAND.read_text()


def test_unknown_sizing_method_fails(tmp_path, capsys):
    assert cli.main(["size", "--method", "study", "--out", str(tmp_path / "x.yaml")]) == 1
    assert "no sizing method" in capsys.readouterr().err


def test_predict_prints_every_corner_and_marks_the_worst(capsys):
    assert cli.main(["--design", str(DESIGN), "predict", "--tables", str(TABLES),
                     "--limits", str(LIMITS)]) == 0
    text = capsys.readouterr().out
    header = next(line for line in text.splitlines() if line.startswith("figure"))
    assert header.split()[2:] == [c.name for c in spec.load(LIMITS).corners]
    for name in ("a0_db", "ugf_mhz", "settle_pct", "noise_uv", "area_um2"):
        row = next(line for line in text.splitlines() if line.startswith(name + " "))
        assert row.count("*") == 1


def test_predict_on_a_missing_table_fails(tmp_path, capsys):
    assert cli.main(["--design", str(DESIGN), "predict", "--tables", str(tmp_path)]) == 1
    assert "table missing" in capsys.readouterr().err
