# tafxc_clk: second stage sampled the first stage inside its window

With the kit flip-flop clocked by the receiver's CK, its Q_N settled about 30 ps before CLKP fell at a 2.2 GHz clock at typical, which is inside the setup window of the second stage, and three of eight release phases gave RSTS_N edges 20 to 100 ps from a CK rising edge. The flip-flop is now clocked by CLKP, 40 ps earlier, so Q_N settles 70 ps before CLKP falls at typical and 45 ps or more after it at the slow corners, and the second stage takes it on that edge or one period later.
