# tafxc_core: CG devices of 30 fingers

The CG transistor (M1) and its cascode (M43) have 30 fingers each, which do not split into four equal quarters, and the script refused them. Each quarter of these two devices is now given its own finger count in the row table, 8, 7, 8 and 7 from the centre line outwards, so that each receiver gets 30 fingers (8 + 7 on one side and 7 + 8 on the other). The two halves remain mirror images with the receivers swapped, so the wiring of both receivers is still equal. Because the quarters differ by one finger, the centroid of each receiver's device lies off the centre line by roughly one finger pitch.

The eight CS PMOS units (M17A to M17H, 22.5/0.2 um, 4 fingers) must stay separate devices, so they are not split at all. They are placed whole in the same pattern as the quarters, A1 B2 C2 D1 E1 F2 G2 H1 from the centre line outwards on the left and the mirror image on the right, which puts four units of each receiver on each side.
