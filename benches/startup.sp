* tafxc start-up from a supply ramp, reset held, no clock

.include ../spice/tafxc_core.spice
.include ../spice/tafxc_top.spice
.include adc.cir
.include operating_point.cir

* supply ramp from 0 V, bias current following the supply
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ibias vdd ibias dc 50u pwl(0 0 1u 50u)
vmode mode 0 dc {vdd} pwl(0 0 1u {vdd})

* reset held, clock still
vrst rst_n 0 0
vclkp clkps 0 0
rclkp clkps clkp 50
vclkn clkns 0 0
rclkn clkns clkn 50

* 50 ohm source through a DC block
rsrc rfblk 0 50
cblk rfblk rfin 100n

xdut vdd 0 rfin clkp clkn ibias mode rst_n o1ip o1in o1qp o1qn o2ip o2in o2qp o2qn tafxc_top
xadc1i o1ip o1in 0 tafxc_adc
xadc1q o1qp o1qn 0 tafxc_adc
xadc2i o2ip o2in 0 tafxc_adc
xadc2q o2qp o2qn 0 tafxc_adc

.options method=gear reltol=1e-4
.save v(xdut.xbias.vr) v(xdut.xcore.xlnta1_rfp) v(xdut.xcore.xlnta1_rfn) v(xdut.xcore.xlnta2_rfp) v(xdut.xcore.xlnta2_rfn)
+ v(o1ip) v(o1in) v(o1qp) v(o1qn) v(o2ip) v(o2in) v(o2qp) v(o2qn)

.control
set num_threads=1

* checked operating point at full supply
let op_0 = v(xdut.xbias.vr)
set op_0 = "$&op_0"
let op_1 = v(xdut.xcore.xlnta1_rfp)
set op_1 = "$&op_1"
let op_2 = v(xdut.xcore.xlnta1_rfn)
set op_2 = "$&op_2"
let op_3 = v(xdut.xcore.xlnta2_rfp)
set op_3 = "$&op_3"
let op_4 = v(xdut.xcore.xlnta2_rfn)
set op_4 = "$&op_4"
let op_5 = (v(o1ip) + v(o1in)) / 2
set op_5 = "$&op_5"
let op_6 = (v(o1qp) + v(o1qn)) / 2
set op_6 = "$&op_6"
let op_7 = (v(o2ip) + v(o2in)) / 2
set op_7 = "$&op_7"
let op_8 = (v(o2qp) + v(o2qn)) / 2
set op_8 = "$&op_8"
destroy all

* ramp from 0 V, every node starting at 0 V, and wait for the slowest loop
tran 50n 300u 0 100n uic

* each quantity at the end against its operating point
let worst = 0
let level_0 = v(xdut.xbias.vr)
meas tran end_0 avg level_0 from=290u to=300u
let error_0 = 100 * abs(end_0 - $op_0) / abs($op_0)
echo "constant-gm resistor: $op_0 V at the operating point, $&end_0 V after the ramp"
if error_0 gt worst
  let worst = error_0
end
let level_1 = v(xdut.xcore.xlnta1_rfp)
meas tran end_1 avg level_1 from=290u to=300u
let error_1 = 100 * abs(end_1 - $op_1) / abs($op_1)
echo "receiver 1 RF+: $op_1 V at the operating point, $&end_1 V after the ramp"
if error_1 gt worst
  let worst = error_1
end
let level_2 = v(xdut.xcore.xlnta1_rfn)
meas tran end_2 avg level_2 from=290u to=300u
let error_2 = 100 * abs(end_2 - $op_2) / abs($op_2)
echo "receiver 1 RF-: $op_2 V at the operating point, $&end_2 V after the ramp"
if error_2 gt worst
  let worst = error_2
end
let level_3 = v(xdut.xcore.xlnta2_rfp)
meas tran end_3 avg level_3 from=290u to=300u
let error_3 = 100 * abs(end_3 - $op_3) / abs($op_3)
echo "receiver 2 RF+: $op_3 V at the operating point, $&end_3 V after the ramp"
if error_3 gt worst
  let worst = error_3
end
let level_4 = v(xdut.xcore.xlnta2_rfn)
meas tran end_4 avg level_4 from=290u to=300u
let error_4 = 100 * abs(end_4 - $op_4) / abs($op_4)
echo "receiver 2 RF-: $op_4 V at the operating point, $&end_4 V after the ramp"
if error_4 gt worst
  let worst = error_4
end
let level_5 = (v(o1ip) + v(o1in)) / 2
meas tran end_5 avg level_5 from=290u to=300u
let error_5 = 100 * abs(end_5 - $op_5) / abs($op_5)
echo "receiver 1 I output common mode: $op_5 V at the operating point, $&end_5 V after the ramp"
if error_5 gt worst
  let worst = error_5
end
let level_6 = (v(o1qp) + v(o1qn)) / 2
meas tran end_6 avg level_6 from=290u to=300u
let error_6 = 100 * abs(end_6 - $op_6) / abs($op_6)
echo "receiver 1 Q output common mode: $op_6 V at the operating point, $&end_6 V after the ramp"
if error_6 gt worst
  let worst = error_6
end
let level_7 = (v(o2ip) + v(o2in)) / 2
meas tran end_7 avg level_7 from=290u to=300u
let error_7 = 100 * abs(end_7 - $op_7) / abs($op_7)
echo "receiver 2 I output common mode: $op_7 V at the operating point, $&end_7 V after the ramp"
if error_7 gt worst
  let worst = error_7
end
let level_8 = (v(o2qp) + v(o2qn)) / 2
meas tran end_8 avg level_8 from=290u to=300u
let error_8 = 100 * abs(end_8 - $op_8) / abs($op_8)
echo "receiver 2 Q output common mode: $op_8 V at the operating point, $&end_8 V after the ramp"
if error_8 gt worst
  let worst = error_8
end
if $op_ok
  echo "error_pct = $&worst"
else
  echo "startup: no figure, the operating point check failed"
end
.endc
.end
