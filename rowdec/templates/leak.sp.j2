* {{ name }} standby leakage: EN low with address {{ address }} held, the decoder's own VDD current at rest
.param vdd=1.2
vdecoder vdd 0 {vdd}
vbench bench 0 {vdd}

* bench inverters on their own supply, each input the complement of its pin
{% for pin, level in levels %}
v{{ pin }} {{ pin }}_in 0 {{ "0" if level else "{vdd}" }}
xp{{ pin }} {{ pin }} {{ pin }}_in bench bench sg13_lv_pmos w={{ driver.wp }}u l={{ driver.l }}u
xn{{ pin }} {{ pin }} {{ pin }}_in 0 0 sg13_lv_nmos w={{ driver.wn }}u l={{ driver.l }}u
{% endfor %}

xdut {{ ports | join(" ") }} {{ name }}

* the operating point is solved with KLU, because the default solver takes about sixteen times as long on the
* extracted block. abstol and gmin keep the solver's tolerance and shunts at femtoamps, well below one device's
* leakage. A transient from that point must keep its current, else the point was not at rest.
.option klu abstol={{ abstol }} gmin={{ gmin }}
.control
tran {{ step }}n {{ stop }}n 0 {{ step }}n
* a measure that fails leaves its zero, which gives no figure
let current_start = 0
let current_quiet = 0
meas tran current_start find i(vdecoder) at=0
meas tran current_quiet avg i(vdecoder) from={{ quiet }}n to={{ stop }}n
if current_quiet >= 0
  echo "Error: no current drawn from VDD in the quiet window"
else
  if abs(current_quiet - current_start) > {{ drift }} * abs(current_start)
    echo "Error: the decoder's VDD current moves off its operating point"
  else
    let standby = -1e9 * current_quiet
    echo "standby_na = $&standby"
  end
end
.endc
.end
