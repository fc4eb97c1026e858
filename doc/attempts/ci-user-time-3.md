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

Not measured yet. A whole `.ci/run` of commit 452aa4e, which carries these changes and the new LNTA error
amplifiers, was started on a clean clone with an empty HOME and had not finished when this record was written, so
the user time of this attempt is unknown. From the per-run minutes of the CI run of commit 5b45415, the changes
remove three of the eight model runs, about a quarter of each band run and most of the fault's band run, and the
four-at-once limit takes away the 1.56 times CPU cost of eight side by side. That estimate gives about 180 minutes,
still over the bound of 150.

## Outcome

Open until the whole run is measured. The levers tried in the three attempts are each worth 2 to 30%, and what is
left costs about 180 minutes by the estimate above. Meeting 150 minutes on this machine needs a decision on the bench
set or its accuracy.
