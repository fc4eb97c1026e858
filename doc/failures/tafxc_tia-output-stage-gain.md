# tafxc_tia: open-loop gain too low at slow_hot

With Rf at 0.9 kΩ, the ADC model and the sense resistors in parallel, each output sees about 600 Ω. The second stage of the reworked TIA (an NMOS driver of 7 mS under a PMOS source) then had a gain of only 2.5, so the Miller capacitor was hardly multiplied and the open-loop gain at 30 MHz fell with it. The block bench gave a GBW of 556 MHz at typical and 343 MHz at slow_hot, against 500 MHz, and a smaller Miller capacitor barely helped.

Part of each output PMOS is now driven from its own first-stage node through a 1.9 pF cap_cmim, with its DC gate voltage brought from the common-mode amplifier through a 100 kΩ rppd. Above about 1 MHz the output stage works push-pull and its transconductance nearly doubles at the same current. The block bench now gives a GBW of 538 MHz at slow_hot and 798 MHz at typical.
