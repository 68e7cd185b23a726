import dataclasses
import math
import re
from pathlib import Path

from .. import render
from ..cells import sram6t
from ..render import nm

CELLS = 64
SECTIONS = 4
# metal1 sheet resistance of the kit's typical extraction style ngspice(), in ohm per square
SHEET = 0.110
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
BITLINES = ("BL", "BLB")
ACCESS_MODEL = "sg13_lv_nmos"


@dataclasses.dataclass(frozen=True)
class Cell:
    """What one extracted cell hangs on its wordline: the wiring capacitance of the WL pieces, and the areas and
    perimeters of the bitline and storage sides of its two access devices, each summed over both."""
    wire: float
    bitline_area: float
    bitline_perimeter: float
    storage_area: float
    storage_perimeter: float


def number(word):
    """A SPICE value such as 0.11325p, 3.228e-17, 1.34u or 1meg."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", word.lower())
    if not found:
        raise ValueError(f"no value in {word!r}")
    value = float(found[1]) * SCALES.get(found[2], 1)
    if not math.isfinite(value):
        raise ValueError(f"no finite value in {word!r}")
    return value


def net(node):
    """The net of a node of the signoff extraction (WL__label2xt0 is a piece of WL)."""
    return node.split("__")[0].upper()


def statements(text):
    """The lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def access_sides(line, nodes, parameters, where):
    """(bitline area, bitline perimeter, storage area, storage perimeter) of one access device."""
    try:
        width, length = number(parameters["w"]), number(parameters["l"])
        sides = {"d": (number(parameters["ad"]), number(parameters["pd"])),
                 "s": (number(parameters["as"]), number(parameters["ps"]))}
    except KeyError as missing:
        raise ValueError(f"{where}: no {missing.args[0]} on the access device {line!r}") from None
    sizes = sram6t.Sizes()
    if (round(width * 1e9), round(length * 1e9)) != (nm(sizes.ax_w), nm(sizes.l)):
        raise ValueError(f"{where}: access device of {width * 1e6:g}/{length * 1e6:g} um where sram6t draws "
                         f"{sizes.ax_w:g}/{sizes.l:g} um; extract sram6t again")
    drain, source = net(nodes[0]), net(nodes[2])
    if (drain in BITLINES) == (source in BITLINES):
        raise ValueError(f"{where}: access device without exactly one side on a bitline: {line!r}")
    bitline, storage = (sides["d"], sides["s"]) if drain in BITLINES else (sides["s"], sides["d"])
    return (*bitline, *storage)


def read(text, where="the netlist"):
    """The wordline load of one cell from the extracted sram6t netlist."""
    name, ports, ended, capacitors, access = None, [], False, [], []
    for line in statements(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None or len(words) < 2:
                raise ValueError(f"{where}: a second or empty subcircuit at {line!r}")
            name, ports = words[1], [port.upper() for port in words[2:]]
        elif head == ".ends" and name is not None and not ended:
            ended = True
        elif head == ".end" and ended:
            continue
        elif name is None or ended:
            raise ValueError(f"{where}: {line!r} lies outside the subcircuit")
        elif head[0] in "cr":
            if len(words) != 4:
                raise ValueError(f"{where}: not two nodes and a value in {line!r}")
            value = number(words[3])
            if head[0] == "c":
                capacitors.append((words[1], words[2], value))
        elif head[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != 5:
                raise ValueError(f"{where}: not a MOS device of four nodes in {line!r}")
            if nodes[4].lower() == ACCESS_MODEL and net(nodes[1]) == "WL":
                parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                access.append((line, nodes, parameters))
        else:
            raise ValueError(f"{where}: unexpected element {line!r}")
    if name is None:
        raise ValueError(f"{where} holds no subcircuit")
    if not ended:
        raise ValueError(f"{where}: the subcircuit {name} has no .ends, so the netlist is cut short")
    if name.lower() != "sram6t":
        raise ValueError(f"{where} holds {name}, not sram6t")
    if "WL" not in ports:
        raise ValueError(f"{where}: sram6t has no WL port (ports {' '.join(ports) or 'none'})")

    # a capacitor between two pieces of WL does not load it
    wire = sum(farads for a, b, farads in capacitors if (net(a) == "WL") != (net(b) == "WL"))
    if wire <= 0:
        raise ValueError(f"{where}: no wiring capacitance on the WL net")
    if len(access) != 2:
        raise ValueError(f"{where}: {len(access)} {ACCESS_MODEL} devices gated by WL, where sram6t has 2 access "
                         f"devices")
    sides = [access_sides(*device, where) for device in access]
    return Cell(wire, *(sum(values) for values in zip(*sides)))


def wire_resistance():
    """Metal1 wordline resistance across one cell, from its drawn width at the typical sheet resistance."""
    frame = sram6t.frame()
    return frame["width"] / (frame["wl"][1] - frame["wl"][0]) * SHEET


def text(extracted="build/extracted/sram6t.spice", levels=2):
    """The wordline load of CELLS extracted cells in SECTIONS sections, each a T of its wire R with its wire C and
    access gates in the middle. With levels=2 a section gates one nfet for each stored level, of half its access
    widths, whose storage side sits at that level; with levels=1 it gates one nfet of every access width, whose
    storage side sits at 0."""
    if levels not in (1, 2):
        raise ValueError(f"levels must be 1 or 2, not {levels!r}")
    path = Path(extracted)
    try:
        netlist = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"no extracted sram6t {path}: run signoff extract on build/gds/sram6t.gds") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path} as a netlist: {error}") from None
    cell = read(netlist, str(path))

    per_section = CELLS // SECTIONS
    share = per_section / levels
    sizes = sram6t.Sizes()
    gates = [{"storage": level, "width": round(2 * share * nm(sizes.ax_w)),
              "ad": share * cell.bitline_area, "pd": share * cell.bitline_perimeter,
              "as": share * cell.storage_area, "ps": share * cell.storage_perimeter}
             for level in ("0", "vpre")[:levels]]
    return render.render("wlload.spice.j2", source=path, cells=CELLS, sections=SECTIONS, per_section=per_section,
                         resistance=per_section * wire_resistance(), capacitance=per_section * cell.wire,
                         gates=gates, length=nm(sizes.l))


def write(build="build", extracted="build/extracted/sram6t.spice"):
    """Write BUILD/rowdec64/benches/wlload.spice from the extracted sram6t."""
    content = text(extracted)
    path = Path(build) / "rowdec64" / "benches" / "wlload.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(content)
    return path
