# tafxc_core: phase nets of the two receivers unequal

The first common-centroid placement split each matched device in halves (1 2 | 2 1) and kept each receiver in the mirror image. The two receivers' phase nets then crossed different neighbours and ran on tracks of unequal length, and the extracted wiring differed by up to 13% (P180_1 113.7 fF against P180_2 128.4 fF). Each matched device is now drawn in quarters (1 2 2 1 | 2 1 1 2), so the right half is the mirror image of the left with the receivers swapped and each device is still a common centroid. The two tracks of a pair of nets swap places at the centre line and run over the same length. The extracted wiring of every net of receiver 1 is now within 0.3 fF of the same net of receiver 2. In the layout of the cascoded LNTA the largest difference is 0.18 fF (on RFN), and the phase nets carry P0 113.9 fF, P90 236.0 fF, P180 164.6 fF and P270 243.3 fF each.
