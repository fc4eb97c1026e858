# tafxc_lnta: loop resistors act as RC lines on the drawn core

The stability bench read a least margin of 57.84° at fast_cold on the reduced netlist of the core. Run on Magic's
whole extraction of the core instead, it gave 35.1° for the RF− loop and 42.2° for the RF+ loop there, so both LNTA
loops missed the 45° of the stability row on the drawn core.

Cause: R7 (1945.6 µm, about 1 MΩ) set the RF− loop's dominant pole with the capacitance of the CS NMOS gate, and
R17 (3892 µm) lay between the RF+ error amplifier's output and C10. The kit's rppd places each device's body
capacitance at its two terminals, about 0.19 pF for R7 and 0.38 pF for R17, and the core draws the two resistors as
50 and 98 segments, so that capacitance is spread along them and each acts as an RC line. An AC probe of the opened
RF− loop at fast_cold found R7's line 12° behind the joined resistor at 1 MHz and 24° at 2 MHz, near the loop's
crossover. The reduced netlist joined each chain of segments into one device, which puts the body capacitance at the
two ends, on nodes that it hardly moves, so no bench saw the lag.

Fix: `tafxc/extraction.py` also writes the reduced netlist with every resistor segment as drawn, and the own row
`stability_drawn` runs the stability bench on it. On the design of commit 5ed3bc4 it read 44.28°, 40.34°, 58.41° and
28.01° at typical, slow_cold, slow_hot and fast_cold. Each loop's dominant pole is now set by a capacitor, behind a
resistor short enough that its line adds little phase:

| Device | Before | After |
|---|---|---|
| R7, CS NMOS gate bias | 1945.6 µm, 50 segments | 972.8 µm, 26 segments |
| C4, RFIN to the CS NMOS gate | 36.46 µm square, 2 pF | 51.56 µm square, 4 pF |
| R17, RF+ error amplifier to C10 | 3892 µm, 98 segments | 973 µm, 26 segments |
| C10, gate of the RF+ load to VDD | 57.68 µm square, 5 pF | 81.57 µm square, 10 pF |
| R23, vretn to VSS | 53.25 µm | 5.325 µm |
| M37, current into vretn | 10/1 µm | 100/1 µm |

R23 and M37 keep vretn at its level with a tenth of the resistance, so the DC load on RF− and with it the RF− loop's
gain fall by about 4 dB, while the error of RF− against vrefn, which the CS stage's currents set, stays as it was.
The stability_drawn row then reads 59.98° to 61.30°, with the RF− loop at 60.9° to 77.1° and the RF+ loop at 63.1°
to 76.7° over the corners. The larger C4 also raises the CS NMOS gate's share of the RF signal, so the conversion
gain rose by about 0.6 dB, and RFIN carries 2.22 pF in Magic's whole extraction (2.13 pF before). The in-band IIP3
fell by about 2 dB on the iip3 bench and by 0.75 dB in the model bench's block runs at typical, where R7, C4, R23
and the RF+ loop's changes each take a part. The runs are in `doc/attempts/stability-2.md`.
