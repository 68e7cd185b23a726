import dataclasses
import os
import subprocess
from pathlib import Path

from . import tech
from .render import render

# Magic composes some types from others (poly over ndiff is an nfet), so wells
# and diffusions are painted before poly, and contacts after both.
PAINT_ORDER = ["nwell", "ndiff", "pdiff", "psd", "nsd", "poly", "ndc", "pdc", "psc", "nsc", "pc",
               "m1", "via1", "m2", "via2", "m3", "via3", "m4", "via4", "m5"]
METALS = {"m1", "m2", "m3", "m4", "m5"}


@dataclasses.dataclass(frozen=True)
class Box:
    layer: str
    x1: int
    y1: int
    x2: int
    y2: int

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    def mirrored_y(self, axis):
        return Box(self.layer, self.x1, 2 * axis - self.y2, self.x2, 2 * axis - self.y1)

    def moved(self, dx, dy):
        return Box(self.layer, self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)


@dataclasses.dataclass(frozen=True)
class Label:
    text: str
    box: Box


class Drawing:
    """A flat cell of boxes in nm, with port labels and the abutment box that sets its pitch."""

    def __init__(self, name, width, height):
        self.name = name
        self.width = tech.on_grid(width)
        self.height = tech.on_grid(height)
        self.boxes = []
        self.labels = []
        self._drawn = set()

    def box(self, layer, x1, y1, x2, y2):
        if layer not in PAINT_ORDER:
            raise ValueError(f"{self.name}: unknown layer {layer}")
        x1, y1, x2, y2 = (tech.on_grid(value) for value in (x1, y1, x2, y2))
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"{self.name}: empty {layer} box ({x1}, {y1}) to ({x2}, {y2})")
        drawn = Box(layer, x1, y1, x2, y2)
        # rows that share a rail both draw its ties and vias; each box is painted once
        if drawn not in self._drawn:
            self._drawn.add(drawn)
            self.boxes.append(drawn)
        return drawn

    def port(self, text, drawn):
        if drawn.layer not in METALS:
            raise ValueError(f"{self.name}: port {text} must be labelled on metal, not {drawn.layer}")
        if any(label.text == text for label in self.labels):
            raise ValueError(f"{self.name}: port {text} is labelled twice")
        self.labels.append(Label(text, drawn))

    def add(self, boxes):
        for one in boxes:
            self.box(one.layer, one.x1, one.y1, one.x2, one.y2)

    def tcl(self):
        """Magic Tcl that paints the cell and writes it into ../mag and ../gds beside the script's own folder."""
        ordered = sorted(self.boxes, key=lambda one: PAINT_ORDER.index(one.layer))
        return render("magic_cell.tcl.j2", cell=self, boxes=ordered, um=lambda nm: f"{nm / 1000:.3f}")


def magic_rc():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


def run_magic(script, folder, log_name):
    """Run a Tcl script in batch Magic with the kit's start-up file; the log is kept beside it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rc = magic_rc()
    if not rc.exists():
        raise RuntimeError(f"the kit's Magic start-up file {rc} is missing; set PDK_ROOT")
    path = folder / f"{log_name}.tcl"
    path.write_text(script)
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(path.resolve())],
                          cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"{log_name}.log").write_text(log)
    if done.returncode or "WROTE" not in log:
        raise RuntimeError(f"Magic did not finish {path}; see {folder / (log_name + '.log')}")
    return log


# signoff's own extraction commands, with resistance, and an optional wiring style of Magic's kit setup
EXTRACT_RC = """crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
expand
{style}extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extresist simplify off
port makeall
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o {cell}.spice
quit -noprompt
"""


def extract_rc(gds, cell, folder, style=None):
    """Magic's extraction of a cell with wiring resistance, as signoff runs it, in one of the kit's wiring styles
    (hrhc, lrlc, ...) or its default one; returns the netlist's path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    chosen = f"extract style ngspice({style})\n" if style else ""
    (folder / "extract.tcl").write_text(EXTRACT_RC.format(gds=Path(gds).resolve(), cell=cell, style=chosen))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rc()), "extract.tcl"],
                          cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=1800)
    (folder / "magic.log").write_text(done.stdout + done.stderr)
    netlist = folder / f"{cell}.spice"
    if done.returncode or not netlist.exists():
        raise RuntimeError(f"Magic did not extract {gds}; see {folder / 'magic.log'}")
    return netlist


def write_cell(drawing, build):
    """Write the cell as .mag and GDS under build/; returns the GDS path."""
    build = Path(build)
    for sub in ("mag", "gds"):
        (build / sub).mkdir(parents=True, exist_ok=True)
    run_magic(drawing.tcl(), build / "magic", drawing.name)
    gds = build / "gds" / f"{drawing.name}.gds"
    if not gds.exists():
        raise RuntimeError(f"Magic wrote no {gds}")
    return gds


# GDS text layers of Metal1 to Metal3, and the abutment box, of a cell placed from built cells
LABEL_LAYERS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25)}
BOUNDARY = (189, 4)


def copy_built(target, path, name, before):
    """Copy cell name from the built GDS at path into the klayout layout target; before says what must be written
    first, for the error where the file is missing."""
    import klayout.db as db

    path = Path(path)
    if not path.exists():
        raise RuntimeError(f"{path} is missing; {before}")
    other = db.Layout()
    other.read(str(path))
    if not other.has_cell(name):
        raise RuntimeError(f"{path} holds no cell {name}")
    cell = target.create_cell(name)
    cell.copy_tree(other.cell(name))
    return cell


def finish_placed(target, top, labels, width, height, path):
    """Label each port of labels ({port: (layer, x, y)}) on the top cell, draw its abutment box and write it."""
    import klayout.db as db

    for port, (layer, x, y) in labels.items():
        top.shapes(target.layer(*LABEL_LAYERS[layer])).insert(db.Text(port, x, y))
    top.shapes(target.layer(*BOUNDARY)).insert(db.Box(0, 0, width, height))
    target.write(str(path))
    return path
