# tafxc datasheet

tafxc is the spectrum-sensing front end of a cognitive-radio transceiver in IHP SG13G2. Two identical receivers
share one 50 Ω RF input from 0.1 to 1 GHz. Each has a noise-cancelling LNTA, a 4-phase 25% passive mixer, two Miller
TIAs and a quadrature LO generator, and delivers differential I and Q outputs. When you crosscorrelate the two
receivers' outputs, the noise that each adds on its own averages away, and the noise that both see remains.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one domain |
| RFIN | input | RF from the 50 Ω source, shared by both receivers, at the LNTA's DC level (about 0.4 V), so feed it through a DC block |
| CLKP, CLKN | input | Differential clock at twice the LO, 0 to VDD, up to 2.2 GHz |
| IBIAS | input | 50 µA reference current into a diode-connected NMOS |
| MODE | input | 1 selects the matched mode (100 Ω per receiver), 0 the high-impedance mode with both common-gate stages off |
| RST_N | input | 0 holds both dividers at I = 1, Q = 0, so phase P0 of each mixer stays on. The release is synchronised to CLKP |
| OUT1_IP, OUT1_IN, OUT1_QP, OUT1_QN | output | Receiver 1, I and Q, differential, common mode about 0.5 V |
| OUT2_IP, OUT2_IN, OUT2_QP, OUT2_QN | output | Receiver 2, the same |

Load each output pair with 50 Ω in series with 2 pF from each pin to VSS and 5 kΩ across the pair, as the
testbenches do.

## Specification

The figures below come from the whole `signoff run` of `signoff/tafxc.toml` in the CI run of commit 39950c9 on
2026-12-24 (`.ci/run` on a clean clone). "Schematic, extracted core" means that the drawn core was simulated as
extracted and every other block as its schematic. The extracted netlist joins the segments of each resistor into one
device, except for the row with the resistors in their drawn segments, which keeps them as drawn. The gain, IIP3 and
image-rejection columns give the worse receiver and path, the noise figures the worst of the 100 MHz, 500 MHz and 1
GHz LO, and the logic and flow rows are judged once, at the typical corner. Every bench started from a converged
operating point that passed its check. The S11 of the drawn core alone (`signoff/core.toml`) read −9.87, −9.64, −8.75
and −10.20 dB in the same run.

| Row | Limit | typical | slow_cold | slow_hot | fast_cold | From |
|---|---|---|---|---|---|---|
| Correlated NF, 100 Ω mode, 10 MHz IF (estimate) | ≤ 3.0 dB | 1.86 | 1.61 | 1.76 | 1.72 | schematic, extracted core |
| Single-receiver NF, 100 Ω mode (estimate) | ≤ 6.0 dB | 6.78 | 6.26 | 7.84 | 6.05 | schematic, extracted core |
| S11, 0.1 to 1 GHz, P0 held | ≤ −8 dB | −10.39 | −10.17 | −9.22 | −10.74 | extracted core |
| Conversion gain, 500 MHz LO, +10 MHz | 24 to 32 dB | 28.28 | 26.67 | 26.26 | 29.39 | schematic, extracted core |
| Receiver gain difference, 8 mismatch samples | ≤ 0.5 dB | 0.20 |  |  |  | schematic, extracted core |
| In-band IIP3, tones at +20 and +30 MHz | ≥ −10 dBm | −6.97 | −7.74 | −9.23 | −7.02 | schematic, extracted core |
| Supply current, 1 GHz LO | ≤ 45 mA | 36.01 |  |  |  | schematic, extracted core |
| Correlated NF, high-impedance mode (stretch, estimate) | ≤ 1.0 dB | 0.71 | 0.73 | 0.78 | 0.69 | schematic, extracted core |
| SFDR, 1 MHz RBW, 1000 averages (stretch) | ≥ 65 dB | 69.70 | 69.41 | 70.16 | 69.33 | model |
| Image rejection, 1 GHz LO, +10 MHz | ≥ 25 dB | 35.20 | 32.22 | 30.27 | 34.78 | schematic, extracted core |
| Least phase margin of every loop | ≥ 45° | 60.85 | 59.98 | 61.30 | 60.76 | schematic, extracted core |
| The same, resistors in their drawn segments (own row) | ≥ 45° | 60.85 | 59.98 | 61.30 | 60.76 | schematic, extracted core |
| Start-up error after a supply ramp | ≤ 5% | 0.0001 | 0.0001 | 0.0005 | 0.0003 | schematic, extracted core |
| Model against transistors, conversion gain | ≤ 0.5 dB | 0.28 | 0.29 | 0.34 | 0.22 | model and schematic |
| Phase between the receivers' I outputs (own row) | ±10° | 0.0011 | 0.0013 | 0.0013 | 0.0010 | schematic, extracted core |
| Logic bench failures (Icarus) | 0 | 41 |  |  |  | logic model |
| Outputs unknown after reset (Icarus) | 0 | 0 |  |  |  | RTL |
| Setup slack, slow and fast, 5% derate | ≥ 0 ns | 0.08 |  |  |  | routed logic |
| Hold slack, slow and fast, 5% derate | ≥ 0 ns | 0.09 |  |  |  | routed logic |
| Route violations | 0 | 0 |  |  |  | routed logic |

Two rows are not met and stand on `signoff/pending`. The single-receiver NF is marked out of reach in the locked
limits after three recorded attempts. The logic bench gives 41 failures, all at the slow_hot delays of the clock
block, whose release is still to be rebuilt on a divided clock. The IIP3 figures are likely pessimistic by several
dB, because the bench's IM3 window also takes the drift of the output offset after the release. That run ended
SIGNOFF OPEN, with every planted fault caught.

## Curves

The curves come from `make -j8 datasheet`, which runs outside CI because it takes about half an hour. Each PNG is
written by `doc/plots/datasheet.py`, which records in the file the runs and the commit that it was drawn from.

### Conversion gain and noise figures against LO frequency

![Gain and NF against LO frequency](plots/gain_nf_lo.png)

The noise estimate of `tafxc/noise.py` ran at LO frequencies from 100 MHz to 1 GHz in 100 MHz steps at each corner
(`doc/plots/lo_sweep.py`, on the extracted core). The gain is the one that its held-phase transfers imply, which
reads 0.46 to 0.82 dB below the running mixer at a 500 MHz LO (the model bench's mixer correction over the corners in
the CI run of commit 39950c9). The
correlated figure falls with the LO because the common-gate noise that reaches both receivers falls. The
single-receiver figure stays above the specification's 6.0 dB at every corner.

### S11 against frequency

![S11](plots/s11.png)

`benches/datasheet/s11_sweep.sp` swept 0.1 to 1.5 GHz with P0 held in both receivers, on the extracted core at each
corner. The deck's run is refused unless it prints `held = 1`.

### Two-tone output spectrum

![Two-tone spectrum](plots/twotone.png)

`benches/datasheet/twotone.sp` ran a 650 ns transient of the whole circuit at typical with two −40 dBm tones at
LO + 20 and LO + 30 MHz and a 500 MHz LO, and the plot is the Hann-windowed spectrum of OUT1 I + jQ over the last
500 ns. The circuit puts the upper sideband at negative frequencies of I + jQ, so the tones sit at −20 and −30 MHz,
their images at +20 and +30 MHz, and the third-order products at −10 and −40 MHz. The line at 0 Hz is the output's
DC offset. In this record the tones read −22.2 and −23.1 dBV and the product at −10 MHz −95.9 dBV, which gives an IIP3
of about −3.3 dBm. The iip3 bench measures over one 100 ns period of the IF and reads lower, because its window also
takes the drift of that DC offset (`doc/failures/benches-iip3-drift.md`).

### Crosscorrelated spectrum of the model

![Crosscorrelated spectrum](plots/xcorr_averages.png)

The model bench at typical writes the crosscorrelated spectrum of both receivers' records, referred to the input,
after 1, 10, 100 and 1000 averages in a 1 MHz RBW. Two tones at LO + 20 and LO + 30 MHz sit at the level where
their third-order products meet the floor. The floor converges on the noise that both receivers share (about
−112 dBm in 1 MHz), and the noise of each receiver's own averages away.

### Layout

![tafxc_core](tafxc_core.png)

The drawn core holds both LNTAs and their mixers as a common centroid (see the README).

## Runs

| Curve | Run | Commit |
|---|---|---|
| Gain and NF against LO | `doc/plots/lo_sweep.py`, four corners, 10 LO frequencies | 39950c9 |
| S11 | `benches/datasheet/s11_sweep.sp`, four corners | 39950c9 |
| Two-tone spectrum | `benches/datasheet/twotone.sp`, typical, 650 ns | 39950c9 |
| Crosscorrelated spectrum | model bench at typical | 39950c9 |

`make -j3 datasheet` on a clean clone of commit 39950c9 took 46 minutes, beside a whole CI run on the same machine,
and every run succeeded. The S11 sweep and the two-tone deck include the operating point check, and
`doc/plots/corner_deck.py` refuses a run whose check fails.
