import dataclasses
import functools
import math

from .. import render, tech
from . import diffusion, sram6t
from ..layout import Drawing
from ..render import nm

PORTS = ["A0", "B0", "WL0", "A1", "B1", "WL1", "VDD", "VSS"]
TRACKS = 16
TRACK_PITCH = tech.METAL2_WIDTH + tech.METAL2_SPACE
GATE_PITCH = tech.CONTACT + 2 * tech.CONTACT_TO_GATE + tech.POLY_WIDTH
CONTACT_REGION = tech.CONTACT + 2 * tech.ACTIVE_AROUND_CONTACT
HALF = tech.CONTACT // 2
# contact centre from the end of its finger, and a strap's end past that contact
CONTACT_IN = tech.ACTIVE_AROUND_CONTACT + HALF
STRAP_END = HALF + tech.METAL1_PAST_CONTACT
VIA_HALF = tech.VIA // 2
VIA_PAD = VIA_HALF + tech.METAL_AROUND_VIA
VIA_WIDE = VIA_HALF + tech.METAL_PAST_VIA
POLY_PAD = HALF + tech.POLY_AROUND_CONTACT

# fingers stop short of the shared row edge by the gate end plus half the poly space,
# so the gates of the mirrored rows never meet
EDGE = tech.GATE_END + tech.POLY_SPACE // 2

# NAND2 gap, bottom up: lane A, lane B, then the output line that joins the p drains
LANE_OVER_N = tech.POLY_CONTACT_TO_ACTIVE + HALF
LANE_PITCH = VIA_PAD + tech.METAL1_SPACE + tech.METAL1_WIDTH // 2
LINE_OVER_LANE = HALF + tech.METAL1_SPACE
LINE_HEIGHT = 2 * VIA_PAD

# drain and output contacts keep their straps and via pads a space from the rail at the finger's end
OUTPUT_Y = max(EDGE + CONTACT_IN, sram6t.RAIL_HALF + tech.METAL1_SPACE + VIA_PAD)
DRAIN_Y = max(EDGE + CONTACT_IN, sram6t.RAIL_HALF + tech.METAL1_SPACE + STRAP_END)

# a finger that holds two contacts along its width
TWO_CONTACTS = 2 * tech.CONTACT + tech.CONTACT_SPACE + 2 * tech.ACTIVE_AROUND_CONTACT
CONTACT_PITCH = tech.CONTACT + tech.CONTACT_SPACE

TIE_HALF = CONTACT_REGION // 2
TIE_CONTACT_PITCH = tech.CONTACT + tech.CONTACT_SPACE
# ties two contacts wide, which meets the least active and implant areas
TIE_WIDTH = CONTACT_REGION + TIE_CONTACT_PITCH
LEFT_TIE = (tech.NWELL_AROUND_NTIE, tech.NWELL_AROUND_NTIE + TIE_WIDTH)
# the generator keeps every N+ point half a micron inside the latch-up reach of a substrate tie
REACH = tech.TIE_REACH - 500


@dataclasses.dataclass(frozen=True)
class Sizes(render.Sizes):
    nand_wn: float = 2.0
    nand_wp: float = 2.0
    inv_wn: float = 6.0
    inv_wp: float = 12.0
    l: float = 0.13

    CELL = "wldrv2"
    BOUNDS = {"nand_wn": (0.30, 8.0), "nand_wp": (0.30, 8.0), "inv_wn": (0.30, 100.0), "inv_wp": (0.30, 100.0),
              "l": (0.13, 0.13)}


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


def _pitch(cell):
    return sram6t.frame(cell)["height"]


def nand_rows(n, p, pitch):
    """Heights of the NAND2 row for n and p fingers, or None where they don't fit the pitch."""
    rows = {"n_top": EDGE + n, "p_top": pitch - EDGE}
    rows["p_bottom"] = rows["p_top"] - p
    rows["lane_a"] = rows["n_top"] + LANE_OVER_N
    rows["lane_b"] = rows["lane_a"] + LANE_PITCH
    rows["line"] = (rows["lane_b"] + LINE_OVER_LANE, rows["lane_b"] + LINE_OVER_LANE + LINE_HEIGHT)
    # source contacts sit at the outer ends of the fingers, so their straps stay clear of the lanes and the line
    n_strap = EDGE + CONTACT_IN + STRAP_END
    p_strap = rows["p_top"] - CONTACT_IN - STRAP_END
    # p supply nodes west of the output line take contacts down the finger to a space above lane B
    floor = max(rows["p_bottom"] + CONTACT_IN, rows["lane_b"] + HALF + tech.METAL1_SPACE + STRAP_END)
    rows["column"] = list(range(rows["p_top"] - CONTACT_IN, floor - 1, -CONTACT_PITCH))
    fits = (n >= CONTACT_REGION and p >= CONTACT_REGION
            and n_strap + tech.METAL1_SPACE <= rows["lane_a"] - tech.METAL1_WIDTH // 2
            and OUTPUT_Y + CONTACT_IN <= rows["n_top"]
            and OUTPUT_Y + VIA_PAD + tech.METAL1_SPACE <= rows["lane_a"] - tech.METAL1_WIDTH // 2
            and rows["p_bottom"] >= rows["lane_b"] + LANE_OVER_N
            and rows["p_bottom"] + CONTACT_IN <= pitch - DRAIN_Y
            and rows["line"][1] + tech.METAL1_SPACE <= p_strap)
    return rows if fits else None


def inverter_rows(n, p, pitch):
    """Heights of the inverter row for n and p fingers, or None where they don't fit the pitch."""
    rows = {"n_top": EDGE + n, "p_top": pitch - EDGE}
    rows["p_bottom"] = rows["p_top"] - p
    n_strap = EDGE + CONTACT_IN + STRAP_END
    p_strap = rows["p_top"] - CONTACT_IN - STRAP_END
    # the gate bar keeps the poly-to-active space, and the hand-over pad on it clears the source straps
    low = max(rows["n_top"] + tech.POLY_TO_ACTIVE + tech.POLY_WIDTH // 2, n_strap + tech.METAL1_SPACE + STRAP_END)
    high = min(rows["p_bottom"] - tech.POLY_TO_ACTIVE - tech.POLY_WIDTH // 2, p_strap - tech.METAL1_SPACE - STRAP_END)
    fits = (n >= CONTACT_REGION and p >= CONTACT_REGION
            and rows["n_top"] >= DRAIN_Y + CONTACT_IN and rows["p_bottom"] <= pitch - DRAIN_Y - CONTACT_IN
            and rows["p_bottom"] - rows["n_top"] >= tech.NWELL_AROUND_PDIFF + tech.NDIFF_TO_NWELL and low <= high)
    if not fits:
        return None
    rows["n_drain"] = max(tech.GRID * ((EDGE + rows["n_top"]) // (2 * tech.GRID)), DRAIN_Y)
    rows["p_drain"] = min(tech.GRID * ((rows["p_bottom"] + rows["p_top"]) // (2 * tech.GRID)), pitch - DRAIN_Y)
    middle = (rows["n_top"] + rows["p_bottom"]) // 2
    rows["gap"] = tech.GRID * (min(max(middle, low), high) // tech.GRID)
    if rows["gap"] < low:
        rows["gap"] += tech.GRID
    return rows


@functools.lru_cache
def least_fingers(rows, pitch):
    """Least n and least p finger on the grid, each with some finger of the other kind beside it."""
    widths = range(CONTACT_REGION, pitch, tech.GRID)
    least_n = next((n for n in widths if any(rows(n, p, pitch) for p in widths)), None)
    least_p = next((p for p in widths if any(rows(n, p, pitch) for n in widths)), None)
    if least_n is None or least_p is None:
        raise ValueError("no finger fits the pitch")
    return least_n, least_p


def share(total, count, least, down=False):
    """A finger's share of a total width: rounded up to the grid and to the least width, or down to the grid
    where the total is a most."""
    return max(least, tech.down(total // count) if down else tech.up(math.ceil(total / count)))


def fold(total_n, total_p, fits, least_n, least_p, down=False):
    """Fewest fingers that fit, each finger the share of its total.

    Rounded up, a total that falls between two finger counts is drawn at the next drawable size up.
    """
    for count in range(1, 1000):
        n, p = share(total_n, count, least_n, down), share(total_p, count, least_p, down)
        if fits(n, p):
            return count, n, p
    raise ValueError(f"{total_n / 1000:g} um and {total_p / 1000:g} um can't be folded into fingers that fit the row")


def nand_least(pitch):
    """Least NAND2 n and p finger: a p finger holds two supply contacts wherever the row has room for them."""
    least_n, least_p = least_fingers(nand_rows, pitch)
    if nand_rows(least_n, TWO_CONTACTS, pitch) is not None:
        least_p = max(least_p, TWO_CONTACTS)
    return least_n, least_p


def fingers(sizes=Sizes(), cell=sram6t.Sizes()):
    pitch = _pitch(cell)
    nand = fold(nm(sizes.nand_wn), nm(sizes.nand_wp), lambda n, p: nand_rows(n, p, pitch) is not None,
                *nand_least(pitch))
    inverter = fold(nm(sizes.inv_wn), nm(sizes.inv_wp), lambda n, p: inverter_rows(n, p, pitch) is not None,
                    *least_fingers(inverter_rows, pitch))
    return Fingers(*nand, *inverter)


def drawn(sizes=Sizes(), cell=sram6t.Sizes()):
    """The widths in um as drawn, which the schematic, the area and any caller read back.

    They are at least the widths asked, and may pass the most by a grid step a finger.
    """
    return fingers(sizes, cell).drawn


def junctions(sizes=Sizes(), cell=sram6t.Sizes()):
    """Drain and source areas and perimeters of row 0's devices as drawn, by instance name without its X and row
    digit. Row 1 is the mirror image of row 0, so its devices have the same."""
    f = frame(sizes, cell)
    folded, region, length = f["fingers"], CONTACT_REGION // 2, f["l"]

    # NAND2: n series pairs around their inner nodes, p fingers between VDD and the output line
    nodes = f["nand_nodes"]
    kinds = [_nand_kind(f, index) for index in range(len(nodes))]
    n_nets = [f"S_{index // 2}" if kind == "inner" else "Y" if kind == "output" else "VSS"
              for index, kind in enumerate(kinds)]
    p_nets = ["Y" if kind == "inner" else "VDD" for kind in kinds]
    n_devices = [(f"N{which}_{index // 2}", f"S_{index // 2}" if which == "A" else "Y")
                 for index, (_, which) in enumerate(f["nand_gates"])]
    p_devices = [(f"P{which}", "Y") for _, which in f["nand_gates"]]
    strips = [diffusion.strip(nodes, n_nets, n_devices, region, length, folded.nand_n),
              diffusion.strip(nodes, p_nets, p_devices, region, length, folded.nand_p)]

    # inverter, one strip a group between tie columns
    start = 0
    for _, taken in f["inv_groups"]:
        group = f["inv_nodes"][start:start + taken + 1]
        start += taken + 1
        for name, rail, width in (("NI", "VSS", folded.inverter_n), ("PI", "VDD", folded.inverter_p)):
            nets = ["WL" if kind == "drain" else rail for _, kind in group]
            strips.append(diffusion.strip([x for x, _ in group], nets, [(name, "WL")] * taken, region, length,
                                          width))
    return diffusion.merged(*strips)


def netlist(sizes=Sizes(), cell=sram6t.Sizes(), name="wldrv2"):
    folded = fingers(sizes, cell)
    return render.render("wldrv2.spice.j2", name=name, ports=PORTS, fingers=folded, l=nm(sizes.l),
                         junctions=junctions(sizes, cell))


def _apart(a, b):
    """Euclidean distance between two boxes (x1, y1, x2, y2), zero where they touch or overlap."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return math.hypot(dx, dy)


def _reach(nplus, ties):
    """Greatest distance from any point of the N+ boxes to the nearest tie box.

    Every box lies beside the rail that holds the ties, so the farthest point of a box is on its far
    edge, at one of its ends or midway between two neighbouring ties.
    """
    ties = sorted(ties)
    worst = 0.0
    for box in nplus:
        candidates = [box[0], box[2]] + [(one[2] + other[0]) / 2 for one, other in zip(ties, ties[1:])]
        for x in candidates:
            x = min(max(x, box[0]), box[2])
            for y in (box[1], box[3]):
                worst = max(worst, min(_apart((x, y, x, y), tie) for tie in ties))
    return worst


def frame(sizes=Sizes(), cell=sram6t.Sizes()):
    """Coordinates of row 0 in nm, on the pitch of the bit cell of the given sizes; row 1 is its mirror image."""
    array = sram6t.frame(cell)
    pitch = array["height"]
    folded = fingers(sizes, cell)
    nand = nand_rows(folded.nand_n, folded.nand_p, pitch)
    inverter = inverter_rows(folded.inverter_n, folded.inverter_p, pitch)
    f = {"pitch": pitch, "fingers": folded, "l": nm(sizes.l), "nand": nand, "inverter": inverter,
         "wl": array["wl"], "array_well": array["p_bottom"] - tech.NWELL_AROUND_PDIFF}
    f["ties"] = [LEFT_TIE]

    # columns from the left: tie column under the supply straps, input stacks, NAND2
    f["vss_strap"] = tech.METAL2_SPACE // 2 + tech.METAL2_WIDTH // 2
    f["vdd_strap"] = f["vss_strap"] + TRACK_PITCH
    f["b_stack"] = f["vdd_strap"] + tech.METAL2_WIDTH // 2 + tech.METAL2_SPACE + VIA_WIDE
    f["a_stack"] = f["b_stack"] + 2 * VIA_WIDE + tech.METAL2_SPACE
    f["nand0"] = f["a_stack"] + VIA_WIDE + tech.METAL1_SPACE + HALF + tech.ACTIVE_AROUND_CONTACT + HALF
    region = CONTACT_REGION // 2
    if f["nand0"] - region - LEFT_TIE[1] < tech.FET_TO_TIE:
        raise ValueError("the NAND2 is too close to the tie column")

    # NAND2 nodes: sources and outputs alternate every second node, and the last node is always a source
    count = 2 * folded.nand
    f["nand_nodes"] = [f["nand0"] + i * GATE_PITCH for i in range(count + 1)]
    f["nand_first"] = "source" if folded.nand % 2 == 0 else "output"
    f["outputs"] = [x for i, x in enumerate(f["nand_nodes"]) if i % 2 == 0 and _nand_kind(f, i) == "output"]
    f["last_output"] = f["nand_nodes"].index(f["outputs"][-1])
    last = f["nand_nodes"][-1]
    gates = [(f["nand_nodes"][j] + f["nand_nodes"][j + 1]) // 2 for j in range(count)]
    f["nand_gates"] = [(x, _nand_input(f, j)) for j, x in enumerate(gates)]
    lanes = {"A": nand["lane_a"], "B": nand["lane_b"]}
    f["lane_ends"] = {name: max(x for x, which in f["nand_gates"] if which == name) + HALF + tech.METAL1_PAST_CONTACT
                      for name in lanes}

    # wells: one edge under both regions where their fingers allow it, else a step between them
    upper = min(nand["p_bottom"], inverter["p_bottom"]) - tech.NWELL_AROUND_PDIFF
    lower = max(nand["n_top"], inverter["n_top"]) + tech.NDIFF_TO_NWELL
    f["stepped"] = upper < lower
    f["nand_well"] = nand["p_bottom"] - tech.NWELL_AROUND_PDIFF if f["stepped"] else upper
    f["inv_well"] = inverter["p_bottom"] - tech.NWELL_AROUND_PDIFF if f["stepped"] else upper

    # hand-over: a poly contact on the inverter's gate bar, reached in Metal1 from the NAND2's output line
    gap = inverter["gap"]
    nand_diffusion = [(f["nand0"] - region, EDGE, last + region, nand["n_top"]),
                      (f["nand0"] - region, nand["p_bottom"], last + region, nand["p_top"])]
    last_gate, last_input = f["nand_gates"][-1]
    fixed_poly = [(last_gate - tech.POLY_WIDTH // 2, EDGE - tech.GATE_END, last_gate + tech.POLY_WIDTH // 2, pitch - EDGE + tech.GATE_END),
                  (last_gate - POLY_PAD, lanes[last_input] - POLY_PAD, last_gate + POLY_PAD, lanes[last_input] + POLY_PAD)]
    lane_metal = [(0, lanes[name] - tech.METAL1_WIDTH // 2, f["lane_ends"][name], lanes[name] + tech.METAL1_WIDTH // 2) for name in lanes]
    handover_span = (min(gap - STRAP_END, nand["line"][0]), max(gap + STRAP_END, nand["line"][1]))

    def handover_clear(x):
        pad = (x - POLY_PAD, gap - POLY_PAD, x + POLY_PAD, gap + POLY_PAD)
        contact = (x - HALF, gap - HALF, x + HALF, gap + HALF)
        metal = (x - tech.METAL1_WIDTH // 2, handover_span[0], x + tech.METAL1_WIDTH // 2, handover_span[1])
        return (all(_apart(pad, one) >= tech.POLY_SPACE for one in fixed_poly)
                and all(_apart(pad, one) >= tech.POLY_TO_ACTIVE for one in nand_diffusion)
                and all(_apart(contact, one) >= tech.POLY_CONTACT_TO_ACTIVE for one in nand_diffusion)
                and all(_apart(metal, one) >= tech.METAL1_SPACE for one in lane_metal))

    x = last
    while not handover_clear(x):
        x += tech.GRID
    f["handover"] = x

    # the inverter starts an active space past the NAND2, or two well margins where the well steps
    start = last + CONTACT_REGION + (tech.NDIFF_TO_NWELL + tech.NWELL_AROUND_PDIFF if f["stepped"] else tech.ACTIVE_SPACE)
    pad = (x - POLY_PAD, gap - POLY_PAD, x + POLY_PAD, gap + POLY_PAD)
    contact = (x - HALF, gap - HALF, x + HALF, gap + HALF)

    def inverter_clear(x0):
        diffusion = [(x0 - region, EDGE, x0 + region, inverter["n_top"]),
                     (x0 - region, inverter["p_bottom"], x0 + region, inverter["p_top"])]
        return (all(_apart(pad, one) >= tech.POLY_TO_ACTIVE for one in diffusion)
                and all(_apart(contact, one) >= tech.POLY_CONTACT_TO_ACTIVE for one in diffusion))

    inv0 = tech.up(start)
    while not inverter_clear(inv0):
        inv0 += tech.GRID
    if f["stepped"]:
        f["well_step"] = tech.up((last + region + inv0 - region) // 2)

    # inverter fingers in groups, with a tie column between groups wherever the ties so far can't reach
    nplus = [nand_diffusion[0]]
    ties = [(LEFT_TIE[0], -TIE_HALF, LEFT_TIE[1], TIE_HALF)]
    if _reach(nplus, ties) > REACH:
        raise ValueError("the NAND2 reaches past the latch-up reach of the tie column")
    f["inv_groups"] = []
    left = folded.inverter
    x0 = inv0
    while left:
        taken = left
        group = lambda count: [(x0 - region, EDGE, x0 + count * GATE_PITCH + region, inverter["n_top"])]
        if _reach(group(taken), ties) > REACH:
            # a group that a tie column follows ends on a source, so it holds an even number of fingers
            taken -= 1 if taken % 2 else 2
            while taken > 0 and _reach(group(taken), ties) > REACH:
                taken -= 2
        if taken <= 0:
            raise ValueError("the inverter can't be split between tie columns")
        f["inv_groups"].append((x0, taken))
        left -= taken
        if left:
            tie = x0 + taken * GATE_PITCH + region + tech.FET_TO_TIE
            f["ties"].append((tie, tie + TIE_WIDTH))
            ties.append((tie, -TIE_HALF, tie + TIE_WIDTH, TIE_HALF))
            x0 = tie + TIE_WIDTH + tech.FET_TO_TIE + region
    f["inv_nodes"] = [(x0 + i * GATE_PITCH, "source" if i % 2 == 0 else "drain")
                      for x0, taken in f["inv_groups"] for i in range(taken + 1)]
    f["inv_gates"] = [x0 + i * GATE_PITCH + GATE_PITCH // 2 for x0, taken in f["inv_groups"] for i in range(taken)]
    inv_last = f["inv_nodes"][-1][0]
    nplus += [(x0 - region, EDGE, x0 + taken * GATE_PITCH + region, inverter["n_top"]) for x0, taken in f["inv_groups"]]
    f["reach"] = _reach(nplus, ties)

    # wordline jog past the last node, then the edge that keeps the array's metals, diffusion and well at their spaces;
    # the well steps up to the array's where it would come too near the cells' n strip
    f["jog"] = inv_last + HALF + tech.METAL1_SPACE + HALF
    f["edge_well"] = inv_last + region + tech.NWELL_AROUND_PDIFF
    f["edge_step"] = f["inv_well"] < array["n_top"] + tech.NDIFF_TO_NWELL
    bitline = array["bl"] - tech.METAL2_WIDTH // 2
    pad_left = array["bl"] - VIA_WIDE

    # predecode tracks start a Metal2 space past the NAND2's last output link
    f["track0"] = f["outputs"][-1] + tech.VIA + tech.METAL2_SPACE
    tracks_end = f["track0"] + (TRACKS - 1) * TRACK_PITCH + tech.METAL2_WIDTH // 2
    devices = tech.up(max(f["jog"] + HALF + tech.METAL1_SPACE - pad_left, f["edge_well"],
                          f["edge_well"] + tech.NDIFF_TO_NWELL - tech.ACTIVE_SPACE // 2 if f["edge_step"] else 0))
    tracks = tech.up(tracks_end + tech.METAL2_SPACE - bitline)
    f["width"] = max(devices, tracks)
    f["set_by"] = "tracks" if tracks > devices else "devices"

    # input bars in Metal3, each spanning the eight tracks of its field
    f["bar_a"] = nand["lane_a"]
    f["bar_b"] = nand["lane_a"] + tech.METAL2_WIDTH + tech.METAL2_SPACE
    return f


def _nand_kind(f, i):
    """Kind of the NAND2's n node i: source, output or the inner node of a series pair."""
    if i % 2:
        return "inner"
    first = f["nand_first"]
    other = "output" if first == "source" else "source"
    return first if i % 4 == 0 else other


def _nand_input(f, j):
    """Input of gate j: A next to a source, B next to the output."""
    return "A" if _nand_kind(f, j + j % 2) == "source" else "B"


def breakdown(sizes=Sizes(), cell=sram6t.Sizes()):
    """What each part of the leaf's width is, in um, from the left edge to the array edge."""
    f = frame(sizes, cell)
    region = CONTACT_REGION // 2
    nand_left, nand_right = f["nand0"] - region, f["nand_nodes"][-1] + region
    inv_left = f["inv_groups"][0][0] - region
    inv_right = f["inv_nodes"][-1][0] + region
    parts = {"ties and inputs": nand_left, "NAND2": nand_right - nand_left, "hand-over": inv_left - nand_right,
             "inverter": inv_right - inv_left, "wordline exit": f["width"] - inv_right}
    return {name: value / 1000 for name, value in parts.items()}


def contact_box(cell, layer, x, y):
    cell.box(layer, x - HALF, y - HALF, x + HALF, y + HALF)


def tie_column(cell, x1, x2, pitch):
    """A substrate tie on the VSS rail at y = 0 and a well tie on the VDD rail at the pitch, from x1 to x2."""
    cell.box("psd", x1, -TIE_HALF, x2, TIE_HALF)
    cell.box("nsd", x1, pitch - TIE_HALF, x2, pitch + TIE_HALF)
    first = x1 + tech.ACTIVE_AROUND_CONTACT + HALF
    for x in range(first, x2 - tech.ACTIVE_AROUND_CONTACT - HALF + 1, TIE_CONTACT_PITCH):
        contact_box(cell, "psc", x, 0)
        contact_box(cell, "nsc", x, pitch)


def source_straps(cell, x, pitch):
    """Source contacts at the outer ends of an n and a p finger, strapped to their rails."""
    low, high = EDGE + CONTACT_IN, pitch - EDGE - CONTACT_IN
    contact_box(cell, "ndc", x, low)
    contact_box(cell, "pdc", x, high)
    cell.box("m1", x - HALF, 0, x + HALF, low + STRAP_END)
    cell.box("m1", x - HALF, high - STRAP_END, x + HALF, pitch)


def _row(sizes, bit_cell):
    """The boxes of row 0 and where its ports lie."""
    f = frame(sizes, bit_cell)
    pitch = f["pitch"]
    nand, inverter = f["nand"], f["inverter"]
    cell = Drawing("row", f["width"], pitch)
    c = HALF
    g = f["l"] // 2
    end = tech.METAL1_PAST_CONTACT
    region = CONTACT_REGION // 2
    v = VIA_HALF
    width = f["width"]
    p_source_y = pitch - EDGE - CONTACT_IN
    output_y = OUTPUT_Y

    contact = functools.partial(contact_box, cell)

    def via1(x, y, grow="x"):
        """A via with its Metal1 pad, grown along x or y to the least area where nothing else joins it."""
        wide, tall = VIA_WIDE, VIA_PAD
        if grow == "x":
            wide = max(wide, tech.half_for_area(tech.METAL1_AREA, tall))
        elif grow == "y":
            tall = max(tall, tech.half_for_area(tech.METAL1_AREA, wide))
        cell.box("via1", x - v, y - v, x + v, y + v)
        cell.box("m1", x - wide, y - tall, x + wide, y + tall)

    def via2(x, y):
        cell.box("via2", x - v, y - v, x + v, y + v)

    # wells, rails and ties
    well_top = pitch + TIE_HALF + tech.NWELL_AROUND_NTIE
    edge = f["edge_well"] if f["edge_step"] else width
    if f["stepped"]:
        cell.box("nwell", 0, f["nand_well"], f["well_step"], well_top)
        cell.box("nwell", f["well_step"], f["inv_well"], edge, well_top)
    else:
        cell.box("nwell", 0, f["nand_well"], edge, well_top)
    if f["edge_step"]:
        cell.box("nwell", edge, f["array_well"], width, well_top)
    for x1, x2 in f["ties"]:
        tie_column(cell, x1, x2, pitch)
    vss = cell.box("m1", 0, -sram6t.RAIL_HALF, width, sram6t.RAIL_HALF)
    vdd = cell.box("m1", 0, pitch - sram6t.RAIL_HALF, width, pitch + sram6t.RAIL_HALF)

    # NAND2: polys A B B A ..., n series pairs share no inner node, p devices all in parallel
    nodes = f["nand_nodes"]
    n0, n1 = EDGE, nand["n_top"]
    p0, p1 = nand["p_bottom"], nand["p_top"]
    drain_y = p0 + CONTACT_IN
    line0, line1 = nand["line"]
    line_y = (line0 + line1) // 2
    cell.box("ndiff", nodes[0] - region, n0, nodes[-1] + region, n1)
    cell.box("pdiff", nodes[0] - region, p0, nodes[-1] + region, p1)
    lanes = {"A": nand["lane_a"], "B": nand["lane_b"]}
    for x, name in f["nand_gates"]:
        y = lanes[name]
        cell.box("poly", x - g, n0 - tech.GATE_END, x + g, p1 + tech.GATE_END)
        cell.box("poly", x - POLY_PAD, y - POLY_PAD, x + POLY_PAD, y + POLY_PAD)
        contact("pc", x, y)
    # west of the last output the p drains join in Metal2, which frees their supply neighbours for a contact column;
    # the last output and the p drain past it, under the predecode tracks, join the handover in Metal1
    last = f["last_output"]
    column = nand["column"]
    for i, x in enumerate(nodes):
        kind = _nand_kind(f, i)
        west = i < last
        if kind == "source":
            source_straps(cell, x, pitch)
        elif kind == "output":
            contact("ndc", x, output_y)
            via1(x, output_y)
            top = drain_y + v if last > 1 else 0
            if i == last:
                via1(x, line_y, grow=None)
                top = max(top, line_y + VIA_WIDE)
            cell.box("m2", x - v, output_y - VIA_WIDE, x + v, top)
            contact("pdc", x, p_source_y)
            cell.box("m1", x - c, p_source_y - c - end, x + c, pitch)
        elif west:
            contact("pdc", x, drain_y)
            via1(x, drain_y, grow="y")
        else:
            contact("pdc", x, drain_y)
            cell.box("m1", x - c, line0, x + c, max(line1, drain_y + c + end))
        if west and i % 2 == 0:
            for y in column[1:]:
                contact("pdc", x, y)
            cell.box("m1", x - c, column[-1] - STRAP_END, x + c, pitch)
    if last > 1:
        # with an odd finger count node 0 is an output, whose Metal2 the bar must reach as well
        west_end = nodes[0] - v if f["nand_first"] == "output" else nodes[1] - VIA_WIDE
        cell.box("m2", west_end, drain_y - v, nodes[last] + v, drain_y + v)
    cell.box("m1", nodes[last] - VIA_WIDE, line0, f["handover"] + c, line1)

    # gate lanes and the input stacks, each Metal3 bar a port reachable from the Metal2 tracks
    ports = {}
    tracks_x = _tracks(f)
    for name, stack, bar_y, group in (("A", f["a_stack"], f["bar_a"], tracks_x[:8]), ("B", f["b_stack"], f["bar_b"], tracks_x[8:])):
        y = lanes[name]
        cell.box("m1", stack - VIA_WIDE, y - c, f["lane_ends"][name], y + c)
        via1(stack, y, grow=None)
        via2(stack, bar_y)
        low, high = min(y, bar_y) - VIA_WIDE, max(y, bar_y) + VIA_WIDE
        tall = max(high - low, 2 * tech.half_for_area(tech.METAL2_AREA, tech.METAL2_WIDTH // 2))
        cell.box("m2", stack - v, high - tall, stack + v, high)
        ports[name] = cell.box("m3", stack - VIA_WIDE, bar_y - v, group[-1] + VIA_WIDE, bar_y + v)

    # hand-over of the NAND2 output to the inverter's gate bar
    x = f["handover"]
    gap = inverter["gap"]
    cell.box("m1", x - c, min(gap - c - end, line0), x + c, max(gap + c + end, line1))
    cell.box("poly", x - POLY_PAD, gap - POLY_PAD, x + POLY_PAD, gap + POLY_PAD)
    contact("pc", x, gap)
    cell.box("poly", x - POLY_PAD, gap - g, f["inv_gates"][-1] + g, gap + g)

    # inverter fingers, drains to the output bus on the gate bar, sources to the rails
    n1, p0 = inverter["n_top"], inverter["p_bottom"]
    ny, py = inverter["n_drain"], inverter["p_drain"]
    for x0, taken in f["inv_groups"]:
        cell.box("ndiff", x0 - region, n0, x0 + taken * GATE_PITCH + region, n1)
        cell.box("pdiff", x0 - region, p0, x0 + taken * GATE_PITCH + region, p1)
    for x in f["inv_gates"]:
        cell.box("poly", x - g, n0 - tech.GATE_END, x + g, p1 + tech.GATE_END)
    for x, kind in f["inv_nodes"]:
        if kind == "source":
            source_straps(cell, x, pitch)
        else:
            contact("ndc", x, ny)
            contact("pdc", x, py)
            cell.box("m1", x - c, ny - c - end, x + c, py + c + end)
    drains = [x for x, kind in f["inv_nodes"] if kind == "drain"]
    jog = f["jog"]
    cell.box("m1", drains[0] - c, gap - c, jog + c, gap + c)
    cell.box("m1", jog - c, f["wl"][0], jog + c, gap + c)
    wl = cell.box("m1", jog - c, f["wl"][0], width, f["wl"][1])

    # supply straps in Metal2 join the rails of every row in the column
    vss_x, vdd_x = f["vss_strap"], f["vdd_strap"]
    cell.box("m2", vss_x - v, -VIA_WIDE, vss_x + v, pitch)
    cell.box("m2", vdd_x - v, 0, vdd_x + v, pitch)
    cell.box("via1", vss_x - v, -v, vss_x + v, v)
    cell.box("via1", vdd_x - v, pitch - v, vdd_x + v, pitch + v)
    ports.update({"WL": wl, "VDD": vdd, "VSS": vss})
    return cell, ports, f


def drawing(sizes=Sizes(), cell=sram6t.Sizes(), name="wldrv2"):
    row, ports, f = _row(sizes, cell)
    pitch = f["pitch"]
    pair = Drawing(name, f["width"], 2 * pitch)
    pair.add(row.boxes)
    pair.add(one.mirrored_y(pitch) for one in row.boxes)
    mirrored = {port: drawn.mirrored_y(pitch) for port, drawn in ports.items()}
    labelled = {"A0": ports["A"], "B0": ports["B"], "WL0": ports["WL"], "A1": mirrored["A"], "B1": mirrored["B"],
                "WL1": mirrored["WL"], "VDD": ports["VDD"], "VSS": ports["VSS"]}
    for port in PORTS:
        pair.port(port, labelled[port])
    return pair


def _tracks(f):
    return [f["track0"] + i * TRACK_PITCH for i in range(TRACKS)]


def track_x(sizes=Sizes(), cell=sram6t.Sizes()):
    """x of the sixteen predecode tracks: A lines 0 to 7, then B lines 0 to 7."""
    return _tracks(frame(sizes, cell))
