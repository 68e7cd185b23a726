import math
import re

import pytest

from rowdec.cells import sram6t, tile, wldrv2


def devices(text):
    """{instance: (model, {parameter: value})} of a rendered netlist."""
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            values = dict(word.split("=") for word in words[1:] if "=" in word)
            model = next(word for word in words[1:] if "=" not in word and word.startswith("sg13_"))
            found[words[0]] = (model, values)
    return found


def um(value):
    assert value.endswith("u"), value
    return float(value[:-1])


def test_bit_cell_renders_its_sizes():
    text = sram6t.netlist(sram6t.Sizes(pd_w=0.5, ax_w=0.35, pu_w=0.2, l=0.15))
    found = devices(text)
    widths = {name: um(values["w"]) for name, (_, values) in found.items()}
    assert widths == {"XPDL": 0.5, "XPDR": 0.5, "XAXL": 0.35, "XAXR": 0.35, "XPUL": 0.2, "XPUR": 0.2}
    assert {um(values["l"]) for _, values in found.values()} == {0.15}
    assert re.search(r"^\.subckt sram6t BL BLB WL VDD VSS$", text, re.M)


def test_word_driver_renders_the_widths_it_draws():
    sizes = wldrv2.Sizes(nand_wn=1.6, nand_wp=1.45, inv_wn=4.0, inv_wp=8.0)
    folded = wldrv2.fingers(sizes)
    found = devices(wldrv2.netlist(sizes))
    for row in (0, 1):
        series = [values for name, (model, values) in found.items() if re.fullmatch(f"XN[AB]{row}_\\d+", name)]
        assert len(series) == 2 * folded.nand
        assert {um(values["w"]) for values in series} == {folded.nand_n / 1000}
        assert um(found[f"XPA{row}"][1]["w"]) == pytest.approx(folded.nand * folded.nand_p / 1000)
        assert um(found[f"XNI{row}"][1]["w"]) == pytest.approx(folded.inverter * folded.inverter_n / 1000)
        assert um(found[f"XPI{row}"][1]["w"]) == pytest.approx(folded.inverter * folded.inverter_p / 1000)
        assert found[f"XPI{row}"][1]["ng"] == str(folded.inverter)
    # folding adds at most one grid step a finger
    assert 0 <= folded.nand * folded.nand_n / 1000 - 1.6 < folded.nand * 0.005
    assert 0 <= folded.inverter * folded.inverter_p / 1000 - 8.0 < folded.inverter * 0.005


def test_drawing_and_schematic_fold_alike():
    sizes = wldrv2.Sizes(inv_wn=3.0, inv_wp=6.0)
    cell = wldrv2.drawing(sizes)
    folded = wldrv2.fingers(sizes)
    gates = [one for one in cell.boxes if one.layer == "poly" and one.width == 130 and one.height > 1000]
    assert len(gates) == 2 * (2 * folded.nand + folded.inverter)


@pytest.mark.parametrize("value", ["abc", "0.3u", None, True, -0.3, 0, math.nan, math.inf, [0.3]])
def test_a_garbled_size_fails_clearly(value):
    with pytest.raises(ValueError, match="size pd_w"):
        sram6t.Sizes(pd_w=value)
    with pytest.raises(ValueError, match="size inv_wp"):
        wldrv2.Sizes(inv_wp=value)


def test_a_missing_size_fails_clearly():
    with pytest.raises(ValueError, match="missing ax_w"):
        sram6t.Sizes.of({"pd_w": 0.45, "pu_w": 0.15, "l": 0.13})
    with pytest.raises(ValueError, match="missing inv_wn"):
        wldrv2.Sizes.of({"nand_wn": 2, "nand_wp": 2, "inv_wp": 12, "l": 0.13})
    with pytest.raises(ValueError, match="unknown size w"):
        sram6t.Sizes.of({"pd_w": 0.45, "ax_w": 0.3, "pu_w": 0.15, "l": 0.13, "w": 1})


def test_sizes_just_past_their_bounds_fail():
    sram6t.Sizes(pd_w=0.30, l=0.13)
    with pytest.raises(ValueError, match="below the least"):
        sram6t.Sizes(pd_w=0.295)
    with pytest.raises(ValueError, match="below the least"):
        sram6t.Sizes(l=0.125)
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        sram6t.Sizes(ax_w=0.302)
    wldrv2.Sizes(inv_wn=100.0, nand_wn=8.0)
    with pytest.raises(ValueError, match="above the most"):
        wldrv2.Sizes(inv_wn=100.005)
    with pytest.raises(ValueError, match="above the most"):
        wldrv2.Sizes(nand_wn=8.005)
    # the leaf's gate pitch is drawn for the least length only
    with pytest.raises(ValueError, match="above the most"):
        wldrv2.Sizes(l=0.135)


def test_a_row_that_holds_no_finger_fails_clearly():
    with pytest.raises(ValueError, match="can't be folded"):
        wldrv2.fold(2000, 2000, lambda n, p: False, 300, 300)


def test_tile_joins_each_driver_row_to_its_cells():
    text = tile.netlist()
    for row in range(tile.ROWS):
        wordline = f"WL{row}"
        drivers = [line for line in text.splitlines() if line.startswith("XD") and wordline in line.split()[1:-1]]
        cells = [line for line in text.splitlines() if line.startswith("XC") and line.split()[3] == wordline]
        assert len(drivers) == 1 and len(cells) == tile.COLUMNS


def test_command_line_sizes_reach_the_schematic(tmp_path):
    from rowdec import cli

    assert cli.main(["cell", "sram6t", "--build", str(tmp_path), "--size", "pd_w=0.42", "--size", "ax_w=0.24"]) == 0
    widths = {name: um(values["w"]) for name, (_, values) in devices((tmp_path / "schematic" / "sram6t.spice").read_text()).items()}
    assert widths["XPDL"] == 0.42 and widths["XAXR"] == 0.24 and widths["XPUL"] == 0.15


@pytest.mark.parametrize("pair", ["pd_w=abc", "pd_w", "width=0.4", "pd_w=0.297"])
def test_a_garbled_command_line_size_fails(tmp_path, pair, capsys):
    from rowdec import cli

    assert cli.main(["cell", "sram6t", "--build", str(tmp_path), "--size", pair]) == 1
    assert "rowdec:" in capsys.readouterr().err
    assert not (tmp_path / "gds" / "sram6t.gds").exists()


def test_a_nand2_of_one_um_draws_and_its_netlist_carries_the_drawn_widths():
    sizes = wldrv2.Sizes(nand_wn=1.0, nand_wp=1.0)
    folded = wldrv2.fingers(sizes)
    # the p fingers are held at the height of two contacts
    assert (folded.nand, folded.nand_n, folded.nand_p) == (2, 500, wldrv2.TWO_CONTACTS)
    found = devices(wldrv2.netlist(sizes))
    assert {um(found[f"XNA0_{pair}"][1]["w"]) for pair in range(2)} == {0.5}
    assert um(found["XPA0"][1]["w"]) == 1.28 and found["XPA0"][1]["ng"] == "2"
    wldrv2.drawing(sizes)


def test_a_leaf_written_under_its_own_name(tmp_path):
    from rowdec import cli

    assert cli.main(["cell", "wldrv2", "--build", str(tmp_path), "--name", "wldrv2_long", "--size", "inv_wn=30"]) == 0
    text = (tmp_path / "schematic" / "wldrv2_long.spice").read_text()
    assert re.search(r"^\.subckt wldrv2_long A0 B0 WL0 A1 B1 WL1 VDD VSS$", text, re.M)
    assert re.search(r"^\.ends wldrv2_long$", text, re.M)
    assert (tmp_path / "gds" / "wldrv2_long.gds").exists()


@pytest.mark.parametrize("argv", [["sram6t", "--name", "cell2"], ["drvtile", "--name", "tile2"],
                                  ["wldrv2", "--name", "wl-drv"], ["wldrv2", "sram6t", "--name", "both"]])
def test_a_name_where_none_is_taken_fails(tmp_path, capsys, argv):
    from rowdec import cli

    assert cli.main(["cell", *argv, "--build", str(tmp_path)]) == 1
    assert "rowdec:" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists() or not any((tmp_path / "gds").iterdir())
