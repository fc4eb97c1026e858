# tafxc_lnta: RF− loop margin falls on the extracted core

Cause. The RF− error amplifier steers the CS NMOS gate through R7, whose pole with the gate's capacitance is the
loop's dominant one. The drawn core's wiring took 12° off the loop, leaving 43.9° at fast_cold.

Fix. R7 was doubled to 1945.6 µm in the schematic and the layout, which moved the dominant pole down by half. The
loop has 46.2° at fast_cold on the extracted core (`doc/attempts/stability-1.md`).
