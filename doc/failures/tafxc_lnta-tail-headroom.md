# tafxc_lnta: CG tail near triode at slow_cold

The tail (20/1 µm over 0.17 V of rppd) needs about 0.33 V at RFIN. At slow_cold with 1.08 V, RFIN falls to 0.34 V because the CG gate replica is fed from a resistor off VDD. The tail is then at the edge of saturation, its gate capacitance starts to load RFIN, and the pair's RFIN capacitance rises from 2.14 to 2.30 pF in the pair testbench. S11 still reads -9.9 dB there. RFIN cannot sit much higher at typical, since the CG needs about 0.15 V below its cascode.
