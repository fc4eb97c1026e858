# tafxc_mixer: 48 um switches miss 30 ohm at slow_cold

A 48 um switch gave 32 ohm at typical and 87 ohm at slow_cold (gate at 1.08 V, source and drain at 0.35 V), because its overdrive there is only about 0.15 V. The switches are 144 um (72 fingers of 2 um), which gives 29 ohm at slow_cold and triples the gate load that the LO drivers see.
