tafxc_tia start-up and output swing
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/tafxc_tia.spice
.param vsupply=1.2
.temp 27

* supply and bias sink, both ramped from zero
vdd vdd 0 dc {vsupply} pwl(0 0 1u {vsupply})
ibias itia 0 dc 50u pwl(0 0 1u 50u)
cbias itia 0 0.1p
xtia vdd 0 inp inn outp outn itia tafxc_tia

* mixer side, the same source as tafxc_tia_tb
isp 0 sp dc 0 sin(0 0 10meg)
rop sp 0 3k
ccp sp mp 10p
rswp mp inp 20
csp inp 0 0.2p
isn 0 sn dc 0 sin(0 0 10meg 0 0 180)
ron sn 0 3k
ccn sn mn 10p
rswn mn inn 20
csn inn 0 0.2p

* ADC input model
rlp outp lp 50
clp lp 0 2p
rln outn ln 50
cln ln 0 2p
rld outp outn 5k

.control
set num_threads=1
option method=gear reltol=1e-4

* operating point with the supply up
op
let op_outp = v(outp)
let op_inp = v(inp)
let op_idd = -i(vdd)

* supply ramp from 0 V, checked 19 us after the ramp ends, since the tail gate filter settles in about 10 us
tran 2n 20u uic
meas tran end_outp find v(outp) at=20u
meas tran end_outn find v(outn) at=20u
meas tran end_inp find v(inp) at=20u
meas tran end_idd find i(vdd) at=20u
let out_error_pct = 100*abs(end_outp-op1.op_outp)/op1.op_outp
let in_error_pct = 100*abs(end_inp-op1.op_inp)/op1.op_inp
let idd_error_pct = 100*abs(-end_idd-op1.op_idd)/op1.op_idd
let error_pct = out_error_pct
if in_error_pct gt error_pct
  let error_pct = in_error_pct
end
if idd_error_pct gt error_pct
  let error_pct = idd_error_pct
end
let op_outp_v = op1.op_outp
echo "op_outp_v = $&op_outp_v"
echo "ramp_outp_v = $&end_outp"
echo "ramp_outn_v = $&end_outn"
echo "error_pct = $&error_pct"

* 10 MHz differential drive for 0.3 V peak per side, distortion over two periods
* The supply ramps again in this run, so the window starts well after the ramp.
alter @isp[sin] = [ 0 360u 10meg ]
alter @isn[sin] = [ 0 360u 10meg 0 0 180 ]
tran 0.5n 20.2u 20u
let vdiff = v(outp)-v(outn)
meas tran outp_max max v(outp)
meas tran outp_min min v(outp)
echo "outp_max_v = $&outp_max"
echo "outp_min_v = $&outp_min"
linearize vdiff
let c1 = mean(vdiff*cos(2*pi*10e6*time))
let s1 = mean(vdiff*sin(2*pi*10e6*time))
let c3 = mean(vdiff*cos(2*pi*30e6*time))
let s3 = mean(vdiff*sin(2*pi*30e6*time))
let hd3_db = db(sqrt(c3^2+s3^2)/sqrt(c1^2+s1^2))
let common = (tran2.v(outp)+tran2.v(outn))/2
let out_cm_v = mean(common)
echo "hd3_db = $&hd3_db"
echo "out_cm_v = $&out_cm_v"
.endc
.end
