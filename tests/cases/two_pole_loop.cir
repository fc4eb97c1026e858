* two-pole loop of linear stand-ins for the kit's MOS, with its gate load on the opened net

* a transconductor with a gate capacitance, in the place of a kit device
.subckt sg13_lv_nmos d g s b
gm d s g s 10m
cg g s 2p
.ends sg13_lv_nmos

.subckt sg13_lv_pmos d g s b
gm s d g s 10m
cg g s 2p
.ends sg13_lv_pmos

* first stage inverts into 1k and 10 pF, the second follows into 1k and 1 pF
.subckt tafxc_loop VDD VSS
xm1 mid sense VSS VSS sg13_lv_nmos
r1 mid VSS 1k
c1 mid VSS 10p
xm2 out mid VSS VSS sg13_lv_pmos
r2 out VSS 1k
c2 out VSS 1p
r3 out sense 1
.ends tafxc_loop

.subckt tafxc_top VDD VSS
xloop VDD VSS tafxc_loop
.ends tafxc_top
