* junctions case, as Magic extracts the schematic case: each finger a device of its own
.subckt rowdec64 A0 EN VDD VSS
X0 pa0__a_1_2t0 xpa0_z__a_3_4t1 VSS__label1xt0 VSS__label1xt1 sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=1.34u w=1u l=0.13u pre_layout=0
X1 pa0__a_1_2t1 xpa0_z__a_3_4t2 VSS__label1xt2 VSS__label1xt3 sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=1.34u w=1u l=0.13u pre_layout=0
X2 pa1__a_5_6t0 xpa1_z__a_7_8t1 VSS__label1xt4 VSS__label1xt5 sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=1.34u w=1u l=0.13u pre_layout=0
X3 VSS__label1xt6 xpa1_z__a_7_8t2 pa1__a_5_6t1 VSS__label1xt7 sg13_lv_nmos ad=340f pd=1.34u as=190f ps=1.38u w=1u l=0.13u pre_layout=0
X4 ac0__a_9_10t0 VDD__label2xt0 xaa0_ab__a_11_12t0 VSS__label1xt8 sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
C0 pa0__a_1_2t0 VSS 1f
R0 pa0__a_1_2t0 pa0__a_1_2t1 2.5
.ends rowdec64
