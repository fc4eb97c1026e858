# Constant-gm current 40% above what the LNTA expected

The constant-gm loop was first tuned so that the 5/0.13 um unit NMOS reached gm = 0.83 mS, which needs about 71 uA at
typical. The LNTA had been sized for 50 uA into the same unit, with its common-gate stage at half the unit's current
density, so every LNTA current would have run 40% high and the input match would have dropped to about 35 ohm.

The loop resistor Rgm was lengthened from 14.8 to 20.3 um (about 2.6 kohm), which sets IGM to 50 uA at typical. The unit
gm is then 0.65 mS and stays within 3% over the four corners (tafxc_bias_tb.sp: 0.648, 0.634, 0.638 and 0.648 mS at
typical, slow_hot, slow_cold and fast_cold).
