import klayout.db as db
import pytest

from rowdec import tech
from rowdec.cells import sram6t, tile, wldrv2

# GDS layers as Magic writes them for IHP SG13G2: drawing and label purpose of each metal
METALS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0)}
LABELS = {8: 25, 10: 25, 30: 25}
BOUNDARY = (189, 4)


def read(path, name):
    layout = db.Layout()
    layout.read(str(path))
    assert layout.has_cell(name), f"{path} holds no cell {name}"
    return layout, layout.cell(name)


def boundary(path, name):
    layout, cell = read(path, name)
    region = db.Region(cell.begin_shapes_rec(layout.layer(*BOUNDARY)))
    assert not region.is_empty(), f"{name} has no abutment box"
    return region.bbox()


def port_labels(path, name):
    """{text: (layer number, point)} of the labels in the top cell, on any metal's label purpose."""
    layout, cell = read(path, name)
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if LABELS.get(info.layer) == info.datatype:
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    found.setdefault(shape.text_string, []).append((info.layer, shape.text_pos))
    return layout, cell, found


def test_wldrv2_is_two_bit_cell_rows_high(built):
    assert wldrv2.frame()["pitch"] == sram6t.frame()["height"]
    assert wldrv2.drawing().height == 2 * sram6t.drawing().height
    cell = boundary(built["sram6t"], "sram6t")
    pair = boundary(built["wldrv2"], "wldrv2")
    assert pair.height() == 2 * cell.height()
    assert (cell.left, cell.bottom, pair.left, pair.bottom) == (0, 0, 0, 0)


@pytest.mark.parametrize("name, ports", [("sram6t", sram6t.PORTS), ("wldrv2", wldrv2.PORTS), (tile.NAME, tile.PORTS)])
def test_every_port_is_labelled_on_its_metal(built, name, ports):
    layout, cell, found = port_labels(built[name], name)
    assert sorted(found) == sorted(ports)
    for port, places in found.items():
        assert len(places) == 1, f"{name}: port {port} is labelled {len(places)} times"
        number, point = places[0]
        metal = db.Region(cell.begin_shapes_rec(layout.layer(number, 0)))
        assert metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1, \
            f"{name}: the label of {port} lies on no {number}/0 shape"


def test_wordlines_meet_the_array_at_its_lane():
    lane = sram6t.frame()["wl"]
    cell = wldrv2.drawing()
    labelled = {label.text: label.box for label in cell.labels}
    pitch = wldrv2.frame()["pitch"]
    for name, (low, high) in (("WL0", lane), ("WL1", (2 * pitch - lane[1], 2 * pitch - lane[0]))):
        wordline = labelled[name]
        assert (wordline.layer, wordline.y1, wordline.y2, wordline.x2) == ("m1", low, high, cell.width)


def test_predecode_tracks_fit_over_the_column():
    tracks = wldrv2.track_x()
    assert len(tracks) == 16
    assert all(b - a == tech.METAL2_WIDTH + tech.METAL2_SPACE for a, b in zip(tracks, tracks[1:]))
    cell = wldrv2.drawing()
    own = [one for one in cell.boxes if one.layer == "m2"]
    for x in tracks:
        track = (x - tech.METAL2_WIDTH // 2, x + tech.METAL2_WIDTH // 2)
        near = [one for one in own if one.x1 - tech.METAL2_SPACE < track[1] and one.x2 + tech.METAL2_SPACE > track[0]]
        assert not near, f"a track at x = {x} nm would lie within a Metal2 space of the cell's own Metal2"
    # the last track keeps a Metal2 space from the array's first bitline, 155 nm past the edge
    assert tracks[-1] + tech.METAL2_WIDTH // 2 + tech.METAL2_SPACE <= cell.width + 155


def test_each_input_bar_spans_its_eight_tracks():
    cell = wldrv2.drawing()
    tracks = wldrv2.track_x()
    bars = {label.text: label.box for label in cell.labels}
    for name, group in (("A0", tracks[:8]), ("B0", tracks[8:]), ("A1", tracks[:8]), ("B1", tracks[8:])):
        bar = bars[name]
        assert bar.layer == "m3"
        assert bar.x1 <= group[0] - tech.VIA // 2 - tech.METAL_PAST_VIA
        assert bar.x2 >= group[-1] + tech.VIA // 2 + tech.METAL_PAST_VIA


def test_tile_abuts_drivers_and_cells_on_one_pitch():
    pitch = sram6t.frame()["height"]
    placed = tile.places()
    drivers = [one for one in placed if one[0] == "wldrv2"]
    cells = [one for one in placed if one[0] == "sram6t"]
    assert [y for _, _, y, _ in drivers] == [2 * pitch * leaf for leaf in range(tile.LEAVES)]
    assert {x for _, x, _, _ in cells} == {wldrv2.frame()["width"] + column * sram6t.frame()["width"] for column in range(tile.COLUMNS)}
    assert sorted({(y, mirrored) for _, _, y, mirrored in cells}) == [(row * pitch, row % 2 == 1) for row in range(tile.ROWS)]


# latch-up ties of the leaf, measured on the written GDS

TIE_LAYERS = {"psd", "nsd", "psc", "nsc"}


def test_leaf_tie_reach_agrees_with_the_rule_script(built):
    from rowdec import rules

    found = next(one for one in rules.measure(built["wldrv2"]) if one.rule == "LU.b")
    assert found.passed
    assert 0 <= found.worst - wldrv2.frame()["reach"] / 1000 < 0.005


def test_tile_holds_lu_b_on_the_leaf_ties_alone(tmp_path, built):
    """The array's ties removed, so the driver column stands alone as it does in rowdec64."""
    from rowdec import layout, rules

    bare = layout.Drawing("sram6t", sram6t.frame()["width"], sram6t.frame()["height"])
    bare.add(one for one in sram6t.drawing().boxes if one.layer not in TIE_LAYERS)
    for label in sram6t.drawing().labels:
        bare.port(label.text, label.box)
    layout.write_cell(bare, tmp_path)
    layout.write_cell(wldrv2.drawing(), tmp_path)
    found = next(one for one in rules.measure(tile.write(tmp_path)) if one.rule == "LU.b")

    # the farthest N+ is the top of the second cell's last contact region, at the far end of its n strip
    cell = sram6t.frame()
    far = wldrv2.frame()["width"] + 2 * cell["width"] - tech.ACTIVE_SPACE // 2
    dx = far - wldrv2.LEFT_TIE[1]
    dy = cell["n_bottom"] + sram6t.CONTACT_REGION - wldrv2.TIE_HALF
    assert found.passed
    assert 0 <= found.worst - ((dx ** 2 + dy ** 2) ** 0.5) / 1000 < 0.005
