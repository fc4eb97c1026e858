# nf_corr, attempt 3

The CG got a 150/0.13 µm cascode with its gate at the RC-filtered supply, and the RF+ reference went to 0.83 V so that the cascode stays saturated. In the pair testbench, the RFIN voltage per unit of common-mode current at the TIA inputs fell from 0.60 (first cut) and 0.51 (attempt 2 with RF+ at 0.79 V) to 0.077, a drop of about 17 dB.

| Run | Corner | Commit | nf_corr (worst LO) |
|---|---|---|---|
| signoff sim signoff/tafxc.toml noise | typical | 6f588cb | 1.55 dB at 1 GHz |
| signoff sim signoff/tafxc.toml noise | slow_hot | 6f588cb | 1.53 dB at 500 MHz |
| signoff sim signoff/tafxc.toml noise | slow_cold | 6f588cb | 1.28 dB |
| signoff sim signoff/tafxc.toml noise | fast_cold | 6f588cb | 1.56 dB |

The row is met at all four corners. The TIA common-mode loop devices now give 0.08 of the correlated noise factor per TIA at 1 GHz (0.59 in attempt 2), and the largest LNTA terms are the CG devices (0.05 each) and the tails (0.08 each, device and rppd together).

These runs used the noise estimate as it stood before review case D3 was mended, so they still count the common-mode path through the held switch.
