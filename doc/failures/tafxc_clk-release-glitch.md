# tafxc_clk: RSTS_N rose at the release of RST_N

The master latch of the second stage was a NAND that RST_N forced high, which is the value that means "released". When RST_N rose while CLKP was low, the open slave passed that value before the master's own data pulled it back, and RSTS_N rose at once, 20 to 80 ps from a CK rising edge for some release phases. The master gate is now a NOR cleared by an active-high copy of RST_N, so every internal node holds its not-released value during reset.
