# stability, attempt 2: the LNTA loops with their resistors as drawn

The reduced netlist joins each chain of rppd segments into one device, so the stability row never saw R7 and R17
act as RC lines in the drawn core (`doc/failures/tafxc_lnta-loop-resistor-lines.md`). This attempt measures both
LNTA loops with the segments as drawn and moves each loop's dominant pole from the resistor to a capacitor.

## The fault

`signoff sim signoff/tafxc.toml BENCH --corner CORNER` on the design of commit 5ed3bc4, least phase margin in degrees:

| Netlist of the core | Bench | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| reduced, segments joined (CI run of commit 105e107) | stability | 60.85 | 59.98 | 61.30 | 57.84 |
| reduced, segments as drawn (commit f990b51) | stability_drawn | 44.28 | 40.34 | 58.41 | 28.01 |
| Magic's whole extraction, put in place of the reduced one in a scratch copy | stability | | | | 35.1 (RF−), 42.2 (RF+) |

At fast_cold the RF− loop read 28.0° and the RF+ loop 41.8° on the segments as drawn, against 57.8° and 71.0° with
the segments joined. The reduction is pessimistic by about 7° on the RF− loop, because it grounds the smallest
couplings at both ends.

## Variants

Each variant edited the reduced netlist of commit 5ed3bc4 (a resistor split into equal segments as the layout
script draws it, a capacitor or MOS repeated) and the schematic netlists to match, in a scratch copy, and ran the
stability bench at fast_cold. Their new devices carry no wiring capacitance.

| R7 | C4 | R17 | C10 | R23, M37 | RF− loop | RF+ loop |
|---|---|---|---|---|---|---|
| 1945.6 µm, 50 segments | 2 pF | joined | 5 pF | as before | 26.5° | 71.0° |
| 1945.6 µm, 50 segments | 2 pF | 3892 µm, 98 segments | 5 pF | as before | 27.6° | 42.9° |
| 973 µm, 26 segments | 2 pF | 3892 µm, 98 segments | 5 pF | as before | 36.3° | 42.8° |
| 973 µm, 26 segments | 4 pF | 3892 µm, 98 segments | 5 pF | as before | 44.8° | 42.9° |
| 486.4 µm, 14 segments | 8 pF | 3892 µm, 98 segments | 5 pF | as before | 49.4° | 42.8° |
| 1945.6 µm, 50 segments | 2 pF | 973 µm, 26 segments | 5 pF | as before | 28.6° | 48.9° |
| 1945.6 µm, 50 segments | 2 pF | 486.4 µm, 14 segments | 5 pF | a tenth, ten times | 47.1° | 42.2° |
| 1945.6 µm, 50 segments | 2 pF | 973 µm, 26 segments | 10 pF | as before | 26.4° | 70.3° |
| 1945.6 µm, 50 segments | 2 pF | 973 µm, 26 segments | 10 pF | a tenth, ten times | 45.3° | 70.3° |
| 973 µm, 26 segments | 2 pF | 973 µm, 26 segments | 10 pF | a tenth, ten times | 47.4° | 69.8° |
| 973 µm, 26 segments | 4 pF | 973 µm, 26 segments | 10 pF | a tenth, ten times | 58.9° | 70.1° |

A shorter R17 alone does not mend the RF+ loop, because R17 is part of that loop's dominant pole with C10. Doubling
C10 halves the crossover. On the RF− side, R7 with C4 sets the dominant pole, so R7 can only be shortened as far as
C4 grows. A tenth of R23 with ten times M37 takes about 4 dB off the RF− loop's gain at every frequency up to its
crossover, because the CS stage's gain into RF−'s own DC load is most of that loop's gain, and it leaves the error of
RF− unchanged. The last row was taken. It costs 0.43 mA of supply current (band bench at typical).

## The landed design

The generator, the sheet and the layout tables carry the last row's sizes, and the core was redrawn and extracted.
`signoff run signoff/core.toml` passed (DRC, LVS, the core's S11 of −9.87, −9.64, −8.75 and −10.20 dB).
`signoff sim signoff/tafxc.toml stability_drawn` at each corner:

| Corner | RF− loop | RF+ loop | Least of every loop |
|---|---|---|---|
| typical | 69.9° | 73.7° | 60.85° |
| slow_cold | 67.9° | 63.1° | 59.98° |
| slow_hot | 77.1° | 76.7° | 61.30° |
| fast_cold | 60.9° | 63.1° | 60.76° |

The least margin is now that of the TIA loops at every corner but fast_cold, where the RF− loop's 60.9° is 0.1°
above it.

## What else moved

`signoff sim` at single corners on the landed design, against the CI run of commit 105e107: the gain at typical
28.28 to 28.45 dB (27.76 to 27.88), the gain difference 0.04 to 0.20 dB over the 8 samples, RF− and RF+ within
14.5 mV of their references in those samples, S11 at slow_hot −9.22 dB (−9.06), nf_corr at slow_hot 1.76 dB (1.68),
nf_single there 7.84 dB (8.19), the supply current 36.01 mA (35.58), model_gain 0.28 dB at typical (0.25).

The iip3 bench read −6.97, −7.74, −9.23 and −7.02 dBm at typical, slow_cold, slow_hot and fast_cold (−5.11, −5.96,
−7.46 and −4.82), so the row holds with 0.77 dB to spare at slow_hot. That bench's one-period window also takes the
drift of the output offset (`doc/failures/benches-iip3-drift.md`), so its readings were checked in two other ways at
typical, on the landed design and with one change at a time undone in a scratch copy:

| Design | iip3 bench | LNTA, model bench (P0 held) | LNTA and TIA, model bench |
|---|---|---|---|
| commit f990b51 (before) | −5.11 (CI run of commit 105e107) | −1.66 | −2.06 |
| landed | −6.97 | −2.43 | −2.81 |
| landed, C4 back to 2 pF | −8.92 | −2.30 | −2.65 |
| landed, R7 back to 1945.6 µm | | −2.11 | −2.51 |
| landed, R23 and M37 back | −7.09 | −2.31 | −2.70 |
| landed, C10 back to 5 pF | −6.98 | | |

The Hann-windowed spectrum of the datasheet's 650 ns two-tone run at typical gives about −3.3 dBm on the landed
design, against −1.4 dBm before. At slow_hot the iip3 bench read −8.77 dBm with C4 at 6 pF and −9.23 dBm with R7 at
1297 µm (RF− loop 67.8° and 62.8° at fast_cold), so no variant tried here moved the reading by more than 0.5 dB.
