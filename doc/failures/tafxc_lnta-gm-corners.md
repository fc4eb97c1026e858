# tafxc_lnta: gm,CS and gm,CG fall at slow_hot

The whole-circuit mismatch testbench without mismatch gives these transconductances of receiver 1 (commit 6f588cb):

| Corner | gm,CG | gm,CS | CS current |
|---|---|---|---|
| typical | 9.5 mS | 53.8 mS | 3.10 mA |
| slow_cold | 9.5 mS | 50.2 mS | 2.52 mA |
| slow_hot | 7.2 mS | 45.5 mS | 2.83 mA |
| fast_cold | 10.7 mS | 56.7 mS | 2.86 mA |

IGM itself moves by less than 10% over the corners, so the loss lies in the LNTA's own mirrors. At slow_cold the CS current drops because the NMOS sink that feeds the PMOS replica has only 0.16 V of drain voltage. At slow_hot the CG current falls 20% while IGM rises 5%, which points at the uncascoded 5.6/0.2 µm PMOS that feeds the tail replica. Neither was fixed, so gm,CS misses the 55 to 70 mS window at three corners and gm,CG leaves the 45 to 56 Ω match window at slow_hot, although S11 still reads -9.05 dB there.
