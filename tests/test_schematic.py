# ------------------------------------------------------------------------
# test_schematic.py    tests of the xschem writer and its netlist check
# ------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from apuzel import design, kit, ota
from apuzel import filter as filter_cell
from apuzel.schematic import xschem

ROOT   = Path(__file__).resolve().parents[1]
DESIGN = ROOT / design.DESIGN


# ---------------------------------------------------------------- helpers
def subckt_lines(path: Path, cell: str = ota.CELL) -> list[str]:
    lines = []
    inside = False
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside:
                lines[-1] += " " + line[1:].strip()
        elif line.lower().startswith(".subckt") and line.split()[1] == cell:
            inside = True
            lines.append(line)
        elif line.lower().startswith(".ends") and inside:
            break
        elif inside:
            lines.append(line)
    return lines


def parameters(words: list[str]) -> dict:
    return {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in words if "=" in word}


def fake_xschem(folder: Path, script: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "xschem"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    return folder


@pytest.fixture(scope="module")
def committed():
    return design.load(DESIGN)


@pytest.fixture(scope="module")
def written(committed, tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("HOME", str(folder / "home"))
        netlists = xschem.write_views(committed, folder / "xschem", folder / "spice")
    return folder, netlists


@pytest.fixture(scope="module")
def views(written):
    folder, netlists = written
    return folder, netlists[ota.CELL]


@pytest.fixture(scope="module")
def filter_views(written):
    folder, netlists = written
    return folder, netlists[filter_cell.CELL]


@pytest.fixture
def home(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))


# ---------------------------------------------------------------- netlist of the views
def test_views_are_written_in_the_given_folders(written):
    folder, netlists = written
    assert list(netlists) == [ota.CELL, filter_cell.CELL]
    for cell in (ota.CELL, filter_cell.CELL):
        assert netlists[cell] == folder / "spice" / f"{cell}.spice"
        assert (folder / "xschem" / f"{cell}.sch").is_file()
        assert (folder / "xschem" / f"{cell}.sym").is_file()


def test_port_order(views):
    _, netlist = views
    header = subckt_lines(netlist)[0].split()
    assert header[:2] == [".subckt", ota.CELL]
    assert tuple(header[2:]) == ota.PORTS


def test_device_lines(views):
    _, netlist = views
    models = [line.split() for line in subckt_lines(netlist)[1:]]
    fets = [words for words in models if words[5] in ota.MODELS.values()]
    mims = [words for words in models if words[3] == kit.MIM]
    assert len(fets) == 35
    assert len(mims) == 4
    assert len(models) == 39


def test_width_is_finger_width_times_fingers(views, committed):
    _, netlist = views
    sizes = committed["ota"]["devices"]
    keys = {f"x{name}".lower(): key for name, key, *_ in ota.MOS_TABLE}
    for line in subckt_lines(netlist)[1:]:
        words = line.split()
        if words[0].lower() not in keys:
            continue
        size = sizes[keys[words[0].lower()]]
        values = parameters(words[6:])
        assert float(values["w"]) == pytest.approx(size["w"] * size["nf"], rel=1e-9), line
        assert float(values["l"]) == pytest.approx(size["l"], rel=1e-9), line
        assert int(values["nf"]) == size["nf"], line


def test_only_unit_multipliers(views):
    _, netlist = views
    for line in subckt_lines(netlist)[1:]:
        words = line.split()
        values = parameters(words)
        assert values.get("m") == "1", line
        assert "mult" not in values, line


def test_check_passes_on_the_written_netlist(views, committed):
    _, netlist = views
    xschem.check_netlist(netlist, committed)


# ---------------------------------------------------------------- netlist check
def edited_netlist(views, tmp_path: Path, old: str, new: str) -> Path:
    _, netlist = views
    text = netlist.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / netlist.name
    path.write_text(text.replace(old, new))
    return path


def device_line(views, name: str) -> str:
    return next(line for line in views[1].read_text().splitlines() if line.startswith(name + " "))


def test_check_fails_on_a_multiplier(views, committed, tmp_path):
    line = device_line(views, "XMINP")
    path = edited_netlist(views, tmp_path, line + "\n", line.replace(" m=1", " m=2") + "\n")
    with pytest.raises(ValueError, match="XMINP has m=2"):
        xschem.check_netlist(path, committed)


def test_check_fails_without_a_multiplier(views, committed, tmp_path):
    line = device_line(views, "XCC1")
    path = edited_netlist(views, tmp_path, line + "\n", line.replace(" m=1", "") + "\n")
    with pytest.raises(ValueError, match="XCC1 has m=None"):
        xschem.check_netlist(path, committed)


def tail_width(committed) -> float:
    size = committed["ota"]["devices"]["tail"]
    return size["w"] * size["nf"]


def test_check_at_the_width_tolerance(views, committed, tmp_path):
    line = device_line(views, "XMTAIL")
    width = tail_width(committed)
    written = f"W={width:g} "
    assert written in line

    inside = edited_netlist(views, tmp_path, line, line.replace(written, f"W={width * (1 + 0.9e-6):.10g} "))
    xschem.check_netlist(inside, committed)

    wide = width * (1 + 1.1e-6)
    outside = edited_netlist(views, tmp_path, line, line.replace(written, f"W={wide:.10g} "))
    with pytest.raises(ValueError, match=f"XMTAIL has w={wide:.10g}"):
        xschem.check_netlist(outside, committed)


def test_check_fails_on_a_finger_width(views, committed, tmp_path):
    line = device_line(views, "XMTAIL")
    finger = committed["ota"]["devices"]["tail"]["w"]
    path = edited_netlist(views, tmp_path, line, line.replace(f"W={tail_width(committed):g} ", f"W={finger:g} "))
    with pytest.raises(ValueError, match=f"XMTAIL has w={finger:g}"):
        xschem.check_netlist(path, committed)


def test_check_fails_on_swapped_ports(views, committed, tmp_path):
    path = edited_netlist(views, tmp_path, "hpf1_ota inp inn outp outn", "hpf1_ota inn inp outp outn")
    with pytest.raises(ValueError, match="ports"):
        xschem.check_netlist(path, committed)


def test_check_fails_on_a_lost_device(views, committed, tmp_path):
    line = device_line(views, "XMB7")
    path = edited_netlist(views, tmp_path, line + "\n", "")
    with pytest.raises(ValueError, match="missing \\['xmb7'\\]"):
        xschem.check_netlist(path, committed)


def test_check_fails_on_an_extra_device(views, committed, tmp_path):
    extra = "XMB8 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 m=1\n.ends"
    path = edited_netlist(views, tmp_path, ".ends", extra)
    with pytest.raises(ValueError, match="unexpected \\['xmb8'\\]"):
        xschem.check_netlist(path, committed)


def test_check_fails_on_a_wrong_net(views, committed, tmp_path):
    path = edited_netlist(views, tmp_path, "XMB5 vbnc vbnc vss", "XMB5 vbnc vbp vss")
    with pytest.raises(ValueError, match="XMB5"):
        xschem.check_netlist(path, committed)


def test_check_fails_on_a_wrong_model(views, committed, tmp_path):
    path = edited_netlist(views, tmp_path, "XMB5 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 ",
                          "XMB5 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8_lvt ")
    with pytest.raises(ValueError, match="XMB5"):
        xschem.check_netlist(path, committed)


def test_check_fails_without_ends(views, committed, tmp_path):
    path = edited_netlist(views, tmp_path, ".ends", "")
    with pytest.raises(ValueError, match="no .ends"):
        xschem.check_netlist(path, committed)


def test_check_fails_on_a_missing_netlist(committed, tmp_path):
    with pytest.raises(FileNotFoundError, match="netlist missing"):
        xschem.check_netlist(tmp_path / "absent.spice", committed)


# ---------------------------------------------------------------- xschem itself
def test_missing_xschem_fails(committed, tmp_path, monkeypatch, home):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(RuntimeError, match="xschem is not on PATH"):
        xschem.write_views(committed, tmp_path / "xschem", tmp_path / "spice")
    assert not (tmp_path / "spice" / f"{ota.CELL}.spice").exists()
    assert not (tmp_path / "spice" / f"{filter_cell.CELL}.spice").exists()


def test_missing_xschem_fails_at_the_command_line(tmp_path, monkeypatch, capsys, home):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    code = xschem.main(["--design", str(DESIGN), "--xschem", str(tmp_path / "xschem"),
                        "--spice", str(tmp_path / "spice")])
    assert code == 1
    assert "xschem is not on PATH" in capsys.readouterr().err


def test_xschem_that_fails_is_an_error(committed, tmp_path, monkeypatch, home):
    monkeypatch.setenv("PATH", str(fake_xschem(tmp_path / "bin", "echo broken >&2\nexit 1\n")))
    with pytest.raises(RuntimeError, match="exited with 1"):
        xschem.write_views(committed, tmp_path / "xschem", tmp_path / "spice")


def test_xschem_that_writes_nothing_is_an_error(committed, tmp_path, monkeypatch, home):
    monkeypatch.setenv("PATH", str(fake_xschem(tmp_path / "bin", "exit 0\n")))
    with pytest.raises(RuntimeError, match="wrote no netlist"):
        xschem.write_views(committed, tmp_path / "xschem", tmp_path / "spice")


def test_stale_netlist_is_not_taken(committed, tmp_path, monkeypatch, views, home):
    spice = tmp_path / "spice"
    spice.mkdir()
    (spice / f"{ota.CELL}.spice").write_text(views[1].read_text())
    monkeypatch.setenv("PATH", str(fake_xschem(tmp_path / "bin", "exit 0\n")))
    with pytest.raises(RuntimeError, match="wrote no netlist"):
        xschem.write_views(committed, tmp_path / "xschem", spice)


def test_schematic_uses_kit_symbols_without_multiplier(committed):
    text = xschem.schematic_text(committed)
    symbols = re.findall(r"^C \{sky130_fd_pr/(\w+)\.sym\}", text, flags=re.MULTILINE)
    assert len(symbols) == 39
    assert text.count("mult=1") == 35
    assert text.count("MF=1") == 4
    assert "mult=2" not in text


# ---------------------------------------------------------------- filter netlist
def filter_elements(filter_views) -> dict[str, list[str]]:
    return {line.split()[0]: line.split() for line in subckt_lines(filter_views[1], filter_cell.CELL)[1:]}


def transistors(elements: dict) -> list[list[str]]:
    return [words for words in elements.values() if words[5] in ota.MODELS.values()]


def units(elements: dict, prefix: str) -> list[list[str]]:
    return [words for name, words in elements.items() if re.fullmatch(f"X{prefix}\\d+", name)]


def bottom_plate(elements: dict, prefix: str) -> str:
    plates = {words[2] for words in units(elements, prefix)}
    assert len(plates) == 1, plates
    return plates.pop()


def far_ends(elements: dict, net: str, gates: tuple) -> dict[str, set]:
    """The nets that switches on the given gates join to net, with the channels doing it."""
    ends = {}
    for words in transistors(elements):
        drain, gate, source = words[1:4]
        if net in (drain, source) and gate in gates:
            other = source if drain == net else drain
            channel = "p" if "pfet" in words[5] else "n"
            ends.setdefault(other, set()).add((channel, gate))
    return ends


def test_filter_port_order(filter_views):
    assert filter_cell.PORTS == (
        "inp", "inn", "outp", "outn", "refp", "refn", "vcm", "vcmi", "ibias",
        "ck1", "ck1d", "ck2", "ck2d", "ck1b", "ck1db", "ck2b", "ck2db",
        "ck2p", "ck2n", "ck2pb", "ck2nb", "vdd", "vss",
    )
    header = subckt_lines(filter_views[1], filter_cell.CELL)[0].split()
    assert header[:2] == [".subckt", filter_cell.CELL]
    assert tuple(header[2:]) == filter_cell.PORTS


def test_filter_symbol_pins_follow_the_port_table(filter_views):
    folder, _ = filter_views
    text = (folder / "xschem" / f"{filter_cell.CELL}.sym").read_text()
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=(\w+)\}$", text, flags=re.MULTILINE)
    assert pins == [(name, direction) for name, direction, _ in filter_cell.PORT_TABLE]
    assert {direction for _, direction in pins} == {"in", "out", "inout"}


def test_filter_netlist_holds_the_ota(filter_views):
    header = subckt_lines(filter_views[1], ota.CELL)[0].split()
    assert tuple(header[2:]) == ota.PORTS
    elements = filter_elements(filter_views)
    assert elements[filter_cell.OTA_INSTANCE] == [
        filter_cell.OTA_INSTANCE, "sump", "sumn", "outp", "outn", "vcm", "ibias",
        "ck1", "ck1b", "ck2", "ck2b", "vdd", "vss", ota.CELL,
    ]


def test_filter_instance_counts(filter_views, committed):
    elements = filter_elements(filter_views)
    counts = committed["filter"]["capacitors"]
    for half in "PN":
        for key in ("cs", "ci", "cr"):
            assert len(units(elements, f"{key.upper()}{half}")) == counts[key], (key, half)
    fets = transistors(elements)
    assert len(fets) == 24
    assert sum(name.endswith("_P") for name, *_ in fets) == 12
    assert sum(name.endswith("_N") for name, *_ in fets) == 12
    assert len(elements) == 1 + 24 + 2 * (counts["cs"] + counts["ci"] + counts["cr"])


def test_filter_units_are_single_plates(filter_views, committed):
    unit = committed["filter"]["capacitors"]["unit"]
    mims = [words for words in filter_elements(filter_views).values() if words[3] == kit.MIM]
    assert len(mims) == 70
    for words in mims:
        values = parameters(words[4:])
        assert float(values["w"]) == unit["w"] and float(values["l"]) == unit["l"], words
        assert values["m"] == "1", words


def test_filter_only_unit_multipliers(filter_views):
    for line in subckt_lines(filter_views[1], filter_cell.CELL)[1:]:
        values = parameters(line.split())
        if line.startswith(filter_cell.OTA_INSTANCE + " "):
            assert values == {}, line
        else:
            assert values.get("m") == "1", line
        assert "mult" not in values, line


@pytest.mark.parametrize("half, summing, output", [("P", "sumn", "outp"), ("N", "sump", "outn")])
def test_each_half_integrates_onto_its_output(filter_views, half, summing, output):
    elements = filter_elements(filter_views)
    assert {(words[1], words[2]) for words in units(elements, f"CI{half}")} == {(summing, output)}
    top = {words[1] for words in units(elements, f"CS{half}") + units(elements, f"CR{half}")}
    assert len(top) == 1
    assert far_ends(elements, top.pop(), ("ck1", "ck2")) == {"vcmi": {("n", "ck1")}, summing: {("n", "ck2")}}


@pytest.mark.parametrize("half, opposite", [("P", "outn"), ("N", "outp")])
def test_cr_samples_the_opposite_output(filter_views, half, opposite):
    elements = filter_elements(filter_views)
    plate = bottom_plate(elements, f"CR{half}")
    assert far_ends(elements, plate, ("ck1d", "ck1db")) == {opposite: {("n", "ck1d"), ("p", "ck1db")}}
    assert far_ends(elements, plate, ("ck2d", "ck2db")) == {"vcm": {("n", "ck2d"), ("p", "ck2db")}}


@pytest.mark.parametrize("half, on_decision, on_inverse", [("P", "refp", "refn"), ("N", "refn", "refp")])
def test_decision_gates_are_swapped_between_halves(filter_views, half, on_decision, on_inverse):
    elements = filter_elements(filter_views)
    plate = bottom_plate(elements, f"CS{half}")
    assert far_ends(elements, plate, ("ck2p", "ck2pb")) == {on_decision: {("n", "ck2p"), ("p", "ck2pb")}}
    assert far_ends(elements, plate, ("ck2n", "ck2nb")) == {on_inverse: {("n", "ck2n"), ("p", "ck2nb")}}
    source = f"in{half.lower()}"
    assert far_ends(elements, plate, ("ck1d", "ck1db")) == {source: {("n", "ck1d"), ("p", "ck1db")}}


def test_filter_switch_sizes(filter_views, committed):
    sizes = committed["filter"]["switches"]
    elements = filter_elements(filter_views)
    for name, key, *_ in filter_cell.SWITCH_TABLE:
        words = elements[f"X{name}"]
        values = parameters(words[6:])
        assert words[5] == ota.MODELS[sizes[key]["model"]], name
        assert float(values["w"]) == pytest.approx(sizes[key]["w"] * sizes[key]["nf"]), name
        assert float(values["l"]) == pytest.approx(sizes[key]["l"]), name
        assert int(values["nf"]) == sizes[key]["nf"], name


def test_check_passes_on_the_filter_netlist(filter_views, committed):
    xschem.check_netlist(filter_views[1], committed, filter_cell.CELL)


# ---------------------------------------------------------------- filter netlist check
def test_check_fails_on_cr_sampling_its_own_output(filter_views, committed, tmp_path):
    line = device_line(filter_views, "XMNCROSS_P")
    path = edited_netlist(filter_views, tmp_path, line, line.replace(" outn ", " outp "))
    with pytest.raises(ValueError, match="XMNCROSS_P in hpf1 reads crp ck1d outp"):
        xschem.check_netlist(path, committed, filter_cell.CELL)


def test_check_fails_on_a_dropped_unit(filter_views, committed, tmp_path):
    line = device_line(filter_views, "XCRP20")
    path = edited_netlist(filter_views, tmp_path, line + "\n", "")
    with pytest.raises(ValueError, match="missing \\['xcrp20'\\]"):
        xschem.check_netlist(path, committed, filter_cell.CELL)


def test_check_fails_on_a_changed_switch_size(filter_views, committed, tmp_path):
    line = device_line(filter_views, "XMNREFP_P")
    assert " W=50 " in line
    path = edited_netlist(filter_views, tmp_path, line, line.replace(" W=50 ", " W=40 "))
    with pytest.raises(ValueError, match="XMNREFP_P has w=40"):
        xschem.check_netlist(path, committed, filter_cell.CELL)


def test_check_fails_on_swapped_decision_gates(filter_views, committed, tmp_path):
    line = device_line(filter_views, "XMNREFN_N")
    path = edited_netlist(filter_views, tmp_path, line, line.replace(" ck2p ", " ck2n "))
    with pytest.raises(ValueError, match="XMNREFN_N in hpf1"):
        xschem.check_netlist(path, committed, filter_cell.CELL)


def test_check_fails_on_a_multiplier_on_the_ota(filter_views, committed, tmp_path):
    line = device_line(filter_views, filter_cell.OTA_INSTANCE)
    path = edited_netlist(filter_views, tmp_path, line + "\n", line + " m=2\n")
    with pytest.raises(ValueError, match="xota in hpf1 carries \\['m'\\]"):
        xschem.check_netlist(path, committed, filter_cell.CELL)


def test_check_fails_on_a_lost_ota(filter_views, committed, tmp_path):
    line = device_line(filter_views, filter_cell.OTA_INSTANCE)
    path = edited_netlist(filter_views, tmp_path, line + "\n", "")
    with pytest.raises(ValueError, match="missing \\['xota'\\]"):
        xschem.check_netlist(path, committed, filter_cell.CELL)


def test_check_fails_on_swapped_filter_ports(filter_views, committed, tmp_path):
    path = edited_netlist(filter_views, tmp_path, "hpf1 inp inn outp outn refp refn ",
                          "hpf1 inp inn outp outn refn refp ")
    with pytest.raises(ValueError, match="ports of hpf1"):
        xschem.check_netlist(path, committed, filter_cell.CELL)


def test_check_reads_the_ota_inside_the_filter_netlist(filter_views, committed, tmp_path):
    path = edited_netlist(filter_views, tmp_path, "XMB5 vbnc vbnc vss", "XMB5 vbnc vbp vss")
    with pytest.raises(ValueError, match="XMB5 in hpf1_ota"):
        xschem.check_netlist(path, committed, filter_cell.CELL)


def test_check_fails_without_the_ota_subckt(filter_views, committed, tmp_path):
    text = filter_views[1].read_text()
    start = text.index(f".subckt {ota.CELL} ")
    path = tmp_path / filter_views[1].name
    path.write_text(text[:start] + ".end\n")
    with pytest.raises(ValueError, match="no .subckt hpf1_ota"):
        xschem.check_netlist(path, committed, filter_cell.CELL)


def test_check_of_the_filter_fails_on_the_ota_netlist(views, committed):
    with pytest.raises(ValueError, match="no .subckt hpf1"):
        xschem.check_netlist(views[1], committed, filter_cell.CELL)


# ---------------------------------------------------------------- filter sheet
def test_filter_without_the_ota_symbol_fails(committed, tmp_path, home):
    folder = tmp_path / "xschem"
    folder.mkdir()
    schematic = folder / f"{filter_cell.CELL}.sch"
    schematic.write_text(xschem.schematic_text(committed, filter_cell.CELL))
    with pytest.raises(RuntimeError, match="found no symbol .*\n.*xota"):
        xschem.netlist(schematic, tmp_path / "spice")


def test_ota_symbol_is_found_from_any_working_folder(committed, tmp_path, monkeypatch, home):
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    run = xschem.subprocess.run

    def run_elsewhere(command, **options):
        return run(command, **{**options, "cwd": elsewhere})

    monkeypatch.setattr(xschem.subprocess, "run", run_elsewhere)
    netlists = xschem.write_views(committed, tmp_path / "xschem", tmp_path / "spice")
    xschem.check_netlist(netlists[filter_cell.CELL], committed, filter_cell.CELL)


def test_filter_sheet_uses_kit_symbols_and_the_ota_symbol(committed):
    text = xschem.schematic_text(committed, filter_cell.CELL)
    symbols = re.findall(r"^C \{sky130_fd_pr/(\w+)\.sym\}", text, flags=re.MULTILINE)
    assert len(symbols) == 94
    assert text.count("mult=1") == 24
    assert text.count("MF=1") == 70
    assert re.findall(r"^C \{(\w+)\.sym\} \S+ \S+ 0 0 \{(.*)\}$", text, flags=re.MULTILINE).count(
        (ota.CELL, f"name={filter_cell.OTA_INSTANCE}")) == 1
    assert "mult=2" not in text


def test_filter_sheet_titles_every_group(committed):
    text = xschem.schematic_text(committed, filter_cell.CELL)
    for title in xschem.FILTER_TITLES.values():
        assert f"T {{{title}}} " in text
