# sync-timing, attempt 4

The second stage's master takes the kit flip-flop's Q through a skewed inverter, with an inverter of high trip point
in place of the NOR and the reset on m (commit e73e8ec, doc/failures/tafxc_clk-master-setup.md). The testbench now
counts missed captures and measures the master's setup by moving only the capture edge. Block runs of
benches/blocks/tafxc_clk_tb.sp at 2.2 GHz:

| Corner | Lead of held (ps) | Setup (ps) | Missed captures | RSTS_N after CK's rise (ps) | Margin to CK's rise / fall (ps) |
|---|---|---|---|---|---|
| typical | 238 | 31.5 | 0 of 8 | 311.1 | 143 / 81 |
| slow_cold | 6.6 | 57.0 | 6 of 8 | 363.9 | 91 / 136 |
| slow_hot | 74 | 54.7 | 0 of 8 | 359.4 | 95 / 134 |
| fast_cold | 309 | 23.2 | 0 of 8 | 283.8 | 171 / 55 |

The master's setup fell from 131 ps or more to 23 to 57 ps, but at slow_cold the kit flip-flop alone takes 412 to
448 ps to bring held down, which leaves less than the setup of any latch in the 454.5 ps period. No resizing of the
later stages can recover that, and the architecture fixes the first stage as the kit flip-flop on CLKP's rise. The
margin to every CK edge stays under 100 ps at three corners, for the reason given in attempt 3.
