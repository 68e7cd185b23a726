import dataclasses
import math
import os
import re
import shutil
import subprocess
from collections import Counter, defaultdict
from pathlib import Path

import jinja2

HERE = Path(__file__).resolve().parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
PIECES = 4
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


@dataclasses.dataclass
class Netlist:
    name: str
    ports: list
    devices: list  # (name, nodes, model, parameters)
    resistors: list  # (a, b, ohms)
    capacitors: list  # (a, b, farads)


def number(word):
    """A SPICE value such as 0.2656f, 42.4 or 1meg."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-zA-Z]*", word.lower())
    if not found:
        raise ValueError(f"no value in {word!r}")
    value = float(found[1]) * SCALES.get(found[2], 1)
    if not math.isfinite(value):
        raise ValueError(f"no finite value in {word!r}")
    return value


def read_netlist(text):
    """The one subcircuit of a netlist that Magic or the signoff tool wrote."""
    lines, found = [], None
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if found or len(words) < 2:
                raise ValueError(f"a second or empty subcircuit at {line!r}")
            found = Netlist(words[1], words[2:], [], [], [])
        elif head == ".ends" or head.startswith(".") and found is None:
            continue
        elif found is None:
            raise ValueError(f"{line!r} lies outside a subcircuit")
        elif head[0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise ValueError(f"no nodes or model in {line!r}")
            found.devices.append((words[0], plain[:-1], plain[-1], [word for word in words[1:] if "=" in word]))
        elif head[0] in "rc":
            if len(words) < 4:
                raise ValueError(f"no value in {line!r}")
            (found.resistors if head[0] == "r" else found.capacitors).append((words[1], words[2], number(words[3])))
        else:
            raise ValueError(f"unexpected element {line!r}")
    if found is None:
        raise ValueError("no subcircuit")
    return found


def net_of(node):
    """The net of a node of Magic's (a_203_318#, WL.t1) or of the signoff tool's (WL__label2xt1)."""
    return re.sub(r"\.[nt]\d+$", "", node.split("__")[0]).rstrip("#")


def capacitance(netlist):
    """Total wiring capacitance, and that of each net, where a coupling capacitor counts for both of its nets."""
    by_net = Counter()
    for a, b, farads in netlist.capacitors:
        if net_of(a) != net_of(b):
            by_net[net_of(a)] += farads
            by_net[net_of(b)] += farads
    return sum(farads for a, b, farads in netlist.capacitors if net_of(a) != net_of(b)), by_net


def storage_names(netlist):
    """{net: q or qb} of a bit cell, found through the access devices that WL gates to BL and BLB."""
    names = {}
    for _, nodes, _, _ in netlist.devices:
        drain, gate, source = map(net_of, nodes[:3])
        for bitline, name in (("BL", "q"), ("BLB", "qb")):
            if gate == "WL" and bitline in (drain, source):
                names[source if drain == bitline else drain] = name
    if sorted(names.values()) != ["q", "qb"]:
        raise ValueError(f"found storage nodes {names} in {netlist.name}")
    return names


def combine(capacitance_text, resistance_text, names=None):
    """One netlist of Magic's devices and resistors with the capacitors of the pass without resistance.

    As in the signoff tool, the capacitance of a net is spread over at most PIECES of its nodes in proportion to
    the capacitance that the resistance pass gives each node."""
    lumped, wired, names = read_netlist(capacitance_text), read_netlist(resistance_text), names or {}
    if (lumped.name, lumped.ports) != (wired.name, wired.ports):
        raise ValueError(f"the passes give {lumped.name} {lumped.ports} and {wired.name} {wired.ports}")
    if sorted(device[2] for device in lumped.devices) != sorted(device[2] for device in wired.devices):
        raise ValueError("the passes give different devices")
    if not wired.resistors:
        raise ValueError("the resistance pass holds no resistor")

    # nodes of each net, weighted by their own capacitance
    weights = defaultdict(Counter)
    for node in [node for device in wired.devices for node in device[1]] + [node for a, b, _ in wired.resistors for node in (a, b)]:
        weights[net_of(node)][node] += 1e-21
    for a, b, farads in wired.capacitors:
        for node in (a, b):
            if node in weights[net_of(node)] and node != net_of(node):
                weights[net_of(node)][node] += abs(farads)

    def spread(net):
        nodes, total, so_far = [], sum(weights[net].values()), 0
        for node, weight in sorted(weights[net].items()):
            so_far += weight
            nodes += [node] * (round(PIECES * so_far / total) - len(nodes))
        return nodes or [net] * PIECES

    shares = Counter()
    for a, b, farads in lumped.capacitors:
        if net_of(a) != net_of(b) and farads > 0:
            for pair in zip(spread(net_of(a)), spread(net_of(b))):
                shares[tuple(sorted(pair))] += farads / PIECES

    # readable names, with one node of each inner net bearing the net's own name
    def name(node):
        net = net_of(node)
        piece = node[len(net):].strip("#.")
        return f"{names.get(net, net)}__{piece}" if piece else names.get(net, net)

    renamed = {}
    for net, nodes in sorted(weights.items()):
        for node in nodes:
            renamed[node] = name(node)
        if net not in wired.ports and net not in nodes:
            renamed[sorted(nodes)[0]] = names.get(net, net)
    lines = [f"{device} {' '.join(renamed[node] for node in nodes)} {model} {' '.join(parameters)} pre_layout=0"
             for device, nodes, model, parameters in wired.devices]
    lines += [f"Rw{n} {renamed[a]} {renamed[b]} {max(ohms, 1e-3):.6g}" for n, (a, b, ohms) in enumerate(wired.resistors) if a != b]
    lines += [f"Cw{n} {renamed.get(a, name(a))} {renamed.get(b, name(b))} {farads:.6g}" for n, ((a, b), farads) in enumerate(sorted(shares.items()))]

    # ngspice needs a DC path from a node that only capacitors reach
    loose = {renamed.get(node, name(node)) for pair in shares for node in pair} - set(renamed.values()) - set(wired.ports)
    lines += [f"Rfloat{n} {node} 0 1e15" for n, node in enumerate(sorted(loose))]
    return "\n".join([f".subckt {wired.name} {' '.join(wired.ports)}", *lines, f".ends {wired.name}", ""])


def with_pre_layout(text, value):
    """The netlist with pre_layout set to value on every kit MOS device."""
    count = 0

    def one(found):
        nonlocal count
        count += 1
        line = re.sub(r"\s+pre_layout=\S+", "", found[0])
        return f"{line} pre_layout={value}"

    text = re.sub(r"(?im)^x\S*\s.*\bsg13_(?:lv|hv)_[np]mos\b.*$", one, text)
    if not count:
        raise ValueError("no kit MOS device to set pre_layout on")
    return text


def extract(cell, variant, source, folder, naming=None):
    """Extract build/mag/CELL.mag with Magic in the style ngspice(variant) and write folder/CELL.spice."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(source / f"{cell}.mag", folder / f"{cell}.mag")
    template = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined)
    (folder / "extract.tcl").write_text(template.get_template("extract.tcl.j2").render(cell=cell, variant=variant))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "extract.tcl"], cwd=folder,
                          capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    (folder / "extract.log").write_text(done.stdout + done.stderr)
    if f'Extraction style is now "ngspice({variant})"' not in done.stdout:
        raise SystemExit(f"Magic did not take the style ngspice({variant}) in {folder}; see extract.log")
    outputs = [folder / f"{cell}.{kind}.spice" for kind in ("c", "rc")]
    if done.returncode or not all(path.exists() for path in outputs):
        raise SystemExit(f"Magic failed to extract {cell} in {folder}; see extract.log")
    text = combine(*(path.read_text() for path in outputs), naming(read_netlist(outputs[0].read_text())) if naming else None)
    path = folder / f"{cell}.spice"
    path.write_text(f"* {cell}, extracted by Magic in the style ngspice({variant})\n{text}")
    return path
