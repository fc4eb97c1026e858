# tafxc_tia: output common mode latched near VDD

With most of the output PMOS current fixed by the ITIA mirror and only a quarter of it under the common-mode loop, the slow_cold operating point settled with both outputs near 1.0 V. The inputs then sat near 0.69 V through Rf and the input resistors, which cut off the PMOS input pair and its tail, so the NMOS drivers lost their gate drive and the fixed PMOS current held the outputs high. The common-mode amplifier now controls all of the output PMOS current, so it can turn the sources off and let the drivers and the resistors pull the outputs down, and the cell starts correctly from a supply ramp at typical, slow_cold and fast_cold.
