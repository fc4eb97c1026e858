# CI user time, attempt 3: fewer runs side by side, one model run for the model fault, band at 7 ps

## What was changed

- `signoff run` in `make test` runs at most four ngspice at once (`-j 4`, or one per core on a smaller machine).
  With the machine otherwise idle, one gain deck took 322 to 337 s of CPU time with eight side by side and 210 to
  219 s with four or two (`doc/attempts/ci-user-time-2.md`, "Runs side by side").
- The planted model fault fails `model_typical`, a row of the project's own in `signoff/tafxc.toml` with the same
  figure and limit as model_gain at the typical corner alone, so the fault check reruns one model run instead of four.
  model_gain still judges every corner in the spec check.
- The band bench integrates with trap at 7 ps instead of gear at 5 ps, which takes 26% fewer steps and stays within
  0.05 dB of a 5 ps trap run at typical and slow_hot (`doc/attempts/transient-length.md`, "Band bench at a 7 ps
  trapezoidal step").
- The band bench pauses at 30 ns and goes on only where both dividers have started, so the planted divider fault's
  band run stopped after about 2.5 minutes instead of a whole run (`signoff sim` of the band bench at typical on a
  patched copy). The bench's figures at typical were the same to the last digit with and without the pause.
- Tried and not kept (`doc/attempts/transient-length.md`, "Error control and order of the method"): longer step
  limits and a tighter error control with trap, gear of order 3, trap at 14 ps for the model bench's LNTA run, and
  a release of RST_N at 2 ns.

## Figures

The whole `.ci/run` of commit 452aa4e did not finish here, and the CI of the submission of commit e5c9797 failed on
the gain_match row after 50 minutes, so neither measured this attempt. The whole `.ci/run` of commit 105e107, which
carries these changes and the RF− chain resized for matching, took 56.6 minutes on 8 cores with 216.9 minutes of user
time and 0.9 minutes of system time (`time`, clean clone, empty HOME, green). `make -j3 datasheet` ran on the same
machine during its first 43 minutes, so seven of the eight cores were busy then, and the figure may read somewhat
high. The run of commit 5b45415 had taken 66.3 minutes with 350.1 minutes of user time.

| Bench | Minutes per run, commit 5b45415 | Minutes per run, commit 105e107 |
|---|---|---|
| iip3 | 19.5 to 22.5 | 12.2 to 14.1 |
| band | 17.0 to 21.7, and 20.9 for the divider fault | 9.5 to 10.6, and 1.8 for the divider fault |
| model | 7.0 to 9.2, and four more runs for the model fault | 4.7 to 5.1, and one run (4.5) for the model fault |
| gain | 4.3 to 5.8 | 3.8 to 5.2 |

The per-run minutes fell most in the iip3 and band benches, whose decks did not change in this attempt beyond the
band step; running four ngspice at once in place of eight to eleven accounts for most of that.

## Outcome

Unmet: 216.9 minutes against the aim of 100 and the bound of 150, from 350.1. The estimate of about 180 minutes made
before the run was 37 minutes off. The levers of the three attempts are each worth 2 to 40%, and what is left is
spread over iip3 (about 52 minutes), band (40), gain (49 over twelve runs) and model (four runs of 20 minutes in all, each with two ngspice at once). Meeting 150 minutes needs
a decision on the bench set or its accuracy, and the row stays on `signoff/pending`.
