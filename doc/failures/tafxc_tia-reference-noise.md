# TIA reference noise reached RFIN as signal

The first noise estimate gave a correlated NF of 8.8 dB at typical. Its largest terms were the reference PMOS (MPR) and
the bias diode (MPB) of the TIAs, seen alike by both receivers. The 0.5 V common-mode reference was filtered only at
13 MHz, so its noise moved the TIA output common mode, and through Rf and the 2.5 kohm input resistors about 70% of it
reached the input common mode. With P0 on, that common mode drives the LNTA outputs, leaks back through the common-gate
stage to RFIN, and both receivers amplify it like the source.

A 200 kohm rppd and 4 pF cap_cmim now filter the reference at 200 kHz before the CMFB pair. The correlated NF estimate at
typical fell to 3.3 dB at a 1 GHz LO and the single-receiver figure from 11.7 to 9.5 dB (noise bench, typical corner).
