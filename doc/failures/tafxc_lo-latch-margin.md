# tafxc_lo: latch too slow for the larger decode buffers

When the decode buffers and NOR gates were scaled up to drive the wider first inverters, the latch outputs carried twice their former load, and at a 2.2 GHz clock (slow_hot) Q settled only about 20 ps before the CK rising edge. The phase widths then followed the data arrival instead of the clock and moved by up to 20 ps for a 0.4 um change in one buffer, so they could not be balanced. Every latch device (transmission gates, NAND and NOR rails, the Q inverter and its dummy) was widened by 1.5, after which the slow_hot high times stay above 20 % of the LO period. The phase balance at slow_hot is still sensitive to the I-side buffer PMOS (about 2 ps per 0.1 um), so that width sets the balance.
