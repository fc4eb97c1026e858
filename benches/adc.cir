* ADC input model

.subckt tafxc_adc P N VSS
rp P sp 50
cp sp VSS 2p
rn N sn 50
cn sn VSS 2p
rd P N 5k
.ends tafxc_adc
