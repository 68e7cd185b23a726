import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(f"model_gap_{name}", ROOT / "studies" / "model_gap" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


nets = load("nets")
hand = load("hand")

# a driver on net y whose three pieces carry 10 and 20 ohm in series and a side branch of 30 ohm, one gate on the
# far piece and one on the branch, and capacitors to the supply, to another signal and within the net
NETLIST = """* test
.subckt blk a y z VDD VSS
X0 y__d a VSS VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
X1 z y__far VSS VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
X2 z y__side VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
R0 y__d y__mid 10
R1 y__mid y__far 20
R2 y__mid y__side 30
R3 VDD__a VDD 2
C0 y__far VSS 1e-15
C1 y__mid z 2e-15
C2 y__mid y__far 4e-15
C3 VDD__a VSS 8e-15
.ends blk
"""


@pytest.fixture
def netlist():
    return nets.read(NETLIST, "test")


def test_resistance_from_the_driver_follows_the_series_pieces(netlist):
    found = nets.resistances(netlist, "y", nets.channel_pieces(netlist, "y"))
    assert found["y__d"] == 0.0
    assert found["y__far"] == pytest.approx(30.0)
    assert found["y__side"] == pytest.approx(40.0)
    assert nets.farthest(netlist, "y", {"y__d"}, nets.gate_pieces(netlist, "y", "z")) == ("y__side",
                                                                                          pytest.approx(40.0))


def test_capacitance_counts_each_other_net_once_and_not_the_net_itself(netlist):
    found = nets.capacitance(netlist, "y")
    assert found["total"] == pytest.approx(3e-15)
    assert found["supply"] == pytest.approx(1e-15)
    assert found["signal"] == pytest.approx(2e-15)


def test_bare_joins_the_pieces_and_drops_every_capacitor_on_the_net(netlist):
    found = nets.bare(netlist, ["y"])
    assert [name for name, *_ in found.resistors] == ["R3"]
    assert [name for name, *_ in found.capacitors] == ["C3"]
    assert found.devices[0][1][0] == "y" and found.devices[1][1][1] == "y"
    assert "Cw" not in found.text("bare") and ".ends blk" in found.text("bare")


def test_merged_supply_keeps_its_capacitors(netlist):
    found = nets.merged(netlist, nets.SUPPLIES)
    assert [name for name, *_ in found.resistors] == ["R0", "R1", "R2"]
    assert ("C3", "VDD", "VSS", 8e-15) in found.capacitors


def test_an_unknown_line_fails():
    with pytest.raises(nets.NetError, match="no MOS device, resistor or capacitor"):
        nets.read(NETLIST.replace("R3 VDD__a VDD 2", "V1 VDD 0 1.2"), "test")


def test_a_piece_off_the_resistors_fails(netlist):
    netlist.devices.append(("X3", ["y__lost", "a", "VSS", "VSS"], "sg13_lv_nmos w=1u l=0.13u"))
    with pytest.raises(nets.NetError, match="not joined"):
        nets.resistances(netlist, "y", {"y__d"})


def test_extracted_basis_sets_pre_layout_on_every_device_once():
    text = "XN y a vss vss sg13_lv_nmos w=1u l=0.13u\nXP y a vdd vdd sg13_lv_pmos w=2u l=0.13u\n.ends\n"
    assert nets.extracted_basis(text).count("pre_layout=0") == 2
    with pytest.raises(nets.NetError):
        nets.extracted_basis(nets.extracted_basis(text))


def test_run_alongside_merges_overlapping_neighbours():
    assert hand.run_alongside((0, 10_000), [(2_000, 5_000), (4_000, 6_000), (9_000, 20_000)]) == pytest.approx(5.0)
    assert hand.run_alongside((0, 10_000), []) == 0.0


def test_a_line_between_two_neighbours_carries_their_sidewalls(tmp_path):
    tech = tmp_path / "extract.tech"
    lines = ["variants ()"]
    for layer in ("poly", "m1", "m2", "m3", "m4"):
        plane = "allpoly" if layer == "poly" else f"all{layer}"
        name = "poly" if layer == "poly" else f"metal{layer[1]}"
        lines += [f" defaultsidewall {plane} {name} 40 -0.01", f" defaultareacap {plane} {name} 10",
                  f" defaultperimeter {plane} {name} 30"]
        if layer != "poly":
            lines.append(f" resist ({plane})/{name} 100")
    for upper, lower in (("2", "1"), ("3", "2"), ("3", "1"), ("4", "3"), ("4", "2")):
        lines += [f" defaultoverlap allm{upper} metal{upper} allm{lower} metal{lower} 60",
                  f" defaultsideoverlap allm{upper} metal{upper} allm{lower} metal{lower} 40",
                  f" defaultsideoverlap allm{lower} metal{lower} allm{upper} metal{upper} 20"]
    lines += [" contact pc 15000", " contact via1 9000", " contact via2 9000"]
    tech.write_text("\n".join(lines) + "\n")
    kit = hand.coefficients(path=tech)
    assert kit["metal2"]["sheet"] == pytest.approx(0.1)
    assert kit["contact"]["via1"] == pytest.approx(9.0)
    c, length = hand.column_line(kit, "metal2", (0, 10_000), [([(0, 10_000)], 0.21), ([(0, 5_000)], 0.21)])
    assert length == pytest.approx(10.0)
    sidewall = 40 / 0.2
    assert c == pytest.approx((10 * 0.2 * 10 + 10 * sidewall + 5 * sidewall + 5 * 30) / 1000)


def test_grounded_splits_signal_coupling_to_vss_and_keeps_supply_capacitors(netlist):
    found = nets.grounded(netlist)
    assert ("C1a", "y__mid", "VSS", 2e-15) in found.capacitors and ("C1b", "z", "VSS", 2e-15) in found.capacitors
    assert ("C0", "y__far", "VSS", 1e-15) in found.capacitors and ("C3", "VDD__a", "VSS", 8e-15) in found.capacitors
    assert ("C2", "y__mid", "y__far", 4e-15) in found.capacitors


def test_auto_diffusion_drops_the_drawn_areas_only(netlist):
    netlist.devices[0] = ("X0", ["y__d", "a", "VSS", "VSS"], "sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=0.13u")
    assert nets.auto_diffusion(netlist).devices[0][2] == "sg13_lv_nmos w=1u l=0.13u"
