* tafxc LNTA pair start-up

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsupply=1.2

.include ../../build/tafxc_lnta.spice
.include ../../build/tafxc_mixer.spice
.include ../../spice/tafxc_core.spice

* ramp supply, mode and bias currents from zero
vdd vdd 0 pwl(0 0 1u {vsupply})
vmode mode 0 pwl(0 0 1u {vsupply})
igm1 vdd igm1 pwl(0 0 1u 200u)
igm2 vdd igm2 pwl(0 0 1u 200u)
iea1 vdd iea1 pwl(0 0 1u 50u)
iea2 vdd iea2 pwl(0 0 1u 50u)

* hold P0 on in both receivers
vp0_1 p0_1 0 pwl(0 0 1u {vsupply})
vp90_1 p90_1 0 0
vp180_1 p180_1 0 0
vp270_1 p270_1 0 0
vp0_2 p0_2 0 pwl(0 0 1u {vsupply})
vp90_2 p90_2 0 0
vp180_2 p180_2 0 0
vp270_2 p270_2 0 0

* feed RFIN from 50 ohm through a DC block
vs src 0 0
rs src blk 50
cblk blk rfsense 1n
vin rfsense rfin 0

xcore vdd 0 rfin mode igm1 igm2 iea1 iea2 p0_1 p90_1 p180_1 p270_1 p0_2 p90_2 p180_2 p270_2
+ i1p i1n q1p q1n i2p i2n q2p q2n tafxc_core

* load each mixer output with a TIA input model
* Rf to the 0.5 V output and 2.5k to VSS set 0.35 V. The virtual ground is 25 ohm through 1 uF to a quiet 0.35 V node.
vcm vcm 0 0.35
vout tiaout 0 0.5
.subckt tiain in tiaout vcm
rf in tiaout 1.1k
rb in 0 2.5k
rg in g 25
vam g c 0
cg c vcm 1u
.ends tiain
xt1 i1p tiaout vcm tiain
xt2 i1n tiaout vcm tiain
xt3 q1p tiaout vcm tiain
xt4 q1n tiaout vcm tiain
xt5 i2p tiaout vcm tiain
xt6 i2n tiaout vcm tiain
xt7 q2p tiaout vcm tiain
xt8 q2n tiaout vcm tiain


.options method=gear reltol=1e-4
.control
set num_threads=1
save v(rfin) v(xcore.xlnta1.rfp) v(xcore.xlnta1.rfn) v(xcore.xlnta2.rfp) v(xcore.xlnta2.rfn) i(vdd)

* ramp up and let the output loops settle
tran 10n 40u 0 10n
meas tran rfp1_v find v(xcore.xlnta1.rfp) at=40u
meas tran rfn1_v find v(xcore.xlnta1.rfn) at=40u
meas tran rfp2_v find v(xcore.xlnta2.rfp) at=40u
meas tran rfn2_v find v(xcore.xlnta2.rfn) at=40u
meas tran rfin_v find v(rfin) at=40u
meas tran rfp1_early find v(xcore.xlnta1.rfp) at=30u
meas tran rfn1_early find v(xcore.xlnta1.rfn) at=30u
meas tran idd_ma avg i(vdd) from=35u to=40u
let drift_mv = max(abs(rfp1_v - rfp1_early), abs(rfn1_v - rfn1_early)) * 1e3
let lnta_ma = -idd_ma * 1e3 / 2
print drift_mv lnta_ma
.endc
.end
