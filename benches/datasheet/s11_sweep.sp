* tafxc input match against frequency, both receivers on, P0 held

.include ../../spice/tafxc_top.spice
.include ../adc.cir
.include ../operating_point.cir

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
let on = (abs(v(xdut.p0_1) - supply) lt 0.05) and (abs(v(xdut.p0_2) - supply) lt 0.05)
let off_1 = (v(xdut.p90_1) lt 0.05) and (v(xdut.p180_1) lt 0.05) and (v(xdut.p270_1) lt 0.05)
let off_2 = (v(xdut.p90_2) lt 0.05) and (v(xdut.p180_2) lt 0.05) and (v(xdut.p270_2) lt 0.05)
let held = on and off_1 and off_2
echo "held = $&held"

* reflection over the whole sweep
ac lin 141 100e6 1.5e9
let s11_db = db(2 * v(rfblk) - 1)
set wr_singlescale
set wr_vecnames
wrdata s11_sweep.dat s11_db
.endc
.end
