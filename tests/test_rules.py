import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from rowdec import rules

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# GDS layers of the kit, kept apart from the module's own table
LAYERS = {"activ": (1, 0), "cont": (6, 0), "metal1": (8, 0), "metal2": (10, 0), "psd": (14, 0), "nwell": (31, 0),
          "topmetal2": (134, 0)}


def write(path, shapes, name="case"):
    """A GDS of one top cell holding the boxes (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, *corners in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def nplus(x1, y1, x2, y2):
    return [("activ", x1, y1, x2, y2)]


def tie(x1, y1, x2, y2, contact=0.0):
    """P+ Activ, its pSD 0.1 um past it, and a contact moved right by contact from the middle (None for none)."""
    x, y = (x1 + x2) / 2, (y1 + y2) / 2
    shapes = [("activ", x1, y1, x2, y2), ("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]
    if contact is None:
        return shapes
    return shapes + [("cont", x + contact - 0.08, y - 0.08, x + contact + 0.08, y + 0.08)]


def line(layer, x1, y1, x2, y2):
    return [(layer, x1, y1, x2, y2)]


# an N+ area and its tie away from the metal, so that a metal case can be judged
DEVICE = nplus(-50, -50, -49, -49.5) + tie(-48, -50, -47, -49.5)


def result(path, rule):
    return next(found for found in rules.measure(path) if found.rule == rule)


# LU.b

@pytest.mark.parametrize("distance, passed", [(19.9, True), (20.0, True), (20.1, False)])
def test_tie_at_the_limit(tmp_path, distance, passed):
    # the tie is taller than the N+ strip, so the far end at x = 5 um is the distance from its edge
    path = write(tmp_path / "case.gds", nplus(0, 0, 5, 0.5) + tie(4 - distance, -1, 5 - distance, 1.5))
    found = result(path, "LU.b")
    assert found.passed is passed
    assert found.limit == 20.0
    assert found.worst == pytest.approx(distance, abs=0.01)
    assert found.location[0] == pytest.approx(5, abs=0.01)


@pytest.mark.parametrize("reverse", [False, True], ids=["near_first", "far_first"])
def test_farther_of_two_areas_is_reported(tmp_path, reverse):
    # N+ 5 um from its own tie at the origin, and 12 um from another tie 100 um to the right
    shapes = nplus(1, 0, 5, 0.5) + tie(-1, -1, 0, 1.5) + nplus(101, 0, 112, 0.5) + tie(99, -1, 100, 1.5)
    path = write(tmp_path / "case.gds", shapes[::-1] if reverse else shapes)
    found = result(path, "LU.b")
    assert found.worst == pytest.approx(12, abs=0.01)
    assert found.location[0] == pytest.approx(112, abs=0.01)


def test_strip_between_two_ties_is_farthest_in_the_middle(tmp_path):
    # both ends lie 1 um from a tie, the middle at x = 20 um lies 21 um from both
    path = write(tmp_path / "case.gds", tie(-2, -1, -1, 1.5) + nplus(0, 0, 40, 0.5) + tie(41, -1, 42, 1.5))
    found = result(path, "LU.b")
    assert not found.passed
    assert found.worst == pytest.approx(21, abs=0.01)
    assert found.location[0] == pytest.approx(20, abs=0.1)


def test_tie_in_a_placed_subcell(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("top"), layout.create_cell("tie")
    for layer, *corners in tie(-1, -1, 0, 1.5):
        child.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*corners))
    top.shapes(layout.layer(*LAYERS["activ"])).insert(db.DBox(0, 0, 5, 0.5))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(-10, 0))))
    layout.write(str(tmp_path / "case.gds"))
    found = result(tmp_path / "case.gds", "LU.b")
    assert (found.cell, found.passed) == ("top", True)
    assert found.worst == pytest.approx(15, abs=0.01)


@pytest.mark.parametrize("shapes", [
    tie(-2, -1, -1, 1.5, contact=None),
    tie(-2, -1, -1, 1.5, contact=0.5),
    tie(-2, -1, -1, 1.5) + [("nwell", -3, -2, -0.5, 2.5)],
], ids=["no_contact", "contact_half_off", "in_nwell"])
def test_p_plus_that_is_no_tie(tmp_path, shapes):
    path = write(tmp_path / "case.gds", nplus(0, 0, 5, 0.5) + shapes)
    found = result(path, "LU.b")
    assert (found.passed, found.worst) == (False, None)
    assert "no substrate tie" in found.text


# wide metal

def neighbours(layer, wide, length, *spaces, width=0.16):
    """A line wide by length from the origin, and lines of the width above it at the spaces."""
    shapes = line(layer, 0, 0, length, wide)
    for space in spaces:
        shapes += line(layer, 0, wide + space, length, wide + space + width)
    return shapes


@pytest.mark.parametrize("space, passed", [(0.21, False), (0.22, True)])
def test_metal1_space_beside_a_wide_line(tmp_path, space, passed):
    path = write(tmp_path / "case.gds", DEVICE + neighbours("metal1", 0.5, 5, space))
    found = result(path, "M1.e")
    assert found.passed is passed
    assert found.limit == 0.22
    assert found.worst == pytest.approx(space, abs=1e-6)


@pytest.mark.parametrize("wide, passed", [(0.30, True), (0.31, False)])
def test_metal1_width_bound(tmp_path, wide, passed):
    path = write(tmp_path / "case.gds", DEVICE + neighbours("metal1", wide, 5, 0.2))
    found = result(path, "M1.e")
    assert found.passed is passed
    if passed:
        assert found.text == "no line wider than 0.30 um"


@pytest.mark.parametrize("run, passed", [(1.0, True), (1.01, False)])
def test_metal1_run_bound(tmp_path, run, passed):
    shapes = DEVICE + line("metal1", 0, 0, 5, 0.5) + line("metal1", 2, 0.7, 2 + run, 0.86)
    found = result(write(tmp_path / "case.gds", shapes), "M1.e")
    assert found.passed is passed


@pytest.mark.parametrize("wide, run, passed", [
    (10, 10, True), (10.01, 10, True), (10, 10.01, True), (10.01, 10.01, False),
])
def test_metal2_ten_micron_bound(tmp_path, wide, run, passed):
    # a neighbour 0.4 um away meets M2.e but not M2.f
    shapes = DEVICE + line("metal2", 0, 0, 12, wide) + line("metal2", 1, wide + 0.4, 1 + run, wide + 0.6)
    path = write(tmp_path / "case.gds", shapes)
    assert result(path, "M2.f").passed is passed
    assert result(path, "M2.e").passed


@pytest.mark.parametrize("space, run, passed", [(4.9, 51, False), (5.0, 51, True), (4.9, 50, True)])
def test_topmetal2_space_beside_a_wide_line(tmp_path, space, run, passed):
    shapes = DEVICE + line("topmetal2", 0, 0, 60, 6) + line("topmetal2", 5, 6 + space, 5 + run, 8 + space)
    found = result(write(tmp_path / "case.gds", shapes), "TM2.bR")
    assert found.passed is passed


@pytest.mark.parametrize("above, below", [(0.23, 0.25), (0.25, 0.23)])
def test_least_of_two_spaces_is_reported(tmp_path, above, below):
    shapes = DEVICE + neighbours("metal1", 0.5, 5, above) + line("metal1", 0, -below - 0.16, 5, -below)
    found = result(write(tmp_path / "case.gds", shapes), "M1.e")
    assert found.passed
    assert found.worst == pytest.approx(0.23, abs=1e-6)
    assert (found.location[1] > 0.25) is (above < below)


def test_layer_without_a_wide_line_passes(tmp_path):
    found = result(write(tmp_path / "case.gds", DEVICE), "M3.e")
    assert (found.passed, found.worst, found.location) == (True, None, None)
    assert found.text == "no line wider than 0.39 um"


# inputs that can't be judged

def without_nplus(tmp_path):
    return write(tmp_path / "case.gds", tie(0, 0, 1, 1) + line("metal1", 0, 0, 5, 0.5))


def nplus_in_nwell(tmp_path):
    return write(tmp_path / "case.gds", tie(0, 0, 1, 1) + nplus(2, 0, 3, 1) + [("nwell", 1.5, -0.5, 3.5, 1.5)])


def missing(tmp_path):
    return tmp_path / "absent.gds"


def garbled(tmp_path):
    return CASES / "rules_garbled.txt"


def truncated(tmp_path):
    whole = write(tmp_path / "whole.gds", DEVICE).read_bytes()
    path = tmp_path / "case.gds"
    path.write_bytes(whole[:len(whole) // 2])
    return path


def two_top_cells(tmp_path):
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 1000, 500))
    layout.write(str(tmp_path / "case.gds"))
    return tmp_path / "case.gds"


@pytest.mark.parametrize("make", [without_nplus, nplus_in_nwell, missing, garbled, truncated, two_top_cells],
                         ids=lambda make: make.__name__)
def test_input_that_cannot_be_judged(tmp_path, capsys, make):
    path = make(tmp_path)
    with pytest.raises(rules.InputError, match=str(path)):
        rules.measure(path)
    assert rules.main([str(path)]) == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    assert len(printed.err.splitlines()) == 1 and str(path) in printed.err


def test_missing_kit_values(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    rules.rule_values.cache_clear()
    try:
        assert rules.main([str(write(tmp_path / "case.gds", DEVICE))]) == 2
    finally:
        rules.rule_values.cache_clear()
    assert "sg13g2_tech_default.json" in capsys.readouterr().err


# command line

def test_exit_status(tmp_path, capsys):
    passing = write(tmp_path / "passing.gds", DEVICE)
    failing = write(tmp_path / "failing.gds", nplus(0, 0, 5, 0.5), name="lonely")
    assert rules.main([str(passing)]) == 0
    assert rules.main([str(passing), str(failing)]) == 1
    assert rules.main([str(failing), str(CASES / "rules_garbled.txt")]) == 2
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == 4 * len(rules.SPACINGS) + 4
    assert [text.split()[:3] for text in printed if "FAIL" in text] == [["lonely", "LU.b", "FAIL"]] * 2


def test_module_runs_from_the_command_line(tmp_path):
    path = write(tmp_path / "case.gds", DEVICE + neighbours("metal1", 0.5, 5, 0.21))
    done = subprocess.run([sys.executable, "-m", "rowdec.rules", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert [text.split()[1] for text in done.stdout.splitlines() if " FAIL " in text] == ["M1.e"]
