import dataclasses
import math

from . import render, sram6t, tech
from .layout import Drawing
from .render import nm

PORTS = ["A0", "B0", "WL0", "A1", "B1", "WL1", "VDD", "VSS"]
TRACKS = 16
TRACK_PITCH = tech.METAL2_WIDTH + tech.METAL2_SPACE
GATE_PITCH = tech.CONTACT + 2 * tech.CONTACT_TO_GATE + tech.POLY_WIDTH
CONTACT_REGION = tech.CONTACT + 2 * tech.ACTIVE_AROUND_CONTACT
# the NAND2 gap holds two gate lanes, one per input
LANE_PITCH = tech.VIA // 2 + tech.METAL_AROUND_VIA + tech.METAL1_SPACE + tech.METAL1_WIDTH // 2
NAND_GAP = 2 * (tech.POLY_CONTACT_TO_ACTIVE + tech.CONTACT // 2) + LANE_PITCH
INVERTER_GAP = tech.NWELL_AROUND_PDIFF + tech.NDIFF_TO_NWELL
# a NAND2 finger keeps its source strap one metal space from the gate lane beside it
NAND_FINGER = 2 * (tech.METAL1_SPACE + tech.CONTACT // 2 + tech.METAL1_PAST_CONTACT - tech.POLY_CONTACT_TO_ACTIVE)


@dataclasses.dataclass(frozen=True)
class Sizes(render.Sizes):
    nand_wn: float = 2.0
    nand_wp: float = 2.0
    inv_wn: float = 6.0
    inv_wp: float = 12.0
    l: float = 0.13

    CELL = "wldrv2"
    BOUNDS = {"nand_wn": (0.30, 100.0), "nand_wp": (0.30, 100.0), "inv_wn": (0.30, 100.0), "inv_wp": (0.30, 100.0),
              "l": (0.13, 1.0)}


@dataclasses.dataclass(frozen=True)
class Fingers:
    """How the sizes fold onto the row: finger counts and the finger widths drawn, in nm."""

    nand: int
    nand_n: int
    nand_p: int
    inverter: int
    inverter_n: int
    inverter_p: int

    @property
    def drawn(self):
        """Total widths in um as drawn, which the schematic repeats."""
        return {"nand_wn": self.nand * self.nand_n / 1000, "nand_wp": self.nand * self.nand_p / 1000,
                "inv_wn": self.inverter * self.inverter_n / 1000, "inv_wp": self.inverter * self.inverter_p / 1000}


def room(pitch):
    """Diffusion height left in one row for an n finger plus a p finger, beside ties and the well gap."""
    return pitch - 2 * (sram6t.TIE_HALF + tech.FET_TO_TIE)


def fold(total_n, total_p, height, least):
    """Fewest fingers whose n and p widths, each at least the least, fit the height; widths on the grid."""
    for count in range(1, 200):
        n = tech.GRID * math.floor(total_n / count / tech.GRID)
        p = tech.GRID * math.floor(total_p / count / tech.GRID)
        if n + p <= height:
            if min(n, p) < least:
                break
            return count, n, p
    raise ValueError(f"{total_n / 1000:g} um and {total_p / 1000:g} um can't be folded into fingers of at most "
                     f"{height / 1000:g} um together, each at least {least / 1000:g} um")


def fingers(sizes=Sizes(), cell=sram6t.Sizes()):
    rows = room(sram6t.frame(cell)["height"])
    nand = fold(nm(sizes.nand_wn), nm(sizes.nand_wp), rows - NAND_GAP, NAND_FINGER)
    inverter = fold(nm(sizes.inv_wn), nm(sizes.inv_wp), rows - INVERTER_GAP, CONTACT_REGION)
    return Fingers(*nand, *inverter)


def netlist(sizes=Sizes(), cell=sram6t.Sizes()):
    folded = fingers(sizes, cell)
    return render.render("wldrv2.spice.j2", ports=PORTS, fingers=folded, l=nm(sizes.l))


def frame(sizes=Sizes(), cell=sram6t.Sizes()):
    """Coordinates of row 0 in nm, on the pitch of the bit cell of the given sizes; row 1 is its mirror image."""
    array = sram6t.frame(cell)
    pitch = array["height"]
    folded = fingers(sizes, cell)
    f = {"pitch": pitch, "fingers": folded, "l": nm(sizes.l)}
    c = tech.CONTACT // 2
    f["n_bottom"] = sram6t.TIE_HALF + tech.FET_TO_TIE
    f["p_top"] = pitch - sram6t.TIE_HALF - tech.FET_TO_TIE
    f["wl"] = array["wl"]
    f["array_well"] = array["p_bottom"] - tech.NWELL_AROUND_PDIFF

    # columns from the left: supply straps, input stacks, NAND2, hand-over, inverter, wordline
    strap = tech.METAL2_WIDTH + tech.METAL2_SPACE
    f["vss_strap"] = tech.METAL2_SPACE // 2 + tech.METAL2_WIDTH // 2
    f["vdd_strap"] = f["vss_strap"] + strap
    pad = tech.VIA // 2 + tech.METAL_PAST_VIA
    f["b_stack"] = f["vdd_strap"] + tech.METAL2_WIDTH // 2 + tech.METAL2_SPACE + pad
    f["a_stack"] = f["b_stack"] + 2 * pad + tech.METAL2_SPACE
    f["nand0"] = f["a_stack"] + pad + tech.METAL1_SPACE + c + tech.ACTIVE_AROUND_CONTACT + c
    f["nand_nodes"] = [f["nand0"] + i * GATE_PITCH for i in range(2 * folded.nand + 1)]
    last = f["nand_nodes"][-1]
    # the hand-over via lands on the inverter's gate contact, one Metal2 space past the last NAND2 node
    f["handover"] = last + max(tech.VIA + tech.METAL2_SPACE, c + tech.METAL1_SPACE + pad)
    # the well steps midway, a well margin from the diffusion on each side
    f["inv0"] = max(f["handover"] + GATE_PITCH,
                    last + CONTACT_REGION + tech.NDIFF_TO_NWELL + tech.NWELL_AROUND_PDIFF)
    f["inv_nodes"] = [f["inv0"] + i * GATE_PITCH for i in range(folded.inverter + 1)]
    f["jog"] = f["inv_nodes"][-1] + c + tech.METAL1_SPACE + c
    f["track0"] = max(f["inv0"] - CONTACT_REGION // 2, f["handover"] + tech.VIA // 2 + tech.METAL2_SPACE + tech.METAL2_WIDTH // 2)
    tracks_end = f["track0"] + (TRACKS - 1) * TRACK_PITCH + tech.METAL2_WIDTH // 2
    f["edge_well"] = f["inv_nodes"][-1] + CONTACT_REGION // 2 + tech.NWELL_AROUND_PDIFF
    # the edge keeps the array's first metals, diffusion and n strip at their spaces
    bitline = sram6t.frame(cell)["bl"] - tech.METAL2_WIDTH // 2
    pad_left = sram6t.frame(cell)["bl"] - tech.VIA // 2 - tech.METAL_PAST_VIA
    f["width"] = tech.up(max(f["jog"] + c + tech.METAL1_SPACE - pad_left,
                             tracks_end + tech.METAL2_SPACE - bitline,
                             f["edge_well"] + tech.NDIFF_TO_NWELL - tech.ACTIVE_SPACE // 2))

    # rows of the NAND2: n fingers, lane A, lane B, p fingers
    f["nand_n_top"] = f["n_bottom"] + folded.nand_n
    f["nand_p_bottom"] = f["p_top"] - folded.nand_p
    f["lane_a"] = f["nand_n_top"] + tech.POLY_CONTACT_TO_ACTIVE + c
    f["lane_b"] = f["lane_a"] + LANE_PITCH
    if f["lane_b"] + c + tech.POLY_CONTACT_TO_ACTIVE > f["nand_p_bottom"]:
        raise ValueError("the NAND2 fingers leave no room for its gate lanes")
    f["bar_a"] = f["lane_a"]
    f["bar_b"] = f["lane_a"] + tech.METAL2_WIDTH + tech.METAL2_SPACE

    # rows of the inverter: gap centre holds the gate bar, its contact and the output bus
    f["inv_n_top"] = f["n_bottom"] + folded.inverter_n
    f["inv_p_bottom"] = f["p_top"] - folded.inverter_p
    f["inv_gap"] = tech.GRID * ((f["inv_n_top"] + f["inv_p_bottom"]) // (2 * tech.GRID))

    # wells: each region's well edge sits between its fingers; the step lies in the hand-over
    f["nand_well"] = f["nand_p_bottom"] - tech.NWELL_AROUND_PDIFF
    f["inv_well"] = f["inv_p_bottom"] - tech.NWELL_AROUND_PDIFF
    nand_end = last + CONTACT_REGION // 2
    inv_start = f["inv0"] - CONTACT_REGION // 2
    f["well_step"] = tech.up((nand_end + inv_start) // 2)
    if f["well_step"] - nand_end < tech.NDIFF_TO_NWELL or inv_start - f["well_step"] < tech.NDIFF_TO_NWELL:
        raise ValueError("the hand-over between NAND2 and inverter is too narrow for the step in the well")
    return f


def _row(sizes, bit_cell):
    """The boxes of row 0 and where its ports lie."""
    f = frame(sizes, bit_cell)
    pitch = f["pitch"]
    folded = f["fingers"]
    cell = Drawing("row", f["width"], pitch)
    c = tech.CONTACT // 2
    g = f["l"] // 2
    end = tech.METAL1_PAST_CONTACT
    region = CONTACT_REGION // 2
    poly_pad = c + tech.POLY_AROUND_CONTACT
    v = tech.VIA // 2
    via_pad = v + tech.METAL_AROUND_VIA
    via_wide = v + tech.METAL_PAST_VIA
    width = f["width"]

    def contact(layer, x, y):
        cell.box(layer, x - c, y - c, x + c, y + c)

    def via1(x, y, grow="x"):
        """A via with its Metal1 pad, grown along x or y to the least area where nothing else joins it."""
        wide, tall = via_wide, via_pad
        if grow == "x":
            wide = max(wide, tech.half_for_area(tech.METAL1_AREA, tall))
        elif grow == "y":
            tall = max(tall, tech.half_for_area(tech.METAL1_AREA, wide))
        cell.box("via1", x - v, y - v, x + v, y + v)
        cell.box("m1", x - wide, y - tall, x + wide, y + tall)

    def via2(x, y):
        cell.box("via2", x - v, y - v, x + v, y + v)

    # wells, ties and rails
    step = f["well_step"]
    well_top = pitch + sram6t.TIE_HALF + tech.NWELL_AROUND_NTIE
    cell.box("nwell", 0, f["nand_well"], step, well_top)
    cell.box("nwell", step, f["inv_well"], f["edge_well"], well_top)
    # at the edge the well meets the array's, which keeps clear of the cells' n strip
    cell.box("nwell", f["edge_well"], f["array_well"], width, well_top)
    vss, vdd = sram6t.rails(cell, width, pitch)

    # NAND2: polys A B B A ..., n series pairs share no inner node, p devices all in parallel
    nodes = f["nand_nodes"]
    n0, n1 = f["n_bottom"], f["nand_n_top"]
    p0, p1 = f["nand_p_bottom"], f["p_top"]
    ny, py = (n0 + n1) // 2, (p0 + p1) // 2
    ny, py = tech.GRID * (ny // tech.GRID), tech.GRID * (py // tech.GRID)
    cell.box("ndiff", nodes[0] - region, n0, nodes[-1] + region, n1)
    cell.box("pdiff", nodes[0] - region, p0, nodes[-1] + region, p1)
    lanes = {"A": f["lane_a"], "B": f["lane_b"]}
    reach = {"A": [], "B": []}
    for j in range(2 * folded.nand):
        x = (nodes[j] + nodes[j + 1]) // 2
        name = "A" if j % 4 in (0, 3) else "B"
        y = lanes[name]
        cell.box("poly", x - g, n0 - tech.GATE_END, x + g, p1 + tech.GATE_END)
        cell.box("poly", x - poly_pad, y - poly_pad, x + poly_pad, y + poly_pad)
        contact("pc", x, y)
        reach[name].append(x)
    for i, x in enumerate(nodes):
        if i % 2 == 0:
            contact("ndc", x, ny)
            if i % 4 == 0:
                cell.box("m1", x - c, 0, x + c, ny + c + end)
            else:
                via1(x, ny)
                cell.box("m2", x - v, ny - v - tech.METAL_PAST_VIA, x + v, py + v)
        contact("pdc", x, py)
        if i % 2 == 0:
            cell.box("m1", x - c, py - c - end, x + c, pitch)
        else:
            via1(x, py)
    cell.box("m2", nodes[1] - v - tech.METAL_PAST_VIA, py - v, f["handover"] + v, py + v)

    # gate lanes and the input stacks, each Metal3 bar a port reachable from the Metal2 tracks
    ports = {}
    tracks_x = _tracks(f)
    for name, stack, bar_y, group in (("A", f["a_stack"], f["bar_a"], tracks_x[:8]), ("B", f["b_stack"], f["bar_b"], tracks_x[8:])):
        y = lanes[name]
        cell.box("m1", stack - via_wide, y - c, max(reach[name]) + c + end, y + c)
        via1(stack, y, grow=None)
        via2(stack, bar_y)
        low, high = min(y, bar_y) - v - tech.METAL_PAST_VIA, max(y, bar_y) + v + tech.METAL_PAST_VIA
        tall = max(high - low, 2 * tech.half_for_area(tech.METAL2_AREA, tech.METAL2_WIDTH // 2))
        cell.box("m2", stack - v, high - tall, stack + v, high)
        ports[name] = cell.box("m3", stack - via_wide, bar_y - v, group[-1] + via_wide, bar_y + v)

    # hand-over of the NAND2 output to the inverter gate
    x = f["handover"]
    gap = f["inv_gap"]
    cell.box("m2", x - v, gap - v - tech.METAL_PAST_VIA, x + v, py + v)
    via1(x, gap, grow="y")
    xp = x

    # inverter fingers, drains to the output bus in the gap, sources to the rails
    nodes = f["inv_nodes"]
    n1, p0 = f["inv_n_top"], f["inv_p_bottom"]
    ny = tech.GRID * ((n0 + n1) // (2 * tech.GRID))
    py = tech.GRID * ((p0 + p1) // (2 * tech.GRID))
    cell.box("ndiff", nodes[0] - region, n0, nodes[-1] + region, n1)
    cell.box("pdiff", nodes[0] - region, p0, nodes[-1] + region, p1)
    for j in range(folded.inverter):
        x = (nodes[j] + nodes[j + 1]) // 2
        cell.box("poly", x - g, n0 - tech.GATE_END, x + g, p1 + tech.GATE_END)
    last_gate = (nodes[-2] + nodes[-1]) // 2
    cell.box("poly", xp - poly_pad, gap - g, last_gate + g, gap + g)
    cell.box("poly", xp - poly_pad, gap - poly_pad, xp + poly_pad, gap + poly_pad)
    contact("pc", xp, gap)
    cell.box("m1", xp - c, gap - c - end, xp + c, gap + c + end)
    for i, x in enumerate(nodes):
        contact("ndc", x, ny)
        contact("pdc", x, py)
        if i % 2 == 0:
            cell.box("m1", x - c, 0, x + c, ny + c + end)
            cell.box("m1", x - c, py - c - end, x + c, pitch)
        else:
            cell.box("m1", x - c, ny - c - end, x + c, gap)
            cell.box("m1", x - c, gap, x + c, py + c + end)
    jog = f["jog"]
    cell.box("m1", nodes[1] - c, gap - c, jog + c, gap + c)
    cell.box("m1", jog - c, f["wl"][0], jog + c, gap + c)
    wl = cell.box("m1", jog - c, f["wl"][0], width, f["wl"][1])

    # supply straps in Metal2 join the rails of every row in the column
    vss_x, vdd_x = f["vss_strap"], f["vdd_strap"]
    cell.box("m2", vss_x - v, -v - tech.METAL_PAST_VIA, vss_x + v, pitch)
    cell.box("m2", vdd_x - v, 0, vdd_x + v, pitch)
    cell.box("via1", vss_x - v, -v, vss_x + v, v)
    cell.box("via1", vdd_x - v, pitch - v, vdd_x + v, pitch + v)
    ports.update({"WL": wl, "VDD": vdd, "VSS": vss})
    return cell, ports, f


def drawing(sizes=Sizes(), cell=sram6t.Sizes()):
    row, ports, f = _row(sizes, cell)
    pitch = f["pitch"]
    pair = Drawing("wldrv2", f["width"], 2 * pitch)
    pair.add(row.boxes)
    pair.add(one.mirrored_y(pitch) for one in row.boxes)
    mirrored = {name: drawn.mirrored_y(pitch) for name, drawn in ports.items()}
    labelled = {"A0": ports["A"], "B0": ports["B"], "WL0": ports["WL"], "A1": mirrored["A"], "B1": mirrored["B"],
                "WL1": mirrored["WL"], "VDD": ports["VDD"], "VSS": ports["VSS"]}
    for name in PORTS:
        pair.port(name, labelled[name])
    return pair


def _tracks(f):
    return [f["track0"] + i * TRACK_PITCH for i in range(TRACKS)]


def track_x(sizes=Sizes(), cell=sram6t.Sizes()):
    """x of the sixteen predecode tracks: A lines 0 to 7, then B lines 0 to 7."""
    return _tracks(frame(sizes, cell))
