# tafxc_tia: tail mirror noise on the input common mode

The first rework mirrored ITIA 24 times into the 1.2 mA tail, straight from the 16 µm diode MPB. The noise estimate at typical then gave a correlated NF of 5.9 dB and a single-receiver NF of 9.0 dB (1 GHz LO), with MPB of each TIA as the largest device term (0.70 of the correlated noise factor) and the 20 kΩ load-sensing resistors next (0.2 each). Their noise moves the common mode of the first-stage outputs, the output stage and Rf carry it to the input common mode, and the held switch carries it on to the LNTA and RFIN, where both receivers see it.

The tail gate is now fed through 50 kΩ with 4 pF to VDD (corner 0.8 MHz), and the load-sensing resistors are 5 kΩ. In the same estimate the correlated NF fell to 3.25 dB and the single-receiver NF to 7.7 dB. The block bench prints the common-mode noise at the inputs (cmi_nv_rthz): 17 nV/√Hz at 10 MHz, against 13 nV/√Hz for the first cut. A loading capacitor on the load gates was also tried and made it worse (63 nV/√Hz), because the first-stage common mode then loses its low impedance at 10 MHz.
