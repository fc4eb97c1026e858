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
