import functools
import os
from pathlib import Path

from .. import tech
from ..cells import predecoder, rowdec64, sram6t, wldrv2

LAYERS = ("poly", "metal1", "metal2", "metal3")
PLANES = {"poly": "allpoly", "metal1": "allm1", "metal2": "allm2", "metal3": "allm3", "metal4": "allm4"}
CONTACTS = ("pc", "via1", "via2")
# drawn widths, um: a column, track, bar or stack is a via wide, a lane a contact, a landing a via pad high
COLUMN = tech.VIA / 1000
LANE = tech.CONTACT / 1000
LANDING_HEIGHT = 2 * wldrv2.VIA_PAD / 1000
GATE = tech.POLY_WIDTH / 1000


class WireError(ValueError):
    pass


def tech_file():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / \
        "ihp-sg13g2-extract.tech"


@functools.lru_cache(maxsize=16)
def coefficients(variant="", path=None):
    """The kit's layer data for Magic's style ngspice(variant): per layer the area and fringe capacitance to the
    substrate (aF/um2, aF/um), the sidewall coefficient and offset to the same layer, the sheet resistance in
    ohm/square, the overlap of each metal over the one below in aF/um2, and each contact's resistance in ohm."""
    path = Path(path or tech_file())
    if not path.exists():
        raise WireError(f"no {path}")
    active, found = False, {layer: {} for layer in LAYERS}
    found["overlap"], found["side"], found["contact"] = {}, {}, {}
    planes = {plane: layer for layer, plane in PLANES.items()}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "variants":
            active = words[1] == "*" or f"({variant})" in words[1].split(",")
            continue
        if not active:
            continue
        if words[0] in ("defaultareacap", "defaultperimeter", "defaultsidewall") and words[1] in planes \
                and planes[words[1]] in LAYERS and len(words) in (4, 5):
            layer = found[planes[words[1]]]
            if words[0] == "defaultsidewall":
                layer["sidewall"], layer["offset"] = float(words[3]), float(words[4])
            else:
                layer["area" if words[0] == "defaultareacap" else "fringe"] = float(words[3])
        elif words[0] in ("defaultoverlap", "defaultsideoverlap") and words[1] in planes and len(words) == 6 \
                and words[3] in planes:
            kind = "overlap" if words[0] == "defaultoverlap" else "side"
            found[kind][planes[words[1]], planes[words[3]]] = float(words[5])
        elif words[0] == "resist" and words[1].startswith("(") and words[1].split("/")[0][1:-1] in planes \
                and planes[words[1].split("/")[0][1:-1]] in LAYERS:
            found[planes[words[1].split("/")[0][1:-1]]]["sheet"] = float(words[2]) / 1000
        elif words[0] == "contact" and words[1] in CONTACTS:
            found["contact"][words[1]] = float(words[2]) / 1000
    for layer in LAYERS:
        wanted = {"area", "fringe", "sidewall", "offset"} | ({"sheet"} if layer != "poly" else set())
        if missing := wanted - set(found[layer]):
            raise WireError(f"{path}: no {', '.join(sorted(missing))} for {layer} in style ngspice({variant})")
    for pair in (("metal2", "metal1"), ("metal3", "metal2"), ("metal3", "metal1"), ("metal4", "metal3"),
                 ("metal4", "metal2")):
        for upper, lower in (pair, pair[::-1]):
            if (upper, lower) not in found["side"]:
                raise WireError(f"{path}: no side overlap of {upper} on {lower} in style ngspice({variant})")
        if pair not in found["overlap"]:
            raise WireError(f"{path}: no overlap of {pair[0]} over {pair[1]} in style ngspice({variant})")
    if missing := set(CONTACTS) - set(found["contact"]):
        raise WireError(f"{path}: no resistance of {', '.join(sorted(missing))} in style ngspice({variant})")
    return found


def per_um(kit, layer, width, sides):
    """Capacitance of a line in aF/um: its area over the substrate and, for each side, the sidewall to a neighbour
    at the given space in um, or the fringe to the substrate where the side is open (None). A side that faces a
    neighbour is taken as fully shielded from the substrate."""
    one = kit[layer]
    total = width * one["area"]
    for space in sides:
        total += one["fringe"] if space is None else one["sidewall"] / (space + one["offset"])
    return total


def run_alongside(span, others):
    """Length in um over which a span (low, high) in nm has one of the other spans beside it."""
    covered = sorted((max(low, span[0]), min(high, span[1])) for low, high in others if high > span[0] and
                     low < span[1])
    total, reach = 0, span[0]
    for low, high in covered:
        if high > reach:
            total += high - max(low, reach)
            reach = high
    return total / 1000


def column_line(kit, layer, span, sides, width=None):
    """C in fF and length in um of a straight line from its span in nm and, for each of its two sides, the spans
    of the neighbours beside it and their space in um: the sidewall where a neighbour runs beside it, the fringe
    elsewhere, and the area over its whole length."""
    width = width or COLUMN
    length = (span[1] - span[0]) / 1000
    total = length * width * kit[layer]["area"]
    for spans, space in sides:
        run = run_alongside(span, spans) if spans else 0.0
        total += run * per_um(kit, layer, 0, [space]) + (length - run) * kit[layer]["fringe"]
    return total / 1000, length


def crossing(kit, upper, lower, upper_width, lower_width):
    """C in aF where a line of one metal crosses a line of a metal below it, widths in um: the overlap and the
    fringe of each one's two edges onto the other."""
    return (upper_width * lower_width * kit["overlap"][upper, lower] + 2 * lower_width * kit["side"][upper, lower]
            + 2 * upper_width * kit["side"][lower, upper])


def rails_in(f, span):
    """The supply rails of the block, each under a Metal3 strap, whose y lies within a span in nm."""
    return [y for y, _ in rowdec64.rails(f) if span[0] <= y <= span[1]]


def supply_load(f, kit, layer, span):
    """C in fF of a vertical Metal2 or Metal3 line to the supply grid: the Metal1 rails that it crosses, the Metal3
    straps over them where the line is in Metal2, and the Metal4 stripes over its whole length."""
    count = len(rails_in(f, span))
    rail = 2 * sram6t.RAIL_HALF / 1000
    strap = 2 * rowdec64.STRAP_HALF / 1000
    each = crossing(kit, layer, "metal1", COLUMN, rail)
    if layer == "metal2":
        each += crossing(kit, "metal3", "metal2", strap, COLUMN)
    stripes = (span[1] - span[0]) / 1000 * COLUMN * kit["overlap"]["metal4", layer]
    return (count * each + stripes) / 1000


def address_spans(f):
    """{net: {"layer", "x", "ys", "taps": [(row, which)], "output": (row, polarity)}} of the address and EN
    columns, as rowdec64.drawing lays them out, in nm."""
    found = {"enable": {"layer": "metal2", "x": predecoder.COLUMNS[predecoder.ENABLE_COLUMN], "ys": [], "taps": []}}
    for field, layer in (("a", "metal2"), ("b", "metal3")):
        for bit in range(rowdec64.BITS):
            for polarity, offset in (("t", 0), ("c", 1)):
                found[f"{field}{polarity}{bit}"] = {"layer": layer, "x": predecoder.COLUMNS[2 * bit + offset],
                                                    "ys": [], "taps": []}
    for row in f["rows"]:
        plan = row["plan"]
        if row["kind"] == "unit":
            keys = ["enable"] + [f"{row['field'].lower()}{polarity}{bit}" for bit, polarity in
                                 rowdec64.inputs(row["which"])]
            for which, key in enumerate(keys, start=1):
                found[key]["ys"].append(rowdec64._local(row, plan["lanes"][which - 1]))
                found[key]["taps"].append((row, which))
            continue
        levels = {"t": plan["bar"] - predecoder.LEVEL, "c": plan["bar"] + predecoder.LEVEL}
        polarities = ("t",) if row["kind"] == "enable" else ("t", "c")
        for polarity in polarities:
            key = "enable" if row["kind"] == "enable" else f"{row['field'].lower()}{polarity}{row['which']}"
            found[key]["ys"].append(rowdec64._local(row, levels[polarity]))
            found[key]["output"] = (row, polarity)
    for key, one in found.items():
        one["span"] = (min(one["ys"]) - wldrv2.VIA_WIDE, max(one["ys"]) + wldrv2.VIA_WIDE)
    return found


def lane(plan, which, tap):
    """(start, end) in nm of a NAND4 input's Metal1 lane, from its column's tap to past its last gate."""
    gates = [(one + other) // 2 for one, other in zip(plan["nodes"], plan["nodes"][1:])]
    xs = [x for index, x in enumerate(gates) if predecoder.STACK_INPUTS[index % 8] == which]
    end = wldrv2.HALF + tech.METAL1_PAST_CONTACT
    return min(tap - wldrv2.VIA_WIDE, min(xs) - end), max(tap + wldrv2.VIA_WIDE, max(xs) + end), xs


def gate_poly(height, n, p):
    """Length in um of a gate's poly outside its active, from the gate end below the n finger to the one above the
    p finger."""
    return (height - 2 * wldrv2.EDGE + 2 * tech.GATE_END - n - p) / 1000


def poly_per_um(kit):
    """A gate's poly between neighbouring gates one gate pitch apart, aF/um."""
    space = (wldrv2.GATE_PITCH - tech.POLY_WIDTH) / 1000
    return per_um(kit, "poly", GATE, [space, space])


def output_run(f, spans, key, kit):
    """C in fF, and R in ohm from the nearest output node to the column, of an address or EN stage's output
    before its column: the Metal2 run to the landing, the Metal1 landing and the drain or transmission-gate
    straps."""
    row, polarity = spans[key]["output"]
    plan = row["plan"]
    if polarity == "c":
        nodes = plan["three"][1::2]
        strap = plan["height"] - 2 * wldrv2.EDGE - plan["gate"].n - plan["gate"].p \
            + 2 * (wldrv2.CONTACT_IN + wldrv2.STRAP_END)
    else:
        nodes = plan["two"][1::2]
        strap = (plan["height"] - 2 * wldrv2.DRAIN_Y) + 2 * wldrv2.STRAP_END
    run = (max(nodes) + wldrv2.VIA_WIDE - (predecoder.LANDING - wldrv2.VIA_WIDE)) / 1000
    landing = (predecoder.LANDING - spans[key]["x"] + 2 * wldrv2.VIA_WIDE) / 1000
    straps = len(nodes) * strap / 1000
    space = (wldrv2.GATE_PITCH - tech.CONTACT) / 1000
    c = (run * per_um(kit, "metal2", COLUMN, [None, None])
         + landing * per_um(kit, "metal1", LANDING_HEIGHT, [None, None])
         + straps * per_um(kit, "metal1", LANE, [space, space])) / 1000
    r = (kit["metal2"]["sheet"] * (min(nodes) - predecoder.LANDING) / 1000 / COLUMN
         + kit["metal1"]["sheet"] * (predecoder.LANDING - spans[key]["x"]) / 1000 / LANDING_HEIGHT
         + 2 * kit["contact"]["via1"])
    return c, r


def address_net(f, key, selected, kit, spans=None):
    """Figures of an address or EN net: C in fF of its output run, column, lanes and gate poly, the part of it that
    couples to the other address and EN nets, and R in ohm from its driver to the farthest gate of the selected
    unit row (or of its farthest tap)."""
    spans = spans or address_spans(f)
    one = spans[key]
    layer, x = one["layer"], one["x"]
    pitch = wldrv2.TRACK_PITCH
    space = tech.METAL2_SPACE / 1000
    same = {name: other for name, other in spans.items() if other["layer"] == layer}
    sides = []
    for step in (-pitch, pitch):
        beside = [other["span"] for other in same.values() if other["x"] == x + step]
        if layer == "metal2" and x + step == predecoder.VDD_STRAP:
            beside.append((rowdec64.BELOW, f["column_y"]))
        sides.append((beside, space))
    column_c, length = column_line(kit, layer, one["span"], sides)
    column_c += supply_load(f, kit, layer, one["span"])
    # a Metal3 column of field B lies over the Metal2 column of field A at the same x where both run
    stacked = [other["span"] for other in spans.values() if other["x"] == x and other["layer"] != layer]
    column_c += run_alongside(one["span"], stacked) * COLUMN * kit["overlap"]["metal3", "metal2"] / 1000
    couples = {}
    for name, other in spans.items():
        if name == key:
            continue
        if other["x"] == x and other["layer"] != layer:
            couples[name] = run_alongside(one["span"], [other["span"]]) * COLUMN * kit["overlap"]["metal3", "metal2"]
        elif other["layer"] == layer and abs(other["x"] - x) == pitch:
            couples[name] = run_alongside(one["span"], [other["span"]]) * per_um(kit, layer, 0, [space])
    couples = {name: value / 1000 for name, value in couples.items() if value > 0}
    output_c, output_r = output_run(f, spans, key, kit)

    lanes_um, poly_um, taps_r = 0.0, 0.0, {}
    lane_space = (predecoder.LANE_PITCH - tech.CONTACT) / 1000
    for row, which in one["taps"]:
        plan = row["plan"]
        start, end, gates = lane(plan, which, x)
        lanes_um += (end - start) / 1000
        poly_um += len(gates) * gate_poly(plan["height"], plan["nand"].n, plan["nand"].p)
        along = abs(rowdec64._local(row, plan["lanes"][which - 1]) - output_y(one)) / 1000
        # onto the column and off it at the tap; a Metal3 column adds a via2 at each end
        vias = 2 * kit["contact"]["via1"] + (2 * kit["contact"]["via2"] if layer == "metal3" else 0)
        taps_r[row["field"], row["which"]] = (output_r + kit[layer]["sheet"] * along / COLUMN + vias
                                              + kit["metal1"]["sheet"] * (max(gates) - x) / 1000 / LANE
                                              + kit["contact"]["pc"])
    lanes_c = lanes_um * per_um(kit, "metal1", LANE, [lane_space, lane_space]) / 1000
    poly_c = poly_um * poly_per_um(kit) / 1000
    tap = taps_r[selected] if selected else None
    return {"layer": layer, "column_um": length, "column_ff": column_c, "output_ff": output_c, "lanes_um": lanes_um,
            "lanes_ff": lanes_c, "poly_ff": poly_c, "c_ff": column_c + output_c + lanes_c + poly_c,
            "couple_ff": sum(couples.values()), "couples": couples, "r_tap_ohm": tap,
            "r_far_ohm": max(taps_r.values())}


def output_y(one):
    row, polarity = one["output"]
    plan = row["plan"]
    level = plan["bar"] - predecoder.LEVEL if polarity == "t" else plan["bar"] + predecoder.LEVEL
    return rowdec64._local(row, level)


def track_spans(f):
    """{line: (x, (low, high), rows)} of each predecode track in nm, from its driver's run to its top bar."""
    found = {}
    for row in f["rows"]:
        if row["kind"] != "unit":
            continue
        field, line = row["field"], row["which"]
        rows = [one for one in range(rowdec64.ROWS) if (one % rowdec64.LINES if field == "A" else
                                                         one // rowdec64.LINES) == line]
        top = max(rowdec64.bar_y(f, one, field) for one in rows)
        found[f"p{field.lower()}{line}"] = (rowdec64.track(f, field, line),
                                            (rowdec64._local(row, row["plan"]["run"]) - wldrv2.VIA_WIDE,
                                             top + wldrv2.VIA_WIDE), rows, row)
    return found


def links(f):
    """The y spans in nm of every leaf row's Metal2 link from its NAND2's last n output up to its p drains."""
    leaf = f["leaf"]
    nand = leaf["nand"]
    drain = nand["p_bottom"] + wldrv2.CONTACT_IN
    line = (nand["line"][0] + nand["line"][1]) // 2
    top = max(drain + wldrv2.VIA_HALF if leaf["last_output"] > 1 else 0, line + wldrv2.VIA_WIDE)
    low = wldrv2.OUTPUT_Y - wldrv2.VIA_WIDE
    found = []
    for pair in range(rowdec64.ROWS // 2):
        y = f["column_y"] + pair * 2 * f["pitch"]
        found += [(y + low, y + top), (y + 2 * f["pitch"] - top, y + 2 * f["pitch"] - low)]
    return found


def predecode_net(f, name, selected_row, kit, tracks=None):
    """Figures of a predecode line: C in fF of its driver's run, its track, and each fed row's bar, stack, lane
    and NAND2 gate poly; R in ohm from the driver to the farthest NAND2 gate of the selected row and of its top
    row."""
    tracks = tracks or track_spans(f)
    x, span, rows, unit = tracks[name]
    pitch = wldrv2.TRACK_PITCH
    space = tech.METAL2_SPACE / 1000
    leaf = f["leaf"]
    sides = [([other[1] for other in tracks.values() if other[0] == x + step], space) for step in (-pitch, pitch)]
    if x == f["tracks"][0]:
        # the first track runs a Metal2 space from each leaf's NAND2 output link
        sides[0] = (links(f), space)
    track_c, length = column_line(kit, "metal2", span, sides)
    track_c += supply_load(f, kit, "metal2", span)
    below = (f["column_y"] - span[0]) / 1000

    plan = unit["plan"]
    drains = plan["driver_nodes"][1::2]
    run_um = (max(x, max(drains)) - min(x, min(drains)) + 2 * wldrv2.VIA_WIDE) / 1000
    run_layer = "metal1" if x > plan["driver_nodes"][0] else "metal2"
    run_width = LANDING_HEIGHT if run_layer == "metal1" else COLUMN
    run_c = run_um * per_um(kit, run_layer, run_width, [None, None]) / 1000
    run_r = kit[run_layer]["sheet"] * abs(x - (min(drains) if x < min(drains) else max(drains))) / 1000 / run_width

    field = name[1].upper()
    group = f["tracks"][:rowdec64.LINES] if field == "A" else f["tracks"][rowdec64.LINES:]
    stack = leaf["a_stack"] if field == "A" else leaf["b_stack"]
    other_stack = leaf["b_stack"] if field == "A" else leaf["a_stack"]
    other_group = f["tracks"][rowdec64.LINES:] if field == "A" else f["tracks"][:rowdec64.LINES]
    bar = (stack - wldrv2.VIA_WIDE, group[-1] + wldrv2.VIA_WIDE)
    other_bar = (other_stack - wldrv2.VIA_WIDE, other_group[-1] + wldrv2.VIA_WIDE)
    # the A bar lies below the B bar in row 0, each a strap's space from the rail on its own side
    bar_y = leaf["bar_a" if field == "A" else "bar_b"]
    strap_space = (bar_y - wldrv2.VIA_HALF - rowdec64.STRAP_HALF if field == "A" else
                   f["pitch"] - rowdec64.STRAP_HALF - bar_y - wldrv2.VIA_HALF) / 1000
    bar_c, bar_um = column_line(kit, "metal3", bar, [([other_bar], space), ([bar], strap_space)])
    bar_c += bar_um * COLUMN * kit["overlap"]["metal4", "metal3"] / 1000
    lane_y = leaf["nand"]["lane_a" if field == "A" else "lane_b"]
    stack_um = (abs(bar_y - lane_y) + 2 * wldrv2.VIA_WIDE) / 1000
    lane_um = (leaf["lane_ends"][field] - stack + wldrv2.VIA_WIDE) / 1000
    lane_space = (wldrv2.LANE_PITCH - tech.CONTACT) / 1000
    gates = [gate for gate, which in leaf["nand_gates"] if which == field]
    nand = leaf["nand"]
    poly_um = len(gates) * gate_poly(f["pitch"], nand["n_top"] - wldrv2.EDGE, nand["p_top"] - nand["p_bottom"])
    row_c = (bar_c + (stack_um * per_um(kit, "metal2", COLUMN, [None, None])
                      + lane_um * per_um(kit, "metal1", LANE, [lane_space, None]) + poly_um * poly_per_um(kit)) / 1000)

    def to_row(row):
        along = (rowdec64.bar_y(f, row, field) - span[0] - wldrv2.VIA_WIDE) / 1000
        return (run_r + kit["contact"]["via1"] + kit["metal2"]["sheet"] * along / COLUMN
                + kit["contact"]["via2"] + kit["metal3"]["sheet"] * abs(x - stack) / 1000 / COLUMN
                + kit["contact"]["via2"] + kit["contact"]["via1"]
                + kit["metal1"]["sheet"] * (max(gates) - stack) / 1000 / LANE + kit["contact"]["pc"])

    return {"track_um": length, "below_row0_um": below, "track_ff": track_c, "run_ff": run_c,
            "rows_ff": len(rows) * row_c, "row_ff": row_c, "c_ff": track_c + run_c + len(rows) * row_c,
            "r_tap_ohm": to_row(selected_row), "r_far_ohm": to_row(max(rows))}


def wordline_exit(f, kit):
    """Figures of a wordline inside the block: the final inverter's drain straps, the Metal1 bus on its gate
    gap to the jog, the jog and the exit to the block's edge."""
    leaf = f["leaf"]
    inverter = leaf["inverter"]
    drains = [x for x, kind in leaf["inv_nodes"] if kind == "drain"]
    strap = (inverter["p_drain"] - inverter["n_drain"] + 2 * wldrv2.STRAP_END) / 1000
    space = (wldrv2.GATE_PITCH - tech.CONTACT) / 1000
    bus = (leaf["jog"] - drains[0]) / 1000
    jog = abs(inverter["gap"] - leaf["wl"][0]) / 1000
    width = (leaf["wl"][1] - leaf["wl"][0]) / 1000
    exit_um = (f["width"] - leaf["jog"]) / 1000
    c = (len(drains) * strap * per_um(kit, "metal1", LANE, [space, space])
         + (bus + jog) * per_um(kit, "metal1", LANE, [None, None])
         + exit_um * per_um(kit, "metal1", width, [None, None])) / 1000
    r = (kit["metal1"]["sheet"] * (bus / 2 + jog) / LANE + kit["metal1"]["sheet"] * exit_um / width)
    return {"c_ff": c, "r_far_ohm": r, "bus_um": bus, "exit_um": exit_um}




# Magic's extraction style of each wiring of the kit
STYLES = {"typical": "", "worst": "hrhc"}


def _worst(nets):
    """The figures of the net of most capacitance, coupling included; the first of equals."""
    return max(nets, key=lambda net: net["c_ff"] + net["couple_ff"])


def drawn(sizes, wiring):
    """The wires of rowdec64 at these sizes in one wiring, as the delay model takes them: per field the address net
    and the predecode line of most capacitance, the EN net and a wordline's exit. Each carries its C in fF (the
    address nets also the part that couples to their neighbours) and its R in ohm from the driver to the
    farthest gate."""
    if wiring not in STYLES:
        raise WireError(f"no extraction style for the {wiring} wiring (known: {', '.join(STYLES)})")
    return _drawn(sizes, wiring)


@functools.lru_cache(maxsize=256)
def _drawn(sizes, wiring):
    f = rowdec64.frame(sizes)
    kit = coefficients(STYLES[wiring])
    spans = address_spans(f)
    tracks = track_spans(f)
    found = {"address": {}, "line": {}}
    for field in ("A", "B"):
        nets = {key: address_net(f, key, None, kit, spans) for key in spans if key[0] == field.lower()}
        net = _worst(list(nets.values()))
        found["address"][field] = {"c_ff": net["c_ff"], "couple_ff": net["couple_ff"], "r_ohm": net["r_far_ohm"],
                                   "nets": {key: {"c_ff": one["c_ff"], "r_ohm": one["r_far_ohm"],
                                                  "couples": one["couples"]} for key, one in nets.items()}}
        lines = [dict(predecode_net(f, name, rows[-1] if rows else 0, kit, tracks), couple_ff=0.0)
                 for name, (_, _, rows, _) in tracks.items() if name[1] == field.lower()]
        line = _worst(lines)
        found["line"][field] = {"c_ff": line["c_ff"], "r_ohm": line["r_far_ohm"]}
    enable = address_net(f, "enable", None, kit, spans)
    found["enable"] = {"c_ff": enable["c_ff"], "couple_ff": enable["couple_ff"], "r_ohm": enable["r_far_ohm"]}
    exit_ = wordline_exit(f, kit)
    found["exit"] = {"c_ff": exit_["c_ff"], "r_ohm": exit_["r_far_ohm"]}
    return found
