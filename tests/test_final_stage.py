import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("rise", ROOT / "studies" / "final_stage" / "rise.py")
rise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rise)

NAMES = ["rise", "delay"]
OUTPUT = """Note: No compatibility mode selected!
rise                =  1.46624e-10 targ=  1.37213e-09 trig=  1.22551e-09
delay               =  2.03824e-10 targ=  3.78824e-10 trig=  1.75000e-10
RESULT rise 1.46624E-10
RESULT delay 2.03824E-10
"""


def test_complete_output():
    assert rise.parse_results(OUTPUT, NAMES) == {"rise": 1.46624e-10, "delay": 2.03824e-10}


@pytest.mark.parametrize("output", [
    OUTPUT.replace("RESULT delay 2.03824E-10\n", ""),
    OUTPUT + "RESULT rise 1.5e-10\n",
    OUTPUT.replace("1.46624E-10", "$&rise"),
    OUTPUT.replace("1.46624E-10", "nan"),
    OUTPUT.replace("RESULT rise 1.46624E-10", "RESULT rise"),
    OUTPUT + "RESULT cwl 1.07126E-13\n",
    "",
], ids=["missing", "duplicated", "unresolved", "nan", "empty_value", "unexpected", "no_output"])
def test_incomplete_or_garbled_output_fails(output):
    with pytest.raises(ValueError):
        rise.parse_results(output, NAMES)


wiring = rise.wiring
LIMIT = 176e-12
PICO = 1e-12

MAGIC_C = """* NGSPICE file created from cell.ext - technology: ihp-sg13g2

.subckt cell BL BLB WL VDD VSS
X0 a_1# WL BL VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.2u l=0.13u
X1 a_2# WL BLB VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.2u l=0.13u
X2 a_1# a_2# VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.13u
C0 WL VSS 1.0f
C1 a_1# a_2# 0.4f
C2 BL WL 0
C3 WL a_2# 0.2f $ **FLOATING
.ends
"""
MAGIC_RC = """* NGSPICE file created from cell.ext - technology: ihp-sg13g2

.subckt cell BL BLB WL VDD VSS
X0 a_1.t0 WL.t0 BL VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.2u l=0.13u
X1 a_2.t0 WL.t1 BLB VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.2u l=0.13u
X2 a_1.t1 a_2.t1 VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.13u
C0 WL VSS 1.3f
R0 WL WL.t0 20.0
R1 WL WL.t1 20.0
R2 a_1.t0 a_1.t1 0
R3 a_2.t0 a_2.t1 15.5
C1 WL.t0 VSS 0.3f $ **FLOATING
C2 WL.t1 VSS 0.1f $ **FLOATING
.ends
"""


def points(rises, order=sorted):
    return {wn: rises[wn] * PICO for wn in order(rises)}


@pytest.mark.parametrize("order", [sorted, lambda widths: sorted(widths, reverse=True)], ids=["ascending", "descending"])
def test_floor_is_the_least_width_that_meets_the_limit(order):
    floor, crossing = rise.rise_floor(points({3.0: 223.4, 4.0: 183.5, 4.2: 177.0, 4.4: 175.0, 5.0: 162.8}, order), LIMIT)
    assert floor == 4.4
    assert crossing == pytest.approx(4.3)


def test_floor_counts_a_rise_at_the_limit_and_not_just_past_it():
    assert rise.rise_floor(points({4.0: 183.5, 4.2: 176.0, 4.4: 170.0}), LIMIT)[0] == 4.2
    assert rise.rise_floor(points({4.0: 183.5, 4.2: 176.001, 4.4: 170.0}), LIMIT)[0] == 4.4


def test_floor_lies_above_a_wider_point_that_fails_again():
    assert rise.rise_floor(points({3.0: 200.0, 4.0: 170.0, 5.0: 180.0, 6.0: 160.0}), LIMIT)[0] == 6.0


@pytest.mark.parametrize("rises", [
    {3.0: 200.0, 4.0: 190.0},
    {4.0: 175.0, 5.0: 160.0},
    {4.0: 190.0, 5.0: float("nan")},
    {5.0: 160.0},
    {},
], ids=["none_meets", "narrowest_meets", "nan", "one_point", "empty"])
def test_floor_outside_the_sweep_or_on_garbled_points_fails(rises):
    with pytest.raises(ValueError):
        rise.rise_floor(points(rises), LIMIT)


@pytest.mark.parametrize("word, value", [("0.2656f", 0.2656e-15), ("42.4022", 42.4022), ("1m", 1e-3), ("1meg", 1e6),
                                         ("62.69999f", 62.69999e-15), ("1e15", 1e15), ("0", 0.0), ("0.78u", 0.78e-6)])
def test_spice_values(word, value):
    assert wiring.number(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["", "f0.1", "nan", "1e400", "0.2.6f"])
def test_garbled_spice_values_fail(word):
    with pytest.raises(ValueError):
        wiring.number(word)


def test_magic_netlist():
    netlist = wiring.read_netlist(MAGIC_C)
    assert (netlist.name, netlist.ports) == ("cell", ["BL", "BLB", "WL", "VDD", "VSS"])
    assert netlist.devices[0] == ("X0", ["a_1#", "WL", "BL", "VSS"], "sg13_lv_nmos",
                                  ["ad=0.1p", "pd=1u", "as=0.1p", "ps=1u", "w=0.2u", "l=0.13u"])
    assert netlist.capacitors[3] == ("WL", "a_2#", pytest.approx(0.2e-15))


@pytest.mark.parametrize("text", [
    "",
    MAGIC_C + MAGIC_C,
    MAGIC_C.replace("C1 a_1# a_2# 0.4f", "C1 a_1# a_2#"),
    MAGIC_C.replace("C1 a_1# a_2# 0.4f", "C1 a_1# a_2# big"),
    MAGIC_C.replace("C1 a_1# a_2# 0.4f", "L1 a_1# a_2# 1n"),
    MAGIC_C.replace(".subckt cell BL BLB WL VDD VSS\n", ""),
], ids=["empty", "two_subcircuits", "no_value", "garbled_value", "inductor", "no_subckt"])
def test_garbled_netlists_fail(text):
    with pytest.raises(ValueError):
        wiring.read_netlist(text)


@pytest.mark.parametrize("node, net", [("a_203_318#", "a_203_318"), ("WL.t1", "WL"), ("WL.n12", "WL"),
                                       ("WL__label2xt1", "WL"), ("qb__a_203_318t0", "qb"), ("WL__t1", "WL"), ("VSS", "VSS")])
def test_net_of_node(node, net):
    assert wiring.net_of(node) == net


def test_capacitance_counts_coupling_for_both_nets():
    total, by_net = wiring.capacitance(wiring.read_netlist(MAGIC_C))
    assert total == pytest.approx(1.6e-15)
    assert by_net["WL"] == pytest.approx(1.2e-15)
    assert by_net["a_2"] == pytest.approx(0.6e-15)
    assert by_net["BL"] == 0


def test_storage_names():
    assert wiring.storage_names(wiring.read_netlist(MAGIC_C)) == {"a_1": "q", "a_2": "qb"}
    with pytest.raises(ValueError):
        wiring.storage_names(wiring.read_netlist(MAGIC_C.replace("X1 a_2# WL BLB", "X1 a_2# WL BL")))


def test_combined_netlist_keeps_every_capacitance_and_resistor():
    text = wiring.combine(MAGIC_C, MAGIC_RC, {"a_1": "q", "a_2": "qb"})
    combined = wiring.read_netlist(text)
    assert combined.ports == ["BL", "BLB", "WL", "VDD", "VSS"]
    assert all(parameters[-1] == "pre_layout=0" for *_, parameters in combined.devices)
    assert combined.devices[0][1] == ["q", "WL__t0", "BL", "VSS"]
    assert sum(farads for *_, farads in combined.capacitors) == pytest.approx(1.6e-15)
    assert wiring.capacitance(combined)[1]["WL"] == pytest.approx(1.2e-15)
    assert sorted(ohms for *_, ohms in combined.resistors) == [1e-3, 15.5, 20.0, 20.0]
    assert "qb" in {node for _, nodes, _, _ in combined.devices for node in nodes}


@pytest.mark.parametrize("resistance", [
    MAGIC_RC.replace(".subckt cell BL BLB WL VDD VSS", ".subckt cell BL BLB WL VSS VDD"),
    MAGIC_RC.replace("sg13_lv_pmos", "sg13_lv_nmos"),
    "\n".join(line for line in MAGIC_RC.splitlines() if not line.startswith("R")),
], ids=["ports", "devices", "no_resistor"])
def test_passes_that_disagree_fail(resistance):
    with pytest.raises(ValueError):
        wiring.combine(MAGIC_C, resistance)


def test_pre_layout_is_set_or_replaced():
    schematic = "* sram6t\n.subckt sram6t BL BLB WL VDD VSS\nXAXL BL WL Q VSS sg13_lv_nmos w=0.2u l=0.13u ng=1\n.ends sram6t\n"
    assert "ng=1 pre_layout=0\n" in wiring.with_pre_layout(schematic, 0)
    extracted = wiring.with_pre_layout(MAGIC_RC.replace("l=0.13u", "l=0.13u pre_layout=0"), 1)
    assert extracted.count("pre_layout=1") == 3 and "pre_layout=0" not in extracted
    with pytest.raises(ValueError):
        wiring.with_pre_layout("* empty\n.subckt empty a\nR1 a 0 1\n.ends\n", 1)
