# tafxc_bias: constant-gm loop followed the MOS corner

With K = 4 the unit's gm moved from 0.81 mS at typical to 0.74 mS at slow_hot and 0.86 mS at fast_cold, against a resistor that moves the other way, because the drain of the degenerated 0.13 um device sits one PMOS VSG below VDD (0.30 V at slow_hot, 0.62 V at fast_cold) and its DIBL shifts the loop. K is now 16, which raises the IR drop against which that error counts, and the gm spread is -3.6% to +1.0% over the four corners. A cascode on that device would remove the rest but has no headroom at 1.08 V with the present PMOS mirror.
