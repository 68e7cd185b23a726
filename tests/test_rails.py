import re
import shutil
from pathlib import Path

import pytest

from rowdec import layout, tech
from rowdec.benches import rails

CASES = Path(__file__).parent / "cases" / "rails"
LADDER = CASES / "ladder.spice"
EXTRACTED = Path("build/extracted/rowdec64.spice")

# sheet resistance of Metal4, one Via1 to Via3 cut and one diffusion contact in Magic's typical extraction of
# the kit, ohm
METAL4_SHEET = 0.088
VIA_OHM = 9.0
CONTACT_OHM = 17.0


def ladder(tmp_path, text=None, **values):
    """The ladder case, with resistor values replaced by name and its text written to a file of its own."""
    text = text or LADDER.read_text()
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in values:
            line = " ".join(words[:3] + [str(values.pop(words[0]))])
        lines.append(line)
    assert not values, f"no resistor {', '.join(values)} in the case"
    path = tmp_path / "case.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def reversed_lines(text):
    """The case with its device and resistor lines in the opposite order."""
    lines = text.splitlines()
    body = [line for line in lines if line[:1] in "XR"]
    others = [line for line in lines if line[:1] not in "XR"]
    return "\n".join(others[:-1] + body[::-1] + others[-1:])


def test_ladder_figures():
    netlist = rails.read(LADDER)
    vss = rails.to_drivers(netlist, "VSS")
    found = {key[2]: ohms for key, (ohms, _) in vss.items()}
    assert found == pytest.approx({"Y1": 4.0, "Y2": 10.5, "Y3": 3.0})
    # the two-high stack's fingers are one transistor, its two 6 ohm sources in parallel
    vdd = rails.to_drivers(netlist, "VDD")
    assert [(key[2], ohms) for key, (ohms, _) in vdd.items()] == [("Y4", pytest.approx(3.0))]
    assert rails.between(netlist, "VSS", "s2") == pytest.approx(10.5)


@pytest.mark.parametrize("ohms, code", [(5.01, 1), (4.99, 0)])
def test_just_past_and_inside_the_most(tmp_path, capsys, ohms, code):
    # X2 sits at 2 + 3 + R4 ohm from the pin
    assert rails.run(ladder(tmp_path, R4=ohms)) == code
    printed = capsys.readouterr().out
    assert f"rails.VSS_ohm = {5 + ohms:.3f}" in printed
    assert ("FAIL" in printed) == bool(code)


@pytest.mark.parametrize("order", ["as written", "reversed"])
@pytest.mark.parametrize("near, far, worst", [(2, 5.5, "X2"), (9, 0.5, "X1")])
def test_worst_in_both_orders(tmp_path, order, near, far, worst):
    text = LADDER.read_text()
    if order == "reversed":
        text = reversed_lines(text)
    path = ladder(tmp_path, text, R2=near, R4=far)
    ohms, name, gate = rails.measure(path)["VSS"]
    assert (name, gate) == (worst, "A")
    assert ohms == pytest.approx(max(2 + near, 5 + far))


@pytest.mark.parametrize("net, name", [("WL63", "word driver, final stage"), ("xl31_y1", "word driver, NAND2"),
                                       ("xpb7_z", "predecode NAND4"), ("pa0", "predecode driver"),
                                       ("xab2_ab", "address and EN stages"), ("enable", "address and EN stages"),
                                       ("Y1", "other"), ("pa", "other")])
def test_stage_of_a_driven_net(net, name):
    assert rails.stage(net) == name


@pytest.mark.parametrize("first, second", [(9.5, 4.0), (4.0, 9.5)])
def test_worst_of_each_stage_in_both_orders(first, second):
    model = "sg13_lv_nmos"
    resistances = {(model, "pa0", "xl0_y0"): (first, "X1"), (model, "pa1", "xl1_y0"): (second, "X2"),
                   (model, "xpa0_z", "pa0"): (7.0, "X3")}
    found = rails.by_stage(resistances)
    expected = ("X1", "pa0") if first > second else ("X2", "pa1")
    assert found["word driver, NAND2"] == (max(first, second), *expected)
    assert found["predecode driver"] == (7.0, "X3", "xpa0_z")
    assert set(found) == {"word driver, NAND2", "predecode driver"}


def test_run_prints_the_worst_of_each_stage(tmp_path, capsys):
    # X2 at 10.5 ohm is past the most, and still printed in its stage
    assert rails.run(LADDER) == 1
    printed = capsys.readouterr().out
    assert re.search(r"^  VSS  other +10\.500 ohm  \(X2\)$", printed, re.M)


def test_missing_rail_fails(tmp_path, capsys):
    path = tmp_path / "case.spice"
    path.write_text(LADDER.read_text().replace(" VDD VSS\n", " VDD\n", 1))
    assert rails.run(path) == 1
    assert "has no port VSS" in capsys.readouterr().out


def test_rail_without_a_device_fails(tmp_path):
    text = "\n".join(line for line in LADDER.read_text().splitlines() if not line.startswith("X4") and
                     not line.startswith("X5"))
    path = tmp_path / "case.spice"
    path.write_text(text)
    with pytest.raises(rails.RailError, match="no MOS device"):
        rails.to_drivers(rails.read(path), "VDD")


@pytest.mark.parametrize("change", [
    ("R4 n2 s2 5.5", "R4 n2 s2 five"),
    ("R4 n2 s2 5.5", "R4 n2 s2 0"),
    ("R4 n2 s2 5.5", "R4 n2 5.5"),
    ("X1 Y1 A s1 VSS sg13_lv_nmos", "X1 Y1 A s1 VSS nokit_nmos"),
    ("C1 Y1 VSS 1f", "Q1 Y1 VSS 1f"),
    (".ends ladder", ""),
])
def test_garbled_netlist_fails(tmp_path, capsys, change):
    old, new = change
    text = LADDER.read_text()
    assert old in text
    path = tmp_path / "case.spice"
    path.write_text(text.replace(old, new))
    assert rails.run(path) == 1
    assert "rails: " in capsys.readouterr().out


def test_missing_netlist_fails(tmp_path, capsys):
    assert rails.run(tmp_path / "nothing.spice") == 1
    assert "can't read" in capsys.readouterr().out


# the Metal4 stripe of the hand calculation, and its via stack onto a Metal1 pad at the far end, in nm
STRIPE = (1000, 300_000)
PAD = 1000
CUTS = (295, 705)


def stripe_cell():
    """A 1 x 300 um Metal4 stripe with a stack of 2 x 2 cuts a level at its far end onto a Metal1 pad, which is
    the source of an nmos through one contact; P is labelled at the near end."""
    width, length = STRIPE
    cell = layout.Drawing("stripe", width, length + 2 * PAD)
    cell.box("m4", 0, 0, width, length)
    for layer in ("m3", "m2"):
        cell.box(layer, 0, length - PAD, width, length)
    for layer in ("via3", "via2", "via1"):
        for x in CUTS:
            for y in CUTS:
                cell.box(layer, x - 100, length - PAD + y - 100, x + 100, length - PAD + y + 100)
    cell.box("m1", 0, length - PAD, width, length + 730)
    cell.box("ndiff", 0, length + 300, width, length + 1500)
    cell.box("poly", -300, length + 900, width + 300, length + 1030)
    for y in (length + 600, length + 1310):
        cell.box("ndc", 420, y - 80, 580, y + 80)
    drain = cell.box("m1", 300, length + 1180, 700, length + 1440)
    cell.port("P", cell.box("m4", 0, 0, width, PAD))
    cell.port("D", drain)
    return cell


def test_stripe_against_hand_calculation(tmp_path):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on the PATH")
    gds = layout.write_cell(stripe_cell(), tmp_path)
    netlist = rails.read(layout.extract_rc(gds, "stripe", tmp_path / "extract"))

    # the stripe from the middle of P's label to the stack, four cuts in parallel at each of three levels, and
    # the one contact onto the source
    width, length = STRIPE
    squares = (length - PAD // 2 - PAD // 2) / width
    hand = METAL4_SHEET * squares + 3 * VIA_OHM / len(CUTS) ** 2 + CONTACT_OHM
    (ohms, name), = rails.to_drivers(netlist, "P").values()
    assert ohms == pytest.approx(hand, rel=0.05), f"extracted {ohms:.2f} ohm against {hand:.2f} by hand"


def test_extracted_rowdec64_rails():
    if not EXTRACTED.exists():
        pytest.fail(f"no {EXTRACTED}: make extracted")
    found = rails.measure(EXTRACTED)
    for rail, (ohms, name, gate) in found.items():
        assert ohms <= rails.MOST_OHM, f"{rail}: {ohms:.2f} ohm to the transistor of {name} (gate {gate})"
