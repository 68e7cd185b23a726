* far end of one wordline on the rowdec64 leaf: {{ "a row of %d extracted sram6t cells" % cells if row else "the wlload model" }}
.lib {{ models }}/cornerMOSlv.lib mos_{{ process }}
.include rowdec64.spice
.include {{ "sram6t.spice" if row else "wlload.spice" }}
.temp {{ temp }}
.option gmin=1e-15
vdd vdd 0 {{ vdd }}
vpre vpre 0 {{ vdd }}
va a0 0 pwl(0 0 100p 0 150p {{ vdd }})
xdriver a0 vdd w0 0 0 wl1 vdd 0 rowdec64_leaf

{% if row %}
* bitlines precharged, data alternating, metal1 wire between cells
{% for cell in range(cells) %}
xc{{ cell }} vpre vpre w{{ cell }} vdd 0 sram6t
{% if not loop.last %}
rw{{ cell }} w{{ cell }} w{{ cell + 1 }} {{ "%.6g" % wire }}
{% endif %}
{% endfor %}
.ic {% for cell in range(cells) %}v(xc{{ cell }}.q)={{ 0 if cell % 2 else vdd }} v(xc{{ cell }}.qb)={{ vdd if cell % 2 else 0 }} {% endfor %}

{% set far = "w%d" % (cells - 1) %}
{% else %}
xload w0 far vpre wlload
{% set far = "far" %}
{% endif %}

.control
set num_threads=1
tran 1p 1n
meas tran delay trig v(a0) val={{ "%g" % (vdd / 2) }} rise=1 targ v({{ far }}) val={{ "%g" % (vdd / 2) }} rise=1
meas tran rise trig v({{ far }}) val={{ "%g" % (0.1 * vdd) }} rise=1 targ v({{ far }}) val={{ "%g" % (0.9 * vdd) }} rise=1
echo "RESULT delay $&delay"
echo "RESULT rise $&rise"
.endc
.end
