import dataclasses
import math

from .. import tech
from ..layout import Drawing
from . import diffusion, sram6t
from .wldrv2 import (CONTACT_IN, CONTACT_REGION, DRAIN_Y, EDGE, GATE_PITCH, HALF, LANE_PITCH, LEFT_TIE, POLY_PAD,
                     REACH, STRAP_END, TIE_HALF, TRACK_PITCH, VIA_HALF, VIA_PAD, VIA_WIDE, contact_box, share,
                     source_straps, tie_column)
from . import wldrv2

REGION = CONTACT_REGION // 2
GATE_HALF = tech.POLY_WIDTH // 2
M1_END = tech.METAL1_PAST_CONTACT
WELL_GAP = tech.NDIFF_TO_NWELL + tech.NWELL_AROUND_PDIFF

# supply straps and the seven address columns, one Metal2 track pitch apart from the left edge
VSS_STRAP = tech.METAL2_SPACE // 2 + tech.METAL2_WIDTH // 2
VDD_STRAP = VSS_STRAP + TRACK_PITCH
COLUMNS = [VDD_STRAP + (index + 1) * TRACK_PITCH for index in range(7)]
ENABLE_COLUMN = 6
# where an address row's outputs come down from Metal2 to reach the columns in Metal1
LANDING = COLUMNS[-1] + tech.METAL2_WIDTH // 2 + tech.METAL2_SPACE + VIA_HALF + tech.METAL_PAST_VIA
# an inverter's input contact, a poly space left of its first gate
INPUT_BACK = POLY_PAD + tech.POLY_SPACE + GATE_HALF - GATE_PITCH // 2
# first NAND4 node, a tie spacing past the tie column
UNIT_START = LEFT_TIE[1] + tech.FET_TO_TIE + REGION
# NAND4 inputs on its gates from the left, every second stack mirrored so that stacks share their ends
STACK_INPUTS = (1, 2, 3, 4, 4, 3, 2, 1)

# unit rows: the output run over the NAND4's n fingers, a space above the source straps with room for a via pad
SOURCE_TOP = EDGE + CONTACT_IN + STRAP_END
RUN_Y = SOURCE_TOP + tech.METAL1_SPACE + VIA_PAD
# NAND4 gap, bottom up: n-line, four lanes, p-line, each a lane pitch apart
LINE_OVER_N = HALF + M1_END - CONTACT_IN + HALF
GAP_LEVELS = 5
NAND_GAP = 2 * LINE_OVER_N + GAP_LEVELS * LANE_PITCH
# least fingers: the n output contact clears the run, the p supply strap clears the p-line, the inverter's drain
# contact sits on the run
NAND_LEAST_N = RUN_Y + VIA_PAD + tech.METAL1_SPACE + HALF + M1_END + CONTACT_IN - EDGE
NAND_LEAST_P = CONTACT_IN + STRAP_END - LINE_OVER_N + tech.METAL1_SPACE + HALF
DRIVER_LEAST_N = RUN_Y + CONTACT_IN - EDGE
# address rows: Metal2 levels of the stage's outputs, one track pitch below and above the gate bar
LEVEL = TRACK_PITCH
# the transmission gate's poly bars and their contacts need this much between n and p fingers
TG_GAP = tech.POLY_TO_ACTIVE + GATE_HALF + POLY_PAD + tech.POLY_SPACE + tech.POLY_TO_ACTIVE + tech.POLY_WIDTH
TG_LEAST = DRAIN_Y + CONTACT_IN - EDGE


@dataclasses.dataclass(frozen=True)
class Gate:
    """A folded gate: finger count and the n and p finger widths in nm."""

    count: int
    n: int
    p: int

    @property
    def wn(self):
        return self.count * self.n / 1000

    @property
    def wp(self):
        return self.count * self.p / 1000


def fold(total_n, total_p, n_most, p_most, least_n=CONTACT_REGION, least_p=CONTACT_REGION, down=False):
    """The leaf's folding within the most finger widths, or None where nothing fits."""
    if n_most < least_n or p_most < least_p:
        return None
    try:
        return Gate(*wldrv2.fold(total_n, total_p, lambda n, p: n <= n_most and p <= p_most, least_n, least_p,
                                 down))
    except ValueError:
        return None


@dataclasses.dataclass(frozen=True)
class Widths:
    """The drawn sizes of the gates below row 0, in nm of total width."""

    address_n: int
    address_p: int
    nand_n: int
    nand_p: int
    driver_n: int
    driver_p: int
    enable_n: int
    enable_p: int


def unit_row(widths, height):
    """The NAND4 and predecode driver of one line in a row of this height: the narrowest fold, or None."""
    best = None
    for pairs in range(1, 17):
        nand = Gate(2 * pairs, share(widths.nand_n, 2 * pairs, NAND_LEAST_N), share(widths.nand_p, 2 * pairs, NAND_LEAST_P))
        n_top = EDGE + nand.n
        p_bottom = height - EDGE - nand.p
        if p_bottom - n_top < NAND_GAP:
            continue
        low, high = n_top + tech.NDIFF_TO_NWELL, p_bottom - tech.NWELL_AROUND_PDIFF
        ideal = EDGE + tech.NDIFF_TO_NWELL + (height - 2 * EDGE - WELL_GAP) * widths.driver_n \
            // (widths.driver_n + widths.driver_p)
        well = tech.down(min(max(ideal, low), high))
        driver = fold(widths.driver_n, widths.driver_p, well - tech.NDIFF_TO_NWELL - EDGE,
                      height - EDGE - tech.NWELL_AROUND_PDIFF - well, DRIVER_LEAST_N)
        if driver is None:
            continue
        plan = _unit_places(nand, driver, height, well)
        if best is None or plan["width"] < best["width"]:
            best = plan
    return best


def _unit_places(nand, driver, height, well):
    gates = 4 * nand.count
    n_top = EDGE + nand.n
    line_n = n_top + LINE_OVER_N
    lanes = [line_n + level * LANE_PITCH for level in range(1, 5)]
    line_p = line_n + GAP_LEVELS * LANE_PITCH
    nodes = [UNIT_START + index * GATE_PITCH for index in range(gates + 1)]
    last_gate = nodes[-1] - GATE_PITCH // 2
    # the driver's input contact keeps a poly space from the pads of the last NAND4 gate
    join = tech.up(last_gate + 2 * POLY_PAD + tech.POLY_SPACE)
    start = max(join + POLY_PAD + tech.POLY_SPACE + GATE_HALF - GATE_PITCH // 2, nodes[-1] + CONTACT_REGION
                + tech.ACTIVE_SPACE)
    driver_nodes = [start + index * GATE_PITCH for index in range(driver.count + 1)]
    width = driver_nodes[-1] + REGION + tech.NWELL_AROUND_PDIFF
    return {"kind": "unit", "height": height, "well": well, "nand": nand, "driver": driver, "nodes": nodes,
            "line_n": line_n, "lanes": lanes, "line_p": line_p, "join": join, "driver_nodes": driver_nodes,
            "bar": well, "run": RUN_Y, "width": width,
            "reach": driver_nodes[-1] + REGION - LEFT_TIE[1]}


def address_row(widths, height, enable=False):
    """An address stage (two inverters and the transmission gate) or the EN stage (two inverters) in a row of
    this height, or None."""
    usable = height - 2 * EDGE - max(WELL_GAP, TG_GAP)
    well = tech.down(EDGE + tech.NDIFF_TO_NWELL + usable // 3)
    n_most = well - tech.NDIFF_TO_NWELL - EDGE
    p_most = height - EDGE - tech.NWELL_AROUND_PDIFF - well
    if usable <= 0 or well - LEVEL - VIA_WIDE < sram6t.RAIL_HALF + tech.METAL1_SPACE \
            or well + LEVEL + VIA_WIDE > height - sram6t.RAIL_HALF - tech.METAL1_SPACE:
        return None
    # the input inverter sets the pin's load, which the sizing holds to a most, so its fingers round down
    first = fold(widths.address_n, widths.address_p, n_most, p_most, down=True)
    second = fold(widths.enable_n if enable else widths.address_n, widths.enable_p if enable else widths.address_p,
                  n_most, p_most)
    gate = None if enable else fold(widths.address_n, widths.address_p, n_most, p_most, TG_LEAST, TG_LEAST)
    if first is None or second is None or (gate is None and not enable):
        return None
    if not enable and (height - 2 * EDGE - gate.n - gate.p) < TG_GAP:
        return None
    first_node = LANDING + VIA_WIDE + tech.METAL1_SPACE + HALF
    one = [first_node + index * GATE_PITCH for index in range(first.count + 1)]
    start = one[-1] + CONTACT_REGION + tech.ACTIVE_SPACE
    two = [start + index * GATE_PITCH for index in range(second.count + 1)]
    plan = {"kind": "enable" if enable else "address", "height": height, "well": well, "bar": well,
            "first": first, "second": second, "one": one, "two": two}
    end = two[-1] + REGION + tech.NWELL_AROUND_PDIFF
    if not enable:
        start = two[-1] + CONTACT_REGION + tech.ACTIVE_SPACE
        plan["gate"] = gate
        plan["three"] = [start + index * GATE_PITCH for index in range(gate.count + 1)]
        plan["vdd_tie"] = plan["three"][-1] + REGION + tech.POLY_TO_ACTIVE + POLY_PAD
        plan["vss_tie"] = plan["vdd_tie"] + 2 * POLY_PAD + tech.POLY_SPACE
        end = max(plan["three"][-1] + REGION + tech.NWELL_AROUND_PDIFF, plan["vss_tie"] + POLY_PAD)
    plan["width"] = end
    plan["reach"] = end - LEFT_TIE[1]
    return plan


def via1(cell, x, y, along="x"):
    """A via with its Metal1 pad, whose end caps lie along x or y."""
    wide, tall = (VIA_WIDE, VIA_PAD) if along == "x" else (VIA_PAD, VIA_WIDE)
    cell.box("via1", x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)
    cell.box("m1", x - wide, y - tall, x + wide, y + tall)


def _polycontact_box(cell, x, y, along="x"):
    cell.box("poly", x - POLY_PAD, y - POLY_PAD, x + POLY_PAD, y + POLY_PAD)
    contact_box(cell, "pc", x, y)
    end = HALF + M1_END
    if along == "x":
        cell.box("m1", x - end, y - HALF, x + end, y + HALF)
    else:
        cell.box("m1", x - HALF, y - end, x + HALF, y + end)


def _diffusion(cell, nodes, gate, height):
    cell.box("ndiff", nodes[0] - REGION, EDGE, nodes[-1] + REGION, EDGE + gate.n)
    cell.box("pdiff", nodes[0] - REGION, height - EDGE - gate.p, nodes[-1] + REGION, height - EDGE)


def _gates(nodes):
    return [(one + other) // 2 for one, other in zip(nodes, nodes[1:])]


def _gate_lines(cell, nodes, height):
    for x in _gates(nodes):
        cell.box("poly", x - GATE_HALF, EDGE - tech.GATE_END, x + GATE_HALF, height - EDGE + tech.GATE_END)


def _rails(cell, width, height, well):
    """Rails, the tie column under the supply straps, vias to the straps and the well of one row."""
    cell.box("nwell", 0, well, width, height + TIE_HALF + tech.NWELL_AROUND_NTIE)
    cell.box("m1", 0, -sram6t.RAIL_HALF, width, sram6t.RAIL_HALF)
    cell.box("m1", 0, height - sram6t.RAIL_HALF, width, height + sram6t.RAIL_HALF)
    tie_column(cell, *LEFT_TIE, height)
    for x, y in ((VSS_STRAP, 0), (VDD_STRAP, height)):
        cell.box("via1", x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)


def _sources_along(cell, x, gate, height):
    """A column of source contacts along the whole n and p finger, strapped to the rails, so that a wide finger's
    source does not hang on one contact at its end."""
    pitch = tech.CONTACT + tech.CONTACT_SPACE
    low, n_last = EDGE + CONTACT_IN, EDGE + gate.n - CONTACT_IN
    high, p_last = height - EDGE - CONTACT_IN, height - EDGE - gate.p + CONTACT_IN
    lows = list(range(low, n_last + 1, pitch))
    highs = list(range(high, p_last - 1, -pitch))
    for y in lows:
        contact_box(cell, "ndc", x, y)
    for y in highs:
        contact_box(cell, "pdc", x, y)
    cell.box("m1", x - HALF, 0, x + HALF, lows[-1] + STRAP_END)
    cell.box("m1", x - HALF, highs[-1] - STRAP_END, x + HALF, height)


def _inverter(cell, nodes, gate, height, drain_y=None, along=False):
    """Fingers of an inverter; sources to the rails, drains strapped n to p.

    Returns the drain x positions. The drains' n contacts sit at drain_y, or mid-finger. With `along`, every
    source takes contacts along its whole finger."""
    _diffusion(cell, nodes, gate, height)
    _gate_lines(cell, nodes, height)
    n_top, p_bottom = EDGE + gate.n, height - EDGE - gate.p
    low = drain_y or max(DRAIN_Y, tech.down((EDGE + n_top) // 2))
    high = min(height - DRAIN_Y, tech.down((p_bottom + height - EDGE) // 2))
    drains = []
    for index, x in enumerate(nodes):
        if index % 2 == 0:
            if along:
                _sources_along(cell, x, gate, height)
            else:
                source_straps(cell, x, height)
            continue
        contact_box(cell, "ndc", x, low)
        contact_box(cell, "pdc", x, high)
        cell.box("m1", x - HALF, low - STRAP_END, x + HALF, high + STRAP_END)
        drains.append(x)
    return drains


def address_cell(plan, width, name="row"):
    """An address or EN row in its own coordinates, VSS at the bottom. Returns the cell, the pin's box and the
    levels at which the outputs reach the landing."""
    height, bar = plan["height"], plan["bar"]
    low, high = bar - LEVEL, bar + LEVEL
    cell = Drawing(name, width, height)
    _rails(cell, width, height, plan["well"])

    # first inverter and the pin on its input
    one, two = plan["one"], plan["two"]
    first_in, second_in = one[0] - INPUT_BACK, two[0] - INPUT_BACK
    for nodes, x in ((one, first_in), (two, second_in)):
        cell.box("poly", x - POLY_PAD, bar - GATE_HALF, _gates(nodes)[-1] + GATE_HALF, bar + GATE_HALF)
        _polycontact_box(cell, x, bar)
    first = _inverter(cell, one, plan["first"], height, along=True)
    second = _inverter(cell, two, plan["second"], height, along=True)
    pin = cell.box("m1", 0, bar - HALF, first_in + HALF + M1_END, bar + HALF)
    cell.box("m1", first[0] - HALF, bar - HALF, second_in + HALF + M1_END, bar + HALF)
    cell.box("m1", second[0] - HALF, bar - HALF, second[-1] + HALF, bar + HALF)

    # true output: down the second inverter's first drain to the low level, then in Metal2 to the landing
    cell.box("m1", second[0] - HALF, low - VIA_WIDE, second[0] + HALF, bar)
    via1(cell, second[0], low, along="y")
    cell.box("m2", LANDING - VIA_WIDE, low - VIA_HALF, second[0] + VIA_WIDE, low + VIA_HALF)
    via1(cell, LANDING, low)
    outputs = {"t": low}
    if plan["kind"] == "address":
        ab, c = _transmission_gate(cell, plan, height)
        via1(cell, first[-1], bar)
        cell.box("m2", first[-1] - VIA_WIDE, bar - VIA_HALF, ab[-1] + VIA_WIDE, bar + VIA_HALF)
        for x in ab:
            via1(cell, x, bar, along="y")
        for x in c:
            via1(cell, x, high, along="y")
        cell.box("m2", LANDING - VIA_WIDE, high - VIA_HALF, c[-1] + VIA_WIDE, high + VIA_HALF)
        via1(cell, LANDING, high)
        outputs["c"] = high
    return cell, pin, outputs


def _transmission_gate(cell, plan, height):
    """The always-on transmission gate: n gates on a bar tied to VDD, p gates on a bar tied to VSS, every node
    strapped n to p. Returns the x of the nodes on the first inverter's side (ab) and on the output's (c)."""
    nodes, gate = plan["three"], plan["gate"]
    n_top, p_bottom = EDGE + gate.n, height - EDGE - gate.p
    _diffusion(cell, nodes, gate, height)
    n_bar = n_top + tech.POLY_TO_ACTIVE + GATE_HALF
    p_bar = p_bottom - tech.POLY_TO_ACTIVE - GATE_HALF
    gates = _gates(nodes)
    for x in gates:
        cell.box("poly", x - GATE_HALF, EDGE - tech.GATE_END, x + GATE_HALF, n_bar + GATE_HALF)
        cell.box("poly", x - GATE_HALF, p_bar - GATE_HALF, x + GATE_HALF, height - EDGE + tech.GATE_END)
    vdd, vss = plan["vdd_tie"], plan["vss_tie"]
    cell.box("poly", gates[0] - GATE_HALF, n_bar - GATE_HALF, vdd + POLY_PAD, n_bar + GATE_HALF)
    cell.box("poly", gates[0] - GATE_HALF, p_bar - GATE_HALF, vss + POLY_PAD, p_bar + GATE_HALF)
    _polycontact_box(cell, vdd, n_bar, along="y")
    _polycontact_box(cell, vss, p_bar, along="y")
    cell.box("m1", vdd - HALF, n_bar - HALF - M1_END, vdd + HALF, height)
    cell.box("m1", vss - HALF, 0, vss + HALF, p_bar + HALF + M1_END)
    low, high = n_top - CONTACT_IN, p_bottom + CONTACT_IN
    for x in nodes:
        contact_box(cell, "ndc", x, low)
        contact_box(cell, "pdc", x, high)
        cell.box("m1", x - HALF, low - STRAP_END, x + HALF, high + STRAP_END)
    return nodes[0::2], nodes[1::2]


def unit_cell(plan, width, taps, track, name="row"):
    """A predecode line's NAND4 and driver in its own coordinates, VSS at the bottom. `taps` gives the x at which
    each input's lane meets its column (inputs 1 to 4), `track` the x of the line's track."""
    height = plan["height"]
    cell = Drawing(name, width, height)
    _rails(cell, width, height, plan["well"])
    nand, nodes = plan["nand"], plan["nodes"]
    line_n, line_p, lanes, join, bar = plan["line_n"], plan["line_p"], plan["lanes"], plan["join"], plan["bar"]
    n_top, p_bottom = EDGE + nand.n, height - EDGE - nand.p

    # NAND4: stacks of a1 a2 a3 a4 | a4 a3 a2 a1, every p finger between VDD and the output
    _diffusion(cell, nodes, nand, height)
    _gate_lines(cell, nodes, height)
    spans = {}
    for index, x in enumerate(_gates(nodes)):
        which = STACK_INPUTS[index % 8]
        _polycontact_box(cell, x, lanes[which - 1])
        low, high = spans.get(which, (x, x))
        spans[which] = (min(low, x), max(high, x))
    # supply nodes take contacts up the finger to a space below the n-line, and down it to a space above the p-line
    pitch = tech.CONTACT + tech.CONTACT_SPACE
    n_last = min(n_top - CONTACT_IN, line_n - HALF - tech.METAL1_SPACE - STRAP_END)
    p_last = max(p_bottom + CONTACT_IN, line_p + HALF + tech.METAL1_SPACE + STRAP_END)
    lows = list(range(EDGE + CONTACT_IN, n_last + 1, pitch))
    highs = list(range(height - EDGE - CONTACT_IN, p_last - 1, -pitch))
    for index, x in enumerate(nodes):
        if index % 8 == 0:
            for y in lows:
                contact_box(cell, "ndc", x, y)
            cell.box("m1", x - HALF, 0, x + HALF, lows[-1] + STRAP_END)
        elif index % 8 == 4:
            contact_box(cell, "ndc", x, n_top - CONTACT_IN)
            cell.box("m1", x - HALF, n_top - CONTACT_IN - STRAP_END, x + HALF, line_n + HALF)
        if index % 2 == 0:
            for y in highs:
                contact_box(cell, "pdc", x, y)
            cell.box("m1", x - HALF, highs[-1] - STRAP_END, x + HALF, height)
        else:
            y = p_bottom + CONTACT_IN
            contact_box(cell, "pdc", x, y)
            cell.box("m1", x - HALF, line_p - HALF, x + HALF, y + STRAP_END)
    cell.box("m1", nodes[4] - HALF, line_n - HALF, join + HALF, line_n + HALF)
    cell.box("m1", nodes[1] - HALF, line_p - HALF, join + HALF, line_p + HALF)
    cell.box("m1", join - HALF, min(line_n, bar) - HALF, join + HALF, max(line_p, bar) + HALF)
    for which, y in enumerate(lanes, start=1):
        low, high = spans[which]
        cell.box("m1", min(taps[which] - VIA_WIDE, low - HALF - M1_END), y - HALF,
                 max(taps[which] + VIA_WIDE, high + HALF + M1_END), y + HALF)
        via1(cell, taps[which], y)

    # driver: gate bar from the join, drains on the run, which carries the line to its track
    driver_nodes = plan["driver_nodes"]
    cell.box("poly", join - POLY_PAD, bar - GATE_HALF, _gates(driver_nodes)[-1] + GATE_HALF, bar + GATE_HALF)
    _polycontact_box(cell, join, bar, along="y")
    drains = _inverter(cell, driver_nodes, plan["driver"], height, drain_y=RUN_Y)
    run = plan["run"]
    if track > driver_nodes[0]:
        cell.box("m1", min(track, drains[0]) - VIA_WIDE, run - VIA_PAD, max(track, drains[-1]) + VIA_WIDE,
                 run + VIA_PAD)
        via1(cell, track, run)
    else:
        cell.box("m1", drains[0] - VIA_WIDE, run - VIA_PAD, drains[-1] + VIA_WIDE, run + VIA_PAD)
        # a track west of the driver is reached in Metal2, which leaves the NAND4's n fingers free for contacts
        via1(cell, drains[0], run)
        cell.box("m2", track - VIA_HALF, run - VIA_HALF, drains[0] + VIA_WIDE, run + VIA_HALF)
    return cell


def _inverter_junctions(nodes, gate, names, drain, rails=("vss", "vdd")):
    """Junctions of an inverter's n and p strips, its even nodes on the rails and its odd nodes on the drain net."""
    devices = len(nodes) - 1
    return [diffusion.strip(nodes, [rail if index % 2 == 0 else drain for index in range(len(nodes))],
                            [(name, drain)] * devices, REGION, tech.POLY_WIDTH, width)
            for name, rail, width in zip(names, rails, (gate.n, gate.p))]


def unit_junctions(plan):
    """Drain and source areas and perimeters of a predecode line's devices as drawn, by instance name without
    its X."""
    nand, nodes = plan["nand"], plan["nodes"]
    inputs = [STACK_INPUTS[index % 8] for index in range(len(nodes) - 1)]

    def n_net(index):
        beside = set(inputs[max(index - 1, 0):index + 1])
        return "vss" if beside == {1} else "z" if beside == {4} else f"m{min(beside)}_{index // 4}"

    n_devices = [(f"N{pin}_{index // 4}", "z" if pin == 4 else f"m{pin}_{index // 4}")
                 for index, pin in enumerate(inputs)]
    p_nets = ["vdd" if index % 2 == 0 else "z" for index in range(len(nodes))]
    strips = [diffusion.strip(nodes, [n_net(index) for index in range(len(nodes))], n_devices, REGION,
                              tech.POLY_WIDTH, nand.n),
              diffusion.strip(nodes, p_nets, [(f"P{pin}", "z") for pin in inputs], REGION, tech.POLY_WIDTH,
                              nand.p)]
    strips += _inverter_junctions(plan["driver_nodes"], plan["driver"], ("ND", "PD"), "y")
    return diffusion.merged(*strips)


def address_junctions(plan):
    """Drain and source areas and perimeters of an address or EN stage's devices as drawn, by instance name
    without its X."""
    first, second = ("ab", "t") if plan["kind"] == "address" else ("e", "y")
    strips = _inverter_junctions(plan["one"], plan["first"], ("N1", "P1"), first)
    strips += _inverter_junctions(plan["two"], plan["second"], ("N2", "P2"), second)
    if plan["kind"] == "address":
        # transmission gate: every even node on ab, every odd one on c, in both strips
        strips += _inverter_junctions(plan["three"], plan["gate"], ("NT", "PT"), "c", rails=("ab", "ab"))
    return diffusion.merged(*strips)
