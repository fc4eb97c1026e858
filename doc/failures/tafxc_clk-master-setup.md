# tafxc_clk: the second stage missed the release at the slow corners

## Design

The kit flip-flop (sg13g2_dfrbp_1, D tied high) launches the release on CLKP's rise. Its Q drives a small inverter
whose output, held, feeds the master of the second stage. The master is open while CLKP is low and must take held on
the next CLKP rise, one period (454.5 ps at 2.2 GHz) after the launch. The slave passes it to so while CLKP is high,
and the third latch passes so on CLKP's fall, which sets RSTS_N's timing after CK.

## Cause

The master took Q_N through a transmission gate into a NOR with the reset PMOS in series. The testbench's setup
search found 131 ps at typical and did not converge at the slow corners, where the master missed a Q_N that led the
capturing edge by 174 ps. Three things added up:

- At 1.08 V and the slow corner the kit cell's internal node ahead of Q_N only reaches about 0.8 V during the 197 ps
  high phase. Q_N then falls through a half-on NMOS and stalls near mid-rail until the next clock edge, so its 50 %
  crossing says little about when it is low.
- Q_N carried the master's transmission gate and the NOR input, which slowed that stalled edge further.
- The series reset PMOS put the NOR's trip point low, so m had to fall almost to ground before mb rose. When the
  master closed with m at mid-rail, the keeper pulled m back up, and the release went through a period later.

## Fix

The master now takes Q, which is two inversions from the same internal node and has almost no load, so it rises
sharply. A skewed inverter (2 µm NMOS, 0.5 µm PMOS) turns it into held and drives a 2 µm NMOS in the master's
transmission gate. The NOR is replaced by an inverter with a high trip point (2.5 µm PMOS, 0.5 µm NMOS), and the
reset now sets m through a 1 µm PMOS on RST_N, which overrides the 0.3 µm keeper, so RST_N still clears RSTS_N at
once. The slave NAND's PMOS is reduced to 1.5 µm to lighten the load on mb, and its 3 µm NMOS is kept because it sets
how fast the third latch passes the release and so RSTS_N's position after CK.

## Results

The block testbench at 2.2 GHz gives the following. The lead is the smallest time by which held leads the
capturing CLKP rise over eight release phases. The setup is the latest arrival of held that the master still takes,
found by moving the capture edge.

| Corner | Lead of held (ps) | Setup (ps) | Missed captures | RSTS_N after CK's rise (ps) | Margin to CK's rise (ps) | Margin to CK's fall (ps) | Supply current (mA) |
|---|---|---|---|---|---|---|---|
| typical | 238 | 31 | 0 | 311 | 143 | 81 | 1.12 |
| slow_hot | 74 | 55 | 0 | 359 | 95 | 134 | 0.99 |
| fast_cold | 309 | 23 | 0 | 284 | 171 | 55 | 1.28 |
| slow_cold | 7 | 57 | 6 of 8 | 364 | 91 | 136 | 1.00 |

At slow_cold the kit flip-flop alone takes 412 to 448 ps to bring held down in the six missed releases, so held leads the capturing edge by only
7 to 43 ps, which is less than the 57 ps setup. There the release still goes through one period late. At slow_hot
the margin is 19 ps, which is less than the 60 ps by which the logic bench lets a release inside the flip-flop's own
window settle late. The logic bench therefore still reports master window violations at slow_hot for those
releases. Closing both needs a faster first stage, not a faster master.

## Verification

You can rerun the block testbench with
`benches/blocks/corners.sh benches/blocks/tafxc_clk_tb.sp typical slow_cold slow_hot fast_cold`. It prints
`missed_captures` (a release counts as missed unless so falls within the CLKP high phase after the first rise that
follows held) and `setup_ps`, or a failure line when the search bounds do not bracket the setup.
