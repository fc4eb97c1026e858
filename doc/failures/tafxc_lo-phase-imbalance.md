# tafxc_lo: unequal phase widths

With inverter and pass-gate splitters after single-ended latches, the high times at a 2 GHz clock (typical) ranged from 87 ps to 250 ps, and the phases overlapped, because the splitter outputs and the NOR inputs switched at different delays for rising and falling edges. The complements now come from matched slave latches (NAND rail against a NOR rail with a wide PMOS), each latch output is buffered before the decode, the input that starts each pulse sits on the outer PMOS of its NOR, and the I-side buffers are slightly smaller to delay the I edges. The four high times now lie within 5 ps of each other at typical and 15 ps at slow_hot.
