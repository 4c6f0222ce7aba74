"""Devices of a flat extracted netlist"""

import os
import re
from dataclasses import dataclass

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class NetlistError(Exception):
    pass


@dataclass
class Statement:
    first: int
    last: int
    tokens: list


@dataclass(frozen=True)
class Transistor:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def polarity(self):
        return "p" if self.model.endswith("pmos") else "n"

    def probe(self, path):
        """ngspice vector of the channel current, for a finger inside instance path."""
        return f"@n.{path}.{self.name.lower()}.n{self.model}[ids]"


def statements(lines):
    """Group physical lines into statements, joining + continuations and dropping comments."""
    groups = []
    for number, line in enumerate(lines):
        text = re.split(r"\s[$;]|^[$;]", line, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not groups:
                raise NetlistError(f"line {number + 1} continues nothing: {line.strip()}")
            groups[-1].last = number
            groups[-1].tokens += text[1:].split()
        else:
            groups.append(Statement(number, number, text.split()))
    return groups


def find_subcircuit(lines, name):
    """Return the statements of one subcircuit, from its .subckt line to its .ends line."""
    found = None
    for statement in statements(lines):
        keyword = statement.tokens[0].lower()
        if found is None:
            if keyword == ".subckt" and len(statement.tokens) > 1 and statement.tokens[1].lower() == name:
                found = [statement]
            continue
        if keyword == ".subckt":
            raise NetlistError(f"{name} holds a nested .subckt, which is not read here")
        found.append(statement)
        if keyword == ".ends":
            return found
    if found is None:
        raise NetlistError(f"subcircuit {name} not found")
    raise NetlistError(f"subcircuit {name} has no .ends")


def defined_subcircuits(text):
    """Names of the subcircuits that a SPICE text defines, in lower case."""
    names = set()
    for statement in statements(text.splitlines()):
        if statement.tokens[0].lower() == ".subckt":
            if len(statement.tokens) < 2:
                raise NetlistError("a .subckt line names no subcircuit")
            names.add(statement.tokens[1].lower())
    return names


def transistor(statement):
    """The transistor of an instance of a kit MOS model, or None for any other statement."""
    tokens = statement.tokens
    if tokens[0][0].lower() != "x":
        return None
    words = [token for token in tokens[1:] if "=" not in token]
    if not words or words[-1].lower() not in MOS_MODELS:
        return None
    if len(words) != 5 or words != tokens[1:6]:
        raise NetlistError(f"transistor {tokens[0]} does not list drain, gate, source and bulk before its model")
    drain, gate, source, bulk, model = words
    return Transistor(tokens[0], model.lower(), drain, gate, source, bulk)


def transistors(text, name):
    """Every transistor of one subcircuit."""
    body = find_subcircuit(text.splitlines(), name)
    found = [transistor(statement) for statement in body[1:-1]]
    return [device for device in found if device is not None]


def master_fingers(text, high, supply="VDD", name="current_core"):
    """The PMOS fingers of the diode-connected master on net high, sources on supply, in netlist order."""
    fingers = []
    for device in transistors(text, name):
        if device.gate.lower() != high.lower() or device.polarity != "p":
            continue
        if device.drain.lower() == high.lower() and device.source.lower() == supply.lower():
            fingers.append(device)
    if not fingers:
        raise NetlistError(f"{name} has no PMOS with gate and drain on {high} and source on {supply}")
    return fingers


def current_sum(fingers, path):
    """ngspice expression of the fingers' summed channel current, and the vectors to save for it."""
    probes = [finger.probe(path) for finger in fingers]
    if not probes:
        raise NetlistError("no fingers to sum")
    return "(" + " + ".join(probes) + ")", probes


def own_copy_needed(path, netlist_text):
    """Whether a SPICE file of the project must still be included beside a netlist.

    False when the netlist already defines every subcircuit of the file. A file
    that the netlist defines in part would define some cells twice, so it fails.
    """
    with open(path) as handle:
        own = defined_subcircuits(handle.read())
    if not own:
        return True
    given = own & defined_subcircuits(netlist_text)
    if given and given != own:
        raise NetlistError(f"the netlist defines {', '.join(sorted(given))} of {os.path.basename(path)}, "
                           f"but not {', '.join(sorted(own - given))}")
    return not given


def drop_own_copies(deck, netlist_text, root):
    """A deck's text without its .include lines of project files whose every cell the netlist defines."""
    kept = []
    for line in deck.splitlines(keepends=True):
        found = re.match(r"\s*\.include\s+(\"?)([^\"\s]+)\1\s*$", line, flags=re.IGNORECASE)
        if found:
            path = found.group(2)
            if not os.path.isabs(path):
                path = os.path.join(root, path)
            inside = os.path.realpath(path).startswith(os.path.realpath(root) + os.sep)
            if inside and not os.path.isfile(path):
                raise NetlistError(f"the deck includes {found.group(2)}, which does not exist")
            if inside and not own_copy_needed(path, netlist_text):
                continue
        kept.append(line)
    return "".join(kept)
