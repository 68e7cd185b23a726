import argparse
import heapq
import itertools
import re
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

GROUND = "0"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.I)
STAGES = ("merge", "ties", "fingers", "gates", "bodies", "cluster", "eliminate", "prune")
CHOSEN = ("merge", "bodies", "fingers", "gates", "eliminate", "prune")
SETTINGS = {"merge_ohms": 0.5, "prune_ohms": 1e6, "cluster_ohms": 10.0, "supply_ohms": 1.0, "supplies": ("VDD", "VSS"),
            "split": False}


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    tail: str

    def text(self, rename=lambda node: node):
        return " ".join([self.name, *map(rename, self.nodes), self.tail])

    @property
    def values(self):
        return dict(word.lower().split("=", 1) for word in self.tail.split() if "=" in word)

    @property
    def model(self):
        return self.tail.split()[0]


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)

    def text(self, title):
        lines = [f"* {title}", f".subckt {self.name} {' '.join(self.ports)}", *(device.text() for device in self.devices)]
        lines += [f"Rw{n} {a} {b} {ohms:.6g}" for n, (a, b, ohms) in enumerate(self.resistors)]
        lines += [f"Cw{n} {a} {b} {farads:.6g}" for n, (a, b, farads) in enumerate(self.capacitors)]
        return "\n".join([*lines, f".ends {self.name}", ""])

    def nodes(self):
        found = {node for device in self.devices for node in device.nodes}
        found |= {node for a, b, _ in self.resistors + self.capacitors for node in (a, b)}
        return found | set(self.ports)


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1)


def read(path):
    lines, found = [], None
    for count, raw in enumerate(Path(path).read_text().splitlines(), 1):
        if raw.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{count}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append((count, raw))
    for count, line in lines:
        words = line.split()
        first = words[0].lower()
        where = f"{path}:{count}"
        if first == ".subckt":
            if found or len(words) < 2 or any("=" in word for word in words):
                raise NetlistError(f"{where}: one flat .subckt without parameters is expected")
            found = Netlist(words[1], words[2:])
        elif first == ".ends":
            if not found or len(words) > 2 or words[1:] not in ([], [found.name]):
                raise NetlistError(f"{where}: .ends without its .subckt")
            return found
        elif not found:
            raise NetlistError(f"{where}: '{line[:60]}' outside the .subckt")
        elif first[0] in "rc":
            if len(words) != 4 or "=" in line:
                raise NetlistError(f"{where}: '{line[:60]}' is not 'NAME NODE NODE VALUE'")
            try:
                value = number(words[3])
            except NetlistError as error:
                raise NetlistError(f"{where}: {error}") from None
            if not value > 0:
                raise NetlistError(f"{where}: '{line[:60]}' has no positive value")
            (found.resistors if first[0] == "r" else found.capacitors).append((words[1], words[2], value))
        elif first[0] in "xm":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2 or words.index(plain[-1]) != len(plain):
                raise NetlistError(f"{where}: '{line[:60]}' is not 'NAME NODES MODEL PARAMETERS'")
            found.devices.append(Device(words[0], plain[:-1], " ".join(words[len(plain):])))
        else:
            raise NetlistError(f"{where}: '{line[:60]}' is no device, resistor or capacitor")
    raise NetlistError(f"{path}: no .subckt with its .ends")


class Nets:
    """Union-find over nodes."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        root = node
        while self.parent.get(root, root) != root:
            root = self.parent[root]
        while node != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            self.parent[b] = a
        return a


def nets_of(netlist):
    """{node: net}, where a net is the set of nodes joined by resistors, as LVS sees them."""
    nets = Nets()
    for a, b, _ in netlist.resistors:
        if GROUND not in (a, b):
            nets.join(a, b)
    return {node: nets.find(node) for node in netlist.nodes()}


class Network:
    def __init__(self, netlist):
        self.name, self.ports = netlist.name, list(netlist.ports)
        self.devices = [Device(device.name, list(device.nodes), device.tail) for device in netlist.devices]
        self.links = defaultdict(dict)
        self.caps = defaultdict(Counter)
        self.merged = Nets()
        self.shorted = 0.0
        for a, b, ohms in netlist.resistors:
            if a != b:
                self.link(a, b, 1 / ohms)
        for a, b, farads in netlist.capacitors:
            self.couple(a, b, farads)
        self.terminals = {node for device in self.devices for node in device.nodes}
        self.pinned = set(self.ports) | {GROUND}
        self.net = nets_of(netlist)

    def link(self, a, b, siemens):
        self.links[a][b] = self.links[b][a] = self.links[a].get(b, 0) + siemens

    def couple(self, a, b, farads):
        if a == b:
            self.shorted += farads
        else:
            self.caps[a][b] += farads
            self.caps[b][a] += farads

    def kept(self, node):
        return node in self.pinned or node in self.terminals

    def rank(self, node):
        return node not in self.ports, "__" in node, node not in self.terminals, len(node), node

    def merge(self, a, b):
        """Fold b into a or a into b, whichever name ranks first; two ports stay apart."""
        a, b = self.merged.find(a), self.merged.find(b)
        if a is None or b is None:
            raise NetlistError("a merge reached an eliminated node")
        if a == b or a in self.pinned and b in self.pinned:
            return a
        if self.rank(b) < self.rank(a):
            a, b = b, a
        self.merged.parent[b] = a
        for other, siemens in self.links.pop(b, {}).items():
            del self.links[other][b]
            if other != a:
                self.link(a, other, siemens)
        if not self.links.get(a):
            self.links.pop(a, None)
        for other, farads in self.caps.pop(b, {}).items():
            del self.caps[other][b]
            self.couple(a, other, farads)
        if b in self.terminals:
            self.terminals.add(a)
        if b in self.ports:
            self.pinned.add(a)
        return a

    def merge_small(self, ohms):
        """Join every pair of nodes linked by less than ohms."""
        while pairs := [(a, b) for a, around in self.links.items() for b, siemens in around.items()
                        if a < b and siemens > 1 / ohms and not (a in self.pinned and b in self.pinned)]:
            for a, b in pairs:
                self.merge(a, b)

    def move_ties(self):
        """Tie each body to the nearest node of its net that is more than a body, by resistance, so that the well and
        substrate nodes can be eliminated."""
        roles = defaultdict(set)
        for device in self.devices:
            for role, node in zip("dgsb", device.nodes):
                roles[self.merged.find(node)].add(role)
        bodies = {node for node, found in roles.items() if found == {"b"} and node not in self.pinned}
        nearest = {}
        for body in bodies:
            distance, queue, seen = {body: 0.0}, [(0.0, body)], set()
            while queue:
                ohms, node = heapq.heappop(queue)
                if node in seen:
                    continue
                seen.add(node)
                if node not in bodies:
                    nearest[body] = node
                    break
                for other, siemens in self.links.get(node, {}).items():
                    if ohms + 1 / siemens < distance.get(other, float("inf")):
                        distance[other] = ohms + 1 / siemens
                        heapq.heappush(queue, (distance[other], other))
        for device in self.devices:
            if len(device.nodes) == 4 and (body := self.merged.find(device.nodes[3])) in nearest:
                device.nodes[3] = nearest[body]
        self.terminals = {self.merged.find(node) for device in self.devices for node in device.nodes}

    def parallel(self):
        """[(devices, nets)] of parallel fingers: same model, size, gate, body and channel nets."""
        groups = defaultdict(list)
        for device in self.devices:
            if len(device.nodes) != 4:
                continue
            d, g, s, b = (self.net[node] for node in device.nodes)
            values = device.values
            if d != s:
                groups[device.model, values.get("w"), values.get("l"), g, b, frozenset((d, s))].append(device)
        return [(devices, key[-1]) for key, devices in groups.items() if len(devices) > 1]

    def merge_fingers(self):
        """Join the source and drain nodes of parallel fingers."""
        for devices, nets in self.parallel():
            for net in nets:
                ends = [node for device in devices for node, role in zip(device.nodes, "dgsb") if role in "ds" and self.net[node] == net]
                for node in ends[1:]:
                    self.merge(ends[0], node)

    def merge_gates(self):
        """Join the gate nodes of parallel fingers."""
        for devices, _ in self.parallel():
            for device in devices[1:]:
                self.merge(devices[0].nodes[1], device.nodes[1])

    def merge_bodies(self):
        """Join the body nodes of parallel fingers."""
        for devices, _ in self.parallel():
            for device in devices[1:]:
                self.merge(devices[0].nodes[3], device.nodes[3])

    def cluster(self, ohms, supplies, supply_ohms):
        """Join nodes into clusters, lowest resistor first, while the resistance along the joined resistors stays
        within ohms in any cluster (supply_ohms on the supply nets)."""
        supplies = {self.net[port] for port in supplies}
        width = Counter()
        edges = sorted((1 / siemens, a, b) for a, around in self.links.items() for b, siemens in around.items() if a < b)
        for value, a, b in edges:
            a, b = self.merged.find(a), self.merged.find(b)
            if a == b or a in self.pinned and b in self.pinned:
                continue
            limit = supply_ohms if self.net[a] in supplies else ohms
            if width[a] + value + width[b] <= limit:
                spread = width[a] + value + width[b]
                width[self.merge(a, b)] = spread

    def eliminate(self, split=False, most=100):
        """Star-mesh elimination of nodes that touch no device and no port, where it adds no resistor. Each
        capacitor of the node goes whole to the neighbour of highest conductance, or with split to every neighbour
        in proportion to its conductance."""
        queue = [(len(around), node) for node, around in self.links.items() if not self.kept(node)]
        heapq.heapify(queue)
        while queue:
            degree, node = heapq.heappop(queue)
            around = self.links.get(node)
            if around is None or len(around) != degree or degree > most:
                continue
            added = sum(b not in self.links[a] for a, b in itertools.combinations(around, 2))
            if added > degree:
                continue
            total = sum(around.values())
            for a, b in itertools.combinations(around, 2):
                self.link(a, b, around[a] * around[b] / total)
            for other, farads in self.caps.pop(node, {}).items():
                del self.caps[other][node]
                shares = around.items() if split else [max(around.items(), key=lambda pair: pair[1])]
                for neighbour, siemens in shares:
                    self.couple(neighbour, other, farads * siemens / (total if split else siemens))
            del self.links[node]
            for neighbour in around:
                del self.links[neighbour][node]
                if not self.kept(neighbour):
                    heapq.heappush(queue, (len(self.links[neighbour]), neighbour))
            self.merged.parent[node] = None

    def prune(self, ohms):
        """Drop resistors above ohms whose ends stay joined through lower ones; those that hold a net together stay."""
        joined = Nets()
        edges = sorted((1 / siemens, a, b) for a, around in self.links.items() for b, siemens in around.items() if a < b)
        for value, a, b in edges:
            if joined.find(a) == joined.find(b) and value > ohms:
                del self.links[a][b], self.links[b][a]
            else:
                joined.join(a, b)

    def netlist(self):
        def rename(node):
            found = self.merged.find(node)
            if found is None:
                raise NetlistError(f"{node} was eliminated but a device uses it")
            return found

        devices = [Device(device.name, [rename(node) for node in device.nodes], device.tail) for device in self.devices]
        resistors = sorted((a, b, 1 / siemens) for a, around in self.links.items() for b, siemens in around.items() if a < b)
        capacitors = sorted((a, b, farads) for a, around in self.caps.items() for b, farads in around.items() if a < b and farads > 0)
        return Netlist(self.name, self.ports, devices, resistors, capacitors)


def check(before, after):
    """The reduced netlist keeps every port and device, each terminal's net and the capacitance between every two nets."""
    if after.ports != before.ports or len(after.devices) != len(before.devices):
        raise NetlistError("ports or devices differ")
    old, new = nets_of(before), nets_of(after)
    pairs = {}
    for first, second in zip(before.devices, after.devices):
        if first.name != second.name or first.tail != second.tail or len(first.nodes) != len(second.nodes):
            raise NetlistError(f"device {first.name} differs")
        for a, b in zip(first.nodes, second.nodes):
            if pairs.setdefault(old[a], new[b]) != new[b]:
                raise NetlistError(f"net {old[a]} of {first.name} is split")
    for port in before.ports:
        if pairs.setdefault(old[port], new[port]) != new[port]:
            raise NetlistError(f"port {port} left its net")
    if len(set(pairs.values())) != len(pairs):
        raise NetlistError("two nets were joined")
    back = {net: source for source, net in pairs.items()}

    def coupling(netlist, nets, rename):
        found = Counter()
        for a, b, farads in netlist.capacitors:
            found[frozenset((rename(nets[a]), rename(nets[b])))] += farads
        return found

    wanted = coupling(before, old, lambda net: net)
    found = coupling(after, new, lambda net: back.get(net, net))
    for key in wanted.keys() | found.keys():
        if abs(found[key] - wanted[key]) > 1e-9 * wanted[key] + 1e-24:
            raise NetlistError(f"capacitance between {' and '.join(sorted(key))} moved from {wanted[key]:.4g} F to {found[key]:.4g} F")


def reduce(netlist, stages=CHOSEN, **settings):
    unknown = settings.keys() - SETTINGS.keys()
    if unknown:
        raise NetlistError(f"no setting {', '.join(sorted(unknown))}")
    settings = SETTINGS | settings
    network = Network(netlist)
    steps = {"merge": lambda: network.merge_small(settings["merge_ohms"]),
             "ties": network.move_ties,
             "bodies": network.merge_bodies,
             "fingers": network.merge_fingers,
             "gates": network.merge_gates,
             "cluster": lambda: network.cluster(settings["cluster_ohms"], settings["supplies"], settings["supply_ohms"]),
             "eliminate": lambda: network.eliminate(settings["split"]),
             "prune": lambda: network.prune(settings["prune_ohms"])}
    for stage in stages:
        if stage not in steps:
            raise NetlistError(f"no stage {stage}; the stages are {', '.join(STAGES)}")
        steps[stage]()
    if network.shorted:
        raise NetlistError(f"{network.shorted:.4g} F joined a net to itself")
    reduced = network.netlist()
    check(netlist, reduced)
    return reduced


def counts(netlist):
    return {"nodes": len(netlist.nodes() - {GROUND}), "resistors": len(netlist.resistors),
            "capacitors": len(netlist.capacitors), "devices": len(netlist.devices),
            "farads": sum(farads for *_, farads in netlist.capacitors)}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="reduce.py", description="Reduce a Magic RC netlist to fewer nodes and resistors.")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("--stages", default=",".join(CHOSEN), help=f"in order, of {','.join(STAGES)} (default {','.join(CHOSEN)})")
    for name, value in SETTINGS.items():
        if isinstance(value, float):
            parser.add_argument(f"--{name.replace('_', '-')}", type=float, default=value)
    parser.add_argument("--supplies", default=",".join(SETTINGS["supplies"]), help="ports whose nets take supply_ohms in cluster")
    parser.add_argument("--split", action="store_true", help="share an eliminated node's capacitors among its neighbours")
    options = parser.parse_args(arguments)
    stages = [stage for stage in options.stages.split(",") if stage]
    settings = {name: getattr(options, name) for name in SETTINGS} | {"supplies": options.supplies.split(",")}
    try:
        source = read(options.source)
        reduced = reduce(source, stages, **settings)
    except NetlistError as error:
        raise SystemExit(f"reduce.py: {error}") from None
    options.target.parent.mkdir(parents=True, exist_ok=True)
    options.target.write_text(reduced.text(f"{source.name}, reduced from {options.source.name} by {','.join(stages) or 'no stage'}"))
    for label, found in (("before", counts(source)), ("after", counts(reduced))):
        print(f"{label:7} {found['nodes']:6} nodes {found['resistors']:6} resistors {found['capacitors']:6} capacitors "
              f"{found['devices']:5} devices {found['farads'] * 1e15:9.2f} fF")


if __name__ == "__main__":
    sys.exit(main())
