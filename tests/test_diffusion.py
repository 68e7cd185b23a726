import re
from pathlib import Path

import pytest

from rowdec.benches import junctions
from rowdec.cells import diffusion, rowdec64, wldrv2

CASES = Path(__file__).parent / "cases"
SCHEMATIC_CASE = CASES / "junctions_schematic.spice"
EXTRACTED_CASE = CASES / "junctions_extracted.spice"
EXTRACTED = Path("build/extracted/rowdec64.spice")
SIZING = Path("build/rowdec64/sizing.json")
KINDS = ["leaf NAND2", "leaf inverter", "NAND4", "predecode driver", "address input", "address second",
         "transmission gate", "EN input", "EN second"]


def test_an_inverter_pair_by_hand():
    # two fingers on the 510 nm gate pitch around their drain, 465 nm high: the drain region lies between the
    # gates, 510 - 130 = 380 nm, and each source region runs 150 nm past its node to its gate, 150 + 255 - 65 = 340 nm
    found = diffusion.strip([0, 510, 1020], ["VSS", "WL", "VSS"], [("NI", "WL")] * 2, 150, 130, 465)
    assert found == {"NI": diffusion.Junctions(380 * 465, 2 * 340 * 465, 2 * (380 + 465), 4 * (340 + 465))}
    assert str(found["NI"]) == "ad=0.1767p as=0.3162p pd=1.69u ps=3.22u"


def test_a_series_pair_splits_its_inner_node_as_magic_does():
    # Magic gives the A finger of a 0.565 um series pair ad=0.10735p pd=0.945u as=0.1921p ps=1.81u
    found = diffusion.strip([0, 510, 1020], ["VSS", "S", "Y"], [("NA", "S"), ("NB", "Y")], 150, 130, 565)
    assert str(found["NA"]) == "ad=0.10735p as=0.1921p pd=0.945u ps=1.81u"
    assert str(found["NB"]) == "ad=0.1921p as=0.10735p pd=1.81u ps=0.945u"


@pytest.mark.parametrize("nodes, nets, devices, message", [
    ([0, 510, 1020], ["VSS", "WL", "VSS"], [("NI", "Y")] * 2, "not on exactly one side"),
    ([0, 510, 1020], ["WL", "WL", "VSS"], [("NI", "WL")] * 2, "not on exactly one side"),
    ([0, 510], ["VSS", "WL", "VSS"], [("NI", "WL")], "need as many nets"),
    ([0, 510, 1020], ["VSS", "WL", "VSS"], [("NI", "WL")], "one device fewer"),
    ([510, 0], ["VSS", "WL"], [("NI", "WL")], "in order"),
    ([0], ["VSS"], [], "two or more nodes"),
    ([0, 100, 200], ["VSS", "WL", "VSS"], [("NI", "WL")] * 2, "is empty"),
])
def test_a_strip_that_does_not_hold_together_is_refused(nodes, nets, devices, message):
    with pytest.raises(ValueError, match=message):
        diffusion.strip(nodes, nets, devices, 150, 130, 465)


@pytest.mark.parametrize("sizes", [wldrv2.Sizes(), wldrv2.Sizes(nand_wn=3, nand_wp=3, inv_wn=30, inv_wp=60)])
def test_every_leaf_device_carries_its_junctions(sizes):
    lines = [line for line in wldrv2.netlist(sizes).splitlines() if line.startswith("X")]
    assert lines
    for line in lines:
        assert re.search(r" ad=\S+p as=\S+p pd=\S+u ps=\S+u$", line), line


def test_the_case_totals_agree():
    schematic = junctions.schematic_totals(SCHEMATIC_CASE)
    extracted = junctions.extracted_totals(EXTRACTED_CASE)
    assert schematic.keys() == {("predecode driver", "n"), ("transmission gate", "n")}
    assert schematic[("predecode driver", "n")] == pytest.approx((4, 2.12, 10.88))
    assert extracted[("predecode driver", "n")] == pytest.approx((4, 2.12, 10.88))
    assert [row[0] for row in junctions.compare(schematic, extracted)] == sorted(schematic)


def totals(area=1.0, perimeter=2.0, fingers=10):
    return {("NAND4", "n"): (fingers, area, perimeter)}


@pytest.mark.parametrize("field", ["area", "perimeter"])
@pytest.mark.parametrize("share, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_a_sum_just_past_one_percent_either_way_fails(field, share, passes):
    extracted = totals()
    schematic = totals(**{field: share * (1.0 if field == "area" else 2.0)})
    if passes:
        assert junctions.compare(schematic, extracted)[0][-1] == pytest.approx(abs(share - 1))
    else:
        with pytest.raises(ValueError, match="apart"):
            junctions.compare(schematic, extracted)


@pytest.mark.parametrize("schematic, extracted, message", [
    (totals(fingers=9), totals(), "9 fingers in the schematic, 10 extracted"),
    (totals(), totals(fingers=11), "10 fingers in the schematic, 11 extracted"),
    (totals(), {**totals(), ("NAND4", "p"): (10, 1.0, 2.0)}, "differ in their kinds"),
    ({**totals(), ("NAND4", "p"): (10, 1.0, 2.0)}, totals(), "differ in their kinds"),
])
def test_totals_of_other_devices_fail(schematic, extracted, message):
    with pytest.raises(ValueError, match=message):
        junctions.compare(schematic, extracted)


@pytest.mark.parametrize("old, new, message", [
    ("ad=0.19p pd=1.38u as=0.34p ps=1.34u w=1u", "pd=1.38u as=0.34p ps=1.34u w=1u", "gives no ad"),
    ("ps=1.34u", "ps=0u", "not positive"),
    ("xpa0_z__a_3_4t1", "nokit__a_3_4t1", "names no one kind"),
    ("VSS__label1xt1 sg13", "sg13", "nets, not drain"),
])
def test_an_extracted_netlist_with_a_device_amiss_fails(tmp_path, old, new, message):
    path = tmp_path / "extracted.spice"
    path.write_text(EXTRACTED_CASE.read_text().replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        junctions.extracted_totals(path)


@pytest.mark.parametrize("path, message", [
    (CASES / "junctions_garbled.spice", "is not a number"),
    (CASES / "junctions_missing.spice", "can't read"),
])
def test_a_garbled_or_missing_netlist_fails(path, message):
    with pytest.raises(ValueError, match=message):
        junctions.extracted_totals(path)
    with pytest.raises(ValueError, match=message):
        junctions.schematic_totals(path)


@pytest.mark.parametrize("old, new, message", [
    ("XNT c", "XNX c", "of no one kind"),
    ("ng=2 ad=0.38p", "ng=2", "gives no ad"),
    ("rowdec64 A0 EN VDD VSS", "other A0 EN VDD VSS", "no subcircuit rowdec64"),
])
def test_a_schematic_with_a_device_amiss_fails(tmp_path, old, new, message):
    path = tmp_path / "schematic.spice"
    path.write_text(SCHEMATIC_CASE.read_text().replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        junctions.schematic_totals(path)


def test_the_schematic_junctions_match_the_extracted_block(tmp_path):
    for path, step in ((SIZING, "make sizing"), (EXTRACTED, "make extracted")):
        if not path.exists():
            pytest.fail(f"no {path}, so the schematic's junctions can't be held to the layout's: {step}")
    schematic = tmp_path / "rowdec64.spice"
    schematic.write_text(rowdec64.netlist(rowdec64.read_sizes(SIZING)))
    rows = junctions.compare(junctions.schematic_totals(schematic), junctions.extracted_totals(EXTRACTED))
    assert [row[0] for row in rows] == sorted((kind, polarity) for kind in KINDS for polarity in "np")
