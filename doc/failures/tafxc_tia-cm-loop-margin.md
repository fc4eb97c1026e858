# tafxc_tia: common-mode loop margin lost through the push-pull gate filter

When all of the output PMOS was driven through the 100 kΩ and 1.9 pF gate network, the output common-mode loop ran through that network too. Its pole near 0.6 MHz became the dominant one of the loop, and the next pole sat close to the crossover, so the phase margin fell to 39.7° at slow_cold (52.6° at slow_hot).

The output source is now split. MF1 and MF2 take their gates straight from CMC and keep the common-mode loop fast, while MO1 and MO2 carry the push-pull drive. The common-mode phase margin is now 98° to 109° over typical, slow_hot, fast_cold and slow_cold in the block bench, and the differential margin stays at 57° to 58°.
