# logic_bench, attempt 1

The first logic bench (commit d39d0c1) modelled the clocking with assumed delays: CLKP to CK 60 ps, CLKP to RSTS_N
175 ps, and symmetric divider windows. It gave failures = 0, but the delays were not the circuit's, so the figure did
not judge the design. CK follows CLKP by about 160 ps at typical on transistors.
