# ============================================================================
# netlist.py  flat cell copies and devices found by model and nets
# ============================================================================
# A bench that reads or cuts inside the core must work on the schematic and
# on the extraction alike. The schematic's hierarchy is flattened with names
# joined by _, as the extraction names its nets (xa1/xcm/control becomes
# xa1_xcm_control), and devices are then found by model and terminal nets,
# never by instance name, because the extraction renumbers them.

import dataclasses
import re
from pathlib import Path

KIT = "sky130_fd_pr__"

# Elements that a flat copy may hold besides kit devices, by first letter,
# with their node counts.
PRIMITIVES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2}


class NetlistError(ValueError):
    pass


@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    model: str
    rest: list

    def text(self):
        return " ".join([self.name, *self.nodes, *([self.model] if self.model else []), *self.rest])


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def joined_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for number, raw in enumerate(text.split("\n"), 1):
        line = re.split(r"\s[$;]|^[$;]", raw.rstrip(), maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: a continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return [(number, line.lower()) for number, line in lines]


def element(number, line, defined):
    """One element line of a subcircuit."""
    words = line.split()
    letter = words[0][0]
    if letter == "x":
        plain = [word for word in words[1:] if "=" not in word and word != "params:"]
        if len(plain) < 2:
            raise NetlistError(f"line {number}: '{line[:60]}' has no nodes or no subcircuit")
        model = plain[-1]
        if model not in defined and not model.startswith(KIT):
            raise NetlistError(f"line {number}: {words[0]} calls {model}, which is neither defined here nor a kit device")
        count = len(plain) - 1
        return Element(words[0], words[1:1 + count], model, words[1 + count + 1:])
    if letter in PRIMITIVES:
        count = PRIMITIVES[letter]
        if len(words) < count + 2:
            raise NetlistError(f"line {number}: '{line[:60]}' is missing a node or its value")
        return Element(words[0], words[1:1 + count], "", words[1 + count:])
    raise NetlistError(f"line {number}: '{line[:60]}' is an element that a flat copy does not handle")


def parse(text):
    """Every .subckt of a netlist, by name."""
    lines = joined_lines(text)
    defined = {line.split()[1] for _, line in lines if line.startswith(".subckt ") and len(line.split()) > 1}
    subcircuits, current = {}, None
    for number, line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if current:
                raise NetlistError(f"line {number}: .subckt {words[1] if len(words) > 1 else ''} inside .subckt {current.name}")
            if len(words) < 3:
                raise NetlistError(f"line {number}: a .subckt without a name or ports")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = Subcircuit(words[1], ports, [])
        elif words[0] == ".ends":
            if not current:
                raise NetlistError(f"line {number}: .ends outside a .subckt")
            if len(words) > 1 and words[1] != current.name:
                raise NetlistError(f"line {number}: .ends {words[1]} closes .subckt {current.name}")
            subcircuits[current.name] = current
            current = None
        elif current and not words[0].startswith("."):
            current.elements.append(element(number, line, defined))
        elif current:
            raise NetlistError(f"line {number}: {words[0]} inside .subckt {current.name}, which a flat copy does not handle")
    if current:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return subcircuits


def read_file(path):
    """A netlist file with its .include lines read in place, relative to the file."""
    path = Path(path)
    if not path.exists():
        raise NetlistError(f"{path}: no such file")
    out = []
    for line in path.read_text().split("\n"):
        match = re.match(r"(?i)^\s*\.include\s+['\"]?([^'\"\s]+)", line)
        out.append(read_file(path.parent / match[1]) if match else line)
    return "\n".join(out)


# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------

def flat_name(path, name):
    """The name of an element inside instances path, its first letter kept."""
    joined = "_".join([*path, name])
    return joined if joined[0] == name[0] else name[0] + joined


def global_nets(text):
    return {"0", *(word for _, line in joined_lines(text) if line.startswith(".global") for word in line.split()[1:])}


def flatten(text, top):
    """A flat copy of one subcircuit. Inner nets and elements take their
    instance path joined by _; the ports and global nets keep their names."""
    subcircuits, keep = parse(text), global_nets(text)
    if top not in subcircuits:
        raise NetlistError(f"no .subckt {top} in the netlist")
    found = []

    def expand(name, path, nets, depth):
        if depth > 20:
            raise NetlistError(f"subcircuit {name} calls itself")
        block = subcircuits[name]
        for part in block.elements:
            def net(node):
                if node in nets:
                    return nets[node]
                return node if node in keep else "_".join([*path, node])
            nodes = [net(node) for node in part.nodes]
            if part.model in subcircuits:
                inner = subcircuits[part.model]
                if len(nodes) != len(inner.ports):
                    raise NetlistError(f"{flat_name(path, part.name)} gives {len(nodes)} nodes to {part.model}, which has {len(inner.ports)}")
                if any("=" in word for word in part.rest):
                    raise NetlistError(f"{flat_name(path, part.name)} passes parameters to {part.model}, which a flat copy does not handle")
                expand(part.model, [*path, part.name], dict(zip(inner.ports, nodes)), depth + 1)
            else:
                found.append(Element(flat_name(path, part.name), nodes, part.model, list(part.rest)))

    expand(top, [], {port: port for port in subcircuits[top].ports}, 0)
    names = [part.name for part in found]
    if len(set(names)) != len(names):
        raise NetlistError(f"flattening {top} gives one name to two elements")
    return Flat(top, list(subcircuits[top].ports), found)


# ----------------------------------------------------------------------------
# Finding devices
# ----------------------------------------------------------------------------

def size(word):
    """A w or l value in um: kit values are in um, and Magic's in metres."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(u|n|p|m)?", word)
    if not match:
        raise NetlistError(f"size '{word}' not understood")
    value = float(match[1]) * {None: 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}[match[2]]
    return value * 1e6 if value < 1e-3 else value


@dataclasses.dataclass
class Flat:
    name: str
    ports: list
    elements: list

    def mosfets(self):
        return [part for part in self.elements if re.match(rf"{KIT}[np]fet_", part.model)]

    def width(self, device):
        values = dict(word.split("=", 1) for word in device.rest if "=" in word)
        if "w" not in values:
            raise NetlistError(f"{device.name} has no w")
        return size(values["w"]) * float(values.get("m", "1"))

    def select(self, model, gate=None, channel=()):
        """MOSFETs of one kit model whose gate is on one of the nets in gate,
        and whose drain and source meet each set in channel, in either order."""
        chosen = []
        for device in self.mosfets():
            if device.model != KIT + model:
                continue
            drain, control, source, _ = device.nodes
            if gate is not None and control not in gate:
                continue
            if len(channel) == 1 and not {drain, source} & set(channel[0]):
                continue
            if len(channel) == 2 and not (drain in channel[0] and source in channel[1] or source in channel[0] and drain in channel[1]):
                continue
            chosen.append(device)
        return chosen

    def find(self, what, model, gate=None, channel=(), count=None, reference=None):
        """select(), checked against the count that the circuit must have.

        Where a reference (the schematic's flat copy) is given, it must hold
        exactly count such devices, and this netlist the same total width,
        since a layout may draw one schematic device as several fingers.
        """
        chosen = self.select(model, gate, channel)
        listed = ", ".join(f"{device.name} ({' '.join(device.nodes)})" for device in chosen) or "none"
        if reference is None:
            if count is not None and len(chosen) != count:
                raise NetlistError(f"{self.name}: {len(chosen)} {what} where the circuit has {count}: {listed}")
            return chosen
        wanted = reference.select(model, gate, channel)
        if count is not None and len(wanted) != count:
            raise NetlistError(f"the schematic of {reference.name} holds {len(wanted)} {what}, not {count}")
        have, need = sum(map(self.width, chosen)), sum(map(reference.width, wanted))
        if not chosen or abs(have - need) > 0.01 * need:
            raise NetlistError(f"{self.name}: {what} of {have:.4g} um in all where the schematic has {need:.4g} um: {listed}")
        return chosen

    def move_gates(self, devices, net):
        """Put the gates of these devices on a new net, for a probe to close."""
        if any(net in part.nodes for part in self.elements):
            raise NetlistError(f"{self.name} already has a net {net}")
        ours = {id(part) for part in self.elements}
        for device in devices:
            if id(device) not in ours:
                raise NetlistError(f"{device.name} is not an element of {self.name}")
            device.nodes[1] = net

    def text(self, name=None, extra=()):
        name = name or self.name
        return "\n".join([f".subckt {name} {' '.join(self.ports)}", *(part.text() for part in self.elements), *extra, f".ends {name}", ""])
