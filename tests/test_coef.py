# ------------------------------------------------------------------------
# test_coef.py    coef and pole benches, their fit and fixtures
# ------------------------------------------------------------------------

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from apuzel import spec
from apuzel.sim import bench, coef, netlist
from test_benches import (CASES, CI, CIN, CR, CS, OPERATING, ROOT, bump_held_source, conditions, fixture,
                          signoff_environment)
from test_gmid import _raw as raw_file

LIMITS = spec.load(ROOT / "signoff" / "hpf1.limits.toml")
VREF   = 0.5

# Fixture OTA of tests/cases/filter_ota.spice: gm times rout
A0 = 40e-3 * 100e3
B, R, Q = CS / CI, CR / CI, CIN / CI

FIT_TOLERANCE  = 1e-4
POLE_TOLERANCE = 1e-4


# ---------------------------------------------------------------- helpers
def charge_gain(a0: float, b: float = B, r: float = R, q: float = Q) -> float:
    return b * a0 / (a0 + 1 + r + b + q)


def ratio_for_error(error: float, a0: float = A0, b: float = B, q: float = Q) -> float:
    """The Cr/Ci whose charge-balance pole lies error from the thesis pole."""
    p = coef.thesis_pole(a0) + error
    return (p * (a0 + 1 + b + q) + a0 + 1 + q) / (a0 - p)


def inside(row: str, value: float) -> bool:
    limits = LIMITS.row(row)
    return limits.minimum <= value <= limits.maximum


def crossed(folder: Path) -> Path:
    """The fixture filter with inp and inn swapped inside the block."""
    path = fixture(folder)
    text = path.read_text()
    text = text.replace("bkxp  xinp  0  v = 'v(vcm) + fixture_kx*(v(inp) - v(vcm))'",
                        "bkxp  xinp  0  v = 'v(vcm) + fixture_kx*(v(inn) - v(vcm))'")
    text = text.replace("bkxn  xinn  0  v = 'v(vcm) + fixture_kx*(v(inn) - v(vcm))'",
                        "bkxn  xinn  0  v = 'v(vcm) + fixture_kx*(v(inp) - v(vcm))'")
    path.write_text(text)
    return path


def record_with(p, gx, gy, k, c, count=coef.RECORD, before=1):
    x, y = coef.coefficient_sequence(count, VREF)
    v = [0.01]
    previous = before
    for xn, yn in zip(x, y):
        v.append(-p * v[-1] + gx * xn - gy * VREF * yn + k * previous + c)
        previous = yn
    return np.array(v), x, y


# ---------------------------------------------------------------- sequences
def test_ideal_output_stays_inside_the_swing_over_the_record():
    x, y = coef.coefficient_sequence(coef.RECORD, VREF)
    ideal = coef.ideal_outputs(x, y, VREF)
    assert np.max(np.abs(ideal)) <= VREF
    closing = coef.closing_cycles(ideal[-1], VREF)
    after = coef.ideal_outputs([c.x for c in closing], [c.y for c in closing], VREF, start=ideal[-1])
    assert np.max(np.abs(after)) <= VREF
    assert after[-1] == pytest.approx(0.0, abs=1e-12)


def test_inputs_cover_the_full_range_apart_from_the_decisions():
    x, y = coef.coefficient_sequence(coef.RECORD, VREF)
    assert x.min() == -VREF and x.max() == VREF
    assert abs(np.corrcoef(x, y)[0, 1]) < 0.3


def test_independent_decisions_leave_the_swing():
    x, _ = coef.coefficient_sequence(coef.RECORD, VREF)
    y = np.random.default_rng(coef.INPUT_SEED).choice((-1, 1), coef.RECORD)
    assert np.max(np.abs(coef.ideal_outputs(x, y, VREF))) > 1.5 * VREF


def test_sequences_repeat():
    first = coef.coefficient_sequence(coef.RECORD, VREF)
    second = coef.coefficient_sequence(coef.RECORD, VREF)
    assert np.array_equal(first[0], second[0]) and np.array_equal(first[1], second[1])


def test_pole_sequence_keeps_the_output_at_tens_of_millivolts():
    x, y = coef.pole_sequence(coef.POLE_RECORD, VREF)
    u = x - y * VREF
    assert np.max(np.abs(u)) <= coef.POLE_STEP
    assert np.max(np.abs(coef.ideal_outputs(x, y, VREF))) <= coef.POLE_BOUND
    assert set(y) == {-1, 1}


# ---------------------------------------------------------------- fit
def test_fit_recovers_a_known_filter():
    v, x, y = record_with(p=0.9962, gx=0.4981, gy=0.4987, k=-2.7e-4, c=1.5e-3)
    fitted = coef.fit_coefficients(v, x, y, VREF, before=1)
    expected = {"p": 0.9962, "gx": 0.4981, "gy": 0.4987, "k": -2.7e-4, "c": 1.5e-3}
    for key, value in expected.items():
        assert fitted[key] == pytest.approx(value, abs=FIT_TOLERANCE / 100), key
    assert fitted["residual"] < 1e-9


def test_fit_with_a_value_that_is_not_finite_fails():
    v, x, y = record_with(0.996, 0.5, 0.5, 0, 0)
    v[5] = np.nan
    with pytest.raises(bench.BenchError, match="not finite"):
        coef.fit_coefficients(v, x, y, VREF, before=1)


def test_fit_with_one_output_too_few_fails():
    v, x, y = record_with(0.996, 0.5, 0.5, 0, 0)
    with pytest.raises(bench.BenchError, match="one output more"):
        coef.fit_coefficients(v[:-1], x, y, VREF, before=1)


@pytest.mark.parametrize("where", ["before", "record"])
def test_fit_with_a_decision_that_is_no_decision_fails(where):
    v, x, y = record_with(0.996, 0.5, 0.5, 0, 0)
    before = 0 if where == "before" else 1
    if where == "record":
        y[7] = 0
    with pytest.raises(bench.BenchError, match="neither"):
        coef.fit_coefficients(v, x, y, VREF, before=before)


def test_fit_needs_its_share_of_cycles():
    count = coef.FIT_SHARE * 5
    v, x, y = record_with(0.996, 0.5, 0.5, 0, 0, count=count)
    coef.fit_coefficients(v, x, y, VREF, before=1)
    with pytest.raises(bench.BenchError, match="for 5 coefficients"):
        coef.fit_coefficients(v[:-1], x[:-1], y[:-1], VREF, before=1)


def test_input_that_follows_the_decisions_cannot_be_fitted():
    v, x, y = record_with(0.996, 0.5, 0.5, 0, 0)
    with pytest.raises(bench.BenchError, match="condition number"):
        coef.fit_coefficients(v, VREF * y.astype(float), y, VREF, before=1)


@pytest.mark.parametrize("condition, fails", [(99.0, False), (101.0, True)])
def test_condition_number_just_inside_and_just_past_its_limit(condition, fails):
    # two unit columns at an angle whose cosine c gives sqrt((1 + c)/(1 - c))
    cosine = (condition ** 2 - 1) / (condition ** 2 + 1)
    rows = coef.FIT_SHARE * 2
    first = np.zeros(rows)
    first[0] = 1.0
    second = np.zeros(rows)
    second[0], second[1] = cosine, math.sqrt(1 - cosine ** 2)
    columns = {"a": first, "b": second}
    if fails:
        with pytest.raises(bench.BenchError, match="condition number"):
            coef.least_squares(first + second, columns)
    else:
        coef.least_squares(first + second, columns)


# ---------------------------------------------------------------- poles
def test_thesis_pole_at_one_gain():
    assert coef.thesis_pole(1000.0) == pytest.approx(999.01 / 1003.51, rel=1e-12)


@pytest.mark.parametrize("a0", [0.0, -5.0, float("nan")])
def test_thesis_pole_of_no_gain_fails(a0):
    with pytest.raises(bench.BenchError, match="OTA gain"):
        coef.thesis_pole(a0)


def test_implied_qh_inverts_the_charge_balance_pole():
    p = coef.ratio_pole(1450.0, 0.5, 2.0, 0.64, 0.05)
    assert coef.implied_qh(p, 1450.0, 0.5, 2.0, 0.05) == pytest.approx(0.64, rel=1e-9)


def test_plate_parasitic_adds_to_the_denominator_only():
    # section 4 of the design review: qs returns to vcmi in every phase 1
    assert coef.ratio_pole(1000.0, 0.5, 2.0, 0.0, 0.1) == pytest.approx(999.0 / 1003.6, rel=1e-12)


def test_charge_balance_pole_of_the_plan_at_q_of_a_hundredth():
    # plan: (A0 - 1.01)/(A0 + 3.51) at b = 0.5, r = 2, q = 0.01
    assert coef.ratio_pole(1000.0, 0.5, 2.0, 0.01) == pytest.approx(998.99 / 1003.51, rel=1e-12)


# ---------------------------------------------------------------- capacitors
def test_numbers_with_suffixes_and_parameters():
    assert coef.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert coef.spice_number("2m") == pytest.approx(2e-3)
    assert coef.spice_number("4p") == pytest.approx(4e-12)
    assert coef.spice_number("{fixture_ci}", {"fixture_ci": 8e-12}) == 8e-12


def test_garbled_number_fails():
    with pytest.raises(netlist.NetlistError, match="no number"):
        coef.spice_number("4pico farad")


def test_mim_capacitance_from_the_kit_typical_density():
    element = netlist.Element("XC1 a b sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=1".split(), slice(1, 3))
    assert coef.capacitance(element) == pytest.approx(2e-15 * 20.15 ** 2, rel=1e-12)


def test_mim_without_its_size_fails():
    element = netlist.Element("XC1 a b sky130_fd_pr__cap_mim_m3_1 m=1".split(), slice(1, 3))
    with pytest.raises(netlist.NetlistError, match="without W and L"):
        coef.capacitance(element)


def test_ratios_of_the_fixture_filter(tmp_path):
    ratios = coef.ratios(fixture(tmp_path))
    assert (ratios.b, ratios.r) == (pytest.approx(B), pytest.approx(R))
    assert ratios.qh == ratios.qs == 0.0


@pytest.mark.parametrize("nodes, key", [(("sumn", "sump"), "qh"), (("topp", "topn"), "qs")])
def test_capacitance_on_a_summing_node_counts_in_q(tmp_path, nodes, key):
    path = fixture(tmp_path)
    text = path.read_text().replace("cip   sumn  outp  {fixture_ci}",
                                    f"cip   sumn  outp  {{fixture_ci}}\ncparp {nodes[0]} 0 0.8p")
    text = text.replace("cin   sump  outn  {fixture_ci}", f"cin   sump  outn  {{fixture_ci}}\ncparn {nodes[1]} 0 0.8p")
    path.write_text(text)
    ratios = coef.ratios(path)
    assert getattr(ratios, key) == pytest.approx(0.8e-12 / CI)
    assert getattr(ratios, "qs" if key == "qh" else "qh") == 0.0


def test_netlist_without_ci_fails(tmp_path):
    path = fixture(tmp_path)
    path.write_text(path.read_text().replace("cip   sumn  outp  {fixture_ci}\n", ""))
    with pytest.raises(netlist.NetlistError, match="no ci between sumn and outp"):
        coef.ratios(path)


# ---------------------------------------------------------------- OTA gain
def ac_file(folder, summing=1e-3, phase_deg=0.0, start=coef.A0_FREQUENCY, names=None):
    gain = 1000.0 * np.exp(1j * np.radians(phase_deg))
    values = []
    for frequency in (start, 10 * start):
        point = [frequency, gain * summing / 2, -gain * summing / 2, summing / 2, -summing / 2]
        for value in point:
            values += [complex(value).real, complex(value).imag]
    names = names or ("frequency", "v(outp)", "v(outn)", "v(sump)", "v(sumn)")
    return raw_file(folder, 2, values, flags="complex", names=names)


def test_ota_gain_from_the_ac_file(tmp_path):
    assert coef.ota_gain(ac_file(tmp_path)) == pytest.approx(1000.0)


@pytest.mark.parametrize("phase, fails", [(44.0, False), (46.0, True), (180.0, True)])
def test_ota_gain_of_the_wrong_sign_fails(tmp_path, phase, fails):
    path = ac_file(tmp_path, phase_deg=phase)
    if fails:
        with pytest.raises(bench.BenchError, match="does not feed back negatively"):
            coef.ota_gain(path)
    else:
        coef.ota_gain(path)


def test_ota_gain_without_the_summing_nodes_fails(tmp_path):
    path = ac_file(tmp_path, names=("frequency", "v(outp)", "v(outn)", "v(a)", "v(sumn)"))
    with pytest.raises(bench.BenchError, match=r"lacks v\(sump\)"):
        coef.ota_gain(path)


def test_ota_gain_at_another_frequency_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="does not start at 10 Hz"):
        coef.ota_gain(ac_file(tmp_path, start=1e3))


def test_ota_gain_of_still_summing_nodes_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="do not move"):
        coef.ota_gain(ac_file(tmp_path, summing=0.0))


def test_missing_ac_file_fails(tmp_path):
    with pytest.raises(Exception, match="missing|No such file|not found"):
        coef.ota_gain(tmp_path / "coef_ac.raw")


# ---------------------------------------------------------------- coef bench on fixtures
@pytest.fixture(scope="module")
def ideal_coef(tmp_path_factory):
    folder = tmp_path_factory.mktemp("coef")
    return coef.measure(conditions(folder, fixture(folder)), OPERATING)


def test_coef_of_the_ideal_filter_against_the_charge_balance(ideal_coef):
    assert ideal_coef["gain_x"] == pytest.approx(charge_gain(A0), abs=FIT_TOLERANCE)
    assert ideal_coef["gain_y"] == pytest.approx(charge_gain(A0), abs=FIT_TOLERANCE)
    assert ideal_coef["pole"] == pytest.approx(coef.ratio_pole(A0, B, R, Q), abs=FIT_TOLERANCE)
    assert abs(ideal_coef["carry_mv"]) < 1e-3
    assert ideal_coef["gain"] == [ideal_coef["gain_x"], ideal_coef["gain_y"]]


def test_a0_of_the_fixture_against_gm_times_rout(ideal_coef):
    assert ideal_coef["a0_db"] == pytest.approx(20 * math.log10(A0), abs=0.01)


def test_servo_resolves_the_summing_nodes_below_a_microvolt(ideal_coef):
    # At A0 = 4000 the outputs' target of about 0.5 mV needs 0.13 uV between the summing nodes.
    assert abs(ideal_coef["end_mv"]) > 0.1
    assert ideal_coef["hold_mv"] < 0.01


def test_measured_record_stays_inside_the_swing(ideal_coef):
    assert ideal_coef["swing_v"] <= VREF
    assert abs(ideal_coef["end_mv"]) < 5


def test_input_crossed_inside_the_block_fails_the_gain_row(tmp_path):
    figures = coef.measure(conditions(tmp_path, crossed(tmp_path)), OPERATING)
    assert figures["gain_x"] == pytest.approx(-charge_gain(A0), abs=1e-3)
    assert not inside("gain_coefficient", figures["gain_x"])
    assert inside("gain_coefficient", figures["gain_y"])


@pytest.mark.parametrize("low", ["x", "y"])
def test_each_gain_just_past_its_limit_fails_the_gain_row(tmp_path, low):
    # one gain just under the row and the other just over it, in both orders
    row = LIMITS.row("gain_coefficient")
    under = (row.minimum - 0.0005) / charge_gain(A0)
    over = (row.maximum + 0.0005) / charge_gain(A0)
    scales = {"kx": under, "ky": over} if low == "x" else {"kx": over, "ky": under}
    run = conditions(tmp_path, fixture(tmp_path, **{key: f"{value:.6f}" for key, value in scales.items()}))
    figures = coef.measure(run, OPERATING)
    lower, upper = (figures["gain_x"], figures["gain_y"]) if low == "x" else (figures["gain_y"], figures["gain_x"])
    assert row.minimum - 0.0006 < lower < row.minimum
    assert row.maximum < upper < row.maximum + 0.0006
    assert figures["gain"] == [figures["gain_x"], figures["gain_y"]]


def test_millivolt_on_a_held_source_fails_the_coef_hold_check(tmp_path, monkeypatch):
    bump_held_source(monkeypatch, "coef_op.raw")
    with pytest.raises(bench.BenchError, match="held point of the end of the record moved"):
        coef.measure(conditions(tmp_path, fixture(tmp_path)), OPERATING)


# ---------------------------------------------------------------- pole bench on fixtures
def pole_of(folder, cr: float, **parameters) -> dict:
    path = fixture(folder, cr=f"{cr * CI:.9e}", **parameters)
    return coef.measure_pole(conditions(folder, path), OPERATING)


@pytest.fixture(scope="module")
def ideal_pole(tmp_path_factory):
    return pole_of(tmp_path_factory.mktemp("pole"), R)


def test_pole_error_at_r_of_two_against_the_charge_balance(ideal_pole):
    expected = coef.ratio_pole(A0, B, R, Q) - coef.thesis_pole(A0)
    assert ideal_pole["error"] == pytest.approx(expected, abs=POLE_TOLERANCE)
    assert inside("pole_match", ideal_pole["error"])
    assert ideal_pole["a0_db"] == pytest.approx(20 * math.log10(A0), abs=0.01)


def test_pole_bench_keeps_its_outputs_at_tens_of_millivolts(ideal_pole):
    assert 10 < ideal_pole["swing_mv"] <= 1e3 * coef.POLE_BOUND + 1


@pytest.mark.parametrize("r", [2.02, 1.875])
def test_wrong_ratio_fails_the_pole_row(tmp_path, r):
    figures = pole_of(tmp_path, r)
    assert not inside("pole_match", figures["error"])
    # The netlist's own ratios carry the same error, so their pole hides it.
    assert figures["r"] == pytest.approx(r, rel=1e-6)
    assert figures["ratio_pole"] == pytest.approx(figures["pole"], abs=2e-4)


@pytest.mark.parametrize("ci, r", [(CI, 1.98), (CI, 2.0), (CI, 2.02), (2 * CI, 1.0)])
def test_fitted_pole_against_the_charge_balance_at_a0_of_1000(tmp_path, ci, r):
    # gm of 10 mS into 100 kOhm, and Cr kept at r times the fixture's Ci
    figures = pole_of(tmp_path, r * ci / CI, gm="10m", ci=f"{ci:.9e}")
    assert figures["a0_db"] == pytest.approx(60.0, abs=0.01)
    expected = coef.ratio_pole(1000.0, CS / ci, r, CIN / ci)
    assert figures["pole"] == pytest.approx(expected, abs=POLE_TOLERANCE)


@pytest.mark.parametrize("error", [1.1e-3, -1.1e-3])
def test_pole_just_past_the_row_fails(tmp_path, error):
    figures = pole_of(tmp_path, ratio_for_error(error))
    assert figures["error"] == pytest.approx(error, abs=POLE_TOLERANCE)
    assert not inside("pole_match", figures["error"])


# ---------------------------------------------------------------- commands
def run_command(script: str, environment: dict) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_coef_command_prints_both_gains_under_one_name(tmp_path):
    done = run_command("coef.py", signoff_environment(tmp_path, fixture(tmp_path)))
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names.count("gain") == 2
    assert {"a0_db", "gain_x", "gain_y", "pole", "hold_mv"} <= set(names)
    assert all(re.fullmatch(r"\S+ = -?[0-9.e+-]+", line) for line in done.stdout.splitlines())


@pytest.mark.parametrize("script", ["coef.py", "pole.py"])
def test_command_on_a_netlist_without_the_filter_fails(tmp_path, script):
    path = tmp_path / "other.spice"
    path.write_text((CASES / "filter_ota.spice").read_text())
    done = run_command(script, signoff_environment(tmp_path, path))
    assert done.returncode != 0
    assert "no .subckt hpf1" in done.stderr
    assert done.stdout == ""
