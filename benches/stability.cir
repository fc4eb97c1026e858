* loop stability testbench around tafxc_top with its loops opened

.include adc.cir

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

* 50 ohm source through a DC block
rsrc rfblk 0 50
cblk rfblk rfin 100n

xdut vdd 0 rfin clkp clkn ibias mode rst_n o1ip o1in o1qp o1qn o2ip o2in o2qp o2qn {OPENED} tafxc_top

* output loads
xadc1i o1ip o1in 0 tafxc_adc
xadc1q o1qp o1qn 0 tafxc_adc
xadc2i o2ip o2in 0 tafxc_adc
xadc2q o2qp o2qn 0 tafxc_adc
