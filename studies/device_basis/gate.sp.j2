* gate capacitance of one lv nmos and one lv pmos on both pre_layout bases, {{ corner.name }}
.lib {{ models }}/cornerMOSlv.lib mos_{{ corner.process }}
.temp {{ corner.temp }}
.param vdd={{ corner.vdd }}
vdd vdd 0 {vdd}

* each device alone on its own gate source, drain, source and bulk held at its rail
{% for probe in probes %}
v{{ probe.name }} g{{ probe.name }} 0 {{ probe.source }}
x{{ probe.name }} {{ probe.rail }} g{{ probe.name }} {{ probe.rail }} {{ probe.rail }} sg13_lv_{{ probe.kind }}mos w={{ width }}u l={{ length }}u ng=1 pre_layout={{ probe.basis }}
{% endfor %}

.control
set num_threads=1
ac lin 1 {{ frequency }} {{ frequency }}
{% for probe in probes if probe.bias != "swing" %}
let c_{{ probe.name }} = abs(imag(i(v{{ probe.name }}))) / (2 * pi * {{ frequency }})
echo "RESULT {{ probe.name }} $&c_{{ probe.name }}"
{% endfor %}
tran 1p {{ stop }}
{% for probe in probes if probe.bias == "swing" %}
meas tran q_{{ probe.name }} integ i(v{{ probe.name }}) from=0 to={{ stop }}
let c_{{ probe.name }} = abs(q_{{ probe.name }}) / {{ corner.vdd }}
echo "RESULT {{ probe.name }} $&c_{{ probe.name }}"
{% endfor %}
.endc
.end
