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

## Integration method

ngspice's gear method took 11083 accepted and 3499 rejected steps for the 130 ns gain run at typical, with a
20 ps limit that its error control kept it well under (12 ps on average). The trapezoidal method took 8826 and 416
for the same run. Each run below is one deck of the bench's circuit on the extracted core and the netlists of
commit 6d16a4c, started from the checked operating point, with the bench's window; the references are 5 ps steps.
The runs of the figures' table ran eight at a time, and the CPU times' table says where fewer ran side by side.

| Bench, corner | Figure | gear 5 ps | trap 5 ps | trap 10 ps | trap 20 ps | bench until now |
|---|---|---|---|---|---|---|
| gain, typical | gain_db, I / Q of receiver 1 | 28.030 / 27.928 | 28.030 / 27.929 | | 28.031 / 27.927 | 28.011 / 27.935 (gear 20 ps) |
| gain, slow_hot | gain_db, I / Q of receiver 1 | 26.039 / 25.930 | | | 26.032 / 25.938 | |
| iip3, typical | IM3 at 10 MHz, 150 to 250 ns (dBV) | −86.51 | −86.51 | −86.54 | −85.76 | gear 5 ps |
| iip3, slow_hot | IM3 at 10 MHz, 150 to 250 ns (dBV) | −86.79 | −86.79 | −86.81 | −86.80 | gear 5 ps |
| band, typical | irr_db of receiver 1, 90 to 190 ns | 37.943 | 38.082 | 37.815 | 35.508 | gear 5 ps |
| band, slow_hot | irr_db of receiver 1, 90 to 190 ns | 31.748 | 31.768 | 31.772 | | gear 5 ps |
| band, typical | idd_ma | 33.981 | 33.980 | 33.988 | 34.015 | gear 5 ps |

| Run | CPU time (s) |
|---|---|
| gain, typical: gear 20 ps alone / trap 20 ps, four side by side / gear and trap 5 ps, five side by side | 360 / 197 / 494 / 508 |
| gain, slow_hot: gear 5 ps / trap 20 ps | 686 / 256 |
| iip3 two tones, typical: gear 5 ps / trap 10 ps / trap 20 ps | 1194 / 675 / 426 |
| band, typical: gear 5 ps / trap 5 ps / trap 10 ps / trap 20 ps | 995 / 972 / 598 / 423 |

- The gain bench and the one-tone part of the iip3 bench, which runs the same tone, now integrate with trap at
  20 ps. That is within 0.01 dB of both 5 ps references at both corners, where gear at 20 ps was 0.019 dB off at
  typical, and it takes 0.55 of the CPU time.
- The two-tone part of the iip3 bench now integrates with trap at 10 ps. Its IM3 is within 0.03 dB of gear's 5 ps
  step at both corners (0.015 dB of IIP3), in 0.57 of the CPU time. At 20 ps the IM3 moved by 0.75 dB at typical.
- The band bench keeps gear at 5 ps, so it saves nothing. Its image rejection at typical has not converged at 5 ps
  in either method: trap gives 35.51, 37.82 and 38.08 dB at 20, 10 and 5 ps, whose differences fall by about 9
  for each halving, which puts the limit near 38.11 dB. gear's 37.94 dB at 5 ps is thus about 0.17 dB low and
  trap's 5 ps 0.03 dB low, for the same CPU time. The slow_hot figure, the worst corner, agrees within 0.03 dB in
  all three runs. No step above 5 ps keeps the figure within 0.05 dB, so the bench stays as it was.
- The model bench's two-tone run of the LNTA (P0 held, no clock edges) keeps gear at 10 ps. With trap at 20 ps its
  product moved by −0.03 dB at typical and +0.11 dB at slow_hot; trap at 10 ps moved it by less than 0.01 dB but
  took 0.94 of gear's CPU time (262 against 278 s at typical, 254 against 270 s at slow_hot).

| LNTA run of the model bench | typical, tone / product (A) | slow_hot, tone / product (A) |
|---|---|---|
| gear 10 ps (reference) | 2.1192e-4 / 6.7411e-8 | 1.9387e-4 / 5.0630e-8 |
| trap 10 ps | 2.1192e-4 / 6.7475e-8 | 1.9387e-4 / 5.0629e-8 |
| trap 20 ps | 2.1185e-4 / 6.7177e-8 | 1.9381e-4 / 5.1290e-8 |

The iip3 and band windows were also read at other starts from the same runs. The image rejection of the trap 5 ps
run at slow_hot reads 31.99, 32.01, 31.95 and 31.77 dB from 60, 70, 80 and 90 ns, so the window cannot start
earlier either.

In the CI run of commit 5b45415, the first with these settings, the gain moved by 0.02 dB or less at every corner
and iip3_dbm by 0.026, 0.013 and 0.011 dB at typical, slow_cold and slow_hot against the run of commit ce7ad7c. At
fast_cold, which the comparisons did not cover, iip3_dbm moved by 0.32 dB (−4.73 to −4.40 dBm); the row's worst
corner is slow_hot.

## Band bench at a 7 ps trapezoidal step

The band bench's 5 ps runs of the last section were read again for both receivers, and two runs at a 7 ps step with
trap were added, on the same netlists and with the same window from 90 to 190 ns. Receiver 2 agrees with receiver 1
within 0.001 dB in every run.

| Run | irr_db typical, receiver 1 / 2 | irr_db slow_hot, receiver 1 / 2 | idd_ma typical | Steps |
|---|---|---|---|---|
| gear 5 ps (bench until now) | 37.943 / 37.942 | 31.748 / 31.747 | 33.981 | 43018 |
| trap 5 ps | 38.082 / 38.081 | 31.768 / 31.767 | 33.980 | 43018 |
| trap 7 ps | 38.035 / 38.035 | 31.763 / 31.762 | 33.983 | 31622 |
| trap 10 ps | 37.815 / 37.814 | 31.772 / 31.771 | 33.988 | 24018 |

Trap at 20, 10 and 5 ps puts the converged image rejection at typical near 38.11 dB, so the 5 ps trap run is the
closest reference, and gear at 5 ps is itself 0.17 dB low. Against the 5 ps trap run, the 7 ps step moves irr_db by
0.047 dB at typical and 0.005 dB at slow_hot, and idd_ma by 0.003 mA. Against the bench until now it moves irr_db at
typical by +0.092 dB, towards the converged figure, and at slow_hot by +0.015 dB. The band bench therefore now
integrates with trap at 7 ps, which takes 26% fewer steps, and every step costs about the same in both methods (CPU
times of 972 and 995 s at 5 ps, eight runs side by side).

## Error control and order of the method

These runs, at typical unless noted and on the same netlists, were tried to shorten the runs further and were not
kept. The step counts include the rejected steps.

| Run | Figure (reference) | Steps (reference) |
|---|---|---|
| gain, trap, 40 ps limit | gain_db I / Q 28.027 / 27.927 (28.030 / 27.929) | 9830 (9242 at 20 ps) |
| gain, gear of order 3, 40 ps limit | gain_db I / Q 28.018 / 27.930 | 15015 |
| band, trap with trtol=1, 20 or 40 ps limit | irr_db 37.968 (38.082) | 41530 (43018) |
| band, trap with trtol=2, 10 ps limit | irr_db 37.725 | 29744 |
| band, gear of order 3, 10 and 20 ps | irr_db 36.909 and 37.336 | 29801 at 20 ps |
| iip3 two tones, trap with trtol=1, 20 ps limit | IM3 −86.98 dBV (−86.51) | 45514 |
| iip3 two tones, gear of order 3, 20 ps | IM3 −85.43 dBV | |
| model LNTA run, trap with trtol=1, 20 ps | product identical to trtol=7 at typical and slow_hot | |
| model LNTA run, gear of order 3, 20 ps | product −0.03 dB at typical, +0.17 dB at slow_hot (gear 10 ps) | |
| model LNTA run, trap, 14 ps | product −0.05 dB at typical, +0.15 dB at slow_hot | |

Releasing RST_N at 2 ns instead of 10 ns, with every run and window 8 ns shorter, was also tried at typical and
slow_hot. It moved the gain by 0.002 dB at most, but image rejection by +0.035 and +0.159 dB and the IM3 at slow_hot
by +1.31 dB, and the gain run took 8759 steps against 9242, since the time in reset is cheap. It was not kept.

A longer step limit saves nothing where the error control already holds the step under it, and a tighter error
control makes as many steps as the 5 ps limit. The third-order gear method moved image rejection by 0.6 to 1 dB.
The LNTA run's product at slow_hot moves by 0.1 to 0.17 dB at every step above 10 ps that was tried, in either
method, so that run keeps gear at 10 ps.
