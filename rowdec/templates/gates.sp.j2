* gate characterisation at {{ corner.name }} ({{ corner.process }}, {{ corner.vdd }} V, {{ corner.temp }} C)
.lib {{ models }}/cornerMOSlv.lib mos_{{ corner.process }}
.temp {{ corner.temp }}
.option gmin=1e-15
vdd vdd 0 {{ corner.vdd }}
vsrc src 0 pulse(0 {{ corner.vdd }} {{ rise_at }}p {{ edge }}p {{ edge }}p {{ fall_at - rise_at - edge }}p {{ 2 * fall_at }}p)
vsrcn srcn 0 pulse({{ corner.vdd }} 0 {{ rise_at }}p {{ edge }}p {{ edge }}p {{ fall_at - rise_at - edge }}p {{ 2 * fall_at }}p)

* every gate on the extracted netlist's basis, and the word driver's NAND2 and inverter again on the model's
* default basis; the skewed predecode NAND and line driver with wider pfets and nfet
* s scales a gate by its finger count: every device is 2 s fingers of half the unit width, each with the
* diffusion of a finger of its own, as the extracted netlist gives it. Copies drawn as one wide finger
* gave rising edges that grew faster than the fan-out once a pmos passed about 30 um.
{% for name, (k, n, p, basis) in shapes.items() %}
{% if k == 1 %}
.subckt {{ name }} a y vdd vss s=1
xn y a vss vss sg13_lv_nmos w={{ n * unit / 2 }}u l={{ length }}u ng=1 m={2*s} pre_layout={{ basis }}
xp y a vdd vdd sg13_lv_pmos w={{ p * unit / 2 }}u l={{ length }}u ng=1 m={2*s} pre_layout={{ basis }}
.ends
{% else %}
* input a1 nearest ground
.subckt {{ name }} {% for i in range(1, k + 1) %}a{{ i }} {% endfor %}y vdd vss s=1
{% for i in range(1, k + 1) %}
xn{{ i }} {{ "y" if i == k else "m%d" % i }} a{{ i }} {{ "vss" if i == 1 else "m%d" % (i - 1) }} vss sg13_lv_nmos w={{ n * unit / 2 }}u l={{ length }}u ng=1 m={2*s} pre_layout={{ basis }}
xp{{ i }} y a{{ i }} vdd vdd sg13_lv_pmos w={{ p * unit / 2 }}u l={{ length }}u ng=1 m={2*s} pre_layout={{ basis }}
{% endfor %}
.ends
{% endif %}

{% endfor %}
* true copy through two inverters, complement through an inverter and an always-on transmission gate
.subckt address a t c vdd vss s=1
xi1 a ab vdd vss inverter s={s}
xi2 ab t vdd vss inverter s={s}
xtn c vdd ab vss sg13_lv_nmos w={{ unit / 2 }}u l={{ length }}u ng=1 m={2*s} pre_layout=0
xtp c vss ab vdd sg13_lv_pmos w={{ 2 * unit / 2 }}u l={{ length }}u ng=1 m={2*s} pre_layout=0
.ends

{% for case in cases %}
* {{ case.name }} at fan-out {{ case.fanout }}
{% for stage in case.stages %}
{{ stage }}
{% endfor %}

{% endfor %}
* input capacitance, each input driven from its own source into a fan-out of four
{% for probe in probes %}
vc_{{ probe.name }} c_{{ probe.name }} 0 pulse(0 {{ corner.vdd }} {{ rise_at }}p {{ edge }}p {{ edge }}p {{ fall_at - rise_at - edge }}p {{ 2 * fall_at }}p)
{% for stage in probe.stages %}
{{ stage }}
{% endfor %}
{% endfor %}

.control
set num_threads=1
tran {{ step }}p {{ 2 * fall_at }}p
{% for case in cases %}
meas tran {{ case.key }}_d1 trig v({{ case.input }}) val={{ corner.vdd / 2 }} cross=1 targ v({{ case.output }}) val={{ corner.vdd / 2 }} cross=1
meas tran {{ case.key }}_d2 trig v({{ case.input }}) val={{ corner.vdd / 2 }} td={{ half }}p cross=1 targ v({{ case.output }}) val={{ corner.vdd / 2 }} td={{ half }}p cross=1
meas tran {{ case.key }}_tr trig v({{ case.output }}) val={{ 0.1 * corner.vdd }} rise=1 targ v({{ case.output }}) val={{ 0.9 * corner.vdd }} rise=1
meas tran {{ case.key }}_tf trig v({{ case.output }}) val={{ 0.9 * corner.vdd }} td={{ half }}p fall=1 targ v({{ case.output }}) val={{ 0.1 * corner.vdd }} td={{ half }}p fall=1
echo "RESULT {{ case.key }}_d1 $&{{ case.key }}_d1"
echo "RESULT {{ case.key }}_d2 $&{{ case.key }}_d2"
echo "RESULT {{ case.key }}_tr $&{{ case.key }}_tr"
echo "RESULT {{ case.key }}_tf $&{{ case.key }}_tf"
{% if case.slopes %}
meas tran {{ case.key }}_ir trig v({{ case.input }}) val={{ 0.1 * corner.vdd }} td={{ half }}p rise=1 targ v({{ case.input }}) val={{ 0.9 * corner.vdd }} td={{ half }}p rise=1
meas tran {{ case.key }}_if trig v({{ case.input }}) val={{ 0.9 * corner.vdd }} fall=1 targ v({{ case.input }}) val={{ 0.1 * corner.vdd }} fall=1
echo "RESULT {{ case.key }}_ir $&{{ case.key }}_ir"
echo "RESULT {{ case.key }}_if $&{{ case.key }}_if"
{% endif %}
{% endfor %}
{% for probe in probes %}
meas tran {{ probe.name }}_qr integ i(vc_{{ probe.name }}) from={{ rise_at - edge }}p to={{ (rise_at + fall_at) / 2 }}p
meas tran {{ probe.name }}_qf integ i(vc_{{ probe.name }}) from={{ fall_at - edge }}p to={{ 2 * fall_at }}p
echo "RESULT {{ probe.name }}_qr $&{{ probe.name }}_qr"
echo "RESULT {{ probe.name }}_qf $&{{ probe.name }}_qf"
{% endfor %}
.endc
.end
