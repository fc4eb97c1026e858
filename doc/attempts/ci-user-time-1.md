# CI user time, attempt 1: shorter gain runs and one band run for the divider fault

## What was changed

- The gain bench and the one-tone part of the iip3 bench went from 140 ns with a 10 ps step, measured from 40 ns,
  to 130 ns with a 20 ps step, measured from 30 ns (`doc/attempts/transient-length.md`, "From a converged
  operating point"). That saved 18% of each such run's CPU time at typical.
- The planted divider fault was aimed at `function_typical`, so it reruns one band run at typical instead of four.
- The two-tone part of the iip3 bench, the band bench and the model bench's LNTA run were compared in the same way,
  and each cut moved its figure by 0.07 to 6 dB, so they kept their steps and lengths.

## Figures

The whole `.ci/run` of commit ce7ad7c on a clean clone with an empty HOME, 8 cores, measured with `time`: green,
74.9 minutes, 427.8 minutes of user time, against the aim of 100 and the bound of 150. User minutes by bench, summed
from the run folders' times with eight to eleven ngspice runs side by side:

| Bench | User minutes |
|---|---|
| iip3 | 130 |
| band | 81, and 14 for the divider fault |
| gain | 72 |
| model | about 75, and about 45 for the model fault |
| the rest (noise, startup, stability, s11, logic, flow, `signoff/core.toml`, build and tests) | the remainder |

The run of commit aa4647a took 222 minutes of user time for nearly the same benches, but a gain run of that
commit's deck took 6.2 minutes on this machine against 3.2 to 4.0 minutes in that run, so about half of the rise is
the machine. Eight runs side by side cost about 1.36 times the CPU time of four (iip3 two-tone run: 1220 against
895 s).

## Outcome

Missed by a factor of 2.9. The next levers were the integration method of the transient benches and the solver of
the decks with the largest netlists (attempt 2).
