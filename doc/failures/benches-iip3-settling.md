# iip3 bench: a short run moves the IM3 by 8 dB

Cause. The IM3 product at 10 MHz lies about 100 dB below the tones, so whatever the release from reset and the tone
onset leave still settling leaks into its single-period window. A 140 ns run with a 10 ps step, measured from 40 ns,
gave +2.3 dBm where the 250 ns, 5 ps run gave −1.7 dBm, and a least-squares fit of a trend with the tones did not
recover it.

Fix. The two-tone run keeps 250 ns, a 5 ps step and the window from 150 to 250 ns, and only the one-tone gain run is
short. `doc/attempts/transient-length.md` holds the comparison.
