# tafxc_tia: conversion gain under 24 dB at slow_hot

Cause. With Rf = 1.0 kΩ the gain was 26.0 dB at typical but 22.7 dB at slow_hot, where both LNTA transconductances
fall and the bcs rppd lowers Rf.

Fix. Rf is 1.3 kΩ with Cf of 3.1 pF, which gives 26.1 dB at slow_hot and 29.3 dB at fast_cold (`doc/attempts/gain-1.md`).
