# Block benches at the crossings

The locked corners pair slow MOS with low resistance and fast MOS with high resistance. Each block's shortest bench
was also run once, outside CI, at the crossings that the specification's ranges allow:

| Crossing | MOS | rppd, rsil | cap_cmim | Temperature | Supply |
|---|---|---|---|---|---|
| ss_cold_low | ss | typ | typ | −40 °C | 1.08 V |
| ff_hot_low | ff | typ | typ | 85 °C | 1.08 V |
| ff_bcs | ff | bcs | bcs | 27 °C | 1.20 V |
| ss_wcs | ss | wcs | wcs | 27 °C | 1.20 V |

`benches/blocks/crossings.sh [BENCH ...]` writes each block bench at each crossing into `build/crossings/` and runs
it there. The figures below come from schematic netlists.

## LO generator and clock block

`tafxc_lo_tb` (2 and 2.2 GHz clock into four phases loaded by the mixer switches) and `tafxc_clk_tb` (reset release
against a 2.2 GHz clock), on the cells of commit 5f88d76, which are the first cut's.

| Figure | Needed | typical | ss_cold_low | ff_hot_low | ff_bcs | ss_wcs |
|---|---|---|---|---|---|---|
| Highest clock that the divider divides, GHz | ≥ 2.2 | 3.8 | 2.8 | 3.8 | 3.8 | 3.4 |
| P0 high time at a 2 GHz clock, % of the LO period | near 25 | 24.2 | 22.5 | 23.8 | 24.4 | 23.4 |
| P0 high time at a 2.2 GHz clock, ps | | 218.8 | 201.2 | 214.0 | 220.8 | 209.4 |
| Least gap between neighbouring phases, ps | > 0 | 7.1 | 20.2 | 13.4 | 9.0 | 12.8 |
| Level at which neighbouring phases cross, mV | | 496 | 382 | 397 | 461 | 461 |
| Release margin from the rising clock edge, ps | ≥ 100 | 202.8 | 118.1 | 204.6 | 195.7 | 196.8 |
| LO generator current at a 2 GHz clock, mA | | 4.79 | 3.96 | 4.48 | 5.06 | 4.57 |

Both blocks work at every crossing.

## LNTA, TIA and bias

`tafxc_lnta_tb` (both LNTAs and their switches with P0 held), `tafxc_tia_tb` (one TIA behind a model of the mixer
and LNTA, with the ADC load) and `tafxc_bias_tb`, on the cells of commit 73e00a5.

LNTA pair:

| Figure | Needed | typical | ss_cold_low | ff_hot_low | ff_bcs | ss_wcs |
|---|---|---|---|---|---|---|
| LNTA current, mA | 3.5 to 6 | 5.03 | 4.64 | 4.91 | 5.15 | 4.89 |
| gm,CG, mS |  | 9.46 | 9.80 | 7.84 | 9.91 | 9.12 |
| gm,CS, mS |  | 53.8 | 54.4 | 50.2 | 55.1 | 53.3 |
| RFIN, V |  | 0.486 | 0.341 | 0.476 | 0.526 | 0.448 |
| RF+, V |  | 0.796 | 0.718 | 0.736 | 0.797 | 0.799 |
| RF−, V |  | 0.560 | 0.533 | 0.486 | 0.553 | 0.568 |
| RFIN capacitance of the pair, pF | ≤ 2.4 | 2.16 | 2.28 | 2.21 | 2.13 | 2.21 |
| S11 of the pair, P0 held, dB | ≤ −8 | -10.05 | -9.79 | -9.30 | -10.27 | -9.82 |

TIA:

| Figure | Needed | typical | ss_cold_low | ff_hot_low | ff_bcs | ss_wcs |
|---|---|---|---|---|---|---|
| Current, mA | 2 to 3 | 3.08 | 2.50 | 3.33 | 3.21 | 2.94 |
| GBW, MHz | ≥ 500 | 934 | 1006 | 808 | 955 | 900 |
| Differential phase margin, ° | ≥ 45 | 48.0 | 46.8 | 49.0 | 46.7 | 49.1 |
| Common-mode phase margin, ° | ≥ 45 | 109.9 | 105.4 | 112.7 | 109.5 | 109.8 |
| Input noise current at 10 MHz, pA/√Hz |  | 7.91 | 6.84 | 8.81 | 8.21 | 7.70 |

Bias:

| Figure | Needed | typical | ss_cold_low | ff_hot_low | ff_bcs | ss_wcs |
|---|---|---|---|---|---|---|
| IGM, µA |  | 199 | 149 | 218 | 237 | 162 |
| gm of the loop's unit device, mS |  | 2.59 | 2.35 | 2.58 | 2.95 | 2.30 |
| IEA, µA |  | 51.0 | 48.8 | 50.7 | 51.9 | 50.1 |
| ITIA, µA |  | 50.2 | 48.3 | 49.9 | 51.0 | 49.5 |

Every block works at every crossing and no row of the specification is missed there. The TIA draws 3.1 to 3.3 mA
at typical and at the fast crossings, above the architecture's budget of 2 to 3 mA, while the supply current row
holds (34.0 mA at typical in CI). The LNTA's S11 sits closest to its limit at
ff_hot_low, where gm,CG falls to 7.8 mS and the pair shows 2.2 pF, and the TIA's differential margin in its own
bench is least at ff_bcs. The constant-gm current moves by −25% to +19% against typical, which the LNTA's
transconductances follow only in part.
