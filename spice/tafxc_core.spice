* tafxc core, two receivers on one RF pad

.subckt tafxc_core VDD VSS RFIN MODE IGM1 IGM2 IEA1 IEA2 P0_1 P90_1 P180_1 P270_1 P0_2 P90_2 P180_2 P270_2
+ I1P I1N Q1P Q1N I2P I2N Q2P Q2N

* receiver 1
xlnta1 VDD VSS RFIN rf1p rf1n MODE IGM1 IEA1 tafxc_lnta
xmix1 rf1p rf1n P0_1 P90_1 P180_1 P270_1 I1P I1N Q1P Q1N VSS tafxc_mixer

* receiver 2
xlnta2 VDD VSS RFIN rf2p rf2n MODE IGM2 IEA2 tafxc_lnta
xmix2 rf2p rf2n P0_2 P90_2 P180_2 P270_2 I2P I2N Q2P Q2N VSS tafxc_mixer

.ends tafxc_core
