# nf_single, attempt 1

The CS stage moved gm from the PMOS to the NMOS (γCS 1.24 to 1.12), and the CG tail noise conductance fell from 1.71 to 1.40 mS.

| Run | Corner | Commit | nf_single (worst LO) |
|---|---|---|---|
| signoff sim signoff/tafxc.toml noise, first-cut LNTA and bias swapped into build/ | typical | 088a50a cells | 9.46 dB at 1 GHz |
| signoff sim signoff/tafxc.toml noise | typical | d63f28b | 9.98 dB at 1 GHz |
| signoff sim signoff/tafxc.toml noise | slow_hot | d63f28b | 11.37 dB at 1 GHz |
| signoff sim signoff/tafxc.toml noise | typical | fe36124 | 9.79 dB at 1 GHz |
| signoff sim signoff/tafxc.toml noise | slow_hot | fe36124 | 11.27 dB at 1 GHz |

The TIA dominates this row (4.3 of the noise factor from its own receiver's I TIA at typical and 1 GHz, 7.8 at slow_hot), so no LNTA change can meet 6 dB alone. The LNTA's own CS stage gives 1.65 of the noise factor at a 500 MHz LO, the same as the first cut's 1.61 in the same estimate, although its γ fell. Why its share did not fall with γ was not traced.

These runs used the noise estimate as it stood before review case D3 was mended, so they still count the common-mode path through the held switch.
