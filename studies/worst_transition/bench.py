import datetime
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from rowdec.benches import walk
from rowdec.sizing import gates

LIMITS = ROOT / "signoff" / "rowdec64.limits.toml"
NETLISTS = {"schematic": ROOT / "build" / "schematic" / "rowdec64.spice",
            "extracted": ROOT / "build" / "extracted" / "rowdec64.spice"}
LOAD = ROOT / walk.LOAD
SIZING = ROOT / walk.SIZING
VALUES = 2 ** walk.FIELD
LINES = [f"p{field}{value}" for field in "ab" for value in range(VALUES)]
# the stand-in for the wordline load until the tool writes its own
STANDIN_SECTIONS = 4
STANDIN_OHMS = 32
STANDIN_FARADS = 27e-15


@dataclass(frozen=True)
class Case:
    name: str
    corner: str
    netlist: str


CASES = {"typical": Case("typical", "typical", "schematic"), "slow": Case("slow", "slow", "schematic"),
         "fast": Case("fast", "fast", "schematic"), "slow_fast": Case("slow_fast", "slow_fast", "schematic"),
         "slow_extracted": Case("slow_extracted", "slow", "extracted")}


def models():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def corner(case):
    return gates.corner_named(LIMITS, case.corner)


def header(case):
    """Models, temperature and supply of a case; the extracted block also takes the corner's res and cap sections."""
    found = corner(case)
    lines = [f"* {case.name}", f".lib {models() / 'cornerMOSlv.lib'} mos_{found.process}"]
    if case.netlist == "extracted":
        lines += [f".lib {models() / 'cornerRES.lib'} res_{found.res}",
                  f".lib {models() / 'cornerCAP.lib'} cap_{found.cap}"]
    lines += [f".temp {found.temp:g}", f".param vdd={found.vdd:g}"]
    return "\n".join(lines) + "\n"


def standin():
    lines = ["* stand-in wordline load: four RC sections", ".subckt wlload wl far vpre"]
    for section in range(STANDIN_SECTIONS):
        start = "wl" if section == 0 else f"s{section}"
        end = "far" if section == STANDIN_SECTIONS - 1 else f"s{section + 1}"
        lines += [f"R{section} {start} {end} {STANDIN_OHMS}", f"C{section} {end} 0 {STANDIN_FARADS * 1e15:g}f"]
    return "\n".join(lines + [".ends wlload"]) + "\n"


def load(use_standin):
    """The wordline load text and how the results name it."""
    if use_standin:
        return standin(), f"stand-in ({STANDIN_SECTIONS} sections of {STANDIN_OHMS} ohm and " \
                          f"{STANDIN_FARADS * 1e15:g} fF)"
    if not LOAD.exists():
        raise walk.WalkError(f"no wordline load {LOAD}; run rowdec load, or pass --standin")
    return LOAD.read_text(), str(LOAD.relative_to(ROOT))


def statements(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def net(node):
    return node.split("__")[0]


def inverse(matrix):
    size = len(matrix)
    rows = [row[:] + [1.0 if i == j else 0.0 for j in range(size)] for i, row in enumerate(matrix)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-15:
            raise walk.WalkError("a line's resistor network is not joined to its driver")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        scale = rows[column][column]
        rows[column] = [value / scale for value in rows[column]]
        for row in range(size):
            if row != column and rows[row][column]:
                factor = rows[row][column]
                rows[row] = [value - factor * other for value, other in zip(rows[row], rows[column])]
    return [row[size:] for row in rows]


def top_row(line):
    """The highest row that a predecode line feeds."""
    value = int(line[2:])
    return value + VALUES * (VALUES - 1) if line[1] == "a" else VALUES * value + VALUES - 1


def far_pieces(text):
    """For each predecode line of an extracted netlist, its piece of greatest resistance from the driver's
    output pieces (shorted together), which must gate a device of the top row that the line feeds."""
    devices, resistors = [], []
    for line in statements(text):
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x" and len(words) > 5:
            devices.append(words[1:5])
        elif kind == "r" and len(words) >= 4:
            resistors.append((words[1], words[2], float(words[3])))
    found = {}
    for line in LINES:
        source = {node for drain, gate, source_node, _ in devices if net(gate) == f"x{line}_z"
                  for node in (drain, source_node) if net(node) == line}
        pieces = {node for one, other, _ in resistors for node in (one, other) if net(node) == line}
        if not source or not pieces:
            raise walk.WalkError(f"line {line}: no driver or no resistor pieces in the extracted netlist")
        others = sorted(pieces - source)
        index = {node: n for n, node in enumerate(others)}
        matrix = [[0.0] * len(others) for _ in others]
        for one, other, ohms in resistors:
            if net(one) != line or net(other) != line:
                continue
            if ohms <= 0:
                raise walk.WalkError(f"line {line}: resistor of {ohms} ohm")
            for node, neighbour in ((one, other), (other, one)):
                if node in index:
                    matrix[index[node]][index[node]] += 1 / ohms
                    if neighbour in index:
                        matrix[index[node]][index[neighbour]] -= 1 / ohms
        inverted = inverse(matrix)
        far = max(others, key=lambda node: (inverted[index[node]][index[node]], node))
        row = top_row(line)
        leaf = f"xl{row // 2}_y{row % 2}"
        rows = {net(node) for drain, gate, source_node, _ in devices if gate == far for node in (drain, source_node)}
        if leaf not in rows:
            raise walk.WalkError(f"line {line}: its farthest piece {far} gates no device of row {row} ({leaf})")
        found[line] = (far, inverted[index[far]][index[far]])
    return found


def probes(case):
    """{line: node of the deck} for the sixteen predecode lines of a case."""
    if case.netlist == "schematic":
        return {line: f"xdut.{line}" for line in LINES}
    return {line: f"xdut.{piece}" for line, (piece, _) in far_pieces(NETLISTS["extracted"].read_text()).items()}


def vectors(nodes):
    return [f"v({node})" for node in nodes.values()]


def stamp(generator, argv):
    """The command, date and commit of a run."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    return {"command": " ".join(["python3", generator, *argv]), "date": datetime.date.today().isoformat(),
            "commit": commit.stdout.strip() or "unknown",
            "tree": "with uncommitted changes" if dirty.stdout.strip() else "clean"}


def render(case, addresses, period, folder, use_standin, title, lines=True):
    """The walk deck of a case, written beside its header in folder, with the predecode lines among its vectors
    if asked: (deck text, load label, probes)."""
    found = corner(case)
    netlist = NETLISTS[case.netlist]
    if not netlist.exists():
        raise walk.WalkError(f"no netlist {netlist}; run make and signoff extract first")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(case))
    text, label = load(use_standin)
    nodes = probes(case) if lines else {}
    deck = walk.deck(addresses, period, found.name, found.vdd, str(folder / "header.spice"), str(netlist), text,
                     title=title, extra=vectors(nodes))
    return deck, label, nodes
