from pathlib import Path

from . import sram6t, wldrv2
from .. import layout as drawn
from ..render import render

NAME = "drvtile"
LEAVES = 2
COLUMNS = 2
ROWS = 2 * LEAVES
PORTS = [f"{kind}{row}" for row in range(ROWS) for kind in "AB"] + \
        [f"{kind}{column}" for column in range(COLUMNS) for kind in ("BL", "BLB")] + ["VDD", "VSS"]


def netlist():
    return render("drvtile.spice.j2", ports=PORTS, leaves=LEAVES, columns=COLUMNS, rows=ROWS)


def places():
    """Where each instance sits, in nm: (cell, x and y of its abutment box's lower left, upside down)."""
    pitch = sram6t.frame()["height"]
    cell_width = sram6t.frame()["width"]
    driver_width = wldrv2.frame()["width"]
    found = [("wldrv2", 0, leaf * 2 * pitch, False) for leaf in range(LEAVES)]
    for row in range(ROWS):
        for column in range(COLUMNS):
            found.append(("sram6t", driver_width + column * cell_width, row * pitch, row % 2 == 1))
    return found


def labels():
    """{port: (layer, x, y)} at the centre of a shape of that net in the top cell's coordinates."""
    pitch = sram6t.frame()["height"]
    driver = {label.text: label.box for label in wldrv2.drawing().labels}
    found = {}
    for leaf in range(LEAVES):
        for local, row in ((0, 2 * leaf), (1, 2 * leaf + 1)):
            for kind in "AB":
                bar = driver[f"{kind}{local}"]
                found[f"{kind}{row}"] = ("m3", (bar.x1 + bar.x2) // 2, (bar.y1 + bar.y2) // 2 + leaf * 2 * pitch)
    bit = {label.text: label.box for label in sram6t.drawing().labels}
    driver_width = wldrv2.frame()["width"]
    for column in range(COLUMNS):
        for kind in ("BL", "BLB"):
            line = bit[kind]
            found[f"{kind}{column}"] = ("m2", driver_width + column * sram6t.frame()["width"] + (line.x1 + line.x2) // 2, pitch // 2)
    found["VDD"] = ("m1", driver_width // 2, pitch)
    found["VSS"] = ("m1", driver_width // 2, 0)
    return found


def write(build):
    """Place the built leaf GDS files into the tile and write build/gds/drvtile.gds."""
    import klayout.db as db

    build = Path(build)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(NAME)
    made = {name: drawn.copy_built(layout, build / "gds" / f"{name}.gds", name,
                                   "the leaf cells are written before the tile")
            for name in ("sram6t", "wldrv2")}
    pitch = sram6t.frame()["height"]
    for name, x, y, mirrored in places():
        move = db.Trans(0, True, x, y + pitch) if mirrored else db.Trans(0, False, x, y)
        top.insert(db.CellInstArray(made[name].cell_index(), move))
    width = wldrv2.frame()["width"] + COLUMNS * sram6t.frame()["width"]
    return drawn.finish_placed(layout, top, labels(), width, ROWS * pitch, build / "gds" / f"{NAME}.gds")
