# tafxc_lo: divider locked up with equal rails

The first divider carried I and Ib, Q and Qb on two independent rails, each latch rail with its own keeper, so the four latches formed a ring with an even number of inversions. At slow_hot a release of RSTN while the Q latch was open let Ib rise before Q, and the ring settled with I = Ib = 1 and Q = Qb = 0, after which no phase pulsed. The loop now runs on one rail with three inversions (two NANDs and an inverter), and the complement rails are slave latches outside the loop, so any wrong state on them is overwritten within one clock period.
