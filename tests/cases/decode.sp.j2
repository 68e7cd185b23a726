* rowdec64 truth table on the schematic at typical: the first addresses with EN high, then two with EN low
.lib {{ models }}/cornerMOSlv.lib mos_tt
.include rowdec64.spice
.temp 25
.option gmin=1e-15
vdd vdd 0 {{ vdd }}
vss vss 0 0
ven en 0 {{ vdd }}
* the address as one swept value, each pin a bit of it; a sweep starts every point from the last one's solution,
* where a separate operating point for each address needed gmin stepping
vaddress address 0 0
{% for bit in range(bits) %}
ba{{ bit }} a{{ bit }} 0 v = {{ vdd }} * (floor(v(address) / {{ 2 ** bit }} + 0.01) - 2 * floor(v(address) / {{ 2 ** (bit + 1) }} + 0.01))
{% endfor %}
xdut {% for bit in range(bits) %}a{{ bit }} {% endfor %}en {% for row in range(rows) %}wl{{ row }} {% endfor %}vdd vss rowdec64

.control
set num_threads=1
dc vaddress 0 {{ count - 1 }} 1
{% for address in range(count) %}
{% for row in range(rows) %}
let level = v(wl{{ row }})[{{ address }}]
echo "RESULT a{{ address }}_wl{{ row }} $&level"
{% endfor %}
{% endfor %}
alter ven dc = 0
dc vaddress 0 {{ rows - 1 }} {{ rows - 1 }}
{% for index, address in ((0, 0), (1, rows - 1)) %}
{% for row in range(rows) %}
let level = v(wl{{ row }})[{{ index }}]
echo "RESULT off{{ address }}_wl{{ row }} $&level"
{% endfor %}
{% endfor %}
.endc
.end
