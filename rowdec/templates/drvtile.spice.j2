* drvtile, rendered by rowdec from templates/drvtile.spice.j2
.subckt drvtile {{ ports | join(" ") }}
{% for leaf in range(leaves) %}
XD{{ leaf }} A{{ 2 * leaf }} B{{ 2 * leaf }} WL{{ 2 * leaf }} A{{ 2 * leaf + 1 }} B{{ 2 * leaf + 1 }} WL{{ 2 * leaf + 1 }} VDD VSS wldrv2
{% endfor %}
{% for row in range(rows) %}
{% for column in range(columns) %}
XC{{ row }}_{{ column }} BL{{ column }} BLB{{ column }} WL{{ row }} VDD VSS sram6t
{% endfor %}
{% endfor %}
.ends drvtile
