* wordline of {{ cells }} sram6t cells, {{ mode }}
.lib {{ models }}/cornerMOSlv.lib mos_{{ process }}
.include sram6t.spice
{% if mode == "wldrv2" %}
.include wldrv2.spice
{% endif %}
.temp {{ temp }}
.param vdd={{ vdd }}
.param wn=3u
.option gmin=1e-15
vdd vdd 0 {vdd}

* row of cells, bitlines precharged, data alternating
{% for k in range(cells) %}
xc{{ k }} vdd vdd w{{ k }} vdd 0 sram6t
{% if not loop.last %}
rw{{ k }} w{{ k }} w{{ k + 1 }} {{ "%.4f" % wire }}
{% endif %}
{% endfor %}

* transients start from the operating point, so that the pieces of q and qb and the driver settle to the data of .ic
.ic {% for k in range(cells) %}v(xc{{ k }}.q)={{ 0 if k % 2 else vdd }} v(xc{{ k }}.qb)={{ vdd if k % 2 else 0 }} {% endfor %}

{% if mode == "load" %}
vwl w0 0 pwl(0 0 100p 0 300p {vdd} 2n {vdd})
.control
set num_threads=1
tran 1p 2n
meas tran q integ i(vwl) from=50p to=2n
let cwl = -q / {{ vdd }}
echo "RESULT cwl $&cwl"
.endc
{% elif mode == "sweep" %}
va a 0 pulse(0 {vdd} 100p 50p 50p 2n 4n)
xna s a 0 0 sg13_lv_nmos w={{ nand.wn }}u l=0.13u ng=1
xnb y vdd s 0 sg13_lv_nmos w={{ nand.wn }}u l=0.13u ng=1
xpa y a vdd vdd sg13_lv_pmos w={{ nand.wp }}u l=0.13u ng=1
xpb y vdd vdd vdd sg13_lv_pmos w={{ nand.wp }}u l=0.13u ng=1
xni w0 y 0 0 sg13_lv_nmos w={wn} l=0.13u ng=1
xpi w0 y vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1
.control
set num_threads=1
{% for wn in sweep %}
alterparam wn={{ wn }}u
reset
tran 1p 1.5n
meas tran rise trig v(w{{ cells - 1 }}) val={{ 0.1 * vdd }} rise=1 targ v(w{{ cells - 1 }}) val={{ 0.9 * vdd }} rise=1
meas tran delay trig v(a) val={{ 0.5 * vdd }} rise=1 targ v(w{{ cells - 1 }}) val={{ 0.5 * vdd }} rise=1
echo "RESULT rise{{ loop.index0 }} $&rise"
echo "RESULT delay{{ loop.index0 }} $&delay"
{% endfor %}
.endc
{% else %}
va a 0 pulse(0 {vdd} 100p 50p 50p 2n 4n)
xd a vdd w0 0 0 wl1 vdd 0 wldrv2
.control
set num_threads=1
tran 1p 1.5n
meas tran rise trig v(w{{ cells - 1 }}) val={{ 0.1 * vdd }} rise=1 targ v(w{{ cells - 1 }}) val={{ 0.9 * vdd }} rise=1
meas tran delay trig v(a) val={{ 0.5 * vdd }} rise=1 targ v(w{{ cells - 1 }}) val={{ 0.5 * vdd }} rise=1
echo "RESULT rise $&rise"
echo "RESULT delay $&delay"
.endc
{% endif %}
.end
