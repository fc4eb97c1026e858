# LNTA noise operating point

The LNTA is aimed at gm,CG = 10 mS per receiver and gm,CS = 60 mS at the typical corner, with the CS current derived from the constant-gm reference. The source then sees D = 1/Rs + 2·gm,CG = 40 mS, and r = D/(gm,CG + gm,CS) is 0.57. Rf stays at the first cut's 1.04 kΩ, since the TIA is redesigned separately. The RFIN capacitance of the pair must stay within 2.0 pF.

The rows below use the simplified model of the first reference document (Section III-B, equations 9 and 11) as the architecture's noise budget applies it. The LNTA terms are multiplied by 1.53 for slow_hot with a 100 MHz LO, and the other terms are the budget's own (folded source 0.20, tails and bias lines 0.10, loads 0.15, TIAs and switches 0.55, baseband crossing 0.05).

| Quantity | Aim | Resized LNTA, typical |
|---|---|---|
| gm,CG | 10 mS | 9.5 mS |
| gm,CS | 60 mS | 53.8 mS |
| γCG | 0.76 | 0.80 |
| γCS | 0.85 | 1.12 |
| CG tail noise conductance | 1.4 mS | 1.40 mS |
| RFIN capacitance, pair | 2.0 pF | 2.14 pF |
| Own CS term | 0.83 | 1.14 |
| Own CG residue | 0.07 | 0.06 |
| Other receiver's CG | 0.38 | 0.38 |
| CG cross terms | 0.33 | 0.29 |
| nf_single, slow_hot, 100 MHz LO | 5.98 dB | 6.45 dB |
| nf_corr, slow_hot, 100 MHz LO | 2.67 dB | 2.54 dB |

The resized figures come from the LNTA pair testbench and the device testbench (benches/blocks) at typical. The aim meets both rows only if γCS comes down to about 0.85, which this stage does not reach. In this kit the PMOS γ stays between 1.4 and 1.7 from L = 0.13 to 1 µm, so a longer CS PMOS buys nothing. Moving gm to the NMOS (γ 0.82) lowered γCS from 1.24 to 1.12. Moving more of it costs RFIN capacitance, because the wider NMOS brings its overlap and Miller capacitance with it.

The transistor estimate (noise bench, commit 6f588cb) gives nf_single 8.75 dB and nf_corr 1.25 dB at slow_hot with a 100 MHz LO. The correlated row sits well below this budget because the estimate finds the CG terms near zero (-0.02 for each CG, against 0.45 for both in the simplified model) and the CS terms slightly negative. The single row is far above it because the first-cut TIA gives 3.2 of the noise factor there, not the 0.55 that the budget allows.
