* {{ name }}, rendered by rowdec from templates/wldrv2.spice.j2
.subckt {{ name }} {{ ports | join(" ") }}
{% for row in (0, 1) %}
* row {{ row }}: NAND2 of A{{ row }} and B{{ row }}, folded into {{ fingers.nand }} series pairs, then the wordline inverter
{% for pair in range(fingers.nand) %}
XNA{{ row }}_{{ pair }} S{{ row }}_{{ pair }} A{{ row }} VSS VSS sg13_lv_nmos w={{ fingers.nand_n | um }} l={{ l | um }} ng=1 {{ junctions["NA_" ~ pair] }}
XNB{{ row }}_{{ pair }} Y{{ row }} B{{ row }} S{{ row }}_{{ pair }} VSS sg13_lv_nmos w={{ fingers.nand_n | um }} l={{ l | um }} ng=1 {{ junctions["NB_" ~ pair] }}
{% endfor %}
XPA{{ row }} Y{{ row }} A{{ row }} VDD VDD sg13_lv_pmos w={{ (fingers.nand * fingers.nand_p) | um }} l={{ l | um }} ng={{ fingers.nand }} {{ junctions.PA }}
XPB{{ row }} Y{{ row }} B{{ row }} VDD VDD sg13_lv_pmos w={{ (fingers.nand * fingers.nand_p) | um }} l={{ l | um }} ng={{ fingers.nand }} {{ junctions.PB }}
XNI{{ row }} WL{{ row }} Y{{ row }} VSS VSS sg13_lv_nmos w={{ (fingers.inverter * fingers.inverter_n) | um }} l={{ l | um }} ng={{ fingers.inverter }} {{ junctions.NI }}
XPI{{ row }} WL{{ row }} Y{{ row }} VDD VDD sg13_lv_pmos w={{ (fingers.inverter * fingers.inverter_p) | um }} l={{ l | um }} ng={{ fingers.inverter }} {{ junctions.PI }}
{% endfor %}
.ends {{ name }}
