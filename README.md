# tafxc

tafxc is the spectrum-sensing front end of a cognitive-radio transceiver in IHP SG13G2. Two identical receivers
share one 50 Ω RF input from 0.1 to 1 GHz. Each receiver has a noise-cancelling LNTA, a 4-phase 25% passive mixer,
two Miller TIAs and a quadrature LO generator, and delivers differential I and Q outputs. When you crosscorrelate
the two receivers' outputs, the noise that each adds on its own averages away and only the noise that both see
remains. The common-gate noise of each LNTA cancels at its own output but reaches the other receiver like signal,
so the design keeps that shared part small.

```
              +-------------------- tafxc_core ----------------------------+
RFIN ---+---->| tafxc_lnta --> tafxc_mixer ==> I1, Q1 currents             |--> tafxc_tia x2 --> OUT1_I, OUT1_Q
        |     |      ^ CG noise at RFIN reaches both LNTAs                  |
        +---->| tafxc_lnta --> tafxc_mixer ==> I2, Q2 currents             |--> tafxc_tia x2 --> OUT2_I, OUT2_Q
              +--------------------------------^-----------------^---------+
CLKP, CLKN --> tafxc_clk (receiver, reset synchroniser) --> tafxc_lo (rx 1) --> four phases
                                                        --> tafxc_lo (rx 2) --> four phases
IBIAS ------> tafxc_bias (constant-gm loop, shared mirrors) --> both receivers
```

## Results

All figures come from the schematic, since no block is drawn yet, and from one `signoff run signoff/tafxc.toml` of
the design at commit b58e4fc on 2026-12-21. The NF figures are estimates (see below) and give the worst of the 100 MHz,
500 MHz and 1 GHz LO. In that run the iip3 and band decks printed their figures but also stopped on a control line that
has been mended since, so signoff voided those runs. The values below are what those same simulations printed.

| Row | Limit | typical | slow_cold | slow_hot | fast_cold | Status |
|---|---|---|---|---|---|---|
| Correlated NF, 100 Ω mode, 10 MHz IF (estimate) | ≤ 3.0 dB | 3.26 | 2.02 | 3.06 | 2.70 | open |
| Single-receiver NF, 100 Ω mode (estimate) | ≤ 6.0 dB | 9.46 | 8.97 | 11.48 | 7.27 | open |
| S11, 0.1 to 1 GHz, P0 held | ≤ −8 dB | −10.67 | −10.27 | −10.38 | −10.75 | met on the schematic core |
| Conversion gain, 500 MHz LO, +10 MHz | 24 to 32 dB | 26.0 | 24.0 | 23.4 | 28.2 | open at slow_hot |
| Receiver gain difference, 8 mismatch samples | ≤ 0.5 dB | 2.09 | | | | open |
| In-band IIP3, tones at +20 and +30 MHz | ≥ −10 dBm | −1.7 | −3.1 | −0.8 | +0.5 | met |
| Supply current, 1 GHz LO | ≤ 45 mA | 25.9 | | | | met |
| Image rejection, 1 GHz LO, +10 MHz | ≥ 25 dB | 39.3 | 37.7 | 33.2 | 40.7 | met |
| Phase between the receivers' I outputs (own row) | ±10° | 0.0 | 0.0 | 0.0 | 0.0 | met |
| Correlated NF, high-impedance mode (stretch, estimate) | ≤ 1.0 dB | 0.50 | 0.67 | 0.45 | 0.54 | met |
| SFDR after 1000 averages (stretch, model) | ≥ 65 dB | | | | | no model yet |

The gain and IIP3 columns give the worse receiver and path. Over the eight mismatch samples the phase between the
receivers stays within −1.6° and +1.3°.

One gain transient of 250 ns took 15.8 minutes at typical and 16.1 at fast_cold, with eight runs side by side on
8 cores. The spec check of a whole `signoff run` took 60 minutes there, against the 30 minutes that CI aims at.

## Getting started

You need a machine with the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with OSDI, xschem, Python 3 with pytest,
and `signoff`, the sign-off command that the project is judged by. Only a `signoff run` whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the open list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Netlists every xschem cell into `build/` and runs every bench at the typical corner through `signoff sim`, with logs in `build/results/` |
| `make test` | Runs the tests of the measurement code, then `signoff run` on each configuration in `signoff/` |

`.ci/run` installs what it needs, builds everything from source and calls `make test`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one domain |
| RFIN | input | RF from the 50 Ω source, shared by both receivers. It sits at the LNTA's DC level (about 0.4 V), so feed it through a DC block |
| CLKP, CLKN | input | Differential clock at twice the LO, 0 to VDD |
| IBIAS | input | 50 µA reference current into a diode-connected NMOS |
| MODE | input | 1 selects the matched mode (100 Ω per receiver), 0 the high-impedance mode with both common-gate stages off |
| RST_N | input | 0 holds both dividers at I = 1, Q = 0, so phase P0 of each mixer stays on. The release is synchronised to the clock |
| OUT1_IP, OUT1_IN, OUT1_QP, OUT1_QN | output | Receiver 1, I and Q, differential, common mode about 0.5 V |
| OUT2_IP, OUT2_IN, OUT2_QP, OUT2_QN | output | Receiver 2, the same |

Load each output pair with the ADC input model of the testbenches (`benches/adc.cir`): 50 Ω in series with 2 pF
from each pin to VSS, and 5 kΩ across the pair.

## Design

The leaf cells are xschem schematics in `xschem/`, one block per file, with the reason for each size written beside
the device. `spice/tafxc_core.spice` holds both LNTAs with their mixers, and `spice/tafxc_top.spice` adds the TIAs,
the LO generators, the clock block and the bias.

| Cell | Per | Function |
|---|---|---|
| tafxc_lnta | receiver | Balun LNTA. A common-gate NMOS on RFIN drives RF+, a cascoded inverter common-source stage AC-coupled from RFIN drives RF−. Each output has a PMOS source set by its own slow error amplifier. Both outputs reach the mixer through 10 pF |
| tafxc_mixer | receiver | Eight NMOS switches of 144 µm at minimum length |
| tafxc_tia | 2 per receiver | Two-stage Miller TIA with a PMOS input pair, Rf of 1.1 kΩ with Cf for a 40 MHz pole, output common mode at 0.5 V from a reference filtered at 200 kHz |
| tafxc_lo | receiver | Static divide-by-2 reset to I = 1, Q = 0, NOR gating and tapered drivers |
| tafxc_clk | shared | Clock receiver, and the reset synchroniser: the kit flip-flop `sg13g2_dfrbp_1`, then a transistor flip-flop that releases on the falling clock edge |
| tafxc_bias | shared | Constant-gm loop against an rppd for the LNTA currents (50 µA into each LNTA), mirrors from IBIAS for the TIAs and error amplifiers |

The reset release is timed against the falling edge of the divider clock because the rising edge decides the
divider phase. A release near the falling edge gives the same divider state on either side of the edge, so both
receivers always leave reset in the same LO phase.

The noise budget rests on the excess noise factor γ and the transit frequency of the two LNTA transconductors. The
table gives them at their bias, from `benches/blocks/tafxc_lnta_device.sp` at the typical corner (schematic devices).
The common-source PMOS is the noisiest device of the LNTA, and the plan's γ ≤ 1.0 for the common-source stage is not
reached.

| Device | γ | fT |
|---|---|---|
| common-gate NMOS (100/0.13 µm, 0.56 mA) | 0.79 | 11.7 GHz |
| common-source stage, NMOS and PMOS together | 1.24 | 17.7 GHz |
| common-source NMOS alone | 0.84 | |
| common-source PMOS alone | 1.71 | |

## Noise estimate

ngspice has no periodic noise analysis, so `tafxc/noise.py` estimates both noise figures from `.noise` with reset
held low, which keeps phase P0 on in both receivers. It runs one ngspice session per corner. The session itemises
the noise of every device at the differential P0 TIA input current of each receiver, and at the sum of both, so
that the cross term Re(H1·H2*)·S of every source follows from the three. Sources on the RF side of the switches are
taken at f_LO + 10 MHz and at the sidebands of the odd LO harmonics that the complex output I + jQ keeps, each
weighted by 1/n², up to the 15th harmonic. The harmonics beyond the last one are bounded by that one's level, which
is exact for a flat chain and high for one that falls with frequency. TIA and switch noise is taken at 10 MHz at
the outputs. The source's term is referred to 290 K. The estimate runs at LO frequencies of 100 MHz, 500 MHz and
1 GHz, in the matched and the high-impedance mode, and prints each figure and the worst LO. The figures are
estimates, because the held phase stands in for the mixer's time variation.

## Benches

| Bench | Kind | Figures |
|---|---|---|
| noise | command, `python3 -m tafxc.noise` | nf_single_db, nf_corr_db, nf_corr_highz_db |
| s11 | AC, RST_N low | s11_db, the worst from 0.1 to 1 GHz |
| gain | transient, 500 MHz LO, tone at +10 MHz | gain_db of each receiver's I and Q, gain_diff_db, rx_phase_deg |
| iip3 | transient, tones at +20 and +30 MHz at −40 dBm, then one tone at +10 MHz | iip3_dbm of each receiver |
| band | transient, 1 GHz LO, tone at +10 MHz | irr_db of each receiver, idd_ma |

Every transient runs 250 ns with a step of at most 5 ps and measures the last 100 ns, one IF period. The band
bench prints irr_db only where the wanted tone is within 6 dB of the gain, P0 pulses once per LO period and the two
receivers' I outputs are in phase. Block testbenches for each cell are in `benches/blocks/`.

## Open items

`signoff/pending` lists every row of the specification that is not met yet, with its best figure, and every part
that is not built yet. CI prints it on every run. Notes on design failures met so far are in `doc/failures/`, and
the review of the plan is in `doc/design_review.rst`.
