* {{ name }}, rendered by rowdec from templates/rowdec64.spice.j2
{{ leaf }}
* address stage: true copy through two inverters, complement through one and an always-on transmission gate
.subckt {{ name }}_address a t c vdd vss
XN1 ab a vss vss sg13_lv_nmos w={{ (address.first.count * address.first.n) | um }} l={{ l | um }} ng={{ address.first.count }} {{ junctions.address.N1 }}
XP1 ab a vdd vdd sg13_lv_pmos w={{ (address.first.count * address.first.p) | um }} l={{ l | um }} ng={{ address.first.count }} {{ junctions.address.P1 }}
XN2 t ab vss vss sg13_lv_nmos w={{ (address.second.count * address.second.n) | um }} l={{ l | um }} ng={{ address.second.count }} {{ junctions.address.N2 }}
XP2 t ab vdd vdd sg13_lv_pmos w={{ (address.second.count * address.second.p) | um }} l={{ l | um }} ng={{ address.second.count }} {{ junctions.address.P2 }}
XNT c vdd ab vss sg13_lv_nmos w={{ (address.gate.count * address.gate.n) | um }} l={{ l | um }} ng={{ address.gate.count }} {{ junctions.address.NT }}
XPT c vss ab vdd sg13_lv_pmos w={{ (address.gate.count * address.gate.p) | um }} l={{ l | um }} ng={{ address.gate.count }} {{ junctions.address.PT }}
.ends {{ name }}_address

* EN stage: two inverters
.subckt {{ name }}_enable a y vdd vss
XN1 e a vss vss sg13_lv_nmos w={{ (enable.first.count * enable.first.n) | um }} l={{ l | um }} ng={{ enable.first.count }} {{ junctions.enable.N1 }}
XP1 e a vdd vdd sg13_lv_pmos w={{ (enable.first.count * enable.first.p) | um }} l={{ l | um }} ng={{ enable.first.count }} {{ junctions.enable.P1 }}
XN2 y e vss vss sg13_lv_nmos w={{ (enable.second.count * enable.second.n) | um }} l={{ l | um }} ng={{ enable.second.count }} {{ junctions.enable.N2 }}
XP2 y e vdd vdd sg13_lv_pmos w={{ (enable.second.count * enable.second.p) | um }} l={{ l | um }} ng={{ enable.second.count }} {{ junctions.enable.P2 }}
.ends {{ name }}_enable

* predecode line: NAND4 with a1 nearest ground, in {{ unit.nand.count }} stacks, and its driver
.subckt {{ name }}_line a1 a2 a3 a4 y vdd vss
{% for stack in range(unit.nand.count) %}
XN1_{{ stack }} m1_{{ stack }} a1 vss vss sg13_lv_nmos w={{ unit.nand.n | um }} l={{ l | um }} ng=1 {{ junctions.unit["N1_" ~ stack] }}
XN2_{{ stack }} m2_{{ stack }} a2 m1_{{ stack }} vss sg13_lv_nmos w={{ unit.nand.n | um }} l={{ l | um }} ng=1 {{ junctions.unit["N2_" ~ stack] }}
XN3_{{ stack }} m3_{{ stack }} a3 m2_{{ stack }} vss sg13_lv_nmos w={{ unit.nand.n | um }} l={{ l | um }} ng=1 {{ junctions.unit["N3_" ~ stack] }}
XN4_{{ stack }} z a4 m3_{{ stack }} vss sg13_lv_nmos w={{ unit.nand.n | um }} l={{ l | um }} ng=1 {{ junctions.unit["N4_" ~ stack] }}
{% endfor %}
{% for pin in range(1, 5) %}
XP{{ pin }} z a{{ pin }} vdd vdd sg13_lv_pmos w={{ (unit.nand.count * unit.nand.p) | um }} l={{ l | um }} ng={{ unit.nand.count }} {{ junctions.unit["P" ~ pin] }}
{% endfor %}
XND y z vss vss sg13_lv_nmos w={{ (unit.driver.count * unit.driver.n) | um }} l={{ l | um }} ng={{ unit.driver.count }} {{ junctions.unit.ND }}
XPD y z vdd vdd sg13_lv_pmos w={{ (unit.driver.count * unit.driver.p) | um }} l={{ l | um }} ng={{ unit.driver.count }} {{ junctions.unit.PD }}
.ends {{ name }}_line

.subckt {{ name }} {{ ports | join(" ") }}
XEN EN enable VDD VSS {{ name }}_enable
{% for bit in range(bits) %}
XAA{{ bit }} A{{ bit }} at{{ bit }} ac{{ bit }} VDD VSS {{ name }}_address
XAB{{ bit }} A{{ bit + bits }} bt{{ bit }} bc{{ bit }} VDD VSS {{ name }}_address
{% endfor %}
{% for field in ("a", "b") %}
{% for line in range(lines) %}
XP{{ field | upper }}{{ line }} enable {% for bit, polarity in inputs(line) %}{{ field }}{{ polarity }}{{ bit }} {% endfor %}p{{ field }}{{ line }} VDD VSS {{ name }}_line
{% endfor %}
{% endfor %}
{% for leaf in range(rows // 2) %}
XL{{ leaf }} pa{{ (2 * leaf) % lines }} pb{{ (2 * leaf) // lines }} WL{{ 2 * leaf }} pa{{ (2 * leaf + 1) % lines }} pb{{ (2 * leaf + 1) // lines }} WL{{ 2 * leaf + 1 }} VDD VSS {{ name }}_leaf
{% endfor %}
.ends {{ name }}
