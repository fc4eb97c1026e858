# tafxc_bias: IGM raised to 200 µA

Each LNTA takes IGM straight into a degenerated 15/1 µm diode, and the CS replica current is four times IGM. With the first cut's 50 µA, that diode would have been too small to match the two receivers' CS currents. IGM is now 200 µA: each IGM source is four times the loop's PMOS diode, and the loop PMOS devices went from 32/2 to 64/4 µm so that each IGM source (256/4 µm) adds about 0.1% to its receiver's current spread. The constant-gm loop current stays at 50 µA.

The block testbench gives IGM of 198, 209, 170 and 178 µA at typical, slow_hot, slow_cold and fast_cold, with the load unit's gm within 2% of 2.07 mS.
