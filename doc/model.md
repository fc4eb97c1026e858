# Receiver model

`model/tafxc_model.sv` describes both receivers at complex baseband, with I as the real and Q as the imaginary part of each output. Each receiver takes the same input x (the available voltage of the source at the LO, as a complex envelope) plus noise common to both receivers and noise of its own, and gives

y = G · x · (1 − |x|² / A²)

where G is the complex conversion gain and A the input-referred IIP3 amplitude. Two equal tones of amplitude A give a third-order product as large as each tone, so A in dBm (50 Ω, available power) is the IIP3. The noise is white and drawn by Box-Muller from `$random` with fixed seeds.

The model runs in Icarus (`iverilog -g2012`) and writes a record that `tafxc.xcorr` reads: a line `# fs_hz VALUE`, then one line `I1 Q1 I2 Q2` per sample.

## Parameters

Every parameter is a plusarg (`vvp tafxc_model.vvp +gain1_re=25.1 ...`).

| Plusarg | Unit | Meaning |
|---|---|---|
| fs_hz, samples, record | Hz, count, path | Sample rate, length and file of the record |
| tone1_hz, tone1_v, tone2_hz, tone2_v | Hz, V | Input tones, offset from the LO, available volts peak |
| gain1_re, gain1_im, gain2_re, gain2_im | V/V | Complex gain of each receiver |
| iip3_1_v, iip3_2_v | V | IIP3 amplitude of each receiver |
| common_v2hz, own1_v2hz, own2_v2hz | V²/Hz | Input-referred densities of the complex envelope: shared, and each receiver's own |
| seed_common, seed_first, seed_second | | Seeds of the three noise generators |

A density of 2 · 50 Ω · k · 290 K · F is a noise factor F referred to the source.

## Model bench

`python3 -m tafxc.model` is the command bench `model` of `signoff/tafxc.toml`. At each corner it takes every parameter from the transistors through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`:

| Parameter | Source |
|---|---|
| G | The noise estimate's held-phase transfers at a 500 MHz LO and 10 MHz IF, corrected to the running mixer (below) |
| common, own | The noise estimate's correlated figure, and each single-receiver figure less the correlated one, at 500 MHz |
| A | Two-tone transients of the LNTA (520 and 530 MHz, −36 dBm, P0 held) and of one TIA (20 and 30 MHz currents, equivalent to −40 dBm), combined as 1/A² = 1/A_LNTA² + 1/A_TIA² |

The held-phase estimate reads low against the running mixer, because the TIA input at LO + IF is a capacitor in series with the LNTA's own capacitive output. The bench measures the differential impedance of the core (the LNTA seen through the held switch) and of the TIA input at every frequency |IF + k·LO| up to the 15th harmonic. It then solves the running mixer as ideal switches between them, with every sideband at once, for the current into the I port at the IF. The ratio of that current to the held one corrects G. No transient enters G.

The bench then runs one gain transient of the whole circuit (`benches/gain.sp`) beside these runs and the model three times:

| Figure | Run |
|---|---|
| gain_error_db | One −40 dBm tone at +10 MHz, noise off: the worst path against the transient |
| model_iip3_dbm | Two −40 dBm tones at +20 and +30 MHz, noise off, printed beside block_iip3_dbm |
| sfdr_db | Two tones at +20 and +30 MHz at sfdr_input_dbm, where the third-order products meet the common floor, 1000 averages in a 1 MHz RBW |

The record of the last run is 150,000 samples at 100 MHz. Its crosscorrelated spectrum after 1, 10, 100 and 1000 averages, referred to the input in dBm in the RBW, is written to `model_spectrum.csv` in the run folder.

The figures come from the model, and its parameters from the schematic TIA and the extracted core.
