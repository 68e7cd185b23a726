from dataclasses import dataclass, field

import numpy

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUPPLIES = ("VDD", "VSS")


class NetError(ValueError):
    pass


@dataclass
class Netlist:
    """One flat subcircuit: its .subckt line, MOS devices as (name, [drain, gate, source, bulk], rest), resistors
    and capacitors as (name, node, node, value)."""

    head: str
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)

    @property
    def name(self):
        return self.head.split()[1]

    def text(self, title):
        lines = [f"* {title}", self.head]
        lines += [" ".join([name, *nodes, rest]) for name, nodes, rest in self.devices]
        lines += [f"{name} {one} {other} {value:.6g}" for name, one, other, value in self.resistors]
        lines += [f"{name} {one} {other} {value:.6g}" for name, one, other, value in self.capacitors]
        return "\n".join(lines + [f".ends {self.name}", ""])


def net(node):
    """The net of an extracted node: Magic names a net's pieces NET__SUFFIX."""
    return node.split("__")[0]


def read(text, source="netlist"):
    """The one flat subcircuit of an extracted netlist; anything but MOS devices, resistors and capacitors fails."""
    found, done = None, False
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{source}:{number}"
        first = words[0].lower()
        if done:
            raise NetError(f"{where}: '{line[:60]}' after the .ends")
        if first == ".subckt":
            if found is not None:
                raise NetError(f"{where}: a second .subckt")
            found = Netlist(line.strip())
        elif found is None:
            raise NetError(f"{where}: '{line[:60]}' outside the .subckt")
        elif first == ".ends":
            done = True
        elif first[0] in "rc":
            if len(words) != 4:
                raise NetError(f"{where}: '{line[:60]}' is not 'NAME NODE NODE VALUE'")
            try:
                value = float(words[3])
            except ValueError:
                raise NetError(f"{where}: '{words[3]}' is not a plain number") from None
            if not value > 0:
                raise NetError(f"{where}: {words[0]} of {words[3]}")
            (found.resistors if first[0] == "r" else found.capacitors).append((words[0], words[1], words[2], value))
        elif first[0] == "x" and len(words) > 6 and words[5] in MOS:
            found.devices.append((words[0], words[1:5], " ".join(words[5:])))
        else:
            raise NetError(f"{where}: '{line[:60]}' is no MOS device, resistor or capacitor")
    if found is None or not done:
        raise NetError(f"{source}: no .subckt with its .ends")
    return found


def joined(netlist, nets, keep_capacitors):
    """A copy in which every piece of the named nets is one node named after its net and their resistors are gone.
    Capacitors that touch those nets are kept or dropped; a capacitor left between two ends of one node is
    dropped."""
    nets = set(nets)

    def rename(node):
        return net(node) if net(node) in nets else node

    copy = Netlist(netlist.head)
    copy.devices = [(name, [rename(node) for node in nodes], rest) for name, nodes, rest in netlist.devices]
    copy.resistors = [(name, one, other, ohms) for name, one, other, ohms in netlist.resistors
                      if not (net(one) in nets and net(other) in nets)]
    if any(net(one) in nets or net(other) in nets for _, one, other, _ in copy.resistors):
        raise NetError("a resistor joins a net that is being joined to another net")
    for name, one, other, farads in netlist.capacitors:
        touches = net(one) in nets or net(other) in nets
        if touches and not keep_capacitors:
            continue
        one, other = rename(one), rename(other)
        if one != other:
            copy.capacitors.append((name, one, other, farads))
    return copy


def bare(netlist, nets):
    """The netlist without the wiring of the named nets: their resistors shorted and every capacitor on them
    removed, coupling capacitors to other nets included."""
    return joined(netlist, nets, keep_capacitors=False)


def merged(netlist, nets):
    """The named nets with their resistors shorted and their capacitors kept, as for the supply rails."""
    return joined(netlist, nets, keep_capacitors=True)


def nets_of(netlist):
    return ({net(node) for _, nodes, _ in netlist.devices for node in nodes}
            | {net(node) for _, one, other, _ in netlist.resistors + netlist.capacitors for node in (one, other)})


def capacitance(netlist, name):
    """{"total", "supply", "signal"} in F: every capacitor with one end on the net, split by whether its other end
    is a supply or another signal. A capacitor between two pieces of the net does not count."""
    found = {"total": 0.0, "supply": 0.0, "signal": 0.0}
    for _, one, other, farads in netlist.capacitors:
        ends = (net(one), net(other))
        if ends.count(name) != 1:
            continue
        beyond = ends[1] if ends[0] == name else ends[0]
        found["total"] += farads
        found["supply" if beyond in SUPPLIES else "signal"] += farads
    return found


def pieces(netlist, name):
    """Every node of a net, from its devices, resistors and capacitors."""
    found = {node for _, nodes, _ in netlist.devices for node in nodes if net(node) == name}
    found |= {node for _, one, other, _ in netlist.resistors + netlist.capacitors for node in (one, other)
              if net(node) == name}
    if not found:
        raise NetError(f"no node of net {name}")
    return found


def channel_pieces(netlist, name):
    """The pieces of a net on a drain or source: the ends of its drivers' channels."""
    found = {node for _, (drain, _, source, _), _ in netlist.devices for node in (drain, source) if net(node) == name}
    if not found:
        raise NetError(f"net {name} is on no drain or source")
    return found


def gate_pieces(netlist, name, driven):
    """The pieces of a net that gate a device with a channel end on the net `driven`."""
    found = {gate for _, (drain, gate, source, _), _ in netlist.devices
             if net(gate) == name and driven in (net(drain), net(source))}
    if not found:
        raise NetError(f"no piece of {name} gates a device on {driven}")
    return found


def resistances(netlist, name, sources):
    """{piece: ohms} of every piece of a net from its source pieces shorted together, solved on the net's
    resistors; a source piece is 0. A net of one node gives that node 0."""
    nodes = pieces(netlist, name)
    sources = set(sources)
    if not sources or not sources <= nodes:
        raise NetError(f"net {name}: the sources are not pieces of the net")
    others = sorted(nodes - sources)
    if not others:
        return {node: 0.0 for node in nodes}
    index = {node: position for position, node in enumerate(others)}
    matrix = numpy.zeros((len(others), len(others)))
    for _, one, other, ohms in netlist.resistors:
        if net(one) != name or net(other) != name or one == other:
            continue
        for node, neighbour in ((one, other), (other, one)):
            if node in index:
                matrix[index[node], index[node]] += 1 / ohms
                if neighbour in index:
                    matrix[index[node], index[neighbour]] -= 1 / ohms
    try:
        inverse = numpy.linalg.inv(matrix)
    except numpy.linalg.LinAlgError:
        raise NetError(f"net {name}: a piece is not joined to the sources by resistors") from None
    found = {node: 0.0 for node in sources}
    found.update({node: float(inverse[index[node], index[node]]) for node in others})
    if not all(numpy.isfinite(value) and value >= 0 for value in found.values()):
        raise NetError(f"net {name}: no finite resistance from the sources")
    return found


def farthest(netlist, name, sources, among):
    """(piece, ohms) of the piece among `among` with the greatest resistance from the sources; of equals the first
    in sorted order."""
    found = resistances(netlist, name, sources)
    piece = max(sorted(among), key=lambda node: found[node])
    return piece, found[piece]


def nearest_source(netlist, name, sources, target):
    """The source piece with the least resistance to target, each source taken alone."""
    best = None
    for source in sorted(sources):
        ohms = resistances(netlist, name, {source})[target]
        if best is None or ohms < best[1]:
            best = (source, ohms)
    return best[0]


def extracted_basis(text):
    """A schematic with every MOS device on the extracted netlist's basis, pre_layout=0."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and any(model in words for model in MOS):
            if any(word.startswith("pre_layout=") for word in words):
                raise NetError(f"'{line[:60]}' sets pre_layout already")
            line = f"{line} pre_layout=0"
        lines.append(line)
    if lines == text.splitlines():
        raise NetError("no MOS device in the schematic")
    return "\n".join(lines) + "\n"


def auto_diffusion(netlist):
    """A copy whose devices carry no drain and source areas or perimeters, so that the kit's model gives each
    finger the diffusion of a finger of its own, as the gate tables take it."""
    copy = Netlist(netlist.head, resistors=list(netlist.resistors), capacitors=list(netlist.capacitors))
    for name, nodes, rest in netlist.devices:
        words = [word for word in rest.split() if word.split("=")[0].lower() not in ("ad", "as", "pd", "ps")]
        copy.devices.append((name, list(nodes), " ".join(words)))
    return copy


def grounded(netlist):
    """A copy in which every capacitor between two signal nets is split into one of the same value from each end to
    VSS, so that no signal's edge couples into another; a capacitor within one net stays."""
    copy = Netlist(netlist.head, devices=list(netlist.devices), resistors=list(netlist.resistors))
    for name, one, other, farads in netlist.capacitors:
        if net(one) in SUPPLIES or net(other) in SUPPLIES or net(one) == net(other):
            copy.capacitors.append((name, one, other, farads))
        else:
            copy.capacitors += [(f"{name}a", one, "VSS", farads), (f"{name}b", other, "VSS", farads)]
    return copy
