# tafxc_core: RFIN capacitance above its budget

The RFIN capacitance of the extracted core is 2.13 pF at typical (1 GHz), against 1.94 pF for the schematic without its estimated wire loads and a budget of 2.0 pF. S11 still meets its limit at every corner because it fails only above 2.4 pF. The reduced netlist (fingers merged, resistor segments joined) gives 2.02 pF in the same testbench. Its wiring capacitance on RFIN is the same 291 fF, so the difference comes from how the merged devices are modelled, not from the wiring.

About 96 fF of the excess is the coupling between the source and drain fingers of the two CG transistors (RFIN to `cg_d`, 48 fF in each receiver), which comes with the finger structure and not with the routing. The RFIN track to VSS adds 67 fF. The tail transistor M2 was moved from the end of the row to the centre line, next to the CG quarters, which shortened the RFIN track and took 12 fF off (2.145 to 2.133 pF). To recover the rest, the CG would need fewer and longer fingers or wider spacing between its source and drain straps.
