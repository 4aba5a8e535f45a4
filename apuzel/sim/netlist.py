# ------------------------------------------------------------------------
# netlist.py    probe and hold edits of the filter's netlist
# ------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from apuzel.schematic.xschem import logical_lines

FILTER   = "hpf1"
OTA      = "hpf1_ota"
MIM      = "sky130_fd_pr__cap_mim_m3_1"
CASCODES = ("vbpc", "vbnc")

# Halves of the filter: OTA output, summing node fed back through Ci
HALVES = (("outp", "sumn"), ("outn", "sump"))

# Prefix of the nets that the edits bring to the top level
PREFIX = "probe_"


class NetlistError(ValueError):
    pass


@dataclass
class Element:
    words: list
    nodes: slice

    @property
    def name(self) -> str:
        return self.words[0]

    @property
    def kind(self) -> str:
        return self.words[0][0].lower()

    @property
    def model(self) -> str:
        return self.words[self.nodes.stop] if len(self.words) > self.nodes.stop else ""

    @property
    def terminals(self) -> list:
        return self.words[self.nodes]

    def rename(self, old: str, new: str):
        terminals = [new if net == old else net for net in self.terminals]
        self.words[self.nodes] = terminals

    def text(self) -> str:
        return " ".join(self.words)


@dataclass
class Subckt:
    name:     str
    ports:    list
    elements: list
    others:   list

    def nets(self) -> set:
        names = set(self.ports)
        for element in self.elements:
            names.update(element.terminals)
        return names


# ---------------------------------------------------------------- reading
# Node count of each element letter but X, whose nodes run to its subcircuit's name
NODES = {**dict.fromkeys("megs", 4), **dict.fromkeys("rclvibdfhk", 2)}


def _element(words: list[str], where: str) -> Element:
    kind = words[0][0].lower()
    if kind == "x":
        plain = [index for index, word in enumerate(words) if "=" not in word]
        last = plain[-1]
        if last < 2:
            raise NetlistError(f"{where}: instance without nodes: {' '.join(words)}")
        return Element(list(words), slice(1, last))
    if kind not in NODES:
        raise NetlistError(f"{where}: element of unknown kind: {' '.join(words)}")
    count = NODES[kind]
    if len(words) < count + 1:
        raise NetlistError(f"{where}: element with too few nodes: {' '.join(words)}")
    return Element(list(words), slice(1, 1 + count))


class Netlist(dict):
    """Subcircuits by name, and the lines outside them."""

    def __init__(self):
        super().__init__()
        self.outside = []


def read(path: Path) -> Netlist:
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist missing: {path}")
    subckts = Netlist()
    current = None
    try:
        lines = logical_lines(path.read_text(errors="replace"))
    except ValueError as error:
        raise NetlistError(f"{path}: {error}") from error
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}: .subckt {words[1]} opens inside {current.name}")
            if len(words) < 3:
                raise NetlistError(f"{path}: .subckt without name or ports")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subckt(words[1], ports, [], [])
            continue
        if current is None:
            if keyword != ".end":
                subckts.outside.append(line)
            continue
        if keyword == ".ends":
            subckts[current.name] = current
            current = None
            continue
        if keyword.startswith("."):
            current.others.append(line)
            continue
        current.elements.append(_element(words, f"{path}, .subckt {current.name}"))
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    return subckts


def text(subckts: Netlist) -> str:
    lines = list(subckts.outside) + [""]
    for subckt in subckts.values():
        lines.append(f".subckt {subckt.name} {' '.join(subckt.ports)}")
        lines.extend(subckt.others)
        lines.extend(element.text() for element in subckt.elements)
        lines.append(f".ends {subckt.name}")
        lines.append("")
    return "\n".join(lines)


# ---------------------------------------------------------------- mixed view
def substitute(source: Path, replacement: Path, target: Path, cell: str = OTA) -> None:
    """The netlist of source with the subcircuit cell taken from replacement."""
    subckts = read(source)
    others = read(replacement)
    for path, found in ((source, subckts), (replacement, others)):
        if cell not in found:
            raise NetlistError(f"{path} holds no .subckt {cell}")
    if subckts[cell].ports != others[cell].ports:
        raise NetlistError(f".subckt {cell} of {replacement} has the ports {' '.join(others[cell].ports)}, "
                           f"not {' '.join(subckts[cell].ports)}")
    subckts[cell] = others[cell]
    lines = [f"* {Path(source).name} with {cell} from {Path(replacement).name}, written by apuzel mixed"]
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(lines) + "\n\n" + text(subckts))


# ---------------------------------------------------------------- held nets
def held_nets(subckts: dict) -> dict:
    """Net names of the floating nodes, in a hierarchical or a flat netlist."""
    if FILTER not in subckts:
        raise NetlistError(f"netlist holds no .subckt {FILTER}")
    top = subckts[FILTER]
    nets = top.nets()
    found = {}
    for name in ("sump", "sumn"):
        if name not in nets:
            raise NetlistError(f".subckt {FILTER} has no net {name}")
        found[name] = name

    if OTA in subckts and "cmc" in subckts[OTA].nets():
        found["cmc"] = "cmc"
    else:
        flat = sorted(net for net in nets if net.endswith("_cmc"))
        if len(flat) != 1:
            raise NetlistError(f"no single CMFB node in .subckt {FILTER}: found {flat or 'none'}")
        found["cmc"] = flat[0]
    return found


# ---------------------------------------------------------------- probes
def _is_feedback_cap(element: Element, output: str, summing: str) -> bool:
    # extracted coupling between the two nets is feedback too, so it moves with Ci
    capacitor = element.kind == "c" or element.model == MIM
    return capacitor and set(element.terminals) == {output, summing}


def _drives_output(element: Element) -> bool:
    if element.kind == "x" and element.model == OTA:
        return True
    # a flat netlist: the output cascodes, gates on their bias nets
    if element.kind in ("x", "m") and len(element.terminals) == 4:
        gate = element.terminals[1]
        return any(gate == bias or gate.endswith("_" + bias) for bias in CASCODES)
    return False


def insert_probes(subckts: dict) -> dict:
    """Break each output twice and name the pieces.

    Ci's output plates move to probe_ci_OUT and the OTA's output terminals to
    probe_ota_OUT, so that a zero source between probe_ci_OUT and OUT breaks
    the loop of phase 2 and one between OUT and probe_ota_OUT that of phase 1.
    """
    if FILTER not in subckts:
        raise NetlistError(f"netlist holds no .subckt {FILTER}")
    top = subckts[FILTER]
    pieces = {}
    for output, summing in HALVES:
        if output not in top.ports:
            raise NetlistError(f".subckt {FILTER} has no port {output}")

        plates = [e for e in top.elements if _is_feedback_cap(e, output, summing)]
        if not plates:
            raise NetlistError(f".subckt {FILTER} has no capacitor between {output} and {summing}")
        for element in plates:
            element.rename(output, PREFIX + "ci_" + output)

        drivers = [e for e in top.elements if output in e.terminals and _drives_output(e)]
        if not drivers:
            raise NetlistError(f".subckt {FILTER} has no OTA device that drives {output}")
        for element in drivers:
            element.rename(output, PREFIX + "ota_" + output)

        pieces[output] = {"ci": PREFIX + "ci_" + output, "ota": PREFIX + "ota_" + output}
    return pieces


# ---------------------------------------------------------------- OTA inputs
def _takes_input(element: Element, summing: str) -> bool:
    if element.kind == "x" and element.model == OTA:
        return summing in element.terminals[:2]
    # a flat netlist: the input pair, gates on the summing node
    return element.kind in ("x", "m") and len(element.terminals) == 4 and element.terminals[1] == summing


def insert_inputs(subckts: dict) -> dict:
    """Move each OTA input off its summing node onto probe_in_SUM.

    A source between SUM and probe_in_SUM then stands in series with the
    OTA's input, where its input noise acts.
    """
    if FILTER not in subckts:
        raise NetlistError(f"netlist holds no .subckt {FILTER}")
    top = subckts[FILTER]
    pieces = {}
    for _, summing in HALVES:
        inputs = [e for e in top.elements if _takes_input(e, summing)]
        if not inputs:
            raise NetlistError(f".subckt {FILTER} has no OTA input on {summing}")
        for element in inputs:
            element.rename(summing, PREFIX + "in_" + summing)
        pieces[summing] = PREFIX + "in_" + summing
    return pieces


def global_nets(subckts: dict, probes: bool, inputs: bool = False) -> list[str]:
    names = list(held_nets(subckts).values())
    if probes:
        for output, _ in HALVES:
            names += [PREFIX + "ci_" + output, PREFIX + "ota_" + output]
    if inputs:
        names += [PREFIX + "in_" + summing for _, summing in HALVES]
    return names


def prepare(source: Path, target: Path, probes: bool, hold: bool, inputs: bool = False) -> dict:
    """Copy of the netlist with the probe breaks, and the held and probe net names.

    The held and probe nets become global only where they are used, since two
    copies of the filter in one circuit would be joined through them.
    """
    subckts = read(source)
    held = held_nets(subckts)
    if probes:
        insert_probes(subckts)
    if inputs:
        insert_inputs(subckts)
    names = global_nets(subckts, probes, inputs) if hold or probes or inputs else []
    lines = [f"* {Path(source).name} with the benches' edits"]
    if names:
        lines.append(f".global {' '.join(names)}")
    Path(target).write_text("\n".join(lines) + "\n\n" + text(subckts))
    return held
