# sync-timing, attempt 3

A third latch, open while CLKP is low, passes the release on CLKP's fall through a NOR and a NAND of minimum length,
which track the clock receiver's stages (commit 7218808). Block runs of benches/blocks/tafxc_clk_tb.sp at 2.2 GHz:

| Corner | RSTS_N after CK's rise (ps) | Margin to CK's rise (ps) | Margin to CK's fall (ps) | Q_N lead before the capturing CLKP rise (ps) |
|---|---|---|---|---|
| typical | 311 | 143 | 80 | 294 |
| slow_cold | 367 | 87 | 138 | 36 |
| slow_hot | 362 | 92 | 136 | 125 |
| fast_cold | 284 | 171 | 55 | 347 |

The margin to every CK edge stays under 100 ps at three corners. The dividers' sensitive windows, found by a release
sweep (benches/sweeps/release_sweep.sh), lie 64 ps from the typical release and about 40 ps from the slow_hot one.
At slow_cold the flip-flop's Q_N leads the capturing edge by 36 ps, less than the 131 ps setup that the testbench's
search found at typical, so there the second stage can take the release one period later. The search did not
converge at the slow corners. The flow, which times the flip-flop at the slow Liberty corner (1.08 V, 125 C) with
that 131 ps setup, gave a setup slack of +0.009 ns.
