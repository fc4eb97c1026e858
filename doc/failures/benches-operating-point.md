# Benches: a failed DC solution at slow_hot taken as the operating point

At slow_hot the DC solution of the gain, band and iip3 decks failed in all three of ngspice's methods (dynamic gmin,
true gmin and source stepping). ngspice then ran its default fallback, a 10 µs transient from a ramp, and took its
end as the operating point without an error. That state is no equilibrium. It carried 0.6 mA through the bench's
100 nF DC block and held RF+ at 0.48 V against 0.74 V, with the CG drain 0.09 V above RFIN, and the RF+ loop and the
DC block take microseconds to recover. The transients of 140 to 250 ns therefore measured a receiver in the wrong
bias state, which cost 0.9 dB of conversion gain at slow_hot (25.01 dB in the CI run of commit 3579a92). The loss
had been put on the redesigned clock block, because a change of the clock block decided whether the solution
converged. The model's gain, from held-phase transfers, did not see it, so model_gain failed at slow_hot only.

The fix is in every bench that takes an operating point (`benches/operating_point.cir`):

- Nodesets are placed on the levels that the design fixes: each LNTA output at its reference (0.69 and 0.5 of VDD),
  RFIN at 0.40 V and the TIA inputs at 0.35 V. With them, the gain, band and iip3 decks converge at slow_hot
  through source stepping and every other corner through gmin stepping.
- The fallback is turned off (`optran 1 1 1 0 10u 0`), so a failed DC solution stops the bench with an error.
- The check prints the DC block current, RF+ and RF- of both receivers and each CG drain's height above RFIN, and
  no figure is given unless the current is under 1 µA and both CG drains are at least 0.12 V above RFIN. Each
  transient also reads its own start and gives no figure unless every LNTA output starts within 20 mV of the DC
  solution (`tests/test_operating_point.py` starts one 50 mV off).

At slow_hot the converged state holds RF+ at 0.736 V, RF- at 0.512 V and RFIN at 0.403 V, with 0.133 V across the
CG. The model bench's own gain transient there gave 25.93 to 26.05 dB, against 25.01 to 25.12 dB before, and
model_gain came to 0.30 dB (`signoff sim` at slow_hot of this change).
