# ------------------------------------------------------------------------
# test_guard_ring.py    tests of the guard-ring check
# ------------------------------------------------------------------------

import importlib.util
import random
import subprocess
import sys
from pathlib import Path

import pytest

from apuzel.checks import guard_ring
from apuzel.checks.guard_ring import MAX_CONTACT_GAP

ROOT = Path(__file__).resolve().parents[1]

_spec = importlib.util.spec_from_file_location("guard_ring_cases", Path(__file__).parent / "cases" / "guard_rings.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)

STEP = 0.05   # um either side of a limit


# ---------------------------------------------------------------- helpers
def run(path: Path, capsys, cell: str = cases.CELL) -> tuple[int, list[str]]:
    code = guard_ring.main([str(path), "--cell", cell])
    lines = capsys.readouterr().out.splitlines()
    return code, lines


def outcome(tmp_path: Path, capsys, name: str, *args) -> tuple[int, list[str]]:
    return run(cases.write(tmp_path, name, *args), capsys)


def gate_line(lines: list[str], where: str) -> str:
    found = [line for line in lines if f"gate at {where}" in line]
    assert len(found) == 1, lines
    return found[0]


# ---------------------------------------------------------------- guarded
def test_nfet_in_contacted_ptap_ring_passes(tmp_path, capsys):
    code, lines = outcome(tmp_path, capsys, "guarded_nfet")
    assert code == 0
    assert lines == ["guard rings: PASS (1 gates in 1 rings)"]


def test_pfet_in_nwell_inside_ntap_ring_passes(tmp_path, capsys):
    code, lines = outcome(tmp_path, capsys, "guarded_pfet")
    assert code == 0
    assert lines == ["guard rings: PASS (1 gates in 1 rings)"]


def test_every_finger_counts_as_a_gate(tmp_path, capsys):
    code, lines = outcome(tmp_path, capsys, "guarded_fingers")
    assert code == 0
    assert lines == ["guard rings: PASS (4 gates in 1 rings)"]


def test_both_device_kinds_in_their_rings_pass(tmp_path, capsys):
    code, lines = outcome(tmp_path, capsys, "both_kinds")
    assert code == 0
    assert lines == ["guard rings: PASS (2 gates in 2 rings)"]


# ---------------------------------------------------------------- unguarded
@pytest.mark.parametrize("name, reason", [
    ("open_ring",    "nfet gate at (0.000, 0.000): ring open"),
    ("no_ring",      "nfet gate at (0.000, 0.000): no ring"),
    ("nfet_in_ntap", "nfet gate at (0.000, 0.000): wrong tap, n-tap ring"),
    ("pfet_in_ptap", "pfet gate at (0.000, 0.000): wrong tap, p-tap ring"),
    ("nfet_in_well", "gate at (0.000, 0.000): neither an nfet"),
])
def test_unguarded_gate_fails_with_its_reason(tmp_path, capsys, name, reason):
    code, lines = outcome(tmp_path, capsys, name)
    assert code == 1
    assert any(line.startswith(reason) for line in lines), lines
    assert lines[-1].startswith("guard rings: FAIL (1 of 1 gates unguarded")


@pytest.mark.parametrize("guarded", [0, 1])
def test_only_one_of_two_devices_guarded_fails(tmp_path, capsys, guarded):
    code, lines = outcome(tmp_path, capsys, "one_guarded", guarded)
    assert code == 1
    bare = 1 - guarded
    assert gate_line(lines, f"({bare * cases.DEVICE_PITCH:.3f}, 0.000)").endswith("no ring")
    assert not any(f"gate at ({guarded * cases.DEVICE_PITCH:.3f}, 0.000)" in line for line in lines)
    assert lines[-1].startswith("guard rings: FAIL (1 of 2 gates unguarded")


# ---------------------------------------------------------------- contacts
def test_ring_without_contacts_on_one_side_fails(tmp_path, capsys):
    code, lines = outcome(tmp_path, capsys, "bare_side")
    assert code == 1
    assert any("licon gap of" in line for line in lines), lines
    assert any("mcon gap of" in line for line in lines), lines
    assert "not contacted, p-tap ring" in gate_line(lines, "(0.000, 0.000)")


@pytest.mark.parametrize("name, layer", [("li_open", "li"), ("met1_open", "met1")])
def test_ring_with_open_strap_fails(tmp_path, capsys, name, layer):
    code, lines = outcome(tmp_path, capsys, name)
    assert code == 1
    assert any(line.endswith(f": {layer} not closed around the ring") for line in lines), lines
    assert "not contacted" in gate_line(lines, "(0.000, 0.000)")


@pytest.mark.parametrize("layer", ["licon", "mcon"])
def test_contact_gap_just_under_limit_passes(tmp_path, capsys, layer):
    code, lines = outcome(tmp_path, capsys, "contact_gap", layer, round(MAX_CONTACT_GAP - STEP, 3))
    assert code == 0, lines


@pytest.mark.parametrize("layer", ["licon", "mcon"])
def test_contact_gap_just_past_limit_fails(tmp_path, capsys, layer):
    length = round(MAX_CONTACT_GAP + STEP, 3)
    code, lines = outcome(tmp_path, capsys, "contact_gap", layer, length)
    assert code == 1
    assert any(f"{layer} gap of {length:.3f} um" in line for line in lines), lines
    assert lines[-1].startswith("guard rings: FAIL (1 of 1 gates unguarded, 1 ring problems")


@pytest.mark.parametrize("bare", [0, 1])
def test_shared_ring_side_judges_each_hole_alone(tmp_path, capsys, bare):
    code, lines = outcome(tmp_path, capsys, "twin_rings", bare)
    assert code == 1
    pitch = cases.HOLE + cases.RING_WIDTH
    assert "not contacted" in gate_line(lines, f"({bare * pitch:.3f}, 0.000)")
    assert not any(f"gate at ({(1 - bare) * pitch:.3f}, 0.000)" in line for line in lines)
    assert lines[-1].startswith("guard rings: FAIL (1 of 2 gates unguarded, 2 ring problems")


# ---------------------------------------------------------------- inputs
def test_missing_gds_fails(tmp_path, capsys):
    code, lines = run(tmp_path / "absent.gds", capsys)
    assert code != 0
    assert lines[-1].startswith("guard rings: FAIL (no GDS file at")


def test_random_bytes_fail(tmp_path, capsys):
    noise = random.Random(1)
    path = tmp_path / "noise.gds"
    path.write_bytes(bytes(noise.randrange(256) for _ in range(4096)))
    code, lines = run(path, capsys)
    assert code != 0
    assert lines[-1] == f"guard rings: FAIL ({path} is not a GDS stream)"


def test_garbled_records_after_gds_header_fail(tmp_path, capsys):
    good = cases.write(tmp_path, "guarded_nfet").read_bytes()
    noise = random.Random(2)
    path = tmp_path / "garbled.gds"
    path.write_bytes(good[:4] + bytes(noise.randrange(256) for _ in range(4096)))
    code, lines = run(path, capsys)
    assert code != 0
    assert lines[-1].startswith("guard rings: FAIL (cannot read")


def test_truncated_gds_fails(tmp_path, capsys):
    good = cases.write(tmp_path, "guarded_nfet").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(good[: len(good) // 2])
    code, lines = run(path, capsys)
    assert code != 0
    assert lines[-1].startswith("guard rings: FAIL (cannot read")


def test_missing_cell_fails(tmp_path, capsys):
    code, lines = run(cases.write(tmp_path, "guarded_nfet"), capsys, cell="nocell")
    assert code != 0
    assert lines[-1].endswith("holds no cell 'nocell')")


def test_cell_without_mos_fails(tmp_path, capsys):
    code, lines = outcome(tmp_path, capsys, "no_mos")
    assert code != 0
    assert lines[-1] == f"guard rings: FAIL (cell '{cases.CELL}' holds no MOS gate (poly over diff))"


# ---------------------------------------------------------------- command
@pytest.mark.parametrize("name, code", [("guarded_nfet", 0), ("no_ring", 1)])
def test_module_command_exit_code(tmp_path, name, code):
    path = cases.write(tmp_path, name)
    done = subprocess.run([sys.executable, "-m", "apuzel.checks.guard_ring", str(path), "--cell", cases.CELL],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == code, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1].startswith("guard rings: PASS" if code == 0 else "guard rings: FAIL")
