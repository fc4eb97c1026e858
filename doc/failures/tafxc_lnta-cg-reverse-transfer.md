# tafxc_lnta: TIA noise crossing through the CG

With one phase held, the TIA common-mode loop's noise reaches RF+ through the switch, and the CG passes part of it back to RFIN, where the other receiver amplifies it. After the first resize, the CG kept only 0.14 V of drain voltage and its share of that path rose: the TIA loop devices gave 0.73 of the correlated noise factor each at 1 GHz, against 0.38 with the first cut, and nf_corr rose to 4.43 dB at typical.

Raising RF+ to 0.72 V helped only a little (0.59 each, 3.96 dB). The CG now has a 150/0.13 µm cascode whose gate sits at the supply through 100 kΩ and 5 pF, and RF+ is held at 0.83 V so that both devices stay saturated (CG drain 0.65 V at typical, 0.47 V at slow_cold). The reverse transfer fell by about 17 dB and nf_corr is 1.55 dB at typical and 1.53 dB at slow_hot.
