# iip3 bench: the IM3 window takes the drift of the output offset

After the release from reset the differential I output of each receiver carries a DC offset of about 19 mV that
drifts slowly (19.40 mV averaged over 10 to 110 ns, 18.95 mV over 150 to 250 ns, typical corner, two-tone run of
the iip3 bench). The bench demodulates the IM3 product at 10 MHz over one IF period with a rectangular window. A
DC level falls on a zero of that window, but a drift of 0.1 to 0.3 mV across the window does not, and it lands in
the 10 MHz bin at −80 to −87 dBV, which is the level of the IM3 product itself. That is why the IM3 moves by several
dB from window to window and still moves between 100 and 150 ns (`doc/attempts/transient-length.md`).

The same waveform (5 ps step, 250 ns), read offline with a Hann window of two IF periods, whose zeros fall on DC and
on both tones, gives −96.5 dBV from 30 ns and −92.6 dBV from 50 ns, against −80.6 to −86.5 dBV for the bench's
window. A least-squares fit of the tones and a polynomial drift over one IF period does not help, because a
quadratic drift and the 10 MHz product are nearly collinear over one period.

The two Hann figures still differ by 4 dB, so neither reading is settled, but the printed iip3_dbm is likely
pessimistic by several dB. The row is met with it. The fix is not made yet. If the drift comes from the release and
not from the tones, a second run with both tones inverted flips the IM3 product and leaves the drift, so half the
difference of the two runs would cancel it. The find is listed in `signoff/pending` (iip3-drift).

That pair was then run once at typical outside the bench (250 ns, both tones turned by 180° in the second run, I
output of receiver 1, read offline over one IF period):

| Window start | 30 ns | 50 ns | 70 ns | 90 ns | 110 ns | 130 ns | 150 ns |
|---|---|---|---|---|---|---|---|
| bench's reading, 5 ps (dBV) | −83.8 | −80.6 | −82.4 | −83.1 | −83.3 | −86.5 | −86.5 |
| half the sum, 5 ps (dBV) | −83.1 | −82.9 | −83.9 | −84.7 | −84.8 | −85.2 | −86.7 |
| half the difference, 5 ps (dBV) | −103.6 | −93.3 | −89.7 | −89.8 | −92.3 | −101.5 | −99.1 |
| half the difference, 10 ps (dBV) | −103.4 | −92.3 | −89.3 | −90.0 | −92.3 | −99.5 | −97.6 |

Half the sum, which holds what does not follow the tones, sits at the level of the bench's reading, so the drift
does dominate it. Half the difference is 7 to 20 dB lower, and the 10 ps step follows the 5 ps step within 2 dB, but
it still moves by up to 14 dB between windows, so a second contribution that follows the tones is still settling.
The pair is therefore not yet a shorter or a better bench, and the bench keeps its single run.
