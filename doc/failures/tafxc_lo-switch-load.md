# LO drivers too weak for the widened mixer switches

The mixer switches grew from 48 to 144 um to reach 30 ohm at slow_cold, which tripled the gate load on every LO phase.
With only the final drivers scaled to 48/96 um, tafxc_lo_tb.sp gave high times of 21% at typical but only 14 to 89 ps of
1000 ps at slow_hot, because the weak NMOS of the first inverter then delayed each rise by most of a phase.

The whole taper was rescaled with the load: decode buffers, NOR gates and first inverters, and the latches by 1.5 (see
the latch margin note). With a 2.2 GHz clock at slow_hot the high times are now 20.5 to 21.4% of the LO period, and with
a 2 GHz clock they are 23.6 to 24.4% at typical with a gap of 7 ps between neighbouring phases.
