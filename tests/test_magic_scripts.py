import re
import shutil
from pathlib import Path

from rowdec import layout
from rowdec.cells import rowdec64, wldrv2

SIZING = Path("build/rowdec64/sizing.json")
BOX = re.compile(r"^box (\S+)um (\S+)um (\S+)um (\S+)um$")


def painted(script):
    """Every (layer, box) that a generated script paints, in order."""
    found, box = [], None
    for line in script.splitlines():
        match = BOX.match(line)
        if match:
            box = match.groups()
        elif line.startswith("paint "):
            assert box is not None, f"'{line}' paints with no box set"
            found.append((line.split()[1], box))
    return found


def test_no_box_of_the_block_is_painted_twice():
    sizes = rowdec64.read_sizes(SIZING) if SIZING.exists() else rowdec64.Sizes()
    boxes = painted(rowdec64.drawing(sizes).tcl())
    assert len(boxes) > 10_000
    assert len(set(boxes)) == len(boxes)


def test_a_box_drawn_twice_is_painted_once():
    cell = layout.Drawing("twice", 1000, 1000)
    first = cell.box("m1", 0, 0, 500, 160)
    again = cell.box("m1", 0, 0, 500, 160)
    cell.box("m1", 0, 0, 500, 170)
    assert first == again
    assert painted(cell.tcl()) == [("m1", ("0.000", "0.000", "0.500", "0.160")),
                                   ("m1", ("0.000", "0.000", "0.500", "0.170"))]


def test_scripts_name_no_absolute_path(tmp_path):
    layout.write_cell(wldrv2.drawing(), tmp_path / "one")
    script = (tmp_path / "one" / "magic" / "wldrv2.tcl").read_text()
    assert str(tmp_path) not in script
    assert not re.search(r"(^|\s)/\S", script), "a generated script names an absolute path"


def test_a_copied_build_tree_writes_only_into_itself(tmp_path):
    original = tmp_path / "original"
    layout.write_cell(wldrv2.drawing(), original)
    copy = tmp_path / "copy"
    shutil.copytree(original, copy)
    for folder in ("gds", "mag"):
        for path in (original / folder).iterdir():
            path.unlink()
    log = layout.run_magic((copy / "magic" / "wldrv2.tcl").read_text(), copy / "magic", "wldrv2")
    assert "WROTE wldrv2" in log
    assert (copy / "gds" / "wldrv2.gds").exists() and (copy / "mag" / "wldrv2.mag").exists()
    assert not any((original / "gds").iterdir()) and not any((original / "mag").iterdir())
