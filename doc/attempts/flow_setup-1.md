# flow_setup, attempt 1

flow/run.sh with the stock synthesis of rtl/tafxc_sync.sv (commit 2feccf6 on main): slow and fast corners, 5% derate,
output delay from CLKP's fall with a 60 ps latch setup. Setup slack -0.167 ns at the slow corner, hold slack 0.335 ns,
0 route violations. The flip-flop mapped to sg13g2_dfrbpq_1 with an inverter on its output.
