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
difference of the two runs would cancel it. This was not run. The find is listed in `signoff/pending` (iip3-drift).
