sram6t cell margins {{ run_name }}
{% if seed is not none %}
.option seed={{ seed }}
{% endif %}
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib {{ section }}
.temp {{ temp }}
.param vdd={{ vdd }}

.subckt sram6t_half in out bl wl vdd vss wpd=0.30u wax=0.20u wpu=0.15u lax=0.13u
XPD out in vss vss sg13_lv_nmos w={wpd} l=0.13u ng=1
XPU out in vdd vdd sg13_lv_pmos w={wpu} l=0.13u ng=1
XAX bl wl out vss sg13_lv_nmos w={wax} l={lax} ng=1
.ends

* with mode at 0 both halves take the sweep input and give the two butterfly
* curves. with mode at 1 each input follows the other half's output, which
* closes the latch, so one set of mismatched devices serves every test.
.subckt sram6t_probe bl blb wl vdd vss vin mode wpd=0.30u wax=0.20u wpu=0.15u lax=0.13u
Xleft qb_in q bl wl vdd vss sram6t_half wpd={wpd} wax={wax} wpu={wpu} lax={lax}
Xright q_in qb blb wl vdd vss sram6t_half wpd={wpd} wax={wax} wpu={wpu} lax={lax}
Bqb_in qb_in 0 v = v(mode) * v(qb) + (1 - v(mode)) * v(vin)
Bq_in q_in 0 v = v(mode) * v(q) + (1 - v(mode)) * v(vin)
.ends

* supplies and drivers
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vmode mode 0 0
Vvin vin 0 0
Vwl wl 0 dc 0 pwl(0 0 {{ times.wl_rise }} 0 {{ times.wl_high }} {vdd})

* bitline ramps
Vbl bl 0 dc {vdd} pwl(0 {vdd} {{ times.bl_fall }} {vdd} {{ times.bl_low }} 0 {{ times.bl_rise }} {vdd})
Vblb blb 0 dc {vdd} pwl(0 {vdd} {{ times.blb_fall }} {vdd} {{ times.blb_low }} 0 {{ times.blb_rise }} {vdd})

* cells
{% for cell in cells %}
Vibl{{ loop.index0 }} bl bl{{ loop.index0 }} 0
Viblb{{ loop.index0 }} blb blb{{ loop.index0 }} 0
Viwl{{ loop.index0 }} wl wl{{ loop.index0 }} 0
Xc{{ loop.index0 }} bl{{ loop.index0 }} blb{{ loop.index0 }} wl{{ loop.index0 }} vdd vss vin mode sram6t_probe wpd={{ cell.pd }}u wax={{ cell.ax }}u wpu={{ cell.pu }}u lax={{ cell.lax }}u
{% endfor %}

.nodeset {% for cell in cells %}v(xc{{ loop.index0 }}.q)={vdd} v(xc{{ loop.index0 }}.qb)=0 {% endfor +%}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* hold butterfly
alter vwl dc=0
dc vvin 0 {{ vdd }} {{ sweep_step }}
wrdata hold.txt {% for cell in cells %}v(xc{{ loop.index0 }}.q) v(xc{{ loop.index0 }}.qb) {% endfor +%}

* read butterfly
alter vwl dc={{ vdd }}
dc vvin 0 {{ vdd }} {{ sweep_step }}
wrdata read.txt {% for cell in cells %}v(xc{{ loop.index0 }}.q) v(xc{{ loop.index0 }}.qb) {% endfor +%}

* wordline charge
alter vwl dc=0
alter vmode dc=1
tran {{ times.step }} {{ times.charge_end }} 0 {{ times.charge_step }}
wrdata wordline.txt v(wl) {% for cell in cells %}i(viwl{{ loop.index0 }}) {% endfor +%}

* the write trip is taken from slow transient ramps, because a dc sweep that
* flips one latch falls back to gmin stepping and upsets the other cells.
tran {{ times.step }} {{ times.stop }} 0 {{ times.max_step }}
wrdata write.txt v(bl) v(blb) {% for cell in cells %}v(xc{{ loop.index0 }}.q) v(xc{{ loop.index0 }}.qb) i(vibl{{ loop.index0 }}) i(viblb{{ loop.index0 }}) {% endfor +%}
quit
.endc
.end
