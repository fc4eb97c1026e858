* noise estimate testbench

.include adc.cir

* supply, bias and mode
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vmode mode 0 {vdd}

* reset held, so P0 stays on in both receivers
vrst rst_n 0 0
vclkp clkps 0 {vdd}
rclkp clkps clkp 50
vclkn clkns 0 0
rclkn clkns clkn 50

* 50 ohm source through a DC block
vrf rfsrc 0 dc 0 ac 1
rsrc rfsrc rfblk 50
cblk rfblk rfin 100n

xdut vdd 0 rfin clkp clkn ibias mode rst_n o1ip o1in o1qp o1qn o2ip o2in o2qp o2qn
+ c1p t1p c1n t1n c2p t2p c2n t2n tafxc_top_sense

* output loads
xadc1i o1ip o1in 0 tafxc_adc
xadc1q o1qp o1qn 0 tafxc_adc
xadc2i o2ip o2in 0 tafxc_adc
xadc2q o2qp o2qn 0 tafxc_adc

* current into each P0 TIA pair
vs1p c1p t1p dc 0 ac 0
vs1n c1n t1n dc 0 ac 0
vs2p c2p t2p dc 0 ac 0
vs2n c2n t2n dc 0 ac 0
izt1 c1n c1p dc 0 ac 0
izt2 c2n c2p dc 0 ac 0

* outputs of the estimate
brf1 rf1 0 v = i(vs1p) - i(vs1n)
brf2 rf2 0 v = i(vs2p) - i(vs2n)
brfsum rfsum 0 v = v(rf1) + v(rf2)
bbb1 bb1 0 v = v(o1ip) - v(o1in)
bbb2 bb2 0 v = v(o2ip) - v(o2in)

* differential voltage at each receiver's I mixer port
bd1 d1 0 v = v(c1p) - v(c1n)
bd2 d2 0 v = v(c2p) - v(c2n)
