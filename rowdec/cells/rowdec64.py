import dataclasses
import functools
import json
from pathlib import Path

from .. import render, tech
from ..layout import Box, Drawing, run_magic, write_cell
from ..render import nm
from . import predecoder, sram6t, wldrv2
from .predecoder import COLUMNS, ENABLE_COLUMN, VIA_HALF, VIA_PAD, VIA_WIDE, Widths

NAME = "rowdec64"
ROWS = 64
BITS = 3
LINES = 2 ** BITS
PORTS = [f"A{bit}" for bit in range(2 * BITS)] + ["EN"] + [f"WL{row}" for row in range(ROWS)] + ["VDD", "VSS"]
# row heights are searched on this step, from the least to the most
HEIGHT_STEP = 50
HEIGHTS = range(3000, 15001, HEIGHT_STEP)
# below row 0, bottom up: the EN stage, the address stages of A[5:3] and of A[2:0], then the lines of each
STAGES = [("enable", None, None)] + [("address", "B", bit) for bit in reversed(range(BITS))] \
    + [("address", "A", bit) for bit in reversed(range(BITS))]
UNITS = [("unit", "A", line) for line in range(LINES)] + [("unit", "B", line) for line in range(LINES)]
# margins past the outer rails: the well below a bottom VDD rail, and above a top VSS tie the pSD that Magic
# writes 30 nm past the drawn tie
BELOW = predecoder.TIE_HALF + tech.NWELL_AROUND_NTIE
ABOVE = predecoder.TIE_HALF + 30
PAD_HALF = tech.half_for_area(tech.METAL2_AREA, tech.METAL2_WIDTH // 2)
# supply grid: Metal3 straps start a wide-metal space east of the Metal3 address columns, and the two Metal4
# stripes keep the wide-metal space between them
GRID_LEFT = COLUMNS[-1] + VIA_HALF + tech.METAL2_WIDE_SPACE
STRAP_HALF = 300
STRIPE_SPACE = 2 * tech.METAL2_WIDE_SPACE
STRIPE_EDGE = 100
PAD_HALF_Y = 150
PAD_LEAST = 2 * tech.half_for_area(tech.METAL2_AREA, PAD_HALF_Y)


@dataclasses.dataclass(frozen=True)
class Sizes(render.Sizes):
    address_wn: float = 8.0
    address_wp: float = 16.0
    nand_wn: float = 8.12
    nand_wp: float = 4.06
    driver_wn: float = 9.68
    driver_wp: float = 19.35
    enable_wn: float = 17.2
    enable_wp: float = 34.4
    word_nand_wn: float = 1.9
    word_nand_wp: float = 1.9
    word_inv_wn: float = 6.305
    word_inv_wp: float = 12.61

    CELL = NAME
    BOUNDS = {**{name: (0.30, 100.0) for name in ("address_wn", "address_wp", "nand_wn", "nand_wp", "driver_wn",
                                                   "driver_wp", "enable_wn", "enable_wp")},
              "word_nand_wn": (0.30, 8.0), "word_nand_wp": (0.30, 8.0), "word_inv_wn": (0.30, 100.0),
              "word_inv_wp": (0.30, 100.0)}

    @property
    def leaf(self):
        return wldrv2.Sizes(nand_wn=self.word_nand_wn, nand_wp=self.word_nand_wp, inv_wn=self.word_inv_wn,
                            inv_wp=self.word_inv_wp)

    @property
    def widths(self):
        return Widths(*(nm(getattr(self, name)) for name in ("address_wn", "address_wp", "nand_wn", "nand_wp",
                                                               "driver_wn", "driver_wp", "enable_wn", "enable_wp")))


def read_sizes(path):
    """The sizes of the chosen sizing in a sizing report."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path} is missing; run rowdec size first")
    try:
        report = json.loads(path.read_text())
        chosen = report["methods"][report["chosen"]]
        values = chosen["rowdec64"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ValueError(f"{path} holds no sizes of rowdec64 for its chosen sizing ({error})") from None
    if not isinstance(values, dict):
        raise ValueError(f"{path}: the chosen sizing has no rowdec64 sizes")
    return Sizes.of(values)


def _least(plans, width):
    """The least height whose row fits the width, with every N+ point within the reach of its tie column."""
    return next((height for height, plan in plans
                 if plan is not None and plan["width"] <= width and plan["reach"] <= predecoder.REACH), None)


def _plans(widths):
    """Every row kind's plan at each height; they depend on the gates below row 0 only, and each kind on its own
    gates, so that a search that changes one stage plans again only the rows that hold it."""
    return {"unit": _unit_plans(widths.nand_n, widths.nand_p, widths.driver_n, widths.driver_p),
            "address": _address_plans(widths.address_n, widths.address_p),
            "enable": _enable_plans(widths.address_n, widths.address_p, widths.enable_n, widths.enable_p)}


@functools.lru_cache(maxsize=1024)
def _unit_plans(nand_n, nand_p, driver_n, driver_p):
    widths = Widths(0, 0, nand_n, nand_p, driver_n, driver_p, 0, 0)
    return [(height, predecoder.unit_row(widths, height)) for height in HEIGHTS]


@functools.lru_cache(maxsize=1024)
def _address_plans(address_n, address_p):
    widths = Widths(address_n, address_p, 0, 0, 0, 0, 0, 0)
    return [(height, predecoder.address_row(widths, height)) for height in HEIGHTS]


@functools.lru_cache(maxsize=1024)
def _enable_plans(address_n, address_p, enable_n, enable_p):
    widths = Widths(address_n, address_p, 0, 0, 0, 0, enable_n, enable_p)
    return [(height, predecoder.address_row(widths, height, True)) for height in HEIGHTS]


@functools.lru_cache(maxsize=4096)
def frame(sizes=Sizes()):
    """The rows below row 0 with their heights, the tracks and the outline of the block, in nm.

    Rows below row 0 take the least height that fits the block's width; the width is the one that gives the
    least area, from the leaf's own up."""
    leaf = wldrv2.frame(sizes.leaf)
    tracks = wldrv2.track_x(sizes.leaf)
    if tracks[0] - tech.METAL2_WIDTH // 2 - tech.METAL2_SPACE < COLUMNS[-1] + tech.METAL2_WIDTH // 2:
        raise ValueError("the address columns run into the predecode tracks")
    plans = _plans(sizes.widths)
    candidates = sorted({leaf["width"]} | {plan["width"] for found in plans.values() for _, plan in found
                                           if plan is not None and plan["width"] > leaf["width"]})
    column = ROWS * leaf["pitch"]
    best = None
    for width in candidates:
        heights = {kind: _least(found, width) for kind, found in plans.items()}
        if None in heights.values():
            continue
        total = LINES * 2 * heights["unit"] + 2 * BITS * heights["address"] + heights["enable"]
        area = width * (BELOW + total + column + ABOVE)
        if best is None or area < best[0]:
            best = (area, width, heights, total)
    if best is None:
        raise ValueError("no row height fits the gates below row 0")
    _, width, heights, total = best

    rows = []
    y = BELOW
    order = STAGES + UNITS
    for index, (kind, field, which) in enumerate(order):
        height = heights[kind]
        plan = dict(plans[kind])[height]
        # the top row ends on VSS, which it shares with the leaf above
        mirrored = (len(order) - 1 - index) % 2 == 0
        rows.append({"kind": kind, "field": field, "which": which, "plan": plan, "y": y, "mirrored": mirrored})
        y += height
    top = y + column + ABOVE
    # the longest predecode track below row 0, from the lowest driver's run
    route = y - min(_local(row, row["plan"]["run"]) for row in rows if row["kind"] == "unit")
    return {"width": width, "height": top, "leaf": leaf, "tracks": tracks, "rows": rows, "heights": heights,
            "column_y": y, "pitch": leaf["pitch"], "area_um2": width * top / 1e6, "route": route}


def _local(row, y):
    """The block's y of a y in a row's own coordinates."""
    height = row["plan"]["height"]
    return row["y"] + (height - y if row["mirrored"] else y)


def _place(drawing, cell, row):
    height = row["plan"]["height"]
    for one in cell.boxes:
        if row["mirrored"]:
            one = Box(one.layer, one.x1, height - one.y2, one.x2, height - one.y1)
        drawing.box(one.layer, one.x1, one.y1 + row["y"], one.x2, one.y2 + row["y"])


def _columns():
    """Each address line's column: its layer, the x and the y of every via onto it."""
    lines = {("EN",): {"layer": "m2", "x": COLUMNS[ENABLE_COLUMN], "ys": []}}
    for field, layer in (("A", "m2"), ("B", "m3")):
        for bit in range(BITS):
            for polarity, offset in (("t", 0), ("c", 1)):
                lines[(field, bit, polarity)] = {"layer": layer, "x": COLUMNS[2 * bit + offset], "ys": []}
    return lines


def inputs(line):
    """The address lines on NAND4 inputs a2 to a4 of a predecode line: bit k true where bit k of the line is 1."""
    return [(bit, "t" if line >> bit & 1 else "c") for bit in range(BITS)]


def bar_y(f, row, field):
    """y of a row's input bar for the A or B predecode line."""
    leaf = f["leaf"]
    local = leaf["bar_a" if field == "A" else "bar_b"]
    if row % 2:
        local = 2 * f["pitch"] - local
    return f["column_y"] + row // 2 * 2 * f["pitch"] + local


def track(f, field, line):
    return f["tracks"][line + (0 if field == "A" else LINES)]


def outputs(plan):
    """Levels in a row's own coordinates at which an address or EN row's outputs reach the landing."""
    bar = plan["bar"]
    found = {"t": bar - predecoder.LEVEL}
    if plan["kind"] == "address":
        found["c"] = bar + predecoder.LEVEL
    return found


def columns(f):
    """Each address and EN column with the block's y of every via onto it: the stage outputs that land on it and
    the NAND4 lanes that tap it."""
    lines = _columns()
    for row in f["rows"]:
        kind, field, which, plan = row["kind"], row["field"], row["which"], row["plan"]
        if kind == "unit":
            keys = [("EN",)] + [(field,) + one for one in inputs(which)]
            for key, lane in zip(keys, plan["lanes"]):
                lines[key]["ys"].append(_local(row, lane))
        else:
            for polarity, level in outputs(plan).items():
                key = ("EN",) if kind == "enable" else (field, which, polarity)
                lines[key]["ys"].append(_local(row, level))
    return lines


def column_um(f):
    """Drawn length of each address and EN column in um, from its lowest to its highest via."""
    return {key: (max(line["ys"]) - min(line["ys"])) / 1000 for key, line in columns(f).items()}


def drawing(sizes=Sizes(), name=NAME):
    f = frame(sizes)
    width, pitch = f["width"], f["pitch"]
    block = Drawing(name, width, f["height"])
    lines = columns(f)
    pins = {}
    starts = {}

    # address and EN stages: outputs come down to the landing and reach their columns in Metal1
    for row in f["rows"]:
        kind, field, which, plan = row["kind"], row["field"], row["which"], row["plan"]
        if kind == "unit":
            continue
        cell, pin, levels = predecoder.address_cell(plan, width)
        if levels != outputs(plan):
            raise ValueError(f"the {kind} row's outputs land at {levels}, not at {outputs(plan)}")
        _place(block, cell, row)
        pins["EN" if kind == "enable" else f"A{which + (BITS if field == 'B' else 0)}"] = \
            Box("m1", pin.x1, _local(row, pin.y2 if row["mirrored"] else pin.y1),
                pin.x2, _local(row, pin.y1 if row["mirrored"] else pin.y2))
        for polarity, level in levels.items():
            key = ("EN",) if kind == "enable" else (field, which, polarity)
            y = _local(row, level)
            x = lines[key]["x"]
            block.box("m1", x - VIA_WIDE, y - VIA_PAD, predecoder.LANDING, y + VIA_PAD)
            predecoder.via1(block, x, y)

    # predecode lines: lanes onto the columns, the driver onto its track
    for row in f["rows"]:
        if row["kind"] != "unit":
            continue
        field, line, plan = row["field"], row["which"], row["plan"]
        keys = [("EN",)] + [(field,) + one for one in inputs(line)]
        taps = {which: lines[key]["x"] for which, key in enumerate(keys, start=1)}
        cell = predecoder.unit_cell(plan, width, taps, track(f, field, line))
        _place(block, cell, row)
        starts[(field, line)] = _local(row, plan["run"])

    # columns; a Metal3 column takes a Metal2 pad and a via at each of its taps
    for key, line in lines.items():
        x, low, high = line["x"], min(line["ys"]), max(line["ys"])
        block.box(line["layer"], x - VIA_HALF, low - VIA_WIDE, x + VIA_HALF, high + VIA_WIDE)
        if line["layer"] == "m3":
            for y in line["ys"]:
                block.box("m2", x - VIA_HALF, y - PAD_HALF, x + VIA_HALF, y + PAD_HALF)
                block.box("via2", x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)

    # word-driver column
    leaf_cell = wldrv2.drawing(sizes.leaf, name=f"{name}_leaf")
    leaf_ports = {label.text: label.box for label in leaf_cell.labels}
    for leaf in range(ROWS // 2):
        y = f["column_y"] + leaf * 2 * pitch
        block.add(one.moved(0, y) for one in leaf_cell.boxes)
        for local in (0, 1):
            wordline = leaf_ports[f"WL{local}"].moved(0, y)
            if width > wordline.x2:
                block.box("m1", wordline.x2, wordline.y1, width, wordline.y2)
            pins[f"WL{2 * leaf + local}"] = Box("m1", wordline.x1, wordline.y1, width, wordline.y2)

    # predecode tracks from each driver up to the last row that takes the line
    for field in ("A", "B"):
        for line in range(LINES):
            rows = [row for row in range(ROWS) if (row % LINES if field == "A" else row // LINES) == line]
            x = track(f, field, line)
            ys = [bar_y(f, row, field) for row in rows]
            block.box("m2", x - VIA_HALF, starts[(field, line)] - VIA_WIDE, x + VIA_HALF, max(ys) + VIA_WIDE)
            for y in ys:
                block.box("via2", x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)

    # supply straps, which also join the leaves' own
    for net, x in (("VSS", predecoder.VSS_STRAP), ("VDD", predecoder.VDD_STRAP)):
        block.box("m2", x - VIA_HALF, BELOW - VIA_WIDE, x + VIA_HALF, f["column_y"])
    pins.update(supply_grid(block, f))
    for port in PORTS:
        block.port(port, pins[port])
    return block


def rails(f):
    """(y, net) of every Metal1 rail of the block, bottom up."""
    found = {}
    for row in f["rows"]:
        bottom, top = ("VDD", "VSS") if row["mirrored"] else ("VSS", "VDD")
        found[row["y"]] = bottom
        found[row["y"] + row["plan"]["height"]] = top
    for index in range(ROWS + 1):
        y = f["column_y"] + index * f["pitch"]
        net = "VSS" if index % 2 == 0 else "VDD"
        if found.setdefault(y, net) != net:
            raise ValueError(f"the rail at y = {y} nm is both {found[y]} and {net}")
    return sorted(found.items())


def stripes(f):
    """The x span of each Metal4 stripe, in nm: VSS on the west half, VDD on the east."""
    middle = tech.down(f["width"] // 2)
    return {"VSS": (STRIPE_EDGE, middle - STRIPE_SPACE // 2),
            "VDD": (middle + STRIPE_SPACE // 2, f["width"] - STRIPE_EDGE)}


def _free(spans, low, high):
    """The parts of low to high that no span covers."""
    found, x = [], low
    for x1, x2 in sorted(spans):
        if x1 > x:
            found.append((x, min(x1, high)))
        x = max(x, x2)
        if x >= high:
            break
    if x < high:
        found.append((x, high))
    return [(x1, x2) for x1, x2 in found if x2 > x1]


def _cuts(x1, x2, margin):
    """Centres of the vias that fit between x1 and x2 at the via pitch, each `margin` inside its end."""
    pitch = tech.VIA + tech.VIA_SPACE
    count = (x2 - x1 - 2 * margin - tech.VIA) // pitch + 1
    if count < 1:
        return []
    start = tech.down((x1 + x2 - (count - 1) * pitch) // 2)
    return [start + index * pitch for index in range(count)]


def _west(metal3, y):
    """West end of the strap over the rail at y: the block's edge margin, or a wide-metal space past the Metal3
    that lies west of the grid beside the rail, such as the address columns below row 0."""
    reach = STRAP_HALF + tech.METAL2_WIDE_SPACE
    ends = [one.x2 + tech.METAL2_WIDE_SPACE for one in metal3
            if one.x1 < GRID_LEFT and one.y1 < y + reach and one.y2 > y - reach]
    return min(GRID_LEFT, tech.up(max([STRIPE_EDGE] + ends)))


def supply_grid(block, f):
    """A Metal3 strap over every rail, joined to the rail through Via1 and Via2 wherever Metal2 leaves room, and
    two Metal4 stripes over the whole column, each joined to its own net's straps through Via3. Returns the pin
    boxes."""
    width = f["width"]
    found = rails(f)
    spans = stripes(f)
    # the outer straps stop at the outline, which lies closer to the top rail than a strap's half width
    low, high = max(found[0][0] - STRAP_HALF, 0), min(found[-1][0] + STRAP_HALF, f["height"])
    metal2 = [one for one in block.boxes if one.layer == "m2"]
    metal3 = [one for one in block.boxes if one.layer == "m3"]
    keep = tech.METAL2_SPACE
    for y, net in found:
        west = _west(metal3, y)
        block.box("m3", west, max(y - STRAP_HALF, low), width - STRIPE_EDGE, min(y + STRAP_HALF, high))
        taken = [(one.x1 - keep, one.x2 + keep) for one in metal2
                 if one.y1 < y + PAD_HALF_Y + keep and one.y2 > y - PAD_HALF_Y - keep]
        for x1, x2 in _free(taken, west, width - STRIPE_EDGE):
            cuts = _cuts(x1, x2, tech.METAL_PAST_VIA)
            if not cuts:
                continue
            left, right = cuts[0] - VIA_WIDE, cuts[-1] + VIA_WIDE
            grow = max(0, PAD_LEAST - (right - left)) // 2
            left, right = tech.down(left - grow), tech.up(right + grow)
            if left < x1 or right > x2:
                continue
            block.box("m2", left, y - PAD_HALF_Y, right, y + PAD_HALF_Y)
            for x in cuts:
                block.box("via1", x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)
                block.box("via2", x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)
        x1, x2 = spans[net]
        for x in _cuts(max(x1, west), min(x2, width - STRIPE_EDGE), tech.METAL_PAST_VIA):
            block.box("via3", x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)
        for x1, x2 in spans.values():
            for x in _cuts(x1, x2, tech.METAL_PAST_VIA):
                block.box("via4", x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)
    for x1, x2 in spans.values():
        block.box("m4", x1, low, x2, high)
    return {net: block.box("m5", x1, low, x2, high) for net, (x1, x2) in spans.items()}


def netlist(sizes=Sizes(), name=NAME):
    f = frame(sizes)
    plans = {row["kind"]: row["plan"] for row in f["rows"]}
    leaf = wldrv2.netlist(sizes.leaf, name=f"{name}_leaf")
    junctions = {kind: predecoder.address_junctions(plans[kind]) for kind in ("address", "enable")}
    junctions["unit"] = predecoder.unit_junctions(plans["unit"])
    return render.render("rowdec64.spice.j2", name=name, ports=PORTS, leaf=leaf, address=plans["address"],
                         enable=plans["enable"], unit=plans["unit"], junctions=junctions, bits=BITS, lines=LINES,
                         rows=ROWS, inputs=inputs, l=nm(sizes.leaf.l))


def verilog(name=NAME):
    return render.render("rowdec64.v.j2", name=name, bits=2 * BITS, rows=ROWS)


def write(sizes, build, name=NAME):
    """Schematic, layout, LEF abstract and behavioural model of the block under build/."""
    build = Path(build)
    schematic = build / "schematic" / f"{name}.spice"
    schematic.parent.mkdir(parents=True, exist_ok=True)
    schematic.write_text(netlist(sizes, name))
    gds = write_cell(drawing(sizes, name), build)
    views = build / "views"
    views.mkdir(parents=True, exist_ok=True)
    lef = views / f"{name}.lef"
    script = render.render("lef.tcl.j2", cell=name)
    run_magic(script, build / "magic", f"{name}_lef")
    if not lef.exists():
        raise RuntimeError(f"Magic wrote no {lef}")
    model = views / f"{name}.v"
    model.write_text(verilog(name))
    return schematic, gds, lef, model
