* transient testbench around tafxc_top

.include adc.cir
.include operating_point.cir

* supply, bias and mode
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vmode mode 0 {vdd}

* reset held through the operating point, released at 10 ns
vrst rsts 0 pwl(0 0 10n 0 10.03n {vdd})
rrst rsts rst_n 50

* clock at twice the LO through 50 ohm with 30 ps edges
vclkp clkps 0 pulse(0 {vdd} 0 30p 30p {0.5/(2*flo)-30p} {1/(2*flo)})
vclkn clkns 0 pulse({vdd} 0 0 30p 30p {0.5/(2*flo)-30p} {1/(2*flo)})
rclkp clkps clkp 50
rclkn clkns clkn 50

* two tones from a 50 ohm source through a DC block
vtone1 rfsrc rfmid sin(0 {emf1} {frf1})
vtone2 rfmid 0 sin(0 {emf2} {frf2})
rsrc rfsrc rfblk 50
cblk rfblk rfin 100n

xdut vdd 0 rfin clkp clkn ibias mode rst_n o1ip o1in o1qp o1qn o2ip o2in o2qp o2qn tafxc_top

* output loads
xadc1i o1ip o1in 0 tafxc_adc
xadc1q o1qp o1qn 0 tafxc_adc
xadc2i o2ip o2in 0 tafxc_adc
xadc2q o2qp o2qn 0 tafxc_adc

* quadrature products of each output at fif
bi1c i1c 0 v = (v(o1ip) - v(o1in)) * cos(2 * pi * fif * time)
bi1s i1s 0 v = (v(o1ip) - v(o1in)) * sin(2 * pi * fif * time)
bq1c q1c 0 v = (v(o1qp) - v(o1qn)) * cos(2 * pi * fif * time)
bq1s q1s 0 v = (v(o1qp) - v(o1qn)) * sin(2 * pi * fif * time)
bi2c i2c 0 v = (v(o2ip) - v(o2in)) * cos(2 * pi * fif * time)
bi2s i2s 0 v = (v(o2ip) - v(o2in)) * sin(2 * pi * fif * time)
bq2c q2c 0 v = (v(o2qp) - v(o2qn)) * cos(2 * pi * fif * time)
bq2s q2s 0 v = (v(o2qp) - v(o2qn)) * sin(2 * pi * fif * time)

.save v(rfsrc)

.control
* hold the start of the transient to the operating point
* A transient recomputes its own operating point, and an initial condition or a fallback can move it, so a
* run of 2 ns reads where it starts and the benches run only from a start within 20 mV of the DC solution.
* ngspice sizes its first step from the run's length. Runs of 2 and 20 ps stopped with a step too small just after
* the start on a copy with one divider held in reset, where the bench's own run, which starts with the same 0.5 ps
* step as this one, did not.
set op_checked = $op_ok
set op_ok = 0
tran 5p 2n 0 5p
let start_block = 1e6 * (v(rfblk)[0] - v(rfsrc)[0]) / 50
let start_rf1p = 1000 * (v(xdut.xcore.xlnta1_rfp)[0] - $op_rf1p)
let start_rf1n = 1000 * (v(xdut.xcore.xlnta1_rfn)[0] - $op_rf1n)
let start_rf2p = 1000 * (v(xdut.xcore.xlnta2_rfp)[0] - $op_rf2p)
let start_rf2n = 1000 * (v(xdut.xcore.xlnta2_rfn)[0] - $op_rf2n)
echo "start_block_ua = $&start_block"
echo "start_rf1p_from_op_mv = $&start_rf1p"
echo "start_rf1n_from_op_mv = $&start_rf1n"
echo "start_rf2p_from_op_mv = $&start_rf2p"
echo "start_rf2n_from_op_mv = $&start_rf2n"
let start_near = (abs(start_rf1p) lt 20) and (abs(start_rf1n) lt 20) and (abs(start_rf2p) lt 20) and (abs(start_rf2n) lt 20)
let start_pass = $op_checked and (abs(start_block) lt 1) and start_near
set op_ok = "$&start_pass"
echo "start_ok = $op_ok"
.endc
