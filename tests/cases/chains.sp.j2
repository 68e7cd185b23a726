* direct simulations against the gate fits: an FO4 inverter chain, and three stages into a wordline
.lib {{ models }}/cornerMOSlv.lib mos_{{ corner.process }}
.temp {{ corner.temp }}
.option gmin=1e-15
vdd vdd 0 {{ corner.vdd }}
vin in 0 pulse(0 {{ corner.vdd }} 100p 50p 50p 3n 6n)

* s is the scale of the unit gate, drawn as 2 s fingers of half the unit width, each with its own diffusion
.subckt inv a y vdd vss s=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m={2*s} pre_layout=0
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m={2*s} pre_layout=0
.ends

.subckt nand4 a1 a2 a3 a4 y vdd vss s=1
xn1 s1 a1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m={2*s} pre_layout=0
xn2 s2 a2 s1 vss sg13_lv_nmos w=2u l=0.13u ng=1 m={2*s} pre_layout=0
xn3 s3 a3 s2 vss sg13_lv_nmos w=2u l=0.13u ng=1 m={2*s} pre_layout=0
xn4 y a4 s3 vss sg13_lv_nmos w=2u l=0.13u ng=1 m={2*s} pre_layout=0
xp1 y a1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m={2*s} pre_layout=0
xp2 y a2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m={2*s} pre_layout=0
xp3 y a3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m={2*s} pre_layout=0
xp4 y a4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m={2*s} pre_layout=0
.ends

* fan-out of four made of separate unit copies, each loaded in turn by four; stage f3 is measured
xf1 in f1 vdd 0 inv s=1
xf2 f1 f2 vdd 0 inv s=1
xf1r f1 f1r vdd 0 inv s=3
xf1s f1r f1s vdd 0 inv s=12
xf3 f2 f3 vdd 0 inv s=1
{% for k in range(3) %}
xf2r{{ k }} f2 f2r{{ k }} vdd 0 inv s=1
xf2s{{ k }} f2r{{ k }} f2s{{ k }} vdd 0 inv s=4
{% endfor %}
{% for k in range(4) %}
xf3r{{ k }} f3 f3r{{ k }} vdd 0 inv s=1
{% for j in range(4) %}
xf3s{{ k }}{{ j }} f3r{{ k }} f3s{{ k }}{{ j }} vdd 0 inv s=1
{% endfor %}
{% endfor %}

* a shaping inverter, then inverter, NAND4 on its a2 input and inverter into a wordline of {{ cells }} sections
xc0 in c0 vdd 0 inv s={{ shaping }}
xc1 c0 c1 vdd 0 inv s={{ scales[0] }}
xc2 vdd c1 vdd vdd c2 vdd 0 nand4 s={{ scales[1] }}
xc3 c2 w0 vdd 0 inv s={{ scales[2] }}
{% for k in range(cells) %}
cw{{ k }} w{{ k }} 0 {{ cell_ff }}f
{% if not loop.last %}
rw{{ k }} w{{ k }} w{{ k + 1 }} {{ cell_ohm }}
{% endif %}
{% endfor %}

.control
set num_threads=1
tran 1p 6n
meas tran fo4_fall trig v(f2) val={{ corner.vdd / 2 }} cross=1 targ v(f3) val={{ corner.vdd / 2 }} cross=1
meas tran fo4_rise trig v(f2) val={{ corner.vdd / 2 }} cross=2 targ v(f3) val={{ corner.vdd / 2 }} cross=2
meas tran chain trig v(c0) val={{ corner.vdd / 2 }} fall=1 targ v(w{{ cells - 1 }}) val={{ corner.vdd / 2 }} rise=1
meas tran far trig v(w{{ cells - 1 }}) val={{ 0.1 * corner.vdd }} rise=1 targ v(w{{ cells - 1 }}) val={{ 0.9 * corner.vdd }} rise=1
echo "RESULT fo4_fall $&fo4_fall"
echo "RESULT fo4_rise $&fo4_rise"
echo "RESULT chain $&chain"
echo "RESULT far $&far"
.endc
.end
