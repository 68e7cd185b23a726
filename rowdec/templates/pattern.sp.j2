* {{ decoder }} write-and-read pattern on {{ slice }}, rendered by rowdec from templates/pattern.sp.j2
.param vdd=1.2
{{ load }}
.subckt pattern_driver a y vdd vss
XN y a vss vss sg13_lv_nmos w={{ driver.wn }}u l={{ driver.l }}u ng=1
XP y a vdd vdd sg13_lv_pmos w={{ driver.wp }}u l={{ driver.l }}u ng=1
.ends pattern_driver

vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vpre pre 0 {vdd}

* EN and each address pin are the inverse of their sources
ven en_in 0 pwl({{ sources.en_in }})
xen en_in en bench 0 pattern_driver
{% for bit in range(bits) %}
va{{ bit }} in{{ bit }} 0 pwl({{ sources["in%d" % bit] }})
xa{{ bit }} in{{ bit }} a{{ bit }} bench 0 pattern_driver
{% endfor %}

* precharge, write enable, sense enable and the data pins of the slice
vpcb pcb 0 pwl({{ sources.pcb }})
vwe we 0 pwl({{ sources.we }})
vsae sae 0 pwl({{ sources.sae }})
{% for column in range(columns) %}
vd{{ column }} d{{ column }} 0 pwl({{ sources["d%d" % column] }})
{% endfor %}

xdut {{ ports | join(" ") }} {{ decoder }}
xslice {{ slice_nets | join(" ") }} {{ slice }}
{% for row in loaded %}
xload{{ row }} wl{{ row }} far{{ row }} pre wlload
{% endfor %}

* each cell starts at the complement of its word
{% for chunk in initial | batch(columns * 2) %}
.ic {% for node, level in chunk %}v({{ node }})={{ "{vdd}" if level else "0" }} {% endfor %}

{% endfor %}

* rshunt gives a net left floating by an open a path to ground, so that the run goes on and the read shows the open
.option klu rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran {{ step }}p {{ stop }}p 0 {{ largest }}p
wrdata {{ samples }} {% for column in range(columns) %}v(q{{ column }}) {% endfor %}

wrdata {{ bitlines }} {% for column in range(columns) %}v({{ bitline.format(line="bl", column=column) }}) v({{ bitline.format(line="blb", column=column) }}) {% endfor %}


.endc
.end
