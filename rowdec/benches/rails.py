import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy

RAILS = ("VDD", "VSS")
# stages of rowdec64 by the net that their transistors drive, as the schematic names it
STAGES = [("word driver, final stage", r"WL\d+"), ("word driver, NAND2", r"xl\d+_y\d+"),
          ("predecode NAND4", r"xp[ab]\d+_z"), ("predecode driver", r"p[ab]\d+"),
          ("address and EN stages", r"[ab]t\d+|xa[ab]\d+_ab|enable|xen_e")]
MOST_OHM = 10.0
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkg])?", re.I)


class RailError(ValueError):
    pass


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise RailError(f"'{text}' is not a number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1)


def read(path):
    """The one flat subcircuit of an extracted netlist: its MOS devices as (name, drain, gate, source, model) and
    its resistors as (node, node, ohms). Any line that is none of these, a capacitor or a comment fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except (FileNotFoundError, IsADirectoryError, UnicodeDecodeError) as error:
        raise RailError(f"can't read the extracted netlist {path}: {error}") from None
    lines = []
    for count, raw in enumerate(text.splitlines(), start=1):
        if raw.startswith("+"):
            if not lines:
                raise RailError(f"{path}:{count}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        elif raw.strip() and not raw.lstrip().startswith("*"):
            # Magic ends some capacitor lines with a '$' comment
            lines.append((count, raw.split(" $")[0]))
    found = None
    for count, line in lines:
        words = line.split()
        first = words[0].lower()
        where = f"{path}:{count}"
        if first == ".subckt":
            if found is not None or len(words) < 2:
                raise RailError(f"{where}: one flat .subckt is expected")
            found = Netlist(words[1], words[2:])
        elif first == ".ends":
            if found is None:
                raise RailError(f"{where}: .ends without its .subckt")
            if not found.devices:
                raise RailError(f"{path}: {found.name} holds no MOS device")
            return found
        elif found is None:
            raise RailError(f"{where}: '{line[:60]}' lies outside the .subckt")
        elif first[0] in "rc":
            if len(words) != 4:
                raise RailError(f"{where}: '{line[:60]}' is not 'NAME NODE NODE VALUE'")
            try:
                value = number(words[3])
            except RailError as error:
                raise RailError(f"{where}: {error}") from None
            if first[0] == "r":
                if not value > 0:
                    raise RailError(f"{where}: resistor {words[0]} of {words[3]} ohm")
                found.resistors.append((words[1], words[2], value))
        elif first[0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) != 5 or plain[-1] not in MOS:
                raise RailError(f"{where}: '{line[:60]}' is not a MOS device of {' or '.join(MOS)}")
            drain, gate, source, _, model = plain
            found.devices.append((words[0], drain, gate, source, model))
        else:
            raise RailError(f"{where}: '{line[:60]}' is no device, resistor or capacitor")
    raise RailError(f"{path}: no .subckt with its .ends")


def _nets(netlist):
    """{node: net} over the resistors: every node named by the net's first node in sorted order."""
    parent = {}

    def find(node):
        root = node
        while parent.get(root, root) != root:
            root = parent[root]
        while parent.get(node, node) != root:
            parent[node], node = root, parent[node]
        return root

    for a, b, _ in netlist.resistors:
        one, other = sorted((find(a), find(b)))
        if one != other:
            parent[other] = one
    nodes = {node for a, b, _ in netlist.resistors for node in (a, b)}
    nodes |= {node for _, drain, gate, source, _ in netlist.devices for node in (drain, gate, source)}
    return {node: find(node) for node in nodes}


def transistors(netlist, rail):
    """{(model, gate net, output net): [(device, node on the rail)]}: the fingers of every transistor with a
    channel end on the rail. A finger whose other end is the inner node of a series stack is followed through
    the stack to the net that the stack drives, so the fingers of one stacked transistor stay together."""
    nets = _nets(netlist)
    rail_net = nets.get(rail)
    ends, gates = {}, set()
    for name, drain, gate, source, _ in netlist.devices:
        gates.add(nets[gate])
        for end in (drain, source):
            ends.setdefault(nets[end], []).append(name)
    ports = {nets.get(port, port) for port in netlist.ports}
    devices = {device[0]: device for device in netlist.devices}

    def output(name, net):
        seen = {name}
        while net not in gates and net not in ports and len(ends.get(net, [])) == 2:
            following = [other for other in ends[net] if other not in seen]
            if len(following) != 1:
                break
            _, drain, _, source, _ = devices[following[0]]
            seen.add(following[0])
            net = nets[source] if nets[drain] == net else nets[drain]
        return net

    found = {}
    for name, drain, gate, source, model in netlist.devices:
        on = [end for end in (drain, source) if nets[end] == rail_net]
        if len(on) != 1:
            continue
        other = source if on[0] == drain else drain
        found.setdefault((model, nets[gate], output(name, nets[other])), []).append((name, on[0]))
    return found


def _conductance(netlist, net, ground):
    """The nodes of a net but its ground, their index and the conductance matrix of the net's resistors."""
    nodes = sorted(net - {ground})
    index = {node: position for position, node in enumerate(nodes)}
    matrix = numpy.zeros((len(nodes), len(nodes)))
    for a, b, ohms in netlist.resistors:
        if a not in net or a == b:
            continue
        for one, other in ((a, b), (b, a)):
            if one in index:
                matrix[index[one], index[one]] += 1 / ohms
                if other in index:
                    matrix[index[one], index[other]] -= 1 / ohms
    return nodes, index, matrix


def between(netlist, one, other):
    """The resistance between two nodes of one net, solved on its resistors."""
    nets = _nets(netlist)
    for node in (one, other):
        if node not in nets:
            raise RailError(f"no resistor of {netlist.name} ends on {node}")
    if nets[one] != nets[other]:
        raise RailError(f"{one} and {other} are not joined by resistors")
    net = {node for node, root in nets.items() if root == nets[one]}
    _, index, matrix = _conductance(netlist, net, one)
    current = numpy.zeros(len(index))
    current[index[other]] = 1.0
    try:
        return float(numpy.linalg.solve(matrix, current)[index[other]])
    except numpy.linalg.LinAlgError:
        raise RailError(f"the resistor network of {one} is singular") from None


def to_drivers(netlist, rail):
    """{transistor: (ohms, first finger)} from the rail's pin to the source of every transistor on the rail, its
    fingers in parallel with the current shared equally, solved on the rail's resistor network."""
    if rail not in netlist.ports:
        raise RailError(f"{netlist.name} has no port {rail}")
    nets = _nets(netlist)
    if rail not in nets:
        raise RailError(f"no resistor of {netlist.name} ends on {rail}")
    net = {node for node, root in nets.items() if root == nets[rail]}
    found = transistors(netlist, rail)
    if not found:
        raise RailError(f"no MOS device of {netlist.name} has a channel end on {rail}")
    nodes, index, matrix = _conductance(netlist, net, rail)
    keys = sorted(found)
    currents = numpy.zeros((len(nodes), len(keys)))
    for column, key in enumerate(keys):
        for _, node in found[key]:
            if node != rail:
                currents[index[node], column] += 1 / len(found[key])
    try:
        voltages = numpy.linalg.solve(matrix, currents)
    except numpy.linalg.LinAlgError:
        raise RailError(f"the resistor network of {rail} is singular") from None
    result = {}
    for column, key in enumerate(keys):
        ohms = float(currents[:, column] @ voltages[:, column])
        if not (numpy.isfinite(ohms) and ohms >= 0):
            raise RailError(f"{rail}: no finite resistance to {found[key][0][0]} ({ohms})")
        result[key] = (ohms, min(name for name, _ in found[key]))
    return result


def worst(resistances):
    """(ohms, first finger, gate net) of the greatest resistance; of equals the one whose first finger's name sorts
    first."""
    if not resistances:
        raise RailError("no transistor to take a worst of")
    key = max(sorted(resistances, key=lambda one: resistances[one][1]), key=lambda one: resistances[one][0])
    ohms, name = resistances[key]
    return ohms, name, key[1]


def stage(net):
    """The stage of rowdec64 that drives a net, or 'other'."""
    return next((name for name, pattern in STAGES if re.fullmatch(pattern, net, re.I)), "other")


def by_stage(resistances):
    """{stage: (ohms, first finger, gate net)} of the worst transistor of each stage."""
    groups = {}
    for key, value in resistances.items():
        groups.setdefault(stage(key[2]), {})[key] = value
    return {name: worst(group) for name, group in groups.items()}


def measure(path, rails=RAILS):
    """{rail: (ohms, first finger, gate net)} of the worst transistor on each rail."""
    netlist = read(path)
    return {rail: worst(to_drivers(netlist, rail)) for rail in rails}


def run(path, most=MOST_OHM):
    """Print the largest pin-to-driver resistance of each rail; 1 where one is past the most or can't be found."""
    try:
        netlist = read(path)
        found = {rail: to_drivers(netlist, rail) for rail in RAILS}
        worsts = {rail: worst(resistances) for rail, resistances in found.items()}
    except RailError as error:
        print(f"rails: {error}")
        return 1
    failed = False
    for rail, (ohms, name, gate) in worsts.items():
        verdict = "pass" if ohms <= most else "FAIL"
        failed |= ohms > most
        print(f"rails.{rail}_ohm = {ohms:.3f}  {verdict} against {most:g} (transistor of {name}, gate {gate})")
    for rail, resistances in found.items():
        for name, (ohms, finger, _) in sorted(by_stage(resistances).items()):
            print(f"  {rail}  {name:<26} {ohms:7.3f} ohm  ({finger})")
    return 1 if failed else 0
