# CI user time, attempt 2: integration method and solver

## What was changed

- The gain bench and both runs of the iip3 bench integrate with ngspice's trapezoidal method instead of gear: the
  gain bench and the one-tone run at their 20 ps step, the two-tone run at 10 ps instead of 5 ps. Every one of
  those figures stays within 0.03 dB of a 5 ps run at typical and at slow_hot (`doc/attempts/transient-length.md`,
  "Integration method").
- The core's match deck (`layout/core_match.sp`, on Magic's whole extraction with 8857 equations) solves with KLU.
  At typical the default solver took 13 CPU minutes and KLU half a minute, for the same S11 of −10.108 dB.
- Tried and not kept: trapezoidal integration for the band bench (no step above 5 ps holds its image rejection,
  and at 5 ps it saves nothing) and for the model bench's LNTA run (20 ps moved its product by 0.11 dB at
  slow_hot, and 10 ps saved 6%); a longer step limit with gear (40 and 80 ps took as long as 20 ps, since its error
  control kept the step near 12 ps); a clock without breakpoints (a smooth source cut gear's load time by about 16%,
  but it changes the stimulus); KLU for the noise estimate and the model's LNTA run, where ngspice's KLU cannot place the
  estimate's nodesets ("KLU mode cannot create a new element") and the run stops; a linear drift term fitted with
  the band bench's demodulation, read offline from the 5 ps runs, whose image rejection then still moved by 0.2 to
  0.8 dB between windows.

## Figures

The whole `.ci/run` of commit 5b45415 on a clean clone with an empty HOME, 8 cores, measured with `time`: green,
66.3 minutes, 350.1 minutes of user time (427.8 in attempt 1). The run folders' file times give these minutes, each run one
ngspice except the model bench, whose gain transient runs beside its LNTA run. They add up to more than the user
time, because a run's span also holds the time it waited for a core:

| Bench | Sum of the runs' minutes | Attempt 1 |
|---|---|---|
| band, 4 corners and the divider fault | 96.7 | 95 |
| iip3, 4 corners | 82.7 | 130 |
| model, 4 corners and the model fault | 65.3 wall, 117 in its ngspice runs (gain transients 53, LNTA runs 54) | about 120 |
| gain, 4 corners and 8 samples | 56.0 | 72 |
| noise, startup, stability, s11, flow, logic | 20.9 | |
| core_match, 4 corners | 1.6 | 32 |

Runs of the same deck take longer in CI than alone: a gain run took 3.3 minutes at typical with four side by side and
4.3 to 5.8 in CI, and the band run of the divider fault, which ran beside the model fault's runs, 20.9 minutes against
14.0 in attempt 1. The model bench's gain transients took 27 minutes
over the four corners against 35 in attempt 1. In the fault check they took 26 against 23 minutes, but there the
model bench's LNTA runs, the same gear decks with the same runs side by side, also took 378 to 422 s against 220 to
295 s in attempt 1, so the machine itself ran about 1.5 times slower during that part of the run. User times on
this machine therefore carry some tens of percent of its own load.

## Runs side by side

After the CI run, with the machine otherwise idle, the same gain deck (typical, trapezoidal, 20 ps, 130 ns, commit
5b45415's netlists) ran 8, 4, 2 and 1 at a time. Every run gave the same gain (28.0308 and 27.9269 dB).

| Runs side by side | CPU time of each run (s) | Runs per hour of the machine |
|---|---|---|
| 8 | 322 to 337 | 85 |
| 4 | 212 to 213 | 68 |
| 2 | 210 to 219 | 33 |
| 1 | 190 | 19 |

Eight side by side cost 1.56 times the CPU time of four or two, and 1.74 times that of one run alone, while still
finishing 25% more runs per hour than four. The user time of a whole run with eight side by side therefore
overstates what a 2-core machine would spend: at the CPU time of two side by side, the 350 minutes of commit 5b45415
would be about 225, or close to two hours on two cores, against 120 minutes for landing. That is an estimate from
one deck, not a run on two cores.

## Outcome

Missed by a factor of 2.3. What is left costs about 300 minutes of user time at this machine's speed and load:
12 gain runs (required by the 8 samples of gain_match and the 4 corners), 4 iip3 runs of 250 and 130 ns, 5 band
runs of 190 ns at 5 ps and 8 model runs, 4 of them for the model fault, which must stay on the model bench. The
levers that remain are each worth 2 to 10%: start the model bench's LNTA and TIA runs only after its gain check, so
that a fault run stops early; take the start check from the first point of each bench's own run instead of a
separate 2 ns run with its own DC solution; release RST_N earlier than 10 ns; and run fewer ngspice side by side,
since eight side by side cost 1.56 times the CPU time of four (Runs side by side), at 25% fewer runs per hour.
