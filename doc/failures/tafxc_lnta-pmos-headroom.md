# tafxc_lnta: CS PMOS in triode at slow_cold

With the cascode gates taken from resistor taps, the CS PMOS kept only 0.09 V across it at 1.08 V and -40 C, RF- fell to 0.23 V and the CS current dropped to 1.6 mA. Both cascode gates now come from replica diodes (1:137) stacked on a resistor drop, so the CS devices keep about 0.25 V across them at every corner.
