* junctions case with a garbled drain area
.subckt rowdec64 A0 EN VDD VSS
X0 pa0__a_1_2t0 xpa0_z__a_3_4t1 VSS__label1xt0 VSS__label1xt1 sg13_lv_nmos ad=0.19q pd=1.38u as=0.34p ps=1.34u w=1u l=0.13u pre_layout=0
.ends rowdec64
