from pathlib import Path

from .. import layout, tech
from ..layout import Drawing
from ..render import render
from . import sram6t

NAME = "slice16"
PERIPHERY = "slice16_periphery"
ROWS = 8
COLUMNS = 16
PORTS = [f"WL{row}" for row in range(ROWS)] + [f"D{column}" for column in range(COLUMNS)] + \
        [f"Q{column}" for column in range(COLUMNS)] + ["PCB", "WE", "SAE", "VDD", "VSS"]

# drawn widths in nm by device group, which the schematic repeats
WIDTHS = {"precharge": 500, "equaliser": 300, "data_n": 300, "data_p": 600, "write": 1000, "isolation": 500,
          "latch_p": 300, "latch_n": 500, "tail": 1000, "output_n": 300, "output_p": 600}
LENGTH = 130

HALF = tech.CONTACT // 2
REGION = tech.CONTACT + 2 * tech.ACTIVE_AROUND_CONTACT
GATE = LENGTH // 2
STRAP_END = HALF + tech.METAL1_PAST_CONTACT
POLY_PAD = HALF + tech.POLY_AROUND_CONTACT
VIA_HALF = tech.VIA // 2
VIA_PAST = VIA_HALF + tech.METAL_PAST_VIA
# a via's Metal1 pad at the least area, narrow across and tall along
PAD_HALF = VIA_HALF + tech.METAL_AROUND_VIA
PAD_TALL = tech.half_for_area(tech.METAL1_AREA, PAD_HALF)
RAIL_HALF = sram6t.RAIL_HALF
# from a rail's centre to the nearest device active, past the tie and its implant
RAIL_TO_FET = RAIL_HALF + tech.FET_TO_TIE
PC_OVER_ACTIVE = tech.POLY_CONTACT_TO_ACTIVE + HALF
# an inverter's input pad sits this far from both strips, so it keeps a Metal1 space from the source straps'
# ends beside it
INPUT_GAP = 380
CONTACT_PITCH = tech.CONTACT + tech.CONTACT_SPACE
SPARE = 30
# the columns reuse the bit cell's x: bitlines, latch nodes and gates, and the middle
CELL = sram6t.frame()
PITCH = CELL["width"]
ROW = CELL["height"]
# the columns start this far in, so the periphery's wells enclose its outer p strips inside the outline
WEST = 210
ARRAY_END = WEST + COLUMNS * PITCH
# supply straps of the east column in Metal2, kept under the 0.39 um of the wide-metal rules
STRAP_WIDTH = 380
STRAP_SPACE = tech.METAL2_WIDE_SPACE


def mirror(x):
    return PITCH - x


def columns():
    """Column-local x of every node, gate and track in nm."""
    bl, middle = CELL["bl"], CELL["middle"]
    to_gate = HALF + tech.CONTACT_TO_GATE + GATE
    x = {"bl": bl, "blb": mirror(bl), "middle": middle}

    # write stacks: WE beside the bitline contact, the data gate beside the VSS contact
    x["we"] = bl + to_gate
    x["db"] = middle - to_gate
    x["d"] = mirror(x["db"])
    x["we_b"] = mirror(x["we"])

    # precharge gates midway between the bitline and VDD contacts; the left one also gates the equaliser
    x["precharge"] = tech.down((bl + middle) // 2)
    x["precharge_b"] = mirror(x["precharge"])

    # sense amplifier, placed as the bit cell: isolation gates, latch nodes and gates
    x["sae"] = CELL["ax_gate"]
    x["sae_b"] = mirror(x["sae"])
    x["s"] = CELL["q"]
    x["sb"] = mirror(x["s"])
    x["sb_gate"] = CELL["inv_gate"]
    x["s_gate"] = mirror(x["sb_gate"])

    # S and SB leave the latch in Metal2 450 nm outside the data tracks, which run over the data gates
    x["s_track"] = x["db"] - 450
    x["sb_track"] = mirror(x["s_track"])

    # output and dummy inverters under the S and SB tracks, drains a Metal1 space outside the input pads
    drain = PAD_HALF + tech.METAL1_SPACE + HALF + 10
    x["dummy"] = x["s_track"] - drain
    x["q"] = x["sb_track"] + drain
    x["out_source"] = x["s_track"] + to_gate
    x["out_source_b"] = mirror(x["out_source"])

    # data inverter: its drain under the DB track, its gate on the D track
    x["data_source"] = x["d"] + to_gate

    # tail: one finger across the middle, its contacts in a row
    x["tail"] = (middle - WIDTHS["tail"] // 2, middle + WIDTHS["tail"] // 2)
    x["tail_contacts"] = [middle - CONTACT_PITCH, middle, middle + CONTACT_PITCH]
    return x


def frame():
    """Absolute y of every rail, strip, lane and track in nm, from the south edge up to the array."""
    y = {}
    w = WIDTHS

    # data inverter, between the bottom VSS rail and the first VDD rail
    y["vss_data"] = RAIL_HALF
    y["data_n"] = (y["vss_data"] + RAIL_TO_FET, y["vss_data"] + RAIL_TO_FET + w["data_n"])
    y["data_in"] = y["data_n"][1] + INPUT_GAP
    y["data_p"] = (y["data_in"] + INPUT_GAP, y["data_in"] + INPUT_GAP + w["data_p"])
    y["vdd_output"] = y["data_p"][1] + RAIL_TO_FET

    # output and dummy inverters, p strip below and n strip above
    y["output_p"] = (y["vdd_output"] + RAIL_TO_FET, y["vdd_output"] + RAIL_TO_FET + w["output_p"])
    y["output_in"] = y["output_p"][1] + INPUT_GAP
    y["output_n"] = (y["output_in"] + INPUT_GAP, y["output_in"] + INPUT_GAP + w["output_n"])
    y["vss_sense"] = y["output_n"][1] + RAIL_TO_FET

    # tail: VSS contacts, the SAE gate and line, T contacts, each a Metal1 space from the line
    spacing = HALF + tech.METAL1_SPACE + tech.METAL1_WIDTH // 2
    tail_bottom = y["vss_sense"] + RAIL_TO_FET
    y["tail_vss"] = tail_bottom + tech.ACTIVE_AROUND_CONTACT + HALF
    y["sae"] = y["tail_vss"] + spacing
    y["tail_t"] = y["sae"] + spacing
    y["tail"] = (tail_bottom, y["tail_t"] + HALF + tech.ACTIVE_AROUND_CONTACT)

    # latch n strip clear of the tail by the gate end and the poly-to-active space
    latch = y["tail"][1] + tech.GATE_END + tech.POLY_TO_ACTIVE + SPARE
    y["latch_n"] = (latch, latch + w["latch_n"])
    y["track_s"] = y["latch_n"][1] + PC_OVER_ACTIVE
    y["track_sb"] = y["track_s"] + STRAP_END + tech.METAL1_SPACE + HALF + SPARE
    # 60 nm more than the contact rule keeps the SB gate pad a Metal1 space from the VDD contact's metal
    y["sense_p"] = y["track_sb"] + PC_OVER_ACTIVE + 60
    y["sense_top"] = y["sense_p"] + max(w["isolation"], w["latch_p"])
    y["sense_contact"] = y["sense_p"] + REGION // 2
    y["vdd_sense"] = y["sense_top"] + RAIL_TO_FET

    # equaliser and precharge strips above the VDD rail, the precharge strip past the end of its right gate
    y["equaliser"] = (y["vdd_sense"] + RAIL_TO_FET, y["vdd_sense"] + RAIL_TO_FET + w["equaliser"])
    precharge = y["equaliser"][1] + tech.GATE_END + tech.POLY_TO_ACTIVE + SPARE
    y["precharge"] = (precharge, precharge + w["precharge"])

    # control lanes: PCB, WE, then the data gates' pads under the write strip
    y["pcb"] = y["precharge"][1] + PC_OVER_ACTIVE
    y["we"] = y["pcb"] + 2 * POLY_PAD + tech.POLY_SPACE
    y["data_gates"] = y["we"] + HALF + tech.METAL1_SPACE + PAD_TALL + 25
    # the write strip's lowest contact metal keeps a Metal1 space from the data gates' pads
    bottom = y["data_gates"] + PAD_TALL + tech.METAL1_SPACE - tech.ACTIVE_AROUND_CONTACT + tech.METAL1_PAST_CONTACT + 25
    y["write"] = (bottom, bottom + w["write"])
    y["write_contacts"] = [y["write"][1] - tech.ACTIVE_AROUND_CONTACT - HALF - i * CONTACT_PITCH for i in range(3)]
    y["array"] = y["write"][1] + RAIL_TO_FET
    y["height"] = y["array"] + ROWS * ROW

    y["nwell_sense"] = (y["sense_p"] - tech.NWELL_AROUND_PDIFF, y["precharge"][1] + tech.NWELL_AROUND_PDIFF)
    y["nwell_output"] = (y["data_p"][0] - tech.NWELL_AROUND_PDIFF, y["output_p"][1] + tech.NWELL_AROUND_PDIFF)
    return y


def rails():
    """(net, y) of every rail that the east straps join, the array's among them."""
    y = frame()
    found = [("VSS", y["vss_data"]), ("VDD", y["vdd_output"]), ("VSS", y["vss_sense"]), ("VDD", y["vdd_sense"])]
    found += [("VSS" if row % 2 == 0 else "VDD", y["array"] + row * ROW) for row in range(ROWS + 1)]
    return found


def straps():
    """x spans of the VSS and VDD straps east of the array."""
    vss = ARRAY_END + 200
    vdd = vss + STRAP_WIDTH + STRAP_SPACE
    return {"VSS": (vss, vss + STRAP_WIDTH), "VDD": (vdd, vdd + STRAP_WIDTH)}


def width():
    return straps()["VDD"][1] + 200


def netlist():
    return render("slice16.spice.j2", name=NAME, ports=PORTS, rows=ROWS, columns=COLUMNS, w=WIDTHS, l=LENGTH)


class Column:
    """Drawing helpers at one column's offset."""

    def __init__(self, cell, offset):
        self.cell = cell
        self.offset = offset

    def box(self, layer, x1, y1, x2, y2):
        return self.cell.box(layer, x1 + self.offset, y1, x2 + self.offset, y2)

    def contact(self, layer, x, y):
        self.box(layer, x - HALF, y - HALF, x + HALF, y + HALF)

    def via(self, x, y, grow="y"):
        """A via1 with its Metal1 pad, grown along x or y to the least area."""
        if grow == "x":
            wide, tall = VIA_PAST, tech.half_for_area(tech.METAL1_AREA, VIA_PAST)
        else:
            wide, tall = PAD_HALF, PAD_TALL
        self.box("via1", x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)
        self.box("m1", x - wide, y - tall, x + wide, y + tall)

    def gate(self, x, y1, y2):
        self.box("poly", x - GATE, y1, x + GATE, y2)

    def poly_contact(self, x, y):
        self.box("poly", x - POLY_PAD, y - POLY_PAD, x + POLY_PAD, y + POLY_PAD)
        self.contact("pc", x, y)

    def strap(self, x, y1, y2):
        """Metal1 from contact centre y1 to y2, past the contact at the y1 end."""
        low, high = (y1 - STRAP_END, y2) if y2 > y1 else (y2, y1 + STRAP_END)
        self.box("m1", x - HALF, low, x + HALF, high)

    def track(self, x, y1, y2):
        """Metal2 between two vias, past each by the via's margin."""
        self.box("m2", x - VIA_HALF, min(y1, y2) - VIA_PAST, x + VIA_HALF, max(y1, y2) + VIA_PAST)


def _column(cell, offset):
    x, y = columns(), frame()
    col = Column(cell, offset)
    end = tech.GATE_END

    # data inverter
    n, p = y["data_n"], y["data_p"]
    cn, cp = (n[0] + n[1]) // 2, (p[0] + p[1]) // 2
    for layer, (low, high) in (("ndiff", n), ("pdiff", p)):
        col.box(layer, x["db"] - REGION // 2, low, x["data_source"] + REGION // 2, high)
    col.gate(x["d"], n[0] - end, p[1] + end)
    col.poly_contact(x["d"], y["data_in"])
    col.via(x["d"], y["data_in"])
    col.contact("ndc", x["db"], cn)
    col.contact("pdc", x["db"], cp)
    col.strap(x["db"], cn, cp + STRAP_END)
    col.via(x["db"], y["data_in"])
    col.contact("ndc", x["data_source"], cn)
    col.strap(x["data_source"], cn, y["vss_data"])
    col.contact("pdc", x["data_source"], cp)
    col.strap(x["data_source"], cp, y["vdd_output"])

    # output and dummy inverters
    p, n = y["output_p"], y["output_n"]
    cp, cn = (p[0] + p[1]) // 2, (n[0] + n[1]) // 2
    for layer, (low, high) in (("pdiff", p), ("ndiff", n)):
        col.box(layer, x["dummy"] - REGION // 2, low, x["q"] + REGION // 2, high)
    for gate in (x["s_track"], x["sb_track"]):
        col.gate(gate, p[0] - end, n[1] + end)
        col.poly_contact(gate, y["output_in"])
        col.via(gate, y["output_in"])
    for drain in (x["dummy"], x["q"]):
        col.contact("pdc", drain, cp)
        col.contact("ndc", drain, cn)
        col.strap(drain, cp, cn + STRAP_END)
    col.via(x["q"], cp)
    col.box("m2", x["q"] - VIA_HALF, 0, x["q"] + VIA_HALF, cp + VIA_PAST)
    for source in (x["out_source"], x["out_source_b"]):
        col.contact("pdc", source, cp)
        col.strap(source, cp, y["vdd_output"])
        col.contact("ndc", source, cn)
        col.strap(source, cn, y["vss_sense"])

    # tail, one finger under the SAE line
    low, high = x["tail"]
    col.box("ndiff", low, y["tail"][0], high, y["tail"][1])
    first, last = x["tail_contacts"][0], x["tail_contacts"][-1]
    for row in (y["tail_vss"], y["tail_t"]):
        for at in x["tail_contacts"]:
            col.contact("ndc", at, row)
        col.box("m1", first - STRAP_END, row - HALF, last + STRAP_END, row + HALF)
    col.box("m1", x["middle"] - HALF, y["vss_sense"], x["middle"] + HALF, y["tail_vss"])

    # latch n strip: S, T and SB, T strapped down to the tail
    n = y["latch_n"]
    cn = (n[0] + n[1]) // 2
    col.box("ndiff", x["s"] - REGION // 2, n[0], x["sb"] + REGION // 2, n[1])
    for at in (x["s"], x["middle"], x["sb"]):
        col.contact("ndc", at, cn)
    col.box("m1", x["middle"] - HALF, y["tail_t"], x["middle"] + HALF, cn + STRAP_END)

    # sense p strip: isolation devices at their own width beside the latch pair
    base, cp = y["sense_p"], y["sense_contact"]
    wide, narrow = base + WIDTHS["isolation"], base + WIDTHS["latch_p"]
    col.box("pdiff", tech.ACTIVE_SPACE // 2, base, x["s"] + REGION // 2, wide)
    col.box("pdiff", x["s"] - REGION // 2, base, x["sb"] + REGION // 2, narrow)
    col.box("pdiff", x["sb"] - REGION // 2, base, PITCH - tech.ACTIVE_SPACE // 2, wide)
    for at in (x["bl"], x["s"], x["middle"], x["sb"], x["blb"]):
        col.contact("pdc", at, cp)
    for at in (x["bl"], x["blb"]):
        col.via(at, cp, grow="x")
    # the VDD contact's metal widens sideways, so it stays low and clear of the SB gate pad
    col.box("m1", x["middle"] - STRAP_END, cp - HALF, x["middle"] + STRAP_END, cp + HALF)
    col.box("m1", x["middle"] - HALF, cp - HALF, x["middle"] + HALF, y["vdd_sense"])

    # latch gates through both strips; isolation gates down to the SAE line
    for gate in (x["sb_gate"], x["s_gate"]):
        col.gate(gate, n[0] - end, narrow + end)
    for gate in (x["sae"], x["sae_b"]):
        col.gate(gate, y["sae"], wide + end)
        col.poly_contact(gate, y["sae"])

    # cross-coupling: S to the S gate, SB gate to SB, each track leaving on Metal2
    for at in (x["s"], x["sb"]):
        col.strap(at, cn, cp + STRAP_END)
    ts, tsb = y["track_s"], y["track_sb"]
    col.box("m1", x["s_track"] - VIA_PAST, ts - HALF, x["s_gate"] + HALF, ts + HALF)
    col.box("m1", x["sb_gate"] - HALF, tsb - HALF, x["sb_track"] + VIA_PAST, tsb + HALF)
    for gate, at in ((x["s_gate"], ts), (x["sb_gate"], tsb)):
        col.poly_contact(gate, at)
        col.box("m1", gate - HALF, at - STRAP_END, gate + HALF, at + STRAP_END)
    col.via(x["s_track"], ts, grow="x")
    col.via(x["sb_track"], tsb, grow="x")

    # equaliser, under the precharge strip and gated by the left precharge gate
    e, pre = y["equaliser"], y["precharge"]
    ce, cpre = (e[0] + e[1]) // 2, (pre[0] + pre[1]) // 2
    col.box("pdiff", tech.ACTIVE_SPACE // 2, e[0], PITCH - tech.ACTIVE_SPACE // 2, e[1])
    col.box("pdiff", tech.ACTIVE_SPACE // 2, pre[0], PITCH - tech.ACTIVE_SPACE // 2, pre[1])
    for row in (ce, cpre):
        for at in (x["bl"], x["blb"]):
            col.contact("pdc", at, row)
            col.via(at, row, grow="x")
    col.contact("pdc", x["middle"], cpre)
    col.strap(x["middle"], cpre, y["vdd_sense"])
    col.gate(x["precharge"], e[0] - end, y["pcb"])
    col.gate(x["precharge_b"], pre[0] - end, y["pcb"])
    for gate in (x["precharge"], x["precharge_b"]):
        col.poly_contact(gate, y["pcb"])

    # write strip under the array's VSS rail, data gates to their pads and tracks, WE gates to the WE line
    w = y["write"]
    col.box("ndiff", tech.ACTIVE_SPACE // 2, w[0], PITCH - tech.ACTIVE_SPACE // 2, w[1])
    contacts = y["write_contacts"]
    for at in (x["bl"], x["middle"], x["blb"]):
        for row in contacts:
            col.contact("ndc", at, row)
    for at in (x["bl"], x["blb"]):
        col.box("m1", at - PAD_HALF, contacts[-1] - VIA_PAST, at + PAD_HALF, contacts[0] + VIA_PAST)
        # vias on every other contact keep the via space
        for row in contacts[::2]:
            col.box("via1", at - VIA_HALF, row - VIA_HALF, at + VIA_HALF, row + VIA_HALF)
    col.strap(x["middle"], contacts[-1], y["array"])
    for gate in (x["db"], x["d"]):
        col.gate(gate, y["data_gates"], w[1] + end)
        col.poly_contact(gate, y["data_gates"])
        col.via(gate, y["data_gates"])
    for gate in (x["we"], x["we_b"]):
        col.gate(gate, y["we"], w[1] + end)
        col.poly_contact(gate, y["we"])

    # Metal2: bitlines on from the array, data tracks and latch outputs
    for at in (x["bl"], x["blb"]):
        col.box("m2", at - VIA_HALF, cp - VIA_PAST, at + VIA_HALF, y["array"])
    col.box("m2", x["d"] - VIA_HALF, 0, x["d"] + VIA_HALF, y["data_gates"] + VIA_PAST)
    col.track(x["db"], y["data_in"], y["data_gates"])
    col.track(x["s_track"], y["output_in"], ts)
    col.track(x["sb_track"], y["output_in"], tsb)


def drawing():
    """Everything of the slice but the placed bit cells: the column periphery, its lines and rails, and the straps
    that join every rail, the array's too."""
    y = frame()
    cell = Drawing(PERIPHERY, width(), y["height"])
    x = columns()
    joined = straps()

    # wells and control lines across every column, and the wordlines out to the west edge
    edge = tech.ACTIVE_SPACE // 2 - tech.NWELL_AROUND_PDIFF
    for low, high in (y["nwell_sense"], y["nwell_output"]):
        cell.box("nwell", WEST + edge, low, ARRAY_END - edge, high)
    for name in ("pcb", "we", "sae"):
        cell.box("m1", 0, y[name] - HALF, ARRAY_END, y[name] + HALF)
    first, last = WEST + x["sae"] - POLY_PAD, ARRAY_END - PITCH + x["sae_b"] + POLY_PAD
    cell.box("poly", first, y["sae"] - GATE, last, y["sae"] + GATE)
    for row in range(ROWS):
        wl = wordline(row)
        cell.box("m1", 0, wl - tech.METAL1_WIDTH // 2, WEST, wl + tech.METAL1_WIDTH // 2)

    # rails with their ties, each run east to its strap
    pitch = tech.CONTACT + tech.CONTACT_SPACE
    for net, at in rails():
        end = joined[net][1]
        if at >= y["array"]:
            # the bit cells draw their own rails and ties, which only need the run east
            cell.box("m1", ARRAY_END - 100, at - RAIL_HALF, end, at + RAIL_HALF)
        else:
            if net == "VSS":
                low, high, layer, contact = WEST, ARRAY_END, "psd", "psc"
            else:
                low, high = WEST + edge + tech.NWELL_AROUND_NTIE, ARRAY_END - edge - tech.NWELL_AROUND_NTIE
                layer, contact = "nsd", "nsc"
            cell.box(layer, low, at - RAIL_HALF, high, at + RAIL_HALF)
            for cx in range(low + pitch // 2, high - pitch // 2 + 1, pitch):
                cell.box(contact, cx - HALF, at - HALF, cx + HALF, at + HALF)
            cell.box("m1", 0, at - RAIL_HALF, end, at + RAIL_HALF)
        low, high = joined[net]
        centre = (low + high) // 2
        cell.box("via1", centre - VIA_HALF, at - VIA_HALF, centre + VIA_HALF, at + VIA_HALF)

    # straps from the lowest to the highest rail of their net
    for net, (low, high) in joined.items():
        ys = [at for name, at in rails() if name == net]
        cell.box("m2", low, min(ys) - RAIL_HALF, high, max(ys) + RAIL_HALF)

    for column in range(COLUMNS):
        _column(cell, WEST + column * PITCH)
    return cell


def places():
    """(x, y, upside down) of each bit cell's abutment box's lower left, row by row."""
    base = frame()["array"]
    return [(WEST + column * PITCH, base + row * ROW, row % 2 == 1) for row in range(ROWS) for column in range(COLUMNS)]


def wordline(row):
    """y of a row's wordline centre."""
    wl = (CELL["wl"][0] + CELL["wl"][1]) // 2
    return frame()["array"] + row * ROW + (ROW - wl if row % 2 else wl)


def labels():
    """{port: (layer, x, y)} on a shape of that net in the top cell's coordinates."""
    y, x = frame(), columns()
    found = {}
    for row in range(ROWS):
        found[f"WL{row}"] = ("m1", 100, wordline(row))
    for column in range(COLUMNS):
        found[f"D{column}"] = ("m2", WEST + column * PITCH + x["d"], 100)
        found[f"Q{column}"] = ("m2", WEST + column * PITCH + x["q"], 100)
    for name in ("PCB", "WE", "SAE"):
        found[name] = ("m1", 100, y[name.lower()])
    for net, (low, high) in straps().items():
        found[net] = ("m2", (low + high) // 2, y["array"])
    return found


def write(build):
    """Draw the periphery, place the built sram6t over it and write build/gds/slice16.gds."""
    import klayout.db as db

    build = Path(build)
    made = db.Layout()
    made.dbu = 0.001
    top = made.create_cell(NAME)
    bit = layout.copy_built(made, build / "gds" / "sram6t.gds", "sram6t", "the bit cell is written before the slice")
    periphery = layout.copy_built(made, layout.write_cell(drawing(), build), PERIPHERY,
                                  "the periphery is written before the slice")
    top.insert(db.CellInstArray(periphery.cell_index(), db.Trans(0, False, 0, 0)))
    for x, y, mirrored in places():
        move = db.Trans(0, True, x, y + ROW) if mirrored else db.Trans(0, False, x, y)
        top.insert(db.CellInstArray(bit.cell_index(), move))
    return layout.finish_placed(made, top, {port: labels()[port] for port in PORTS}, width(), frame()["height"],
                                build / "gds" / f"{NAME}.gds")
