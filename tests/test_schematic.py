# ------------------------------------------------------------------------
# test_schematic.py    tests of the xschem writer and its netlist check
# ------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from apuzel import design, kit, ota
from apuzel.schematic import xschem

ROOT   = Path(__file__).resolve().parents[1]
DESIGN = ROOT / design.DESIGN


# ---------------------------------------------------------------- helpers
def subckt_lines(path: Path) -> list[str]:
    lines = []
    inside = False
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        elif line.lower().startswith(".subckt"):
            inside = True
            lines.append(line)
        elif line.lower().startswith(".ends"):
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
def views(committed, tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("HOME", str(folder / "home"))
        netlist = xschem.write_views(committed, folder / "xschem", folder / "spice")
    return folder, netlist


@pytest.fixture
def home(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))


# ---------------------------------------------------------------- netlist of the views
def test_views_are_written_in_the_given_folders(views):
    folder, netlist = views
    assert netlist == folder / "spice" / f"{ota.CELL}.spice"
    assert (folder / "xschem" / f"{ota.CELL}.sch").is_file()
    assert (folder / "xschem" / f"{ota.CELL}.sym").is_file()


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
    assert len(fets) == 34
    assert len(mims) == 4
    assert len(models) == 38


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
    assert len(symbols) == 38
    assert text.count("mult=1") == 34
    assert text.count("MF=1") == 4
    assert "mult=2" not in text
