# nf_single, attempt 3: quieter TIA with its baseband capacitor

## What was changed

The TIA was reworked to cut its share of the single-receiver noise factor. Its PMOS input pair is now 1200/0.4 µm per side at 0.57 mA (gm 11 mS, gm/ID 19), against 200/0.5 µm at 0.2 mA. Most of the first-stage current flows in 1.5 kΩ rppd bleeds, so the NMOS loads run at 0.27 mA, and the noisy source degeneration is gone. Rf is 1.0 kΩ, and 14.7 pF of cap_cmim from each input to VSS forms the baseband capacitor. The tail mirror gate is filtered (100 kΩ, 8 pF) so that the 24-times mirror of ITIA does not reach the input common mode. The output stage is push-pull above 1 MHz, which keeps the GBW above 500 MHz with the 1.0 kΩ load of Rf.

## Figures

The block bench (`benches/blocks/tafxc_tia_tb.sp`) gives the differential noise current at the TIA pins at 10 MHz, with the bench's mixer source:

| TIA | typical | slow_hot |
|---|---|---|
| first cut, no baseband capacitor | 10.5 pA/√Hz | 13.1 pA/√Hz |
| first cut, 14.7 pF from each input to VSS | 12.3 pA/√Hz | 15.2 pA/√Hz |
| this attempt | 8.7 pA/√Hz | 10.4 pA/√Hz |

Rf and the input common-mode resistors alone set a floor of 6.9 pA/√Hz at 1.0 kΩ, so the noise current cannot fall three to four times in power below the first cut with its capacitor at this Rf. The rest of the gain must come from a larger η·Gm.

The noise estimate (today's LNTA, the estimate that takes baseband noise into the other receiver through the RF sidebands only) gives these TIA shares of the single-receiver noise factor at a 500 MHz LO:

| Corner | TIA | all TIAs | Rf | input pair | input cm | other | NF single, worst LO | NF corr, worst LO |
|---|---|---|---|---|---|---|---|---|
| typical | first cut | 2.68 | 0.58 | 0.85 | 0.25 | 1.00 | 9.35 dB | 1.05 dB |
| typical | this attempt | 1.44 | 0.43 | 0.28 | 0.18 | 0.55 | 7.44 dB | 2.00 dB |
| slow_hot | first cut | 7.46 | 1.48 | 2.79 | 0.62 | 2.57 | 11.39 dB | -0.47 dB |
| slow_hot | this attempt | 2.42 | 0.76 | 0.65 | 0.31 | 0.70 | 8.74 dB | 1.92 dB |

The TIAs are 1.9 times quieter in this figure at typical and 3.1 times at slow_hot, where the first cut's gain fell most. The single-receiver row stays missed, with the LNTA's CS stage as its largest term. With the LNTA at 70 mS instead of 59.4 mS, the same TIA share would scale to about 1.0. The correlated figure rose because the baseband capacitor balances the CG and CS current shares, which removes the negative LNTA cross terms that the first cut had (see the review of the revised plan, case D1).

## Runs

Block bench at typical and slow_hot, schematic, commit b5f8100. Noise estimate at typical and slow_hot on the netlist of commit b5f8100, run by hand with the estimate code of commit 5240224, and the same for the first-cut TIA.
