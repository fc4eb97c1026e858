* the two-pole loop, opened on the input port of its amplifier cell

* a transconductor with a gate capacitance, in the place of a kit device
.subckt sg13_lv_nmos d g s b
gm d s g s 10m
cg g s 2p
.ends sg13_lv_nmos

.subckt sg13_lv_pmos d g s b
gm s d g s 10m
cg g s 2p
.ends sg13_lv_pmos

* the amplifier alone, its feedback one level up
.subckt tafxc_amp in out VSS
xm1 mid in VSS VSS sg13_lv_nmos
r1 mid VSS 1k
c1 mid VSS 10p
xm2 out mid VSS VSS sg13_lv_pmos
r2 out VSS 1k
c2 out VSS 1p
.ends tafxc_amp

.subckt tafxc_top VDD VSS
xamp sense out VSS tafxc_amp
r3 out sense 1
.ends tafxc_top
