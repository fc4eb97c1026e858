# model_gain, attempt 1

The model takes its gain from the noise estimate's held-phase transfers at a 500 MHz LO, corrected to the running
mixer by solving ideal 4-phase switches between the measured core and TIA port impedances at every sideband up to the
15th harmonic (commit 0986aa5 and after). In the CI run of commit 3579a92 it gave gain_error_db = 0.22, 0.24, 1.22
and 0.15 dB at typical, slow_cold, slow_hot and fast_cold. On the clock block of commit a978ca4 the same bench gave
0.29 dB at slow_hot. The transistors' gain at slow_hot fell from 25.94 to 25.01 dB with the redesigned clock block,
settled over windows from 40 to 240 ns (doc/failures/benches-operating-point.md), while the model's stayed at
26.23 dB. No further attempt has been made. The loss was later found in the benches, not the circuit: at slow_hot the gain deck
ran from a failed DC solution (doc/failures/benches-operating-point.md). From a converged operating point the same
bench gave 0.30 dB at slow_hot, with the transistors at 25.93 to 26.05 dB.
