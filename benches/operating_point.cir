* tafxc operating point and its check

* levels that the design fixes
.nodeset v(xdut.xcore.xlnta1_rfp)={0.6904*vdd} v(xdut.xcore.xlnta2_rfp)={0.6904*vdd}
.nodeset v(xdut.xcore.xlnta1_rfn)={0.5*vdd} v(xdut.xcore.xlnta2_rfn)={0.5*vdd}
.nodeset v(rfin)=0.40
.nodeset v(xdut.i1p)=0.35 v(xdut.i1n)=0.35 v(xdut.q1p)=0.35 v(xdut.q1n)=0.35
.nodeset v(xdut.i2p)=0.35 v(xdut.i2n)=0.35 v(xdut.q2p)=0.35 v(xdut.q2n)=0.35

* nodes of the check
.save v(rfblk) v(rfin)
.save v(xdut.xcore.xlnta1_rfp) v(xdut.xcore.xlnta1_rfn) v(xdut.xcore.xlnta2_rfp) v(xdut.xcore.xlnta2_rfn)
.save v(xdut.xcore.xlnta1_vref) v(xdut.xcore.xlnta1_vrefn) v(xdut.xcore.xlnta2_vref) v(xdut.xcore.xlnta2_vrefn)
.save v(xdut.xcore.xlnta1_cg_d) v(xdut.xcore.xlnta2_cg_d)

.control
set num_threads=1
set op_ok = 0

* stop where gmin and source stepping fail
* By default ngspice then runs a 10 us transient from a ramp and takes its end as the operating point, a state
* that is no equilibrium. With a zero step it reports the failure instead, so no vector below exists.
optran 1 1 1 0 10u 0
op

* DC block, LNTA outputs against their references, CG headroom
* Every bench holds the source side of the DC block at 0 V in DC, so its current is the voltage over 50 ohm.
let op_block = 1e6 * v(rfblk) / 50
let op_rf1p = v(xdut.xcore.xlnta1_rfp)
let op_rf1n = v(xdut.xcore.xlnta1_rfn)
let op_rf2p = v(xdut.xcore.xlnta2_rfp)
let op_rf2n = v(xdut.xcore.xlnta2_rfn)
let op_ref1p = 1000 * (op_rf1p - v(xdut.xcore.xlnta1_vref))
let op_ref1n = 1000 * (op_rf1n - v(xdut.xcore.xlnta1_vrefn))
let op_ref2p = 1000 * (op_rf2p - v(xdut.xcore.xlnta2_vref))
let op_ref2n = 1000 * (op_rf2n - v(xdut.xcore.xlnta2_vrefn))
let op_cg1 = v(xdut.xcore.xlnta1_cg_d) - v(rfin)
let op_cg2 = v(xdut.xcore.xlnta2_cg_d) - v(rfin)
echo "op_block_ua = $&op_block"
echo "op_rf1p_v = $&op_rf1p"
echo "op_rf1n_v = $&op_rf1n"
echo "op_rf2p_v = $&op_rf2p"
echo "op_rf2n_v = $&op_rf2n"
echo "op_rf1p_from_ref_mv = $&op_ref1p"
echo "op_rf1n_from_ref_mv = $&op_ref1n"
echo "op_rf2p_from_ref_mv = $&op_ref2p"
echo "op_rf2n_from_ref_mv = $&op_ref2n"
echo "op_cg1_headroom_v = $&op_cg1"
echo "op_cg2_headroom_v = $&op_cg2"

* keep the levels for a transient's start
set op_rf1p = "$&op_rf1p"
set op_rf1n = "$&op_rf1n"
set op_rf2p = "$&op_rf2p"
set op_rf2n = "$&op_rf2n"
let op_on_ref = (abs(op_ref1p) lt 20) and (abs(op_ref1n) lt 20) and (abs(op_ref2p) lt 20) and (abs(op_ref2n) lt 20)
let op_pass = (abs(op_block) lt 1) and op_on_ref and (op_cg1 ge 0.12) and (op_cg2 ge 0.12)
set op_ok = "$&op_pass"
echo "op_ok = $op_ok"
.endc
