* tafxc top level

.subckt tafxc_top VDD VSS RFIN CLKP CLKN IBIAS MODE RST_N
+ OUT1_IP OUT1_IN OUT1_QP OUT1_QN OUT2_IP OUT2_IN OUT2_QP OUT2_QN

* shared bias and clock
xbias VDD VSS IBIAS igm1 igm2 iea1 iea2 itia1i itia1q itia2i itia2q tafxc_bias
xclk VDD VSS CLKP CLKN RST_N ck ckb rsts_n tafxc_clk

* quadrature LO of each receiver, with equal clock wiring
xlo1 VDD VSS ck ckb rsts_n p0_1 p90_1 p180_1 p270_1 tafxc_lo
xlo2 VDD VSS ck ckb rsts_n p0_2 p90_2 p180_2 p270_2 tafxc_lo
xcck ck VSS cparasitic C=30f
xcckb ckb VSS cparasitic C=30f
xcrst rsts_n VSS cparasitic C=20f

* both LNTAs and their mixers
xcore VDD VSS RFIN MODE igm1 igm2 iea1 iea2
+ p0_1 p90_1 p180_1 p270_1 p0_2 p90_2 p180_2 p270_2
+ i1p i1n q1p q1n i2p i2n q2p q2n tafxc_core

* baseband
xtia1i VDD VSS i1p i1n OUT1_IP OUT1_IN itia1i tafxc_tia
xtia1q VDD VSS q1p q1n OUT1_QP OUT1_QN itia1q tafxc_tia
xtia2i VDD VSS i2p i2n OUT2_IP OUT2_IN itia2i tafxc_tia
xtia2q VDD VSS q2p q2n OUT2_QP OUT2_QN itia2q tafxc_tia

* phase lines from each LO to the core
xcp0_1 p0_1 VSS cparasitic C=20f
xcp90_1 p90_1 VSS cparasitic C=20f
xcp180_1 p180_1 VSS cparasitic C=20f
xcp270_1 p270_1 VSS cparasitic C=20f
xcp0_2 p0_2 VSS cparasitic C=20f
xcp90_2 p90_2 VSS cparasitic C=20f
xcp180_2 p180_2 VSS cparasitic C=20f
xcp270_2 p270_2 VSS cparasitic C=20f

* core to TIA routes
xci1p i1p VSS cparasitic C=15f
xci1n i1n VSS cparasitic C=15f
xcq1p q1p VSS cparasitic C=15f
xcq1n q1n VSS cparasitic C=15f
xci2p i2p VSS cparasitic C=15f
xci2n i2n VSS cparasitic C=15f
xcq2p q2p VSS cparasitic C=15f
xcq2n q2n VSS cparasitic C=15f
.ends tafxc_top
