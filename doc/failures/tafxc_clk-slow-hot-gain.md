# tafxc_clk: the redesigned release path lowers the gain at slow_hot

The CI run of commit 3579a92 gave a conversion gain of 25.01 to 25.12 dB at slow_hot with a 500 MHz LO, where the
same gain deck gave 25.94 to 26.05 dB with the clock block of commit a978ca4. Both clock blocks were run at slow_hot
in the same deck extended to 240 ns, and each settled figure held to within 0.01 dB over windows from 40 to 140,
90 to 190 and 140 to 240 ns, so the loss is not a settling error of the window. The receiver output's phase turned by
180°, so the dividers leave reset one CK period apart from before. RSTS_N rose once, 2.9 ns after RST_N, and stayed
high, and P0 pulsed once per LO period.

The gain at the other corners moved by 0.02 dB or less. The model takes its gain from held-phase transfers, so
model_gain fails at slow_hot (1.22 dB against 0.5 dB).

The cause is not found yet. The dividers' release windows were measured only at a 2.2 GHz clock, and the gain deck
clocks them at 1 GHz, so a release sweep at 1 GHz and slow_hot, with the four phases' widths and overlaps, is the
next step.
