* sram6t, extracted by Magic
.subckt sram6t BL BLB WL VDD VSS
X0 qb q VSS VSS sg13_lv_nmos ad=0.11p pd=0.94u as=0.11p ps=0.94u w=0.5u l=0.13u pre_layout=0
X1 qb WL__label2xt0 BLB__label1xt0 VSS sg13_lv_nmos ad=0.12p pd=0.9u as=0.1p ps=1.2u w=0.2u l=0.13u pre_layout=0
X2 qb q VDD VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1p ps=1.4u w=0.15u l=0.13u pre_layout=0
X3 q qb VDD VDD sg13_lv_pmos ad=0.1p pd=1.4u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X4 q qb VSS VSS sg13_lv_nmos ad=0.11p pd=0.94u as=0.11p ps=0.94u w=0.5u l=0.13u pre_layout=0
X5 BL__label0xt0 WL__label2xt1 q VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.12p ps=0.9u
+ w=0.2u l=0.13u pre_layout=0
Rw0 WL WL__label2xt0 15.6261
Rw1 WL WL__label2xt1 15.6261
Rw2 BL BL__label0xt0 26.2337
Rw3 BLB BLB__label1xt0 26.2337
Cw0 WL__label2xt0 VSS 0.5f
Cw1 VSS WL__label2xt1 2.5e-16
Cw2 BL__label0xt0 WL__label2xt1 0.125f
Cw3 WL__label2xt0 q 50a $ **FLOATING
Cw4 WL__label2xt0 WL__label2xt1 1f
Cw5 BL__label0xt0 VSS 2f
Cw6 q qb 0.4f
.ends sram6t
