# tafxc_core: match testbench biased at the old IGM

The first sign-off of the core redrawn for the cascoded LNTA gave an S11 of -6.9 dB at typical and -5.1 dB at slow_hot, with 1.93 pF on RFIN, well inside the capacitance that S11 allows. The match testbench still fed each LNTA 50 uA on IGM, the current of the first cut, so the CG transconductance was about a quarter of its design value and the input resistance was far above 50 ohm. The schematic alone gave -6.3 dB in the same testbench. The testbench now feeds 200 uA on IGM1 and IGM2, as the bias block delivers, and the extracted core gives -10.1 dB at typical.
