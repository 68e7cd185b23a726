import dataclasses
import math

from .. import render, tech
from ..layout import Drawing
from ..render import nm

PORTS = ["BL", "BLB", "WL", "VDD", "VSS"]

# drawn heights of the shared rails and ties, centred on the cell's bottom and top edges
RAIL_HALF = 150
TIE_HALF = 150
CONTACT_REGION = tech.CONTACT + 2 * tech.ACTIVE_AROUND_CONTACT


@dataclasses.dataclass(frozen=True)
class Sizes(render.Sizes):
    pd_w: float = 0.50
    ax_w: float = 0.20
    pu_w: float = 0.15
    l: float = 0.13

    CELL = "sram6t"
    BOUNDS = {"pd_w": (0.30, 2.0), "ax_w": (0.15, 2.0), "pu_w": (0.15, 2.0), "l": (0.13, 2.0)}


def netlist(sizes=Sizes()):
    drawn = {name: nm(getattr(sizes, name)) for name in ("pd_w", "ax_w", "pu_w", "l")}
    return render.render("sram6t.spice.j2", sizes=drawn, ports=PORTS)


def rails(cell, width, height):
    """The VSS rail and substrate tie on the bottom edge, the VDD rail and well tie on the top edge.

    Both straddle the edge, so a mirrored neighbour shares them. Tie contacts keep half a contact
    space from the side edges, so a neighbour that abuts in the row keeps a whole one.
    """
    c = tech.CONTACT // 2
    cell.box("psd", 0, -TIE_HALF, width, TIE_HALF)
    cell.box("nsd", tech.NWELL_AROUND_NTIE, height - TIE_HALF, width - tech.NWELL_AROUND_NTIE, height + TIE_HALF)
    pitch = tech.CONTACT + tech.CONTACT_SPACE
    side = max(tech.CONTACT_SPACE // 2, tech.ACTIVE_AROUND_CONTACT) + c
    for x in range(side, width - side + 1, pitch):
        cell.box("psc", x - c, -c, x + c, c)
    side = tech.NWELL_AROUND_NTIE + tech.ACTIVE_AROUND_CONTACT + c
    for x in range(side, width - side + 1, pitch):
        cell.box("nsc", x - c, height - c, x + c, height + c)
    vss = cell.box("m1", 0, -RAIL_HALF, width, RAIL_HALF)
    vdd = cell.box("m1", 0, height - RAIL_HALF, width, height + RAIL_HALF)
    return vss, vdd


def _gate_gap(channel):
    """Contact to gate, wider where the active widens around the contact (Gat.d beside the gate end)."""
    return tech.CONTACT_TO_GATE if channel >= CONTACT_REGION else tech.POLY_TO_ACTIVE + tech.ACTIVE_AROUND_CONTACT


def frame(sizes=Sizes()):
    """Coordinates of the cell in nm, shared by the drawing and the tests."""
    pd, ax, pu, length = nm(sizes.pd_w), nm(sizes.ax_w), nm(sizes.pu_w), nm(sizes.l)
    half_contact = tech.CONTACT // 2
    f = {"l": length, "pd": pd, "ax": ax, "pu": pu}

    # columns: BL, access gate, Q, inverter gate, middle, and the mirror image
    f["bl"] = tech.ACTIVE_SPACE // 2 + tech.ACTIVE_AROUND_CONTACT + half_contact
    f["ax_gate"] = f["bl"] + half_contact + _gate_gap(ax) + length // 2
    f["q"] = f["ax_gate"] + length // 2 + _gate_gap(ax) + half_contact
    # the cross-coupling contact sits one metal space right of the Q strap
    f["inv_gate"] = f["q"] + half_contact + tech.METAL1_SPACE + half_contact
    f["middle"] = f["inv_gate"] + length // 2 + _gate_gap(pu) + half_contact
    f["width"] = 2 * f["middle"]

    # rows: VSS rail, wordline, n strip, two cross-coupling tracks, p strip, VDD rail
    f["wl"] = (RAIL_HALF + tech.METAL1_SPACE, RAIL_HALF + tech.METAL1_SPACE + tech.METAL1_WIDTH)
    f["n_bottom"] = f["wl"][1] + tech.POLY_CONTACT_TO_ACTIVE
    f["n_top"] = f["n_bottom"] + max(CONTACT_REGION, pd, ax)
    f["contact_y"] = f["n_bottom"] + tech.ACTIVE_AROUND_CONTACT + half_contact
    # the Q gate pad clears the source via pad below it
    via_top = f["contact_y"] + tech.VIA // 2 + tech.METAL_AROUND_VIA
    f["track_q"] = max(f["n_top"] + tech.POLY_CONTACT_TO_ACTIVE + half_contact,
                       via_top + tech.METAL1_SPACE + half_contact + tech.METAL1_PAST_CONTACT)
    f["track_qb"] = f["track_q"] + half_contact + tech.METAL1_PAST_CONTACT + tech.METAL1_SPACE + tech.METAL1_WIDTH // 2
    f["p_bottom"] = f["track_qb"] + half_contact + tech.POLY_CONTACT_TO_ACTIVE
    # the QB gate pad and the VDD contact pad meet corner to corner
    across = (f["middle"] - half_contact - tech.METAL1_PAST_CONTACT) - (f["inv_gate"] + half_contact)
    if 0 < across < tech.METAL1_SPACE:
        rise = tech.up(math.ceil(math.sqrt(tech.METAL1_SPACE ** 2 - across ** 2)))
        pad_top = f["track_qb"] + half_contact + tech.METAL1_PAST_CONTACT
        f["p_bottom"] = max(f["p_bottom"], pad_top + rise - tech.ACTIVE_AROUND_CONTACT)
    f["p_contact_y"] = f["p_bottom"] + tech.ACTIVE_AROUND_CONTACT + half_contact
    f["p_top"] = f["p_bottom"] + max(CONTACT_REGION, pu)
    tie_bottom = max(f["p_bottom"] + pu + tech.FET_TO_TIE, f["p_top"] + tech.ACTIVE_SPACE)
    f["height"] = tie_bottom + TIE_HALF
    return f


def drawing(sizes=Sizes()):
    f = frame(sizes)
    width, height, length = f["width"], f["height"], f["l"]
    cell = Drawing("sram6t", width, height)
    c = tech.CONTACT // 2
    mirror = lambda x: width - x

    def contact(layer, x, y):
        cell.box(layer, x - c, y - c, x + c, y + c)

    def via(x, y):
        v = tech.VIA // 2
        cell.box("via1", x - v, y - v, x + v, y + v)

    # wells and ties
    nwell_bottom = f["p_bottom"] - tech.NWELL_AROUND_PDIFF
    cell.box("nwell", 0, nwell_bottom, width, height + TIE_HALF + tech.NWELL_AROUND_NTIE)
    vss, vdd = rails(cell, width, height)

    # n strip: access and pull-down devices, with contact regions
    n0, ny = f["n_bottom"], f["contact_y"]
    region = CONTACT_REGION // 2
    active_left = tech.ACTIVE_SPACE // 2
    cell.box("ndiff", active_left, n0, width - active_left, n0 + f["ax"])
    for x in (f["bl"], f["q"], f["middle"]):
        for at in (x, mirror(x)):
            cell.box("ndiff", max(active_left, at - region), n0, min(width - active_left, at + region), n0 + CONTACT_REGION)
    step = f["ax_gate"] + length // 2 + tech.POLY_TO_ACTIVE
    cell.box("ndiff", step, n0, mirror(step), n0 + f["pd"])

    # p strip: pull-up devices
    p0 = f["p_bottom"]
    cell.box("pdiff", f["q"] - region, p0, mirror(f["q"] - region), p0 + f["pu"])
    for x in (f["q"], f["middle"], mirror(f["q"])):
        cell.box("pdiff", x - region, p0, x + region, p0 + CONTACT_REGION)

    # poly: inverter gates across both strips, access gates down to their wordline contacts
    g = length // 2
    poly_pad = c + tech.POLY_AROUND_CONTACT
    wl_y = (f["wl"][0] + f["wl"][1]) // 2
    for x in (f["inv_gate"], mirror(f["inv_gate"])):
        cell.box("poly", x - g, n0 - tech.GATE_END, x + g, p0 + f["pu"] + tech.GATE_END)
    for x in (f["ax_gate"], mirror(f["ax_gate"])):
        cell.box("poly", x - g, wl_y - poly_pad, x + g, n0 + f["ax"] + tech.GATE_END)
        cell.box("poly", x - poly_pad, wl_y - poly_pad, x + poly_pad, wl_y + poly_pad)
        contact("pc", x, wl_y)
    # Q drives the right inverter's gate and QB the left one's
    for x, y in ((mirror(f["inv_gate"]), f["track_q"]), (f["inv_gate"], f["track_qb"])):
        cell.box("poly", x - poly_pad, y - poly_pad, x + poly_pad, y + poly_pad)
        contact("pc", x, y)

    # contacts of the strips
    for x in (f["bl"], f["q"], f["middle"]):
        for at in dict.fromkeys((x, mirror(x))):
            contact("ndc", at, ny)
    for x in (f["q"], f["middle"], mirror(f["q"])):
        contact("pdc", x, f["p_contact_y"])

    # metal 1: rails, wordline, straps and the two cross-coupling tracks
    end = tech.METAL1_PAST_CONTACT
    wl = cell.box("m1", 0, f["wl"][0], width, f["wl"][1])
    py = f["p_contact_y"]
    for x in (f["q"], mirror(f["q"])):
        cell.box("m1", x - c - end, ny - c, x + c + end, ny + c)
        cell.box("m1", x - c, ny - c, x + c, py + c + end)
    cell.box("m1", f["middle"] - c - end, py - c, f["middle"] + c + end, py + c)
    cell.box("m1", f["middle"] - c, py - c, f["middle"] + c, height)
    qx, qbx = f["q"], mirror(f["q"])
    cell.box("m1", qx - c, f["track_q"] - c, mirror(f["inv_gate"]) + c, f["track_q"] + c)
    cell.box("m1", f["inv_gate"] - c, f["track_qb"] - c, qbx + c, f["track_qb"] + c)
    for x, y in ((mirror(f["inv_gate"]), f["track_q"]), (f["inv_gate"], f["track_qb"])):
        cell.box("m1", x - c, y - c - end, x + c, y + c + end)

    # bitlines and the pull-down source in metal 2, each through a via on its contact
    v = tech.VIA // 2
    pad = v + tech.METAL_AROUND_VIA
    wide = v + tech.METAL_PAST_VIA
    # the bitline pads grow up to the least Metal1 area, the source pad grows sideways under the Q track
    tall = 2 * tech.half_for_area(tech.METAL1_AREA, wide)
    for x in (f["bl"], mirror(f["bl"])):
        cell.box("m1", x - wide, ny - pad, x + wide, ny - pad + tall)
        via(x, ny)
    half = tech.half_for_area(tech.METAL1_AREA, pad)
    cell.box("m1", f["middle"] - half, ny - pad, f["middle"] + half, ny + pad)
    via(f["middle"], ny)
    via(f["middle"], 0)
    bl = cell.box("m2", f["bl"] - v, 0, f["bl"] + v, height)
    blb = cell.box("m2", mirror(f["bl"]) - v, 0, mirror(f["bl"]) + v, height)
    cell.box("m2", f["middle"] - v, -v - tech.METAL_PAST_VIA, f["middle"] + v, ny + v + tech.METAL_PAST_VIA)

    for text, drawn in zip(PORTS, (bl, blb, wl, vdd, vss)):
        cell.port(text, drawn)
    return cell
