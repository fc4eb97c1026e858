# Benches: a 2 ps run to read the transient's start stopped ngspice

The first start check of the transient benches ran `tran 1p 2p` to read where the transient starts. On a copy with
receiver 2's divider held in reset (the planted divider fault), that run stopped with "Timestep too small" at
2e-16 s, and a run of 20 ps stopped the same way at 4e-15 s. signoff then took the whole band run as failed, so the
fault was caught for the wrong reason. ngspice sizes the first step from the run's length, and these runs started
with steps of femtoseconds at the first clock edge.

The start is now read from a run of 2 ns with a 5 ps step (`benches/transient.cir`), which starts with the same
0.5 ps step as the band and iip3 benches' own runs. On the same copy it ran through, and the band bench failed on
its own check of the divider (P0 of receiver 2 never pulsed, so its rows were not measured).
