* tafxc input match, both receivers on, P0 held

.include ../spice/tafxc_core.spice
.include ../spice/tafxc_top.spice
.include adc.cir
.include operating_point.cir

* supply, bias and mode
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vmode mode 0 {vdd}

* reset held, clock still
vrst rst_n 0 0
vclkp clkps 0 {vdd}
rclkp clkps clkp 50
vclkn clkns 0 0
rclkn clkns clkn 50

* 50 ohm port through a DC block
vrf rfsrc 0 dc 0 ac 1
rsrc rfsrc rfblk 50
cblk rfblk rfin 100n

xdut vdd 0 rfin clkp clkn ibias mode rst_n o1ip o1in o1qp o1qn o2ip o2in o2qp o2qn tafxc_top
xadc1i o1ip o1in 0 tafxc_adc
xadc1q o1qp o1qn 0 tafxc_adc
xadc2i o2ip o2in 0 tafxc_adc
xadc2q o2qp o2qn 0 tafxc_adc
.save v(vdd) v(xdut.p0_1) v(xdut.p90_1) v(xdut.p180_1) v(xdut.p270_1) v(xdut.p0_2) v(xdut.p90_2) v(xdut.p180_2) v(xdut.p270_2)

.control
set num_threads=1

* check the held phase at the operating point
let supply = v(vdd)
let g0_1 = v(xdut.p0_1)
let g90_1 = v(xdut.p90_1)
let g180_1 = v(xdut.p180_1)
let g270_1 = v(xdut.p270_1)
let g0_2 = v(xdut.p0_2)
let g90_2 = v(xdut.p90_2)
let g180_2 = v(xdut.p180_2)
let g270_2 = v(xdut.p270_2)
echo "gate_p0_1_v = $&g0_1"
echo "gate_p90_1_v = $&g90_1"
echo "gate_p180_1_v = $&g180_1"
echo "gate_p270_1_v = $&g270_1"
echo "gate_p0_2_v = $&g0_2"
echo "gate_p90_2_v = $&g90_2"
echo "gate_p180_2_v = $&g180_2"
echo "gate_p270_2_v = $&g270_2"
let on = (abs(g0_1 - supply) lt 0.05) and (abs(g0_2 - supply) lt 0.05)
let off_1 = (g90_1 lt 0.05) and (g180_1 lt 0.05) and (g270_1 lt 0.05)
let off_2 = (g90_2 lt 0.05) and (g180_2 lt 0.05) and (g270_2 lt 0.05)
let held = on and off_1 and off_2
set held_flag = "$&held"
let rfin_dc = v(rfin)
echo "rfin_dc_v = $&rfin_dc"

* worst reflection over the band
ac lin 91 100e6 1e9
let s11 = 2 * v(rfblk) - 1
let s11_mag_db = db(s11)
meas ac s11_worst max s11_mag_db from=100e6 to=1e9
if $held_flag and $op_ok
  echo "s11_db = $&s11_worst"
else
  echo "no s11 figure: P0 is not held on alone in both receivers, or the operating point check failed"
end
.endc
.end
