# gain_match, attempt 2

The CS PMOS was split into eight 22.5/0.2 µm units with a cascoded two-unit replica, IGM went to 200 µA, the CG to 150/0.2 µm with a cascode, and the RF+ and RF− references to a wide rppd divider.

| Run | Corner | Commit | Figure |
|---|---|---|---|
| signoff sim signoff/tafxc.toml gain --samples 8 (schematic) | typical | 6f588cb | gain_diff_db 0.043 to 0.213 dB, met; gain 26.07 dB |
| mismatch testbench, 8 samples (schematic) | typical | 6f588cb | CG current difference σ 2.5%, CS σ 0.95%, held-phase gain difference σ 0.09 dB |
| pair testbench with the kit's mismatch, 30 seeds | typical | 6f588cb | CG current difference σ 2.3%, CS σ 1.1% |

The row is met with 0.29 dB to spare. The CS current meets the 1.2% budget, the CG current does not (see the failure note on the CG current split).
