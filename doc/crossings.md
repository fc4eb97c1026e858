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
