# Noise estimate: common-mode noise crossing through the held switch

Cause. With P0 held on, the common-mode noise of a TIA input passed the switch at 10 MHz to the LNTA outputs and RFIN
and reached the other receiver's output. The running mixer puts that voltage on the RF nodes only at DC and the even
LO harmonics, so it never lands at the other receiver's IF. The first cut's correlated NF of 3.26 dB at typical was
mostly this path.

Fix. A baseband-side device now reaches the other receiver only through the differential voltage that it puts across
its own mixer port, taken through both RF sidebands of each LO. `benches/blocks/tafxc_crossing_tb.sp` compares the
two against a running-mixer transient (README, Noise estimate).
