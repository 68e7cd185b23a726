* {{ name }}, rendered by rowdec from templates/slice16.spice.j2
.subckt {{ name }} {{ ports | join(" ") }}
{% for row in range(rows) %}
{% for column in range(columns) %}
XC{{ row }}_{{ column }} BL{{ column }} BLB{{ column }} WL{{ row }} VDD VSS sram6t
{% endfor %}
{% endfor %}
{% for c in range(columns) %}
* column {{ c }}: precharge and equaliser
XPL{{ c }} BL{{ c }} PCB VDD VDD sg13_lv_pmos w={{ w.precharge | um }} l={{ l | um }} ng=1
XPR{{ c }} BLB{{ c }} PCB VDD VDD sg13_lv_pmos w={{ w.precharge | um }} l={{ l | um }} ng=1
XEQ{{ c }} BL{{ c }} PCB BLB{{ c }} VDD sg13_lv_pmos w={{ w.equaliser | um }} l={{ l | um }} ng=1
* column {{ c }}: data inverter and write stacks
XDN{{ c }} DB{{ c }} D{{ c }} VSS VSS sg13_lv_nmos w={{ w.data_n | um }} l={{ l | um }} ng=1
XDP{{ c }} DB{{ c }} D{{ c }} VDD VDD sg13_lv_pmos w={{ w.data_p | um }} l={{ l | um }} ng=1
XWL{{ c }} BL{{ c }} WE WN{{ c }} VSS sg13_lv_nmos w={{ w.write | um }} l={{ l | um }} ng=1
XWDL{{ c }} WN{{ c }} DB{{ c }} VSS VSS sg13_lv_nmos w={{ w.write | um }} l={{ l | um }} ng=1
XWR{{ c }} BLB{{ c }} WE WNB{{ c }} VSS sg13_lv_nmos w={{ w.write | um }} l={{ l | um }} ng=1
XWDR{{ c }} WNB{{ c }} D{{ c }} VSS VSS sg13_lv_nmos w={{ w.write | um }} l={{ l | um }} ng=1
* column {{ c }}: sense amplifier, its output inverter and the dummy on S
XIL{{ c }} BL{{ c }} SAE S{{ c }} VDD sg13_lv_pmos w={{ w.isolation | um }} l={{ l | um }} ng=1
XIR{{ c }} BLB{{ c }} SAE SB{{ c }} VDD sg13_lv_pmos w={{ w.isolation | um }} l={{ l | um }} ng=1
XLPL{{ c }} S{{ c }} SB{{ c }} VDD VDD sg13_lv_pmos w={{ w.latch_p | um }} l={{ l | um }} ng=1
XLPR{{ c }} SB{{ c }} S{{ c }} VDD VDD sg13_lv_pmos w={{ w.latch_p | um }} l={{ l | um }} ng=1
XLNL{{ c }} S{{ c }} SB{{ c }} T{{ c }} VSS sg13_lv_nmos w={{ w.latch_n | um }} l={{ l | um }} ng=1
XLNR{{ c }} SB{{ c }} S{{ c }} T{{ c }} VSS sg13_lv_nmos w={{ w.latch_n | um }} l={{ l | um }} ng=1
XT{{ c }} T{{ c }} SAE VSS VSS sg13_lv_nmos w={{ w.tail | um }} l={{ l | um }} ng=1
XQN{{ c }} Q{{ c }} SB{{ c }} VSS VSS sg13_lv_nmos w={{ w.output_n | um }} l={{ l | um }} ng=1
XQP{{ c }} Q{{ c }} SB{{ c }} VDD VDD sg13_lv_pmos w={{ w.output_p | um }} l={{ l | um }} ng=1
XXN{{ c }} DUM{{ c }} S{{ c }} VSS VSS sg13_lv_nmos w={{ w.output_n | um }} l={{ l | um }} ng=1
XXP{{ c }} DUM{{ c }} S{{ c }} VDD VDD sg13_lv_pmos w={{ w.output_p | um }} l={{ l | um }} ng=1
{% endfor %}
.ends {{ name }}
