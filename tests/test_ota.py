# ------------------------------------------------------------------------
# test_ota.py    hand estimate of the OTA against its benches
# ------------------------------------------------------------------------

import copy
import math
import re
from pathlib import Path

import pytest

from apuzel import design, ota, spec
from apuzel.gmid import build, sweep, table
from apuzel.schematic import xschem
from apuzel.sim import bench
from apuzel.sizing import estimate

ROOT    = Path(__file__).resolve().parents[1]
DESIGN  = ROOT / design.DESIGN
BENCHES = ROOT / "benches"

# A grid that holds the hand bias of every device the estimate reads
GRID = sweep.Grid(
    l   = (0.25, 0.5),
    vgs = sweep.steps(0.0, 1.8, 0.05),
    vds = sweep.steps(0.0, 1.0, 0.05),
    vsb = (0.0, 0.2, 0.4),
)

HAND_TOLERANCE = 0.10


# ---------------------------------------------------------------- helpers
def figures(log: str) -> dict:
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"([a-z][a-z0-9_]*) = (\S+)", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def run_bench(deck: Path, netlist: Path, corner_name: str, folder: Path) -> dict:
    """The bench at one corner of the limits file, with the header that signoff writes."""
    corner = spec.load(ROOT / spec.LIMITS).corner(corner_name)
    log = bench.deck_run(deck, netlist, corner, folder)
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if line.startswith("Error")]
    assert not errors, errors
    return figures(log)


def within(hand: float, simulated: float) -> bool:
    return abs(hand - simulated) <= HAND_TOLERANCE * abs(simulated)


def deck_value(name: str, bench: Path = BENCHES / "ota_op.sp") -> float:
    """A named value of a bench, as its .param line states it."""
    written = re.search(rf"^\.param {name}\s*=\s*(\S+)", bench.read_text(), re.M)
    assert written, name
    return float(written.group(1))


# ---------------------------------------------------------------- fixtures
@pytest.fixture(scope="module")
def committed():
    return design.load(DESIGN)


@pytest.fixture
def edited(committed):
    return copy.deepcopy(committed)


@pytest.fixture(scope="module")
def netlist(committed, tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    return xschem.write_views(committed, folder / "xschem", folder / "spice")[ota.CELL]


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    build.build_corner("tt", "tt", 27, folder, GRID)
    return table.load_corner("tt", folder)


@pytest.fixture(scope="module")
def devices_at_tt(netlist, tmp_path_factory):
    return run_bench(BENCHES / "ota_devices.sp", netlist, "tt", tmp_path_factory.mktemp("devices"))


@pytest.fixture(scope="module")
def op_at_tt(netlist, tmp_path_factory):
    return run_bench(BENCHES / "ota_op.sp", netlist, "tt", tmp_path_factory.mktemp("ota_op"))


# ---------------------------------------------------------------- sink rule
def test_committed_sinks_carry_half_the_tail_and_the_branch(committed):
    flow = estimate.check_sinks(committed)
    assert flow.sink == pytest.approx(flow.tail / 2 + flow.branch, rel=1e-9)


def test_first_cell_sizing_fails_the_sink_rule(edited):
    # The first drawn cell: a 1.25 mA tail and 0.4 mA branches, sinks mirrored at 0.6 mA.
    sizes = edited["ota"]["devices"]
    edited["ota"]["ibias_ua"] = 20
    sizes["bias_n"] = {"model": "nfet_01v8", "w": 2.0, "l": 0.5, "nf": 1}
    sizes["bias_p"] = {"model": "pfet_01v8", "w": 2.0, "l": 0.5, "nf": 1}
    sizes["tail"]   = {"model": "pfet_01v8", "w": 5.0, "l": 0.5, "nf": 25}
    sizes["psrc"]   = {"model": "pfet_01v8", "w": 5.0, "l": 0.5, "nf": 8}
    sizes["sink"]   = {"model": "nfet_01v8", "w": 5.0, "l": 0.5, "nf": 12}
    with pytest.raises(ValueError, match="0.600 mA where half the tail plus the branch needs 1.025 mA"):
        estimate.check_sinks(edited)


def test_sink_rule_just_past_its_tolerance(edited):
    edited["ota"]["devices"]["sink"]["nf"] += 1
    error = estimate.currents(edited).sink_error
    assert error > 0
    estimate.check_sinks(edited, tolerance=error * 1.001)
    with pytest.raises(ValueError, match="sink mirrors"):
        estimate.check_sinks(edited, tolerance=error * 0.999)


def test_sink_rule_short_in_the_other_sense(edited):
    edited["ota"]["devices"]["sink"]["nf"] -= 1
    error = estimate.currents(edited).sink_error
    assert error < 0
    estimate.check_sinks(edited, tolerance=-error * 1.001)
    with pytest.raises(ValueError, match=r"\(-"):
        estimate.check_sinks(edited, tolerance=-error * 0.999)


def test_mirror_of_another_length_fails(edited):
    edited["ota"]["devices"]["tail"]["l"] = 0.5
    with pytest.raises(ValueError, match="tail .* mirrors bias_p"):
        estimate.currents(edited)


def test_missing_mirror_group_fails(edited):
    del edited["ota"]["devices"]["bias_n"]
    with pytest.raises(KeyError, match="bias_n"):
        estimate.currents(edited)


# ---------------------------------------------------------------- hand against simulation
def test_benches_take_the_reference_of_the_design(committed):
    for bench in ("ota_op.sp", "ota_devices.sp"):
        text = (BENCHES / bench).read_text()
        written = re.search(r"^\.param iref_ua\s*=\s*(\S+)", text, re.M)
        assert written, bench
        assert float(written.group(1)) == committed["ota"]["ibias_ua"], bench


def test_tail_and_sink_currents_by_hand(committed, devices_at_tt):
    flow = estimate.currents(committed)
    assert within(flow.tail * 1e3, devices_at_tt["tail_ma"])
    assert within(flow.sink * 1e3, devices_at_tt["sink_ma"])
    assert within(flow.branch * 1e3, devices_at_tt["psrc_ma"])


def test_gbw_by_hand(committed, typical, op_at_tt):
    corner = spec.load(ROOT / spec.LIMITS).corner("tt")
    hand = estimate.gbw(committed, typical, corner.params["cload"])
    assert within(hand.hz / 1e6, op_at_tt["gbw_mhz"])


def test_gbw_without_the_fold_split_misses(committed, typical, op_at_tt):
    # The same estimate with all of the pair's current reaching the output lands
    # outside the tolerance, so the split at the folding node is what closes it.
    corner = spec.load(ROOT / spec.LIMITS).corner("tt")
    hand = estimate.gbw(committed, typical, corner.params["cload"])
    whole = hand.gm / (2 * 3.141592653589793 * hand.load)
    assert not within(whole / 1e6, op_at_tt["gbw_mhz"])


def test_supply_current_by_hand(committed, op_at_tt):
    flow = estimate.currents(committed)
    reference = committed["ota"]["ibias_ua"] * 1e-6

    # Three copies of the reference feed the vbp, vbnc and vbpc diodes.
    supply = flow.tail + 2 * flow.branch + 3 * reference
    assert within(supply * 1e3, op_at_tt["supply_ma"])


def test_ota_op_holds_its_own_rows_at_tt(op_at_tt):
    assert op_at_tt["a0_db"] >= 50
    assert op_at_tt["loop_ugf_mhz"] >= 143
    assert op_at_tt["loop_pm_deg"] >= 55
    assert abs(op_at_tt["outcm_v"] - 0.9) <= 0.05
    assert op_at_tt["a0_edge_db"] >= 50
    assert op_at_tt["hold_error_mv"] <= 1
    assert op_at_tt["edge_error_mv"] <= deck_value("edge_limit_mv") / 100
    assert op_at_tt["cmfb_reach"] >= 0.9


def test_every_device_saturated_at_tt(devices_at_tt):
    assert devices_at_tt["sat_core_mv"] > 0
    assert devices_at_tt["sat_bias_mv"] > 0


# ---------------------------------------------------------------- bench failures
def test_bench_on_a_missing_netlist_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        run_bench(BENCHES / "ota_op.sp", tmp_path / "absent.spice", "tt", tmp_path / "run")


def test_bench_on_a_dead_ota_fails(netlist, tmp_path):
    # Sinks tied off: the outputs rail, no CMFB value puts them at vcm, and a measure fails.
    text = netlist.read_text()
    dead = re.sub(r"^(XMSK[PN] \S+) cmc ", r"\1 vss ", text, flags=re.M)
    assert dead != text
    broken = tmp_path / "dead.spice"
    broken.write_text(dead)
    with pytest.raises(bench.BenchError):
        run_bench(BENCHES / "ota_op.sp", broken, "tt", tmp_path / "run")


# ---------------------------------------------------------------- ideal fixture
IDEAL = Path(__file__).parent / "cases" / "ideal_ota.spice"
OWN_CMFB = Path(__file__).parent / "cases" / "ideal_ota_own_cmfb.spice"


def ideal(tmp_path: Path, **values) -> Path:
    text = IDEAL.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"^\.param fixture_{name}\s*=.*$", f".param fixture_{name} = {value}",
                              text, flags=re.M)
        assert count == 1, name
    path = tmp_path / "ideal.spice"
    path.write_text(text)
    return path


def single_pole(gm=20e-3, rout=100e3, cout=0.2e-12, cin=1e-12, cload=0.5e-12) -> dict:
    summing = estimate.CS + estimate.CR + cin
    beta = estimate.CI / (estimate.CI + summing)
    load = cload + cout + estimate.CI * summing / (estimate.CI + summing)
    return {"a0_db": 20 * math.log10(gm * rout),
            "beta": beta,
            "gbw_mhz": gm / (2 * math.pi * load) / 1e6,
            "loop_ugf_mhz": beta * gm / (2 * math.pi * load) / 1e6}


def test_loop_probe_on_a_single_pole_ota(tmp_path):
    found = run_bench(BENCHES / "ota_op.sp", ideal(tmp_path), "tt", tmp_path / "run")
    hand = single_pole()
    assert found["loop_ugf_mhz"] == pytest.approx(hand["loop_ugf_mhz"], rel=0.02)
    assert found["a0_db"] == pytest.approx(hand["a0_db"], abs=0.2)
    assert found["loop_pm_deg"] == pytest.approx(90, abs=2)
    assert found["hold_error_mv"] < 0.01
    assert found["cmfb_reach"] == pytest.approx(1, abs=0.01)


def test_loop_probe_follows_gm(tmp_path):
    found = run_bench(BENCHES / "ota_op.sp", ideal(tmp_path, gm="40m"), "tt", tmp_path / "run")
    assert found["loop_ugf_mhz"] == pytest.approx(single_pole(gm=40e-3)["loop_ugf_mhz"], rel=0.02)


@pytest.mark.parametrize("slope", [1.0, -1.0])
def test_edge_gain_is_the_lower_of_the_two_edges(tmp_path, slope):
    found = run_bench(BENCHES / "ota_op.sp", ideal(tmp_path, slope=slope), "tt", tmp_path / "run")
    expected = single_pole()["a0_db"] + 20 * math.log10(0.75)
    assert found["a0_edge_db"] == pytest.approx(expected, abs=0.2)
    assert found["a0_edge_db"] == min(found["a0_high_db"], found["a0_low_db"])
    if slope > 0:
        assert found["a0_low_db"] < found["a0_high_db"]
    else:
        assert found["a0_high_db"] < found["a0_low_db"]


def test_beta_is_read_above_the_hold_resonance(tmp_path):
    # At 10 Hz the 1e9 H holds resonate with the summing node near 1 Hz and
    # read beta 0.9 % high here; at 1 kHz it is the capacitor ratio.
    found = run_bench(BENCHES / "ota_op.sp", ideal(tmp_path), "tt", tmp_path / "run")
    assert found["beta"] == pytest.approx(single_pole()["beta"], rel=1e-3)


def test_gbw_is_open_loop_with_the_input_on_the_summing_node(tmp_path):
    # With 4.7 pF more on each input, the voltage-injection run alone, where the
    # probe and not the summing node feeds the input, read the GBW 9.7 % high.
    cin = 5.7e-12
    found = run_bench(BENCHES / "ota_op.sp", ideal(tmp_path, cin="5.7p"), "tt", tmp_path / "run")
    hand = single_pole(cin=cin)
    assert found["gbw_mhz"] == pytest.approx(hand["gbw_mhz"], rel=0.005)
    assert found["beta"] == pytest.approx(hand["beta"], rel=1e-3)


def test_edge_servo_just_past_its_limit_fails(tmp_path):
    # The fixture's common mode stops 1.1 times the limit short of each edge.
    limit = deck_value("edge_limit_mv")
    reach = deck_value("edge") - 1.1 * limit / 1e3
    with pytest.raises(bench.BenchError, match="edge servo ended"):
        run_bench(BENCHES / "ota_op.sp", ideal(tmp_path, cm_reach=f"{reach:.7f}"), "tt", tmp_path / "run")


def test_edge_servo_just_inside_its_limit_passes(tmp_path):
    limit = deck_value("edge_limit_mv")
    reach = deck_value("edge") - 0.9 * limit / 1e3
    found = run_bench(BENCHES / "ota_op.sp", ideal(tmp_path, cm_reach=f"{reach:.7f}"), "tt",
                      tmp_path / "run")
    assert found["edge_error_mv"] == pytest.approx(0.9 * limit, rel=0.01)
    assert found["edge_error_mv"] == max(found["cm_high_error_mv"], found["cm_low_error_mv"])


def test_edge_servo_reaches_the_edge_with_a_weak_cmfb(tmp_path):
    # A common-mode gain of 2 from the CMFB node, far below any working cell's,
    # still ends well inside the limit, so the limit does not rest on the sizing.
    found = run_bench(BENCHES / "ota_op.sp", ideal(tmp_path, gcm="20u"), "tt", tmp_path / "run")
    assert found["edge_error_mv"] < deck_value("edge_limit_mv") / 100
    assert found["cmfb_reach"] == pytest.approx(2 / 3, rel=0.01)


def test_cell_without_the_cmfb_node_fails(tmp_path):
    # Its own feedback holds the outputs, so the old hold check read 0 mV.
    with pytest.raises(bench.BenchError, match="CMFB node cmc not reached"):
        run_bench(BENCHES / "ota_op.sp", OWN_CMFB, "tt", tmp_path / "run")


def test_bench_on_a_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(IDEAL.read_text().replace(".ends", ""))
    with pytest.raises(bench.BenchError):
        run_bench(BENCHES / "ota_op.sp", garbled, "tt", tmp_path / "run")
