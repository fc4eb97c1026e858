# noise bench: high-impedance mode stalled at slow_hot

With the RF− chain resized for matching (`tafxc_lnta-rfn-mismatch-offset.md`), `signoff sim` of the noise bench at
slow_hot ran for over 40 minutes, against 1 to 3 minutes before, and was stopped. The first noise analysis of the
high-impedance mode alone had taken 27 minutes.

Cause: the bench's one ngspice session starts every analysis from nodesets taken at the matched mode's checked
operating point. The high-impedance mode moves many nodes far from those values (the CG gate and tail from about
0.87 V to 0 V, each RF+ amplifier output from 0.41 to 0.76 V). From there the operating point that each analysis works
out fails dynamic and true gmin stepping, and in the noise analyses true gmin stepping went on for tens of minutes. The
earlier design happened to converge from the same nodesets in a few Newton steps. A copy of the deck without the
nodesets needed source stepping in both designs.

Fix: before the alter that enters another mode, the deck sets `option gminsteps=0`, so a failed Newton start goes
straight to source stepping, which completes in about 3 seconds. In the rerun at the four corners the whole bench took
3.1 minutes; the high-impedance analyses converged through source stepping at typical, slow_cold and slow_hot (32 at
each, all completed) and directly at fast_cold. A test checks that the option stands before the alter and only there.
