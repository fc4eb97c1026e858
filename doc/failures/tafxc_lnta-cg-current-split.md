# tafxc_lnta: CG current split set by the gate voltages

Both CG sources sit on RFIN, so the two tails only set the sum of the CG currents. Each receiver's share follows its own CG gate voltage minus its own threshold, at gm/ID near 17. In the first mismatch run of the resized LNTA the tails matched within 0.5%, yet the CG currents differed by up to 14%. The tail match therefore does not matter, and the tail now takes its bias from a small mirror of the CS replica and was narrowed for noise.

Three sources of the split were found by turning the kit's mismatch off device by device in a 30-sample pair testbench:

| Source | σ of the CG current difference | Fix |
|---|---|---|
| CG gate replica fed by a 2/0.2 µm PMOS mirror, 12/0.13 µm diode | about 3% | wide rppd from VDD, 40/2 µm diode |
| RF+ reference from a 4/0.5 µm mirror into a resistor, through the CG output conductance | 3.8% | reference from a wide rppd divider |
| CG device at L = 0.13 µm | 4.6% | L = 0.2 µm |

The kit draws one length offset of 2 nm for each instance, whatever its width, so a CG at the minimum length spreads by its threshold roll-off more than by its area. At L = 0.2 µm, with the cascode added later, the remaining spread is σ 2.3% in 30 samples and 2.5% in the eight-sample mismatch testbench, above the 1.2% budget. L = 0.25 µm gave 1.6% for the CG device alone but added 80 fF to RFIN for each receiver, which the S11 margin could not carry. Because gm,CG is about a sixth of the LNTA transconductance, this spread moves the receivers' gain by less than 0.05 dB.
