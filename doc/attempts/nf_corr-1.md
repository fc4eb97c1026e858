# nf_corr, attempt 1

The LNTA was resized for matching and noise: the CS current set by eight 22.5/0.2 µm PMOS units, the CS NMOS widened to 200 µm, the CG at 150/0.2 µm, a quieter tail and the references from a VDD divider (RF+ at 0.65 V).

| Run | Corner | Commit | nf_corr (worst LO) |
|---|---|---|---|
| signoff sim signoff/tafxc.toml noise, first-cut LNTA and bias swapped into build/ | typical | 088a50a cells | 3.26 dB at 1 GHz |
| signoff sim signoff/tafxc.toml noise | typical | d63f28b | 4.43 dB at 1 GHz |
| signoff sim signoff/tafxc.toml noise | slow_hot | d63f28b | 3.68 dB at 1 GHz |

The figure got worse. The TIA common-mode loop devices (MPN, MPD2, RL1, MNB) each gave 0.73 of the correlated noise factor at 1 GHz against 0.38 with the first cut, because the CG kept only 0.14 V of drain voltage and so passed more of RF+ back to RFIN.

These runs used the noise estimate as it stood before review case D3 was mended, so they still count the common-mode path through the held switch.
