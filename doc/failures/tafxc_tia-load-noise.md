# tafxc_tia: first-stage loads as loud as the input pair

The NMOS loads of the first stage ran at a higher gm (3.4 mS) than the PMOS input pair (2.75 mS), so their channel noise made up about 30% of the output noise at 10 MHz. A 300 Ω rppd in each load source cuts that share, and the driver widths were reduced from 160 µm to 56 µm because the drivers' gates now sit 57 mV higher. The input-referred noise fell from 11.4 to 10.5 pA/√Hz at typical, and the same change raised the first-stage gain, so the Miller capacitors grew from 0.38 to 0.42 pF at the same bandwidth and the phase margin at fast_cold rose from 50° to 54°.
