# flow_setup, attempt 2

The same flow with synthesis held to sg13g2_dfrbp_1, the flip-flop that the circuit uses, so that Q_N drives the
output without an inverter (branch logic, commit 46efd69, not merged). Setup slack -0.126 ns at the slow corner, hold
slack 0.310 ns, 0 route violations. The clock-to-output alone is still longer than the half period, so no mapping
change can close the row. See doc/failures/tafxc_sync-half-period.md.
