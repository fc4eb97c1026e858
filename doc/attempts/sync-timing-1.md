# sync-timing, attempt 1

The second stage of tafxc_clk closed on CLKP's fall and released RSTS_N through its slave (commit a978ca4). A block
run of benches/blocks/tafxc_clk_tb.sp at typical put RSTS_N's rise about 23 ps after CK's fall, and the kit
flip-flop's Q_N reached the stage only 44 ps before it closed. The flow gave a setup slack of -0.167 ns, because
the flip-flop had half a period. See doc/failures/tafxc_sync-half-period.md.
