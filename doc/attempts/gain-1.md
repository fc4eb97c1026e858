# gain, attempt 1

The first cut gave 23.44 dB at slow_hot. The redesigned LNTA (about 63 mS at typical) with the reworked TIA at Rf = 1.0 kΩ gave 26.0 dB at typical but 22.67 dB at slow_hot, where gm,CG and gm,CS fall by 24% and 15% (see `doc/failures/tafxc_lnta-gm-corners.md`) and the bcs rppd lowers Rf. Rf was raised to 1.3 kΩ (rppd 3 × 14.85 µm) and Cf lowered to 3.1 pF to keep the 40 MHz pole.

| Run | Corner | Commit | gain_db (four paths) |
|---|---|---|---|
| signoff sim signoff/tafxc.toml gain --samples 0, extracted core, Rf 1.0 kΩ | slow_hot | 4bc06c0 | 22.67 to 22.77 dB, missed |
| same | fast_cold | 4bc06c0 | 26.81 to 26.93 dB |
| same, Rf 1.3 kΩ | slow_hot | 73e00a5 | 26.08 to 26.19 dB |
| same | typical | 73e00a5 | 28.08 to 28.18 dB |
| same | fast_cold | 73e00a5 | 29.13 to 29.26 dB |

The row is met at the three corners run, with 2.1 dB to the lower limit and 2.7 dB to the upper one. The band bench's check that the wanted tone lies within 6 dB of 28 dB also failed at slow_hot with Rf 1.0 kΩ (21.7 dB at a 1 GHz LO) and holds with 1.3 kΩ (25.2 dB).
