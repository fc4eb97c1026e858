# Length and step of the transient benches

The transient benches hold RST_N low through the operating point and release it at 10 ns. Each setting below was
compared once at the typical corner, on the first-cut schematic (commit 088a50a), against the 250 ns run with a 5 ps
step that measured from 150 to 250 ns with the release at 20 ns. A setting is kept only where it moves no figure by
more than 0.05 dB.

| Bench | Figure | 250 ns, 5 ps, 150 to 250 ns | Candidate | Candidate gave | Kept |
|---|---|---|---|---|---|
| gain | gain_db (four paths) | 26.014 to 26.093 | 140 ns, 10 ps, 40 to 140 ns | 26.013 to 26.094 | yes |
| gain | gain_diff_db, rx_phase_deg (8 samples) | 0.05 to 2.09 dB, −1.6 to +1.3° (first-cut run) | same | 0.042 to 2.086 dB, −1.56 to +1.30° | yes |
| band | wanted_gain_db | 25.476 | 140 ns, 10 ps, 40 to 140 ns | 25.476 | yes |
| band | idd_ma | 25.930 | same | 25.936 | yes |
| band | irr_db | 39.312 | same | 38.462 | no |
| iip3 | gain10_db (one tone) | 26.093 | 140 ns, 10 ps, 40 to 140 ns | 26.094 | yes |
| iip3 | iip3_dbm (two tones) | −1.672 | same | +2.258 | no |

The image and third-order products are 39 dB and about 100 dB below the tones, so the step and the settling both
reach them. Two runs of 250 ns each, one with a 5 ps and one with a 10 ps step, measured the same quantities in three
windows.

| Step | Window | irr_db | wanted_db | IM3 at 10 MHz, dBV |
|---|---|---|---|---|
| 5 ps | 40 to 140 ns | 39.419 | 25.477 | −105.94 |
| 5 ps | 90 to 190 ns | 39.324 | 25.476 | −98.61 |
| 5 ps | 150 to 250 ns | 39.312 | 25.476 | −100.46 |
| 10 ps | 40 to 140 ns | 38.462 | 25.476 | −108.42 |
| 10 ps | 90 to 190 ns | 38.383 | 25.475 | −96.79 |
| 10 ps | 150 to 250 ns | 38.331 | 25.474 | −98.03 |

The band bench therefore runs 190 ns with a 5 ps step and measures from 90 to 190 ns (irr_db 0.012 dB from the
reference). The iip3 bench keeps 250 ns, a 5 ps step and the window from 150 to 250 ns for its two-tone run (the IM3
of −100.46 dBV against −100.56 dBV of the reference, 0.05 dB of IIP3) and takes the one-tone gain from a 140 ns run
with a 10 ps step. Note that the IM3 still moves by 1.9 dB between the 90 and the 150 ns window at a 5 ps step, so
iip3_dbm carries about ±1 dB of its own settling. The gain bench runs 140 ns with a 10 ps step.

## From a converged operating point

Every transient bench now starts from a checked DC solution (doc/failures/benches-operating-point.md), so the
settling and the step were compared again at the typical and slow_hot corners on the extracted core and the
netlists of commit bb6a959, which the operating point check leaves as they are. Each row below is one run with several windows, so the windows of a row share their step. The figures
are the demodulated outputs of receiver 1 in dBV (I path unless noted), and the image rejection and supply current
of the band bench.

| Bench | Step, length | Window | typical | slow_hot |
|---|---|---|---|---|
| gain, I / Q | 10 ps, 140 ns | 40 to 140 ns (reference) | −21.968 / −22.066 | −23.948 / −24.069 |
| gain, I / Q | 10 ps, 140 ns | 30 to 130 ns | −21.971 / −22.073 | −23.962 / −24.071 |
| gain, I / Q | 10 ps, 140 ns | 20 to 120 ns | −21.973 / −22.173 | −24.013 / −24.201 |
| gain, I / Q | 20 ps, 140 ns | 40 to 140 ns | −21.985 / −22.058 | −23.957 / −24.070 |
| gain, I / Q | 20 ps, 140 ns | 30 to 130 ns | −21.989 / −22.065 | −23.972 / −24.072 |
| iip3, IM3 at 10 MHz | 5 ps, 250 ns | 150 to 250 ns (reference) | −86.507 | −86.795 |
| iip3, IM3 at 10 MHz | 5 ps, 250 ns | 100 to 200 ns | −82.582 | −85.801 |
| iip3, IM3 at 10 MHz | 5 ps, 250 ns | 50 to 150 ns | −80.593 | −83.391 |
| iip3, IM3 at 10 MHz | 10 ps, 250 ns | 150 to 250 ns | −86.650 | −86.801 |
| band, irr_db | 5 ps, 190 ns | 90 to 190 ns (reference) | 37.943 | 31.748 |
| band, irr_db | 5 ps, 190 ns | 40 to 140 ns | 37.021 | 31.702 |
| band, idd_ma | 5 ps, 190 ns | 90 to 190 ns / 40 to 140 ns | 33.982 / 33.971 | 29.409 / 29.399 |

The gain bench and the one-tone part of the iip3 bench, which measures the same tone at the same LO, now run 130 ns
with a 20 ps step and measure from 30 to 130 ns. That moves the gain by 0.024 dB at most (slow_hot, I path) and
saved 18% of the run's CPU time at typical (320 against 389 s, two runs side by side). The window from 20 ns moves
the Q path by 0.11 dB at typical, so it was not taken.

The two-tone part of the iip3 bench keeps 5 ps over 250 ns from 150 ns. A 10 ps step moves its IM3 by 0.14 dB at
typical, which is 0.07 dB of IIP3, and every earlier window moves the IM3 by 1 to 6 dB, so the product is still
settling at 150 ns and iip3_dbm keeps the uncertainty of about ±1 dB noted above. The band bench keeps 5 ps over
190 ns from 90 ns, because the window from 40 ns moves irr_db by 0.92 dB at typical. A 10 ps step was not run
again for the band bench, since it moved irr_db by 0.85 dB on the first cut.

The model bench's two-tone run of the LNTA (P0 held, tones at 520 and 530 MHz, product at 510 MHz, 10 ps over
150 ns from 50 ns) was compared in the same way. A 20 ps step moved the product of receiver 1 by −0.03 dB at typical
and +0.17 dB at slow_hot, which is 0.09 dB of the LNTA's IIP3 there, and a window from 30 ns moved it by 1.8 to
1.9 dB at both corners. The LNTA run therefore keeps its step and length.

| LNTA run | typical, tone / product (A) | slow_hot, tone / product (A) |
|---|---|---|
| 10 ps, 150 ns, from 50 ns (reference) | 2.1192e-4 / 6.741e-8 | 1.9387e-4 / 5.063e-8 |
| 20 ps, 150 ns, from 50 ns | 2.1184e-4 / 6.717e-8 | 1.9380e-4 / 5.165e-8 |
| 10 ps, 130 ns, from 30 ns | 2.1192e-4 / 5.438e-8 | 1.9387e-4 / 4.123e-8 |
