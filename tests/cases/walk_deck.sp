* rowdec64 walk at typical, rendered by rowdec from templates/walk.sp.j2
.include header.spice
.include cells.spice
.options klu
.subckt wlload wl far vpre
.ends wlload

.subckt walk_driver a y vdd vss
XN y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XP y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends walk_driver

* the decoder's own supply, apart from the bench's drivers and precharge
vdd vdd 0 1.2
vss vss 0 0
vbench bench 0 1.2
vpre pre 0 1.2

* EN high through its driver; each address pin is the inverse of its source
ven en_in 0 0
xen en_in en bench 0 walk_driver
va0 in0 0 pwl(0p 0 5000p 0 5050p 1.2 6000p 1.2 6050p 0)
xa0 in0 a0 bench 0 walk_driver
va1 in1 0 pwl(0p 0 5000p 0 5050p 1.2)
xa1 in1 a1 bench 0 walk_driver
va2 in2 0 pwl(0p 1.2 5000p 1.2 5050p 0)
xa2 in2 a2 bench 0 walk_driver
va3 in3 0 pwl(0p 1.2)
xa3 in3 a3 bench 0 walk_driver
va4 in4 0 pwl(0p 1.2)
xa4 in4 a4 bench 0 walk_driver
va5 in5 0 pwl(0p 1.2)
xa5 in5 a5 bench 0 walk_driver

xdut a0 a1 a2 a3 a4 a5 en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 vdd vss rowdec64
xload0 wl0 far0 pre wlload
xload1 wl1 far1 pre wlload
xload2 wl2 far2 pre wlload
xload3 wl3 far3 pre wlload
xload4 wl4 far4 pre wlload
xload5 wl5 far5 pre wlload
xload6 wl6 far6 pre wlload
xload7 wl7 far7 pre wlload
xload8 wl8 far8 pre wlload
xload9 wl9 far9 pre wlload
xload10 wl10 far10 pre wlload
xload11 wl11 far11 pre wlload
xload12 wl12 far12 pre wlload
xload13 wl13 far13 pre wlload
xload14 wl14 far14 pre wlload
xload15 wl15 far15 pre wlload
xload16 wl16 far16 pre wlload
xload17 wl17 far17 pre wlload
xload18 wl18 far18 pre wlload
xload19 wl19 far19 pre wlload
xload20 wl20 far20 pre wlload
xload21 wl21 far21 pre wlload
xload22 wl22 far22 pre wlload
xload23 wl23 far23 pre wlload
xload24 wl24 far24 pre wlload
xload25 wl25 far25 pre wlload
xload26 wl26 far26 pre wlload
xload27 wl27 far27 pre wlload
xload28 wl28 far28 pre wlload
xload29 wl29 far29 pre wlload
xload30 wl30 far30 pre wlload
xload31 wl31 far31 pre wlload
xload32 wl32 far32 pre wlload
xload33 wl33 far33 pre wlload
xload34 wl34 far34 pre wlload
xload35 wl35 far35 pre wlload
xload36 wl36 far36 pre wlload
xload37 wl37 far37 pre wlload
xload38 wl38 far38 pre wlload
xload39 wl39 far39 pre wlload
xload40 wl40 far40 pre wlload
xload41 wl41 far41 pre wlload
xload42 wl42 far42 pre wlload
xload43 wl43 far43 pre wlload
xload44 wl44 far44 pre wlload
xload45 wl45 far45 pre wlload
xload46 wl46 far46 pre wlload
xload47 wl47 far47 pre wlload
xload48 wl48 far48 pre wlload
xload49 wl49 far49 pre wlload
xload50 wl50 far50 pre wlload
xload51 wl51 far51 pre wlload
xload52 wl52 far52 pre wlload
xload53 wl53 far53 pre wlload
xload54 wl54 far54 pre wlload
xload55 wl55 far55 pre wlload
xload56 wl56 far56 pre wlload
xload57 wl57 far57 pre wlload
xload58 wl58 far58 pre wlload
xload59 wl59 far59 pre wlload
xload60 wl60 far60 pre wlload
xload61 wl61 far61 pre wlload
xload62 wl62 far62 pre wlload
xload63 wl63 far63 pre wlload

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 2p 7010p 0 20p
wrdata walk.txt v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(wl16) v(wl17) v(wl18) v(wl19) v(wl20) v(wl21) v(wl22) v(wl23) v(wl24) v(wl25) v(wl26) v(wl27) v(wl28) v(wl29) v(wl30) v(wl31) v(wl32) v(wl33) v(wl34) v(wl35) v(wl36) v(wl37) v(wl38) v(wl39) v(wl40) v(wl41) v(wl42) v(wl43) v(wl44) v(wl45) v(wl46) v(wl47) v(wl48) v(wl49) v(wl50) v(wl51) v(wl52) v(wl53) v(wl54) v(wl55) v(wl56) v(wl57) v(wl58) v(wl59) v(wl60) v(wl61) v(wl62) v(wl63) v(far0) v(far1) v(far2) v(far3) v(far4) v(far5) v(far6) v(far7) v(far8) v(far9) v(far10) v(far11) v(far12) v(far13) v(far14) v(far15) v(far16) v(far17) v(far18) v(far19) v(far20) v(far21) v(far22) v(far23) v(far24) v(far25) v(far26) v(far27) v(far28) v(far29) v(far30) v(far31) v(far32) v(far33) v(far34) v(far35) v(far36) v(far37) v(far38) v(far39) v(far40) v(far41) v(far42) v(far43) v(far44) v(far45) v(far46) v(far47) v(far48) v(far49) v(far50) v(far51) v(far52) v(far53) v(far54) v(far55) v(far56) v(far57) v(far58) v(far59) v(far60) v(far61) v(far62) v(far63) i(vdd)
rusage time
.endc
.end
