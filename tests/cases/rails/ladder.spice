* rails case: an inverter near the pin and one at the end of a resistive VSS rail, two fingers of one
* transistor in parallel, and a two-high stack of two fingers on VDD
.subckt ladder A B Y1 Y2 Y3 Y4 VDD VSS
X1 Y1 A s1 VSS sg13_lv_nmos w=1u l=0.13u
X2 Y2 A s2 VSS sg13_lv_nmos w=1u l=0.13u
X3a Y3 B s3 VSS sg13_lv_nmos w=1u l=0.13u
X3b Y3 B s4 VSS sg13_lv_nmos w=1u l=0.13u
X4a m1 A p1 VDD sg13_lv_pmos w=1u l=0.13u
X4b m2 A p2 VDD sg13_lv_pmos w=1u l=0.13u
X5a Y4 B m1 VDD sg13_lv_pmos w=1u l=0.13u
X5b Y4 B m2 VDD sg13_lv_pmos w=1u l=0.13u
R1 VSS n1 2
R2 n1 s1 2
R3 n1 n2 3
R4 n2 s2 5.5
R5 VSS n3 1
R6 n3 s3 4
R7 n3 s4 4
R8 VDD p1 6
R9 VDD p2 6
C1 Y1 VSS 1f
.ends ladder
