# Stability bench: a margin taken modulo 360 degrees

The stability bench unwrapped the phase of each loop gain from the lowest frequency, but then folded the phase at the
unity crossing back into −180 to +180 degrees before adding 180. A loop whose phase passes −180 degrees while its gain
is still above one, which is unstable, then read as a large margin: a trial of a whole mirror load in the LNTA's RF-
amplifier read 164.5 and 250 degrees for two loops that the Bode plot shows unstable.

The margin is now 180 degrees plus the unwrapped phase at the last unity crossing, so such a loop reads a negative
margin and fails the stability row. A loop gain above one at the lowest frequency with its phase beyond ±90 degrees
is positive feedback and stops the bench. The constant-gm loop, whose gain of about −0.5 stays under one, still reads
no crossing. Every margin of the CI run of commit 5b45415, read again from its sweeps, is unchanged, because each
loop's phase at its crossing lay between −180 and 0 degrees. The tests of `tests/test_stability.py` add a three-pole
loop with a margin of −36.6 degrees, which the folded margin read as 323.4 degrees, and a loop of −10.
