* rowdec64 {{ title }} at {{ corner }}, rendered by studies/pattern_budget/run.py from pattern.sp.j2
.include {{ header }}
.include {{ netlist }}
{% if rows %}
.include {{ cell }}
{% endif %}
.options {{ options }}
{{ load }}
.subckt walk_driver a y vdd vss
XN y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XP y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends walk_driver

* the decoder's own supply, apart from the bench's drivers, cells and precharge
vdd vdd 0 {{ vdd }}
vss vss 0 0
vbench bench 0 {{ vdd }}
vpre pre 0 {{ vdd }}

* EN high through its driver; each address pin is the inverse of its source
ven en_in 0 0
xen en_in en bench 0 walk_driver
{% for bit in range(bits) %}
va{{ bit }} in{{ bit }} 0 pwl({{ sources[bit] }})
xa{{ bit }} in{{ bit }} a{{ bit }} bench 0 walk_driver
{% endfor %}

xdut {% for bit in range(bits) %}a{{ bit }} {% endfor %}en {% for row in range(decoded) %}wl{{ row }} {% endfor %}vdd vss rowdec64
{% for row in range(decoded) %}
{% if row in rows %}
{% for column in range(columns) %}
{% set start = "wl%d" % row if loop.first else "wl%d_%d" % (row, column - 1) %}
{% set end = "far%d" % row if loop.last else "wl%d_%d" % (row, column) %}
rw{{ row }}_{{ column }} {{ start }} {{ end }} {{ wire_ohms }}
xc{{ row }}_{{ column }} bl{{ column }} blb{{ column }} {{ end }} pre 0 sram6t
{% endfor %}
{% else %}
xload{{ row }} wl{{ row }} far{{ row }} pre wlload
{% endif %}
{% endfor %}
{% if rows %}

* bitlines held near VDD by precharge pfets whose gates are tied low
{% for column in range(columns) %}
{% for line in ("bl", "blb") %}
xp{{ line }}{{ column }} {{ line }}{{ column }} 0 pre pre sg13_lv_pmos w={{ precharge }} l=0.13u ng=1
c{{ line }}{{ column }} {{ line }}{{ column }} 0 {{ bitline }}
{% endfor %}
{% endfor %}

{% for row, levels in stored.items() %}
.ic {% for q, qb in levels %}v(xc{{ row }}_{{ loop.index0 }}.q)={{ q }} v(xc{{ row }}_{{ loop.index0 }}.qb)={{ qb }} {% endfor %}

{% endfor %}
{% endif %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {{ step }} {{ stop }} 0 {{ largest }}
wrdata {{ waves }} {{ vectors | join(" ") }}
rusage all
.endc
.end
