# gain_match, attempt 1

The CS current was moved from the 2.5/0.13 µm NMOS replica to a 24/0.2 µm PMOS replica at 1:7.5, the CG tail was fed from IGM through degenerated 1 µm NMOS mirrors, and IGM was raised to 100 µA.

| Run | Corner | Commit | Figure |
|---|---|---|---|
| signoff sim signoff/tafxc.toml gain --samples 8 (schematic) | typical | 42fb287 | gain_diff_db 0.018 to 0.408 dB, met |
| mismatch testbench, 8 samples | typical | 42fb287 | CG current difference σ 5.2%, CS σ 3.0%, held-phase gain difference σ 0.21 dB |

The row is met, with 0.09 dB to spare in sample 2. The CG and CS current spreads were still well above the 1.2% budget, which attempt 2 addresses.
