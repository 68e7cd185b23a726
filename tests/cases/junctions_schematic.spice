* junctions case: two predecode lines of one two-finger driver each, and an address stage
.subckt rowdec64_line a1 a2 a3 a4 y vdd vss
XND y z vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=2.68u
.ends rowdec64_line
.subckt rowdec64_address a t c vdd vss
XNT c
+ vdd ab vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u
.ends rowdec64_address
.subckt rowdec64 A0 EN VDD VSS
XAA0 A0 at0 ac0 VDD VSS rowdec64_address
XPA0 enable at0 at1 at2 pa0 VDD VSS rowdec64_line
XPA1 enable ac0 at1 at2 pa1 VDD VSS rowdec64_line
.ends rowdec64
