* sram6t, rendered by rowdec from templates/sram6t.spice.j2
.subckt sram6t {{ ports | join(" ") }}
XPDL Q QB VSS VSS sg13_lv_nmos w={{ sizes.pd_w | um }} l={{ sizes.l | um }} ng=1
XPDR QB Q VSS VSS sg13_lv_nmos w={{ sizes.pd_w | um }} l={{ sizes.l | um }} ng=1
XAXL BL WL Q VSS sg13_lv_nmos w={{ sizes.ax_w | um }} l={{ sizes.l | um }} ng=1
XAXR BLB WL QB VSS sg13_lv_nmos w={{ sizes.ax_w | um }} l={{ sizes.l | um }} ng=1
XPUL Q QB VDD VDD sg13_lv_pmos w={{ sizes.pu_w | um }} l={{ sizes.l | um }} ng=1
XPUR QB Q VDD VDD sg13_lv_pmos w={{ sizes.pu_w | um }} l={{ sizes.l | um }} ng=1
.ends sram6t
