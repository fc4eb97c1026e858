# tafxc_tia: conversion gain lost with the tail gate on ITIA

With the tail mirror gate tied straight to ITIA, the gain bench at typical gave 23.2 dB with Rf at 0.90 kΩ, while the held-phase estimate implied 24.7 dB and the first cut gives 26.1 dB in the same bench with 1.10 kΩ. Removing the baseband capacitors did not change the figure (23.2 dB), so the loss was not in the capacitor.

Three changes were made at once (the tail gate filter of 50 kΩ and 4 pF, load sensing from 20 to 5 kΩ, Miller capacitor from 0.94 to 0.73 pF), and the gain rose to 25.1 dB. Reverting the sensing resistors alone or the Miller capacitor alone left it at 25.1 dB, so the tail gate filter is what restored the gain. The path by which the unfiltered tail lost gain in the running mixer was not traced.
