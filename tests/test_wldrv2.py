import math

import pytest

from rowdec import tech
from rowdec.cells import sram6t, wldrv2

PITCH = sram6t.frame()["height"]
LEAST = wldrv2.Sizes(**{name: least for name, (least, _) in wldrv2.Sizes.BOUNDS.items()})
MOST = wldrv2.Sizes(**{name: most for name, (_, most) in wldrv2.Sizes.BOUNDS.items()})


def gate_polys(cell):
    return [one for one in cell.boxes if one.layer == "poly" and one.width == 130 and one.height > 1000]


# poly ends at the shared row edges

@pytest.mark.parametrize("sizes", [LEAST, wldrv2.Sizes(), MOST], ids=["least", "default", "most"])
def test_facing_poly_ends_keep_the_poly_space(sizes):
    cell = wldrv2.drawing(sizes)
    gates = gate_polys(cell)
    row0 = [one for one in gates if one.y2 <= PITCH + 1]
    row1 = [one for one in gates if one.y1 >= PITCH - 1]
    assert row0 and row1 and len(row0) + len(row1) == len(gates)
    # across the VDD edge inside the leaf, and across the VSS edges to the leaves above and below
    assert min(one.y1 for one in row1) - max(one.y2 for one in row0) >= tech.POLY_SPACE
    assert min(one.y1 for one in row0) >= tech.POLY_SPACE // 2
    assert max(one.y2 for one in row1) <= 2 * PITCH - tech.POLY_SPACE // 2


@pytest.mark.parametrize("sizes", [LEAST, wldrv2.Sizes(), MOST], ids=["least", "default", "most"])
def test_fingers_end_at_the_margin_from_the_row_edge(sizes):
    # the gate end of 180 nm plus half the poly space of 180 nm
    row0 = [one for one in wldrv2.drawing(sizes).boxes if one.layer in ("ndiff", "pdiff") and one.y2 <= PITCH]
    assert min(one.y1 for one in row0 if one.layer == "ndiff") == 270
    assert max(one.y2 for one in row0 if one.layer == "pdiff") == PITCH - 270


# every finger count draws

@pytest.mark.parametrize("stage, per_finger, most", [("inv", 0.73, 100.0), ("nand", 0.535, 8.0)])
def test_every_finger_count_from_the_least_to_the_most_draws(stage, per_finger, most):
    count_of = (lambda folded: folded.inverter) if stage == "inv" else (lambda folded: folded.nand)
    largest = count_of(wldrv2.fingers(MOST))
    counts = set()
    for count in range(1, largest + 1):
        total = min(most, round(count * per_finger, 3))
        sizes = wldrv2.Sizes(**{f"{stage}_wn": total, f"{stage}_wp": total})
        folded = wldrv2.fingers(sizes)
        counts.add(count_of(folded))
        assert len(gate_polys(wldrv2.drawing(sizes))) == 2 * (2 * folded.nand + folded.inverter)
    assert counts == set(range(1, largest + 1))


# drawn sizes

def test_a_size_just_above_a_finger_boundary_draws_at_the_next_drawable_size():
    # two NAND2 pairs hold at most 0.57 um of n each; 5 nm more takes three pairs
    at = wldrv2.fingers(wldrv2.Sizes(nand_wn=1.14, nand_wp=0.68))
    above = wldrv2.fingers(wldrv2.Sizes(nand_wn=1.145, nand_wp=0.68))
    assert (at.nand, at.nand_n) == (2, 570)
    assert (above.nand, above.nand_n) == (3, 385)
    assert above.drawn["nand_wn"] == pytest.approx(1.155)


def test_a_size_between_finger_counts_draws_at_the_least_finger():
    # one finger of 0.60 and 1.10 um is too tall, and two fingers of 0.30 um are narrower than the least
    sizes = wldrv2.Sizes(inv_wn=0.60, inv_wp=1.10)
    folded = wldrv2.fingers(sizes)
    least_n, _ = wldrv2.least_fingers(wldrv2.inverter_rows, PITCH)
    assert (folded.inverter, folded.inverter_n, folded.inverter_p) == (2, least_n, 550)
    assert wldrv2.drawn(sizes)["inv_wn"] == pytest.approx(2 * least_n / 1000)
    assert "XNI0 WL0 Y0 VSS VSS sg13_lv_nmos w=0.68u" in wldrv2.netlist(sizes)


@pytest.mark.parametrize("sizes", [LEAST, wldrv2.Sizes(nand_wn=1.23, nand_wp=0.77, inv_wn=4.41, inv_wp=8.83), MOST],
                         ids=["least", "odd", "most"])
def test_drawn_sizes_are_at_least_the_asked_and_draw_as_themselves(sizes):
    drawn = wldrv2.drawn(sizes)
    folded = wldrv2.fingers(sizes)
    nand_least = dict(zip(("nand_wn", "nand_wp"), wldrv2.nand_least(PITCH)))
    inverter_least = dict(zip(("inv_wn", "inv_wp"), wldrv2.least_fingers(wldrv2.inverter_rows, PITCH)))
    counts = {"nand_wn": folded.nand, "nand_wp": folded.nand, "inv_wn": folded.inverter, "inv_wp": folded.inverter}
    for name, count in counts.items():
        finger = round(drawn[name] * 1000 / count)
        assert drawn[name] >= getattr(sizes, name) - 1e-9
        # a grid step a finger at most, unless the finger is held at its least width
        assert drawn[name] - getattr(sizes, name) < count * tech.GRID / 1000 or finger == (nand_least | inverter_least)[name]
    # the drawn widths, asked again, draw as themselves wherever they lie within the bounds
    within = {name: min(value, wldrv2.Sizes.BOUNDS[name][1]) for name, value in drawn.items()}
    again = wldrv2.fingers(wldrv2.Sizes(**within))
    assert again == folded


# width

def test_default_leaf_is_at_most_fourteen_and_a_half_um_wide():
    assert wldrv2.frame()["width"] <= 14_500
    parts = wldrv2.breakdown()
    assert sum(parts.values()) == pytest.approx(wldrv2.frame()["width"] / 1000)


@pytest.mark.parametrize("inv_wn, set_by", [(3.0, "tracks"), (4.4, "devices"), (6.0, "devices")])
def test_frame_says_what_sets_the_width(inv_wn, set_by):
    f = wldrv2.frame(wldrv2.Sizes(inv_wn=inv_wn, inv_wp=2 * inv_wn))
    assert f["set_by"] == set_by
    tracks_end = wldrv2.track_x(wldrv2.Sizes(inv_wn=inv_wn, inv_wp=2 * inv_wn))[-1] + tech.METAL2_WIDTH // 2
    # the tracks keep a Metal2 space from the array's first bitline, 155 nm past the edge
    if set_by == "tracks":
        assert f["width"] + 155 - tracks_end - tech.METAL2_SPACE < tech.GRID
    else:
        assert f["width"] + 155 - tracks_end - tech.METAL2_SPACE >= 0


def test_tracks_start_past_the_last_nand2_output_link():
    f = wldrv2.frame()
    assert f["track0"] - f["outputs"][-1] == tech.VIA + tech.METAL2_SPACE
    assert f["track0"] < f["nand_nodes"][-1]


# ties

def test_default_leaf_has_one_tie_column_under_the_supply_straps():
    f = wldrv2.frame()
    assert f["ties"] == [wldrv2.LEFT_TIE]
    left, right = wldrv2.LEFT_TIE
    assert left <= f["vss_strap"] + tech.METAL2_WIDTH // 2 and f["vdd_strap"] - tech.METAL2_WIDTH // 2 <= right
    assert f["reach"] <= wldrv2.REACH


def test_a_long_inverter_gets_tie_columns_that_keep_every_n_finger_in_reach():
    f = wldrv2.frame(MOST)
    assert len(f["ties"]) > 1
    assert f["reach"] <= wldrv2.REACH
    # every group but the last ends on a source, so a tie column can follow it
    assert all(taken % 2 == 0 for _, taken in f["inv_groups"][:-1])
    assert sum(taken for _, taken in f["inv_groups"]) == f["fingers"].inverter


def test_reach_is_the_farthest_point_from_the_nearest_tie():
    ties = [(0, -150, 640, 150), (20_640, -150, 21_280, 150)]
    # a strip between two ties is farthest from both at its middle
    assert wldrv2._reach([(1_000, 270, 20_000, 770)], ties) == pytest.approx(math.hypot(10_000, 620))
    for order in (ties, ties[::-1]):
        assert wldrv2._reach([(30_000, 270, 30_500, 770), (1_000, 270, 1_500, 770)], order) == \
            pytest.approx(math.hypot(30_500 - 21_280, 620))



# supply contacts

def _contacts(cell, layer, x):
    return sorted(one.y1 for one in cell.boxes if one.layer == layer and one.x1 < x < one.x2)


@pytest.mark.parametrize("p, count", [(wldrv2.TWO_CONTACTS - tech.GRID, 1), (wldrv2.TWO_CONTACTS, 2)])
def test_a_nand2_p_finger_holds_two_supply_contacts_from_their_height(p, count):
    assert len(wldrv2.nand_rows(500, p, PITCH)["column"]) == count


@pytest.mark.parametrize("sizes", [wldrv2.Sizes(), wldrv2.Sizes(nand_wn=2.26, nand_wp=2.26),
                                   wldrv2.Sizes(nand_wn=3.0, nand_wp=3.0)], ids=["default", "rowdec64", "long"])
def test_nand2_supply_nodes_west_of_the_output_line_take_two_contacts(sizes):
    cell, _, f = wldrv2._row(sizes, sram6t.Sizes())
    last = f["last_output"]
    for index, x in enumerate(f["nand_nodes"]):
        found = _contacts(cell, "pdc", x)
        if index % 2 == 0 and index < last:
            assert len(found) == 2, f"node {index}"
        else:
            assert len(found) == 1, f"node {index}"
    # the p drains west of the last output are joined in Metal2, clear of the first predecode track
    line = [one for one in cell.boxes if one.layer == "m2" and one.x1 < f["nand_nodes"][1] < one.x2]
    assert line and max(one.x2 for one in line) + tech.METAL2_SPACE <= f["track0"] - tech.METAL2_WIDTH // 2


def _touching(a, b):
    return a.x1 <= b.x2 and b.x1 <= a.x2 and a.y1 <= b.y2 and b.y1 <= a.y2


@pytest.mark.parametrize("count", range(1, 10))
def test_every_nand2_output_node_joins_one_metal2_net(count):
    # an odd finger count makes node 0 an output west of the p drains' bar; the bar must reach it too
    sizes = wldrv2.Sizes(nand_wn=round(count * 0.535, 3), nand_wp=round(count * 0.535, 3))
    f = wldrv2.frame(sizes)
    assert f["fingers"].nand == count
    m2 = [one for one in wldrv2.drawing(sizes).boxes if one.layer == "m2" and one.y2 <= PITCH]
    groups = list(range(len(m2)))

    def root(index):
        while groups[index] != index:
            index = groups[index]
        return index

    for i, a in enumerate(m2):
        for j in range(i):
            if _touching(a, m2[j]):
                groups[root(i)] = root(j)
    joined = set()
    for x in f["outputs"]:
        holding = [i for i, one in enumerate(m2) if one.x1 <= x <= one.x2 and one.y1 <= wldrv2.OUTPUT_Y <= one.y2]
        assert holding, f"no Metal2 on the output node at x = {x}"
        joined.add(root(holding[0]))
    assert len(joined) == 1
