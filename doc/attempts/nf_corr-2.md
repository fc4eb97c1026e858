# nf_corr, attempt 2

The RF+ reference was raised from 0.65 to 0.72 V, so that the CG keeps 0.21 V across it.

| Run | Corner | Commit | nf_corr (worst LO) |
|---|---|---|---|
| signoff sim signoff/tafxc.toml noise | typical | fe36124 | 3.96 dB at 1 GHz |
| signoff sim signoff/tafxc.toml noise | slow_hot | fe36124 | 3.40 dB at 1 GHz |

The TIA devices' share fell from 0.73 to 0.59 each at typical and 1 GHz, still above the first cut's 0.38 in the same estimate.

These runs used the noise estimate as it stood before review case D3 was mended, so they still count the common-mode path through the held switch.
