# tafxc_sync: the flip-flop misses the half-period budget at 2.2 GHz

The flow times the path from the kit flip-flop (clocked by CLKP) to the transistor latch that closes on CLKP's fall,
which leaves half a period (0.227 ns) less the latch's setup. At the slow Liberty corner with the 5% derate the
flip-flop's clock-to-output alone is 0.27 ns, so flow/run.sh gave a setup slack of -0.167 ns with the stock mapping.
A block run of benches/blocks/tafxc_clk_tb.sp at typical showed the same hazard on transistors: Q_N reaches the latch
44 ps before it closes, and RSTS_N rises about 23 ps after CK's falling edge, where the architecture asks for 100 ps
from every edge (the block bench checks only the rising edge).

The earlier fix in tafxc_clk-synchroniser-race.md accepted that the latch takes Q_N on that edge or one period later.
That leaves a window in which the latch can go metastable, and no timing budget covers it.

The second stage now takes Q_N on CLKP's rise, a whole period after launch, and the block bench checks the margin
against both CK edges. The fix and the dividers' sensitive windows are described in tafxc_clk-release-edges.md.
