# ------------------------------------------------------------------------
# test_design.py    tests of the design file and the device lists
# ------------------------------------------------------------------------

import copy
from pathlib import Path

import pytest
import yaml

from apuzel import cli, design, kit, ota
from apuzel import filter as filter_cell

ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path(__file__).parent / "cases"
DESIGN = ROOT / design.DESIGN


@pytest.fixture(scope="module")
def committed():
    return design.load(DESIGN)


@pytest.fixture
def edited(committed):
    return copy.deepcopy(committed)


# ---------------------------------------------------------------- design file
def test_committed_design_loads(committed):
    sizes = committed["ota"]["devices"]
    assert {key for _, key, *_ in ota.MOS_TABLE} <= set(sizes)
    assert {key for _, key, *_ in ota.MIM_TABLE} <= set(committed["ota"]["capacitors"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.yaml"):
        design.load(tmp_path / "absent.yaml")


def test_garbled_file_fails():
    with pytest.raises(ValueError, match="design_garbled.yaml"):
        design.load(CASES / "design_garbled.yaml")


def test_garbled_file_error_gives_the_line():
    with pytest.raises(ValueError, match=r"at line 8, column 1"):
        design.load(CASES / "design_garbled.yaml")


def test_file_that_is_no_text_fails(tmp_path):
    path = tmp_path / "binary.yaml"
    path.write_bytes(b"ota: \xff\xfe\n")
    with pytest.raises(ValueError, match="binary.yaml"):
        design.load(path)


def test_garbled_file_fails_cleanly_at_the_command_line(tmp_path, capsys):
    code = cli.main(["--design", str(CASES / "design_garbled.yaml"), "schematics",
                     "--xschem", str(tmp_path / "xschem"), "--spice", str(tmp_path / "spice")])
    assert code == 1
    assert "design_garbled.yaml" in capsys.readouterr().err


def test_design_without_ota_fails():
    with pytest.raises(ValueError, match="no ota section"):
        design.load(CASES / "design_without_ota.yaml")


def test_design_that_is_a_list_fails(tmp_path):
    path = tmp_path / "list.yaml"
    path.write_text("- ota\n- devices\n")
    with pytest.raises(ValueError, match="no ota section"):
        design.load(path)


def test_bad_size_in_a_file_names_file_and_group(edited, tmp_path):
    edited["ota"]["devices"]["input"]["nf"] = 40.5
    path = tmp_path / "fractional.yaml"
    path.write_text(yaml.safe_dump(edited))
    with pytest.raises(ValueError, match=r"fractional\.yaml: OTA device group 'input'"):
        design.load(path)


def test_missing_group_in_a_file_names_file_and_group(edited, tmp_path):
    del edited["ota"]["devices"]["sink"]
    path = tmp_path / "sinkless.yaml"
    path.write_text(yaml.safe_dump(edited))
    with pytest.raises(KeyError, match=r"sinkless\.yaml: .*'sink'"):
        design.load(path)


def write(data: dict, path: Path) -> Path:
    path.write_text(yaml.safe_dump(data))
    return path


@pytest.mark.parametrize("entry, key, match", [
    ("clock",       "delay_ns", r"filter clock gives no delay_ns"),
    ("capacitors",  "cr",       r"filter capacitor table gives no cr"),
    ("switches",    "cross_p",  r"filter switch 'cross_p'"),
    (None,          "vcmi",     r"filter section gives no vcmi"),
    (None,          "switches", r"filter section holds no switches"),
])
def test_missing_filter_entry_names_file_and_entry(edited, tmp_path, entry, key, match):
    section = edited["filter"] if entry is None else edited["filter"][entry]
    del section[key]
    path = write(edited, tmp_path / "filterless.yaml")
    with pytest.raises(KeyError, match=rf"filterless\.yaml: .*{match}"):
        design.load(path)


def test_missing_filter_section_names_file(edited, tmp_path):
    del edited["filter"]
    path = write(edited, tmp_path / "otaonly.yaml")
    with pytest.raises(KeyError, match=r"otaonly\.yaml: design holds no filter section"):
        design.load(path)


@pytest.mark.parametrize("entry, key, value, match", [
    ("capacitors", "cs",            "five", r"filter capacitor table has cs 'five'"),
    ("capacitors", "cr",            20.5,   r"filter capacitor table has cr 20.5, which is no whole number"),
    ("clock",      "nonoverlap_ns", "0,5",  r"filter clock has nonoverlap_ns '0,5'"),
    (None,         "vcm",           -0.9,   r"filter section has vcm -0.9"),
])
def test_garbled_filter_value_names_file_and_entry(edited, tmp_path, entry, key, value, match):
    section = edited["filter"] if entry is None else edited["filter"][entry]
    section[key] = value
    path = write(edited, tmp_path / "garbled.yaml")
    with pytest.raises(ValueError, match=rf"garbled\.yaml: {match}"):
        design.load(path)


def test_garbled_switch_names_file_and_switch(edited, tmp_path):
    edited["filter"]["switches"]["ref_p"]["l"] = "short"
    path = write(edited, tmp_path / "garbled.yaml")
    with pytest.raises(ValueError, match=r"garbled\.yaml: filter switch 'ref_p' has l 'short'"):
        design.load(path)


def test_switch_on_the_wrong_channel_fails(edited, tmp_path):
    edited["filter"]["switches"]["common_p"]["model"] = "nfet_01v8_lvt"
    path = write(edited, tmp_path / "channel.yaml")
    with pytest.raises(ValueError, match=r"channel\.yaml: filter switch 'common_p' has n-channel"):
        design.load(path)


# ---------------------------------------------------------------- filter settings
def test_committed_filter_settings(committed):
    settings = filter_cell.settings(committed)
    assert (settings.vcm, settings.vcmi) == (0.9, 0.35)
    assert settings.dead_ns == pytest.approx(2 * 0.5 + 0.5 + 0.5)
    assert settings.dead_ns < filter_cell.PHASE_NS / 4


def test_committed_capacitors_hold_the_ratios(committed):
    counts = committed["filter"]["capacitors"]
    assert counts["ci"] == 2 * counts["cs"]
    assert counts["cr"] == 2 * counts["ci"]


@pytest.mark.parametrize("edge_ns, nonoverlap_ns, delay_ns", [(1.0, 1.5, 0.875), (0.2, 3.0, 1.0)])
def test_clock_that_eats_a_quarter_of_the_phase_fails(edited, tmp_path, edge_ns, nonoverlap_ns, delay_ns):
    edited["filter"]["clock"] = {"edge_ns": edge_ns, "nonoverlap_ns": nonoverlap_ns, "delay_ns": delay_ns}
    path = write(edited, tmp_path / "slow.yaml")
    with pytest.raises(ValueError, match=r"slow\.yaml: filter clock spends .* not under a quarter of 17.5 ns"):
        design.load(path)


def test_clock_just_under_a_quarter_of_the_phase_loads(edited, tmp_path):
    edited["filter"]["clock"] = {"edge_ns": 1.0, "nonoverlap_ns": 1.5, "delay_ns": 0.87}
    design.load(write(edited, tmp_path / "tight.yaml"))


# ---------------------------------------------------------------- filter devices
def test_filter_device_counts(committed):
    mos, mim = filter_cell.devices(committed)
    counts = committed["filter"]["capacitors"]
    assert len(mos) == 24
    assert len(mim) == 2 * (counts["cs"] + counts["ci"] + counts["cr"])
    assert len({m.name for m in mos + mim}) == len(mos) + len(mim)


def test_filter_units_are_named_per_capacitor_and_half(committed):
    _, mim = filter_cell.devices(committed)
    names = [c.name for c in mim]
    assert names[:3] == ["CIP1", "CIP2", "CIP3"]
    assert [name for name in names if name.startswith("CSN")] == [f"CSN{index}" for index in range(1, 6)]
    assert names.count("CRP20") == 1 and "CRP21" not in names


def test_filter_switches_sit_on_their_channel_body(committed):
    mos, _ = filter_cell.devices(committed)
    for device in mos:
        assert device.b == ("vss" if device.channel == "n" else "vdd"), device.name


def test_filter_nets(committed):
    names = filter_cell.nets(committed)
    assert set(filter_cell.PORTS) <= set(names)
    assert {"sump", "sumn", "topp", "topn", "csp", "csn", "crp", "crn"} <= set(names)
    assert len(names) == len(set(names)) == len(filter_cell.PORTS) + 8


# ---------------------------------------------------------------- devices
def test_device_counts(committed):
    mos, mim = ota.devices(committed)
    assert len(mos) == 35
    assert len(mim) == 4
    assert len({m.name for m in mos + mim}) == 39


def test_sizes_follow_the_design(committed):
    sizes = committed["ota"]["devices"]
    mos, _ = ota.devices(committed)
    for name, key, *_ in ota.MOS_TABLE:
        device = next(m for m in mos if m.name == name)
        assert device.w  == sizes[key]["w"]
        assert device.l  == sizes[key]["l"]
        assert device.nf == sizes[key]["nf"]
        assert device.total_width == pytest.approx(sizes[key]["w"] * sizes[key]["nf"])


def test_kit_models(committed):
    mos, _ = ota.devices(committed)
    assert {m.kit_model for m in mos} <= {kit.NFET, kit.PFET, kit.NFET_LVT, kit.PFET_LVT}
    assert next(m for m in mos if m.name == "MINP").kit_model == kit.PFET


def test_input_pair_is_pmos_on_its_own_well(committed):
    mos, _ = ota.devices(committed)
    pair = [m for m in mos if m.group == "pair"]
    assert [m.name for m in pair] == ["MINP", "MINN"]
    for device in pair:
        assert device.channel == "p"
        assert device.b == device.s == "tail"
    assert all(m.b == "vdd" for m in mos if m.channel == "p" and m.group != "pair")


def test_missing_device_group_fails(edited):
    del edited["ota"]["devices"]["sink"]
    with pytest.raises(KeyError, match="sink"):
        ota.devices(edited)


def test_missing_capacitor_fails(edited):
    del edited["ota"]["capacitors"]["refresh"]
    with pytest.raises(KeyError, match="refresh"):
        ota.devices(edited)


def test_ota_without_devices_fails(edited):
    del edited["ota"]["devices"]
    with pytest.raises(KeyError, match="devices"):
        ota.devices(edited)


def test_unknown_model_fails(edited):
    edited["ota"]["devices"]["tail"]["model"] = "pfet_03v3"
    with pytest.raises(ValueError, match="pfet_03v3"):
        ota.devices(edited)


def test_full_kit_name_as_model_fails(edited):
    edited["ota"]["devices"]["tail"]["model"] = kit.PFET
    with pytest.raises(ValueError, match="unknown model"):
        ota.devices(edited)


def test_lvt_switch_is_accepted(edited):
    edited["ota"]["devices"]["switch_n"]["model"] = "nfet_01v8_lvt"
    mos, _ = ota.devices(edited)
    assert next(m for m in mos if m.name == "MC1VN").kit_model == kit.NFET_LVT


def test_wrong_channel_fails(edited):
    edited["ota"]["devices"]["tail"]["model"] = "nfet_01v8"
    with pytest.raises(ValueError, match="tail"):
        ota.devices(edited)


@pytest.mark.parametrize("key, model", [
    ("input",    "nfet_01v8"),
    ("bias_pd",  "nfet_01v8_lvt"),
    ("sink",     "pfet_01v8"),
    ("switch_n", "pfet_01v8_lvt"),
])
def test_wrong_channel_fails_on_either_body(edited, key, model):
    edited["ota"]["devices"][key]["model"] = model
    with pytest.raises(ValueError, match=f"'{key}' has .*-channel model '{model}'"):
        ota.devices(edited)


def test_fractional_finger_count_fails(edited):
    edited["ota"]["devices"]["input"]["nf"] = 40.5
    with pytest.raises(ValueError, match="input"):
        ota.devices(edited)


def test_whole_float_finger_count_is_accepted(edited):
    edited["ota"]["devices"]["input"]["nf"] = 40.0
    mos, _ = ota.devices(edited)
    device = next(m for m in mos if m.name == "MINP")
    assert device.nf == 40
    assert isinstance(device.nf, int)


@pytest.mark.parametrize("key, value", [("w", 0.0), ("l", -0.15), ("nf", 0)])
def test_size_that_is_not_positive_fails(edited, key, value):
    edited["ota"]["devices"]["pcas"][key] = value
    with pytest.raises(ValueError, match="pcas"):
        ota.devices(edited)


@pytest.mark.parametrize("key, value", [("w", "wide"), ("l", float("nan")), ("nf", True)])
def test_size_that_is_no_number_fails(edited, key, value):
    edited["ota"]["devices"]["pcas"][key] = value
    with pytest.raises(ValueError, match="'pcas' has"):
        ota.devices(edited)


@pytest.mark.parametrize("key", ["model", "w", "l", "nf"])
def test_group_without_a_field_fails(edited, key):
    del edited["ota"]["devices"]["ncas"][key]
    with pytest.raises(KeyError, match=f"'ncas' gives no {key}"):
        ota.devices(edited)


@pytest.mark.parametrize("key, value", [("w", 0.0), ("l", -8.0)])
def test_capacitor_that_is_not_positive_fails(edited, key, value):
    edited["ota"]["capacitors"]["sense"][key] = value
    with pytest.raises(ValueError, match="sense"):
        ota.devices(edited)


# ---------------------------------------------------------------- nets
def test_nets_hold_every_port(committed):
    assert set(ota.PORTS) <= set(ota.nets(committed))


def test_nets_hold_every_terminal_once(committed):
    mos, mim = ota.devices(committed)
    terminals = {net for m in mos for net in (m.d, m.g, m.s, m.b)}
    terminals |= {net for c in mim for net in (c.top, c.bottom)}
    names = ota.nets(committed)
    assert len(names) == len(set(names))
    assert set(names) == terminals | set(ota.PORTS)


def test_every_port_is_wired(committed):
    mos, mim = ota.devices(committed)
    terminals = {net for m in mos for net in (m.d, m.g, m.s, m.b)}
    terminals |= {net for c in mim for net in (c.top, c.bottom)}
    assert set(ota.PORTS) <= terminals
