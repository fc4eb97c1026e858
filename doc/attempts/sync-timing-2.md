# sync-timing, attempt 2

The second stage was turned round to capture on CLKP's rise, a whole period after the flip-flop launches, and a
chain of long-channel inverters delayed RSTS_N towards the middle of the CK period (branch sync, not kept). The
chain's delay moved by about 300 ps between typical and slow_hot, so RSTS_N rose 130 ps after CK's rise at typical
and 427 ps after it at slow_hot, across a sensitive window of the dividers. See
doc/failures/tafxc_clk-release-edges.md.
