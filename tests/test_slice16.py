import collections
import re

from rowdec.cells import slice16


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_ports_are_in_the_fixed_order():
    expected = [f"WL{row}" for row in range(8)] + [f"D{column}" for column in range(16)] + \
               [f"Q{column}" for column in range(16)] + ["PCB", "WE", "SAE", "VDD", "VSS"]
    assert slice16.PORTS == expected
    assert re.search(r"^\.subckt slice16 " + " ".join(expected) + "$", slice16.netlist(), re.M)


def test_netlist_holds_the_array_and_twenty_devices_a_column():
    found = instances(slice16.netlist())
    cells = [words for words in found if words[-1] == "sram6t"]
    assert len(cells) == 8 * 16
    kinds = collections.Counter()
    for words in found:
        if words[-1] != "sram6t":
            model = next(word for word in words if word.startswith("sg13_lv_"))
            values = dict(word.split("=") for word in words if "=" in word)
            assert values["l"] == "0.13u" and values["ng"] == "1" and "m" not in values
            kinds[model, values["w"]] += 1
    assert kinds == {("sg13_lv_pmos", "0.5u"): 4 * 16, ("sg13_lv_pmos", "0.3u"): 3 * 16,
                     ("sg13_lv_pmos", "0.6u"): 3 * 16, ("sg13_lv_nmos", "0.3u"): 3 * 16,
                     ("sg13_lv_nmos", "0.5u"): 2 * 16, ("sg13_lv_nmos", "1u"): 5 * 16}


def test_array_is_eight_rows_of_sixteen_mirrored_every_other_row():
    places = slice16.places()
    xs = sorted({x for x, _, _ in places})
    ys = sorted({y for _, y, _ in places})
    assert len(places) == 128 and len(xs) == 16 and len(ys) == 8
    assert {b - a for a, b in zip(xs, xs[1:])} == {2900}
    assert {b - a for a, b in zip(ys, ys[1:])} == {2625}
    assert all(mirrored == (ys.index(y) % 2 == 1) for _, y, mirrored in places)
    assert ys[-1] + 2625 == slice16.frame()["height"]


def test_every_port_is_labelled_on_drawn_metal():
    labels = slice16.labels()
    assert sorted(labels) == sorted(slice16.PORTS)
    boxes = slice16.drawing().boxes
    for port, (layer, x, y) in labels.items():
        assert any(one.layer == layer and one.x1 <= x <= one.x2 and one.y1 <= y <= one.y2 for one in boxes), port
