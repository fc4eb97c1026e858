# tafxc_clk: RSTS_N released the dividers inside their sensitive windows

## Cause

The second stage of the reset synchroniser closed on CLKP's fall, so the kit flip-flop had half a period (0.227 ns at
2.2 GHz) where its slow clock-to-output alone is 0.27 ns. RSTS_N then rose about 24 ps after CK's fall at typical.

A release sweep of the two dividers (RSTS_N driven by the testbench in 5 ps steps across one CK period at 2.2 GHz) shows
that a divider is sensitive to more than the CK edge it samples on. Both latches of the divider are released
asynchronously, so a release that races a clock-driven transition gives a short first phase pulse (down to 25 ps), and
a release just before CK's rise starts the divider one CK period later. The table gives the releases, in ps after CK's
rise (CK falls 229 ps after it rises), whose first pulses are narrower than 90 % of the steady pulse or whose start
moves by a period.

| Corner | Sensitive releases (ps after CK rise) | Clean windows (ps after CK rise) |
|--------|---------------------------------------|----------------------------------|
| typical | 3 to 118, 218 to 248, 442 to 452 | 118 to 218, 248 to 442 |
| slow_hot | 41 to 66, 286 to 316, 401 to 406, 426 | 66 to 286, 316 to 401, 406 to 426 |

The earlier release at typical lay 6 ps outside the window that follows CK's fall, and the window moves about 70 ps
later at slow_hot. The two receivers never differed in simulation because their circuits are identical, so
only mismatch could make them differ inside a sensitive window.

## Fix

The master of the second stage is open while CLKP is low, so it takes the flip-flop's output on CLKP's rise a whole
period after the flip-flop launched it (see tafxc_clk-master-setup.md for why it takes Q through an inverter). The slave is open while CLKP is high. A third latch, open while CLKP is low, passes the
release on the next fall of CLKP, so RSTS_N follows CK's fall by the latch, a NOR, a NAND and the output buffer. These
gates track the four receiver stages over the corners, which a delay line of long-channel inverters did not (it moved
RSTS_N by 300 ps between typical and slow_hot). The NOR's PMOS stack (1.5 µm) sets the delay. RST_N still clears RSTS_N
at once through the NAND ahead of the output buffer.

The 100 ps from every CK edge that the architecture asks for cannot hold at 2.2 GHz, because the clean windows common
to typical and slow_hot after CK's fall (248 to 442 and 316 to 401 ps after the rise) leave at most about 40 ps on each
side. Distance from a CK edge alone is not the right measure: the divider is clean 20 ps after CK's fall at typical
and glitches 60 to 90 ps after it at slow_hot.

## Verification

You can rerun the sweep with `benches/sweeps/release_sweep.sh typical slow_hot` and the block testbench at the four
sign-off corners with `benches/blocks/corners.sh benches/blocks/tafxc_clk_tb.sp typical slow_cold slow_hot fast_cold`. The testbench
prints the margins of RSTS_N's rise to CK's rising and falling edges, the lead of the master's input over the
capturing CLKP rise, the count of missed captures and the master's setup time, found by moving the capture edge.
