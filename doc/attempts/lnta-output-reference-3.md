# LNTA outputs on their references, attempt 3: RF− under mismatch

Attempt 2 held both outputs within 11.1 mV of their references at the four corners, but the whole CI of commit
e5c9797 then failed `gain_match`: 4 of the 8 mismatch runs of the gain bench at typical printed no figure, because RF−
of one receiver sat up to 37 mV from vrefn. This attempt finds the devices behind that spread and sizes the RF− chain
for matching (`doc/failures/tafxc_lnta-rfn-mismatch-offset.md`).

## How it was measured

The operating point part of the gain deck, with its check, was run alone once for each seed (the same `.option seed`
that `signoff sim --samples` writes, so seed N is sample N) and at the four nominal corners, on the schematic netlist
and then on the extracted core. These runs were made in a scratch folder and are not part of the project. A group
was singled out by setting the kit's `mm_ok = 0` on every other LNTA device. Each table gives the offset from the
reference in mV.

## Where the spread came from (extracted core of commit e5c9797, 12 seeds, both receivers)

| Devices with mismatch | RF− σ (mV) |
|---|---|
| all | 14.3 |
| M19 and M44 (replica and its cascode) | 15.1 |
| M31, M32, R19, R20, M33 (pair, degeneration, tail) | 5.6 |
| M14, M15 (CS NMOS and cascode) | 3.9 |
| M34, M35, M41 (loads and copy) | 3.0 |
| CS PMOS and its bias chain | 1.0 |
| R18, R23 and the bias block | 0.0 |

A current injected at vbn_r moved RF− by 1.2 mV for each percent of the replica current, about twice I/gm of one
side of the pair with its degeneration, since half of the pair's current change reaches M41.

## Variants (schematic, 16 to 24 seeds)

| Variant | RF− at typical, slow_cold, slow_hot, fast_cold | RF− under mismatch: mean, σ, worst |
|---|---|---|
| commit e5c9797 | +10.0, +6.4, +11.1, −10.3 | +15.4, 18.2, +56.6 (7 of 16 samples fail) |
| M19 four 5/0.13 µm units with M44, M41 34 fingers | −2.5, +5.8, +1.5, −21.9 | −2.7, 7.5, −17.0 |
| the same, EA tail from a cascoded copy of the CS PMOS | −5.9, +13.2, +1.5, −12.6 | −7.6, 7.0, −23.5 |
| and four times the pair, loads and tail | +4.5, +16.7, +13.9, −2.9 | +3.6, 6.8, +18.1 |
| and M19 eight units, M41 68 fingers | −3.9, +9.9, +4.8, −9.9 | −2.9, 5.2, −12.4 |

With the tail still from IEA, twice the replica with twice M41 left the corner offsets unchanged to 0.1 mV (σ 7.6
against 7.5 under mismatch), and halving R18 on top of that moved nothing: each sets the loop gain, not the offset,
which is the current error over the pair's I/gm. A wider or longer RF+ pair (4/1, 4/2, 8/1, 8/2 µm) moved the
RF+ offset at typical from −6.1 to between −9.6 and −14.1 mV, because the pair then leaves saturation with eap_b near
0.5 V, so M26 and M27 stay at 2/1 µm.

## Design landed

| Device | Before | Now |
|---|---|---|
| M19 | 1/0.13 µm | M19A to M19H, eight 5/0.13 µm units |
| M44 | 1/0.13 µm | 40/0.13 µm, 8 fingers |
| M41 | 2.58/0.5 µm, 2 fingers | 170.28/0.5 µm, 66 fingers |
| M34, M35 | 2.58/0.5 µm | 10.32/0.5 µm, 4 fingers |
| M31, M32 | 20/0.5 µm, 4 fingers | 80/0.5 µm, 16 fingers |
| R19, R20 | 3.62 µm | 1 µm, the shortest rppd |
| M33 | 4/0.5 µm from IEA | 16/2 µm, 4 fingers, from M47 |
| M45, M46, M47 | none | copy of the CS PMOS on pb (5.6/0.2 µm), its cascode (10/0.13 µm), the tail diode (20/2 µm) |

The core was drawn, extracted and matched by LVS (`signoff run signoff/core.toml`: lvs, pex, drc, spec and faults
pass). Each LNTA draws about 0.75 mA more.

## Figures (extracted core)

Operating point runs, 24 seeds:

| M41 | RF− at the corners | RF− under mismatch | RF+ under mismatch |
|---|---|---|---|
| 68 fingers | −3.8, +10.3, +5.2, −9.9 | mean −2.9, σ 5.3, worst −17.2 | mean −4.9, σ 4.2, worst −12.7 |
| 66 fingers (landed) | +0.4, +13.7, +9.7, −6.4 | mean +0.2, σ 6.0, worst −14.2 | mean −5.8, σ 4.8, worst −14.5 |

`signoff sim signoff/tafxc.toml stability` with 68 fingers: pm_min_deg 60.85, 59.98, 61.30, 57.13 at typical,
slow_cold, slow_hot and fast_cold (50.67 at fast_cold before).

Single bench runs of `signoff sim signoff/tafxc.toml` with 66 fingers (the landed design) at typical, slow_cold,
slow_hot and fast_cold:

| Figure | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| s11_db | −10.24 | −10.01 | −9.06 | −10.64 |
| pm_min_deg | 60.85 | 59.98 | 61.30 | 57.84 |
| nf_corr_db | 1.770 | 1.543 | 1.684 | 1.627 |
| nf_single_db | 7.116 | 6.506 | 8.191 | 6.331 |
| nf_corr_highz_db | 0.719 | 0.729 | 0.782 | 0.694 |
| startup error_pct | 7.8e-5 | 9.9e-5 | 7.9e-5 | 3.1e-4 |

The `gain` bench with `--samples 8` at typical gave op_ok = 1 in all nine runs, gain 27.76 to 27.88 dB and
gain_diff_db 0.065 to 0.185 dB over the samples (0.5 allowed). The band and iip3 benches were left to the whole CI
run. The noise bench at slow_hot first stalled in the high-impedance mode
(`doc/failures/noise-highz-convergence.md`); its figures above come from the rerun after that fix.

## Outcome

The whole CI run of commit 105e107 passed the gain_match row with every sample: gain_diff_db 0.065 to 0.185 dB over
the eight samples, each from an operating point that passed its check. Its other figures are in the README's Results
table: against the run of commit 5b45415, the supply current rose from 33.98 to 35.58 mA, the gain fell by 0.15 to
0.18 dB at every corner, and nf_single rose by 0.07 to 0.17 dB.
