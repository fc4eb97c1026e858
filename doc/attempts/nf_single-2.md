# nf_single, attempt 2

Same LNTA as attempt 1 with the CG cascode of nf_corr attempt 3, which also removes most of the other receiver's TIA noise from this row.

| Run | Corner | Commit | nf_single (worst LO) |
|---|---|---|---|
| signoff sim signoff/tafxc.toml noise | typical | 6f588cb | 9.09 dB at 1 GHz (7.39 at 100 MHz) |
| signoff sim signoff/tafxc.toml noise | slow_hot | 6f588cb | 10.87 dB at 1 GHz (8.75 at 100 MHz) |
| signoff sim signoff/tafxc.toml noise | slow_cold | 6f588cb | 8.67 dB |
| signoff sim signoff/tafxc.toml noise | fast_cold | 6f588cb | 7.50 dB |

At slow_hot and 1 GHz the noise factor of 12.2 splits into 7.45 from the receiver's own I TIA, 2.98 from its own LNTA (CS PMOS 1.25, CS NMOS 1.17) and 0.41 from the other receiver's LNTA. The row stays out of reach until the TIA is redesigned. For the LNTA alone, the remaining lever is γ of the CS stage, which the kit's PMOS does not offer (see the failure note on the CS PMOS γ).

These runs used the noise estimate as it stood before review case D3 was mended, so they still count the common-mode path through the held switch.
