# tafxc_core: the extracted core slowed every AC sweep twentyfold

Cause. Magic's extraction of the core holds 5,594 wiring capacitors among about 770 nets, and 3,267 of them are under
0.1 fF. They hold 1% of the wiring capacitance but fill the sparse matrix. The s11 sweep took 111 s against 5 s on the
schematic, and a stability run would have taken most of an hour.

Fix. `tafxc/extraction.py` moves each coupling under 0.1 fF to VSS at both of its ends before simulation, and also
merges the MOS fingers and joins the segments of each long rppd. The s11 sweep then took 5.6 s and moved by 0.01 dB.
