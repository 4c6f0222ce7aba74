"""Converter loop phase margins"""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import extracted  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORE = os.path.join("spice", "current_core.spice")
CORE_NAME = "current_core"
OPENED_NAME = "current_core_open"
SOURCE_FLOOR_V = 0.2


class LoopError(Exception):
    pass


@dataclass(frozen=True)
class Channel:
    name: str
    opamp: str
    mirror: str
    net: str
    opened_net: str
    high: str = ""


CHANNELS = (
    Channel("ref", "xref_opamp", "xref_mirror", "gate_ref", "gate_ref_in", "VH_REF"),
    Channel("ptat", "xptat_opamp", "xptat_mirror", "gate_ptat", "gate_ptat_in", "VH_PTAT"),
)


def statements(lines):
    """Group physical lines into statements, joining + continuations and dropping comments."""
    try:
        return extracted.statements(lines)
    except extracted.NetlistError as error:
        raise LoopError(str(error)) from None


def subcircuit_ports(text):
    """Map each subcircuit name, in lower case, to its port list."""
    ports = {}
    for statement in statements(text.splitlines()):
        if statement.tokens[0].lower() == ".subckt":
            if len(statement.tokens) < 2:
                raise LoopError("a .subckt line names no subcircuit")
            pins = [token for token in statement.tokens[2:] if "=" not in token and token.lower() != "params:"]
            ports[statement.tokens[1].lower()] = pins
    return ports


def find_subcircuit(lines, name):
    """Return the statements of one subcircuit, from its .subckt line to its .ends line."""
    try:
        return extracted.find_subcircuit(lines, name)
    except extracted.NetlistError as error:
        raise LoopError(str(error)) from None


def instance_nodes(statement, leaf_ports):
    """Return the subcircuit name and the node list of an instance, checked against the subcircuit's ports."""
    words = [token for token in statement.tokens[1:] if "=" not in token]
    if not words:
        raise LoopError(f"instance {statement.tokens[0]} names no subcircuit")
    cell = words[-1].lower()
    if cell not in leaf_ports:
        raise LoopError(f"instance {statement.tokens[0]} is of {cell}, which the netlist does not define")
    nodes = words[:-1]
    if len(nodes) != len(leaf_ports[cell]):
        raise LoopError(f"instance {statement.tokens[0]} has {len(nodes)} nodes, "
                        f"but {cell} has {len(leaf_ports[cell])} ports")
    return cell, nodes


def pin_index(cell, pin, leaf_ports):
    names = [port.lower() for port in leaf_ports[cell]]
    if pin.lower() not in names:
        raise LoopError(f"{cell} has no pin {pin}")
    return names.index(pin.lower())


def open_at_mirror(body, channel, leaf_ports):
    """Rename the mirror instance's GATE pin; return the replaced statement and the follower source net."""
    net = channel.net.lower()

    # find the op-amp output and the mirror gate
    carriers = []
    for statement in body[1:-1]:
        instance = statement.tokens[0]
        if not any(token.lower() == net for token in statement.tokens[1:]):
            continue
        if instance[0].lower() == "c":
            continue
        carriers.append(statement)
    expected = {channel.opamp.lower(): "OUT", channel.mirror.lower(): "GATE"}
    names = sorted(statement.tokens[0].lower() for statement in carriers)
    if names != sorted(expected):
        found = ", ".join(statement.tokens[0] for statement in carriers) or "no instance"
        raise LoopError(f"{channel.net} must join exactly {channel.opamp} and {channel.mirror}, "
                        f"but it is on {found}")
    replaced = {}
    for statement in carriers:
        instance = statement.tokens[0].lower()
        cell, nodes = instance_nodes(statement, leaf_ports)
        index = pin_index(cell, expected[instance], leaf_ports)
        pins = [i for i, node in enumerate(nodes) if node.lower() == net]
        if pins != [index]:
            raise LoopError(f"{channel.net} must be on pin {expected[instance]} of {statement.tokens[0]} alone")
        if instance == channel.mirror.lower():
            nodes[index] = channel.opened_net
            extra = [token for token in statement.tokens[1:] if "=" in token]
            replaced[statement.first] = (statement.last, " ".join([statement.tokens[0]] + nodes + [cell] + extra))
            source = nodes[pin_index(cell, "SOURCE", leaf_ports)]
    return replaced, source


def open_at_followers(body, channel):
    """Rename the gates of the follower fingers in a flat core; return the replaced statements and their source net.

    The op-amp's output devices, the Miller capacitor and every wire capacitor stay
    on the op-amp side. The dual injection gives the same loop gain at any break
    in a single path.
    """
    net = channel.net.lower()
    if not channel.high:
        raise LoopError(f"the {channel.name} channel names no follower drain net")
    replaced = {}
    drivers = []
    sources = set()
    for statement in body[1:-1]:
        instance = statement.tokens[0]
        nodes = [token.lower() for token in statement.tokens[1:] if "=" not in token]
        if net not in nodes:
            continue
        if instance[0].lower() == "c" or nodes[-1] == "cap_cmim":
            continue
        try:
            device = extracted.transistor(statement)
        except extracted.NetlistError as error:
            raise LoopError(str(error)) from None
        if device is None:
            raise LoopError(f"{channel.net} reaches {instance}, which is neither a transistor nor a capacitor")
        terminals = [device.drain.lower(), device.source.lower(), device.bulk.lower()]
        if device.gate.lower() != net:
            drivers.append(instance)
            continue
        if net in terminals:
            raise LoopError(f"{instance} has {channel.net} on its gate and on another terminal")

        # open the finger at its gate
        if device.polarity != "n" or device.drain.lower() != channel.high.lower():
            raise LoopError(f"{instance} has its gate on {channel.net} but is no NMOS follower "
                            f"with its drain on {channel.high}")
        tokens = list(statement.tokens)
        tokens[2] = channel.opened_net
        replaced[statement.first] = (statement.last, " ".join(tokens))
        sources.add(device.source)
    if not replaced:
        raise LoopError(f"no follower finger has its gate on {channel.net}")
    if not drivers:
        raise LoopError(f"no transistor drives {channel.net}")
    if len({source.lower() for source in sources}) != 1:
        raise LoopError(f"the follower fingers on {channel.net} have their sources on {', '.join(sorted(sources))}")
    return replaced, sources.pop()


def hierarchical(body, leaf_ports):
    """Whether a core instantiates any subcircuit of the netlist, rather than transistors alone."""
    for statement in body[1:-1]:
        if statement.tokens[0][0].lower() != "x":
            continue
        words = [token for token in statement.tokens[1:] if "=" not in token]
        if words and words[-1].lower() in leaf_ports:
            return True
    return False


def open_loops(core_text, leaf_ports, channels=CHANNELS, name=CORE_NAME, opened=OPENED_NAME):
    """Copy a core under another name with each loop opened between op-amp output and follower gate.

    A core of leaf cells opens at the mirror instance's GATE pin, and a flat
    extracted core at the gates of the follower fingers. Return the copy's text,
    its port list, and each channel's follower source net.
    """
    lines = core_text.splitlines()
    body = find_subcircuit(lines, name)
    header = body[0]
    ports = [token for token in header.tokens[2:] if "=" not in token and token.lower() != "params:"]
    parameters = [token for token in header.tokens[2:] if token not in ports]
    used = {token.lower() for statement in body[1:-1] for token in statement.tokens[1:]}
    used |= {port.lower() for port in ports}
    flat = not hierarchical(body, leaf_ports)

    replaced = {}
    sources = {}
    for channel in channels:
        if channel.net.lower() in {port.lower() for port in ports}:
            raise LoopError(f"{channel.net} is a port of {name}, so the loop is not closed inside it")
        if channel.opened_net.lower() in used:
            raise LoopError(f"{name} already has a net {channel.opened_net}")
        if flat:
            found, sources[channel.name] = open_at_followers(body, channel)
        else:
            found, sources[channel.name] = open_at_mirror(body, channel, leaf_ports)
        replaced.update(found)

    # rename the copy and bring both sides of each opening out
    new_ports = ports + [net for channel in channels for net in (channel.net, channel.opened_net)]
    replaced[header.first] = (header.last, " ".join([".subckt", opened] + new_ports + parameters))
    ends = body[-1]
    replaced[ends.first] = (ends.last, f".ends {opened}" if len(ends.tokens) > 1 else ".ends")

    text = []
    number = body[0].first
    while number <= body[-1].last:
        if number in replaced:
            last, line = replaced[number]
            text.append(line)
            number = last + 1
        else:
            text.append(lines[number])
            number += 1
    return "\n".join(text) + "\n", new_ports, sources


def core_nets(ports, channels=CHANNELS):
    """Top-level nets for the opened core's ports."""
    loose = {}
    for channel in channels:
        loose[channel.net.lower()] = f"out_{channel.name}"
        loose[channel.opened_net.lower()] = f"in_{channel.name}"
    nets = []
    for port in ports:
        key = port.lower()
        if key == "vss":
            nets.append("0")
        elif key in loose:
            nets.append(loose[key])
        else:
            nets.append(key)
    for required in ("vdd", "vss", "analog_en"):
        if required not in {port.lower() for port in ports}:
            raise LoopError(f"{CORE_NAME} has no port {required.upper()}")
    return nets


DECK = """\
Dahrin converter loops opened at the op-amp outputs
.include "{header}"
.include "{netlist}"
.include "{opened}"

* Supply and enable
vsupply supply 0 {{vdd}}
rsupply supply vdd 10
renable vdd analog_en 1k

* Core with both loops opened
xcore {nets} {name}

{injection}
.control
set num_threads=1
option method=gear reltol=1e-4 rshunt=1e12
set wr_singlescale
set wr_vecnames
set numdgt=12

* Check the operating point
op
{operating_point}
{analyses}
quit 0
.endc

.end
"""

INJECTION = """\
* Injection, {channel} channel
vinj_{channel} in_{channel} out_{channel} dc 0 ac 0
iinj_{channel} 0 in_{channel} dc 0 ac 0
"""

ANALYSES = """\
* Inject voltage, then current, {channel} channel
alter vinj_{channel} acmag=1
ac dec 20 1 1g
let tv = -v(out_{channel}) / v(in_{channel})
alter vinj_{channel} acmag=0
alter iinj_{channel} acmag=1
ac dec 20 1 1g
let ti = i(vinj_{channel}) / (1 - i(vinj_{channel}))
alter iinj_{channel} acmag=0
wrdata {file} real({voltage_plot}.tv) imag({voltage_plot}.tv) real(ti) imag(ti)
"""


def write_deck(folder, header, netlist, core_text, leaf_ports, channels=CHANNELS):
    opened, ports, sources = open_loops(core_text, leaf_ports, channels)
    opened_file = os.path.join(folder, f"{OPENED_NAME}.spice")
    with open(opened_file, "w") as handle:
        handle.write(f"* Current core with its loops opened\n\n{opened}")

    checks = []
    for channel in channels:
        checks.append(f"let source_{channel.name} = v(xcore.{sources[channel.name]})")
        checks.append(f'echo "source_{channel.name}_v = $&source_{channel.name}"')
    analyses = []
    for number, channel in enumerate(channels):
        analyses.append(ANALYSES.format(channel=channel.name, file=f"loop_{channel.name}.txt",
                                        voltage_plot=f"ac{2 * number + 1}"))
    deck = os.path.join(folder, "loop.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(
            header=header, netlist=netlist, opened=opened_file, name=OPENED_NAME,
            nets=" ".join(core_nets(ports, channels)),
            injection="\n".join(INJECTION.format(channel=channel.name) for channel in channels),
            operating_point="\n".join(checks), analyses="\n".join(analyses)))
    return deck


def run_ngspice(folder, deck):
    log_path = os.path.join(folder, "loop.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        raise LoopError(f"ngspice exited with {result.returncode}, see {log_path}")
    for line in text.splitlines():
        if re.match(r"\s*(Error|error)\b", line) or "timestep too small" in line:
            raise LoopError(f"ngspice: {line.strip()}")
    return text


def operating_point(log_text, channels=CHANNELS):
    """Reject the zero-current state from the follower source voltages in the log."""
    for channel in channels:
        found = re.findall(rf"^source_{channel.name}_v = (\S+)$", log_text, flags=re.MULTILINE)
        if len(found) != 1:
            raise LoopError(f"the log holds no follower source voltage of the {channel.name} channel")
        value = float(found[0])
        if not value > SOURCE_FLOOR_V:
            raise LoopError(f"the {channel.name} follower source is at {value:.3g} V, "
                            "so the operating point is the zero-current state")


def read_injection(path):
    """Return frequency, tv and ti from one channel's written data."""
    if not os.path.isfile(path):
        raise LoopError(f"{os.path.basename(path)} was not written")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise LoopError(f"{os.path.basename(path)} is garbled: {error}") from None
    if data.shape[1] != 5 or data.shape[0] < 2:
        raise LoopError(f"{os.path.basename(path)} has {data.shape[0]} rows of {data.shape[1]} columns, "
                        "not frequency, tv and ti")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{os.path.basename(path)} holds values that are not finite")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def loop_gain(tv, ti):
    """Combine the voltage and current injections into the loop gain."""
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Return the phase margin in degrees and the frequency at the loop gain's first 0 dB crossing."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or frequency.size < 2:
        raise LoopError("frequency and loop gain must be arrays of one length, two points or more")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError("frequency must be positive and rising")
    if np.any(gain == 0):
        raise LoopError("the loop gain is zero at some frequency")
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase_deg = np.degrees(np.unwrap(np.angle(gain)))

    # demand negative feedback where the gain is high
    if abs(phase_deg[0]) > 90:
        raise LoopError(f"the loop gain's phase is {phase_deg[0]:.1f} degrees at {frequency[0]:.3g} Hz, "
                        "so the loop does not feed back negatively")

    # interpolate the first crossing on a log frequency axis
    falling = np.nonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))[0]
    if falling.size == 0:
        raise LoopError("the loop gain never crosses 0 dB")
    k = falling[0]
    fraction = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
    log_crossing = np.log10(frequency[k]) + fraction * (np.log10(frequency[k + 1]) - np.log10(frequency[k]))
    phase = phase_deg[k] + fraction * (phase_deg[k + 1] - phase_deg[k])
    return 180 + phase, 10 ** log_crossing


def margins(folder, channels=CHANNELS):
    """Return each channel's phase margin in degrees and 0 dB frequency in Hz from the written data."""
    results = {}
    for channel in channels:
        frequency, tv, ti = read_injection(os.path.join(folder, f"loop_{channel.name}.txt"))
        try:
            results[channel.name] = phase_margin(frequency, loop_gain(tv, ti))
        except LoopError as error:
            raise LoopError(f"{channel.name} loop: {error}") from None
    return results


def core_source(given, netlist, leaf_ports):
    """The file to take the core from: the one given, the run's netlist if it defines the core, or the project's."""
    if given:
        return given
    if CORE_NAME in leaf_ports:
        return netlist
    return os.path.join(ROOT, CORE)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise LoopError(f"{name} is not set; run this through signoff")
    return value


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("core", nargs="?",
                        help="SPICE file that holds the current_core subcircuit (default: the run's netlist "
                             "when it defines current_core, else the project's SPICE level)")
    options = parser.parse_args(arguments)
    try:
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        with open(netlist) as handle:
            netlist_text = handle.read()
        leaf_ports = subcircuit_ports(netlist_text)
        core_file = core_source(options.core, netlist, leaf_ports)
        with open(core_file) as handle:
            core_text = handle.read()

        print(f"loop: opening the loops of {CORE_NAME} from {core_file}", file=sys.stderr)
        deck = write_deck(folder, header, netlist, core_text, leaf_ports)
        print("loop: running the operating point and four injections", file=sys.stderr)
        operating_point(run_ngspice(folder, deck))
        results = margins(folder)
    except (LoopError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    for channel in CHANNELS:
        margin, crossing = results[channel.name]
        print(f"loop: {channel.name} loop crosses 0 dB at {crossing / 1e3:.4g} kHz", file=sys.stderr)
        print(f"phase_margin_{channel.name}_deg = {margin:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
