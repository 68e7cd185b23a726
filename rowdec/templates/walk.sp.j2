* rowdec64 {{ title }} at {{ corner }}, rendered by rowdec from templates/walk.sp.j2
.include {{ header }}
.include {{ netlist }}
.options {{ options }}
{{ load }}
.subckt walk_driver a y vdd vss
XN y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XP y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends walk_driver

* the decoder's own supply, apart from the bench's drivers and precharge
vdd vdd 0 {{ vdd }}
vss vss 0 0
vbench bench 0 {{ vdd }}
vpre pre 0 {{ vdd }}

{% if enable is defined and enable %}
* EN and each address pin are the inverse of their sources
ven en_in 0 pwl({{ enable }})
{% else %}
* EN high through its driver; each address pin is the inverse of its source
ven en_in 0 0
{% endif %}
xen en_in en bench 0 walk_driver
{% for bit in range(bits) %}
va{{ bit }} in{{ bit }} 0 pwl({{ sources[bit] }})
xa{{ bit }} in{{ bit }} a{{ bit }} bench 0 walk_driver
{% endfor %}

xdut {% for bit in range(bits) %}a{{ bit }} {% endfor %}en {% for row in range(rows) %}wl{{ row }} {% endfor %}vdd vss rowdec64
{% for row in range(rows) %}
xload{{ row }} wl{{ row }} far{{ row }} pre wlload
{% endfor %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {{ step }} {{ stop }} 0 {{ largest }}
wrdata {{ waves }} {{ vectors | join(" ") }}
rusage time
.endc
.end
