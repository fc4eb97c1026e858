# tafxc_lnta: CS PMOS γ does not fall with length

The CS PMOS of the first cut (240/0.13 µm) had γ 1.7 against 0.84 for the NMOS. Lengthening it was expected to lower γ, but in the kit's model the PMOS γ stays between 1.4 and 1.7 at 3 to 4 mA for L from 0.13 to 1 µm (diode-connected sweep at typical), while its gate capacitance per mS grows with L. At L = 0.2 µm the CS PMOS reads γ 1.71. The lower stage γ (1.12 against 1.24) comes from giving the NMOS more of the gm (200 µm wide, about 36 of 54 mS). L = 0.2 µm was kept for the PMOS because it is also the device that sets the CS current, and its length spread matters less there than at 0.13 µm.
