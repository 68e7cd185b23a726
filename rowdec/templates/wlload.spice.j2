* wlload, written by rowdec from {{ source }} through templates/wlload.spice.j2
* {{ cells }} sram6t cells in {{ sections }} sections of {{ per_section }}, bitlines at vpre, stored zeros at 0
.subckt wlload wl far vpre
{% for section in range(sections) %}
{% set start = "wl" if loop.first else "w%d" % section %}
{% set end = "far" if loop.last else "w%d" % (section + 1) %}
R{{ section }}A {{ start }} m{{ section }} {{ "%.6g" % (resistance / 2) }}
R{{ section }}B m{{ section }} {{ end }} {{ "%.6g" % (resistance / 2) }}
C{{ section }} m{{ section }} 0 {{ "%.6g" % (capacitance * 1e15) }}f
{% for gate in gates %}
XA{{ section }}_{{ loop.index0 }} vpre m{{ section }} {{ gate.storage }} 0 sg13_lv_nmos w={{ gate.width | um }} l={{ length | um }} ng=1 ad={{ "%.6g" % (gate.ad * 1e12) }}p pd={{ "%.6g" % (gate.pd * 1e6) }}u as={{ "%.6g" % (gate.as * 1e12) }}p ps={{ "%.6g" % (gate.ps * 1e6) }}u pre_layout=0
{% endfor %}
{% endfor %}
.ends wlload
