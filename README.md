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

The figures below come from the CI run of commit 39950c9 on 2026-12-24 (`.ci/run` on a clean clone with an empty
HOME, whole `signoff run` of both configurations). Every bench simulated the drawn core as extracted
(`build/extracted/`, see The drawn core) with every other block as its schematic, which is why signoff labels them
"schematic". The model rows come from the model with its parameters from those netlists, and the logic and flow rows
from Icarus and the routed logic. Every bench in that run started from a converged operating point that passed its
check (see Benches), and no DC solution fell back to a ramp. At slow_hot the DC solution of the s11, startup,
stability and stability_drawn decks, of the noise bench's operating point and of the model bench's estimate came
through source stepping after gmin stepping failed, the noise bench's high-impedance mode came through source
stepping at slow_cold, slow_hot and fast_cold (32 analyses each), and every other run converged directly or through
gmin stepping. No source stepping failed, and no run stopped at a step too small (the 202 log and error files of that run, read
by `grep`). `signoff run signoff/core.toml` read SIGNOFF PASS, and `signoff run signoff/tafxc.toml` read SIGNOFF
OPEN, with only the two rows on `signoff/pending` failing and all three planted faults caught.


| Row | Limit | typical | slow_cold | slow_hot | fast_cold | Status |
|---|---|---|---|---|---|---|
| Correlated NF, 100 Ω mode, 10 MHz IF (estimate) | ≤ 3.0 dB | 1.86 | 1.61 | 1.76 | 1.72 | met |
| Single-receiver NF, 100 Ω mode (estimate) | ≤ 6.0 dB | 6.78 | 6.26 | 7.84 | 6.05 | out of reach, on `signoff/pending` |
| S11, 0.1 to 1 GHz, P0 held | ≤ −8 dB | −10.39 | −10.17 | −9.22 | −10.74 | met |
| Conversion gain, 500 MHz LO, +10 MHz | 24 to 32 dB | 28.28 | 26.67 | 26.26 | 29.39 | met |
| Receiver gain difference, 8 mismatch samples | ≤ 0.5 dB | 0.20 | | | | met |
| In-band IIP3, tones at +20 and +30 MHz | ≥ −10 dBm | −6.97 | −7.74 | −9.23 | −7.02 | met |
| Supply current, 1 GHz LO | ≤ 45 mA | 36.01 | | | | met |
| Image rejection, 1 GHz LO, +10 MHz | ≥ 25 dB | 35.20 | 32.22 | 30.27 | 34.78 | met |
| Least phase margin of every loop | ≥ 45° | 60.85 | 59.98 | 61.30 | 60.76 | met |
| The same, with the core's resistors in their drawn segments (own row) | ≥ 45° | 60.85 | 59.98 | 61.30 | 60.76 | met |
| Start-up error after a supply ramp | ≤ 5% | 0.0001 | 0.0001 | 0.0005 | 0.0003 | met |
| Phase between the receivers' I outputs (own row) | ±10° | 0.00 | 0.00 | 0.00 | 0.00 | met |
| Correlated NF, high-impedance mode (stretch, estimate) | ≤ 1.0 dB | 0.71 | 0.73 | 0.78 | 0.69 | met |
| Model against transistors, conversion gain | ≤ 0.5 dB | 0.28 | 0.29 | 0.34 | 0.22 | met |
| SFDR, 1 MHz RBW, 1000 averages (stretch, model) | ≥ 65 dB | 69.70 | 69.41 | 70.16 | 69.33 | met |
| Logic bench failures (Icarus) | 0 | 41 | | | | open, on `signoff/pending` |
| Outputs unknown after reset (Icarus) | 0 | 0 | | | | met |
| Setup and hold slack of the routed logic, slow and fast, 5% derate | ≥ 0 ns | 0.083, 0.094 | | | | met |
| Route violations | 0 | 0 | | | | met |
| S11 of the drawn core alone, Magic's whole extraction (`signoff/core.toml`) | ≤ −8 dB | −9.87 | −9.64 | −8.75 | −10.20 | met |

The gain, IIP3 and image rejection columns give the worse receiver and path. The two stability rows read the same
because the TIA loops have the least margin. The LNTA loops have 63.3° to 80.8° on the joined netlist and 60.9° to
77.1° with the resistor segments as drawn. Against the run of commit 105e107, the change of the LNTA loops in commit
39950c9 (`doc/failures/tafxc_lnta-loop-resistor-lines.md`) raised the gain by 0.5 to 0.6 dB, lowered the IIP3 by 1.8
to 2.2 dB at every corner and the image rejection by 1.5 to 3.4 dB, and added 0.43 mA of supply current. The model
bench's block runs at typical, with P0 held, put the IIP3 loss at 0.75 dB (`doc/attempts/stability-2.md`). Every NF
figure is an estimate (see
Noise estimate) and gives the worst of the 100 MHz, 500 MHz and 1 GHz LO. The IIP3 figures are likely pessimistic by
several dB, because the bench's IM3 window also takes the drift of the output offset after the release
(`doc/failures/benches-iip3-drift.md`).

Before the operating point check, the gain, band and iip3 decks ran at slow_hot from a DC solution that had failed
and fallen back to the end of a supply ramp (`doc/failures/benches-operating-point.md`). The run of commit 3579a92
read 25.01 dB of gain, −8.67 dBm of IIP3 and 32.18 dB of image rejection there, and model_gain failed at 1.22 dB.
From the converged state the same benches read 25.93 dB, −8.59 dBm and 31.75 dB, and model_gain 0.30 dB (CI run of
commit ce7ad7c). Every other figure moved by 0.02 dB or less, which the shorter gain runs account for
(`doc/attempts/transient-length.md`), and the start-up error at slow_hot fell from 0.0009 to 0.0001%. The
trapezoidal integration of commit 5b45415 then moved the gain by 0.02 dB or less at every corner and the IIP3 by
0.03 dB or less at typical, slow_cold and slow_hot, where the comparisons were made, but by 0.32 dB at fast_cold
(−4.73 to −4.40 dBm), a corner that the comparisons did not cover and that stays 5.6 dB clear of the row.

The noise bench also prints the conversion gain that its held-phase transfers imply at each LO. Beside the gain
bench's transient figure at a 500 MHz LO it reads:

| Corner | Gain bench, transient, 500 MHz LO | Estimate, 100 MHz LO | Estimate, 500 MHz LO | Estimate, 1 GHz LO |
|---|---|---|---|---|
| typical | 28.28 to 28.45 dB | 28.43 dB | 27.88 dB | 27.57 dB |
| slow_cold | 26.67 to 26.85 dB | 26.87 dB | 26.41 dB | 26.02 dB |
| slow_hot | 26.26 to 26.41 dB | 26.34 dB | 26.15 dB | 25.66 dB |
| fast_cold | 29.39 to 29.56 dB | 29.60 dB | 28.79 dB | 28.53 dB |

Over the eight mismatch samples the gain difference between the receivers ranges from 0.04 to 0.20 dB. The single
row is held back by the receivers' own TIAs and CS stages (`doc/attempts/nf_single-*.md`), and the locked limits mark
it out of reach. At slow_hot and a 1 GHz LO the ten largest shares of its noise factor of 6.08 are printed in the
noise bench's log, with the CS NMOS at 1.10, the TIA's Rf at 0.32 and each device of its input pair at 0.29.

## Getting started

You need a machine with the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with OSDI, xschem, Magic, netgen, KLayout,
Icarus Verilog, Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with pytest and NumPy
(and Matplotlib for the datasheet's plots), and `signoff`, the sign-off command that the project is judged by. The
layout script calls the Python in `$PYTHON_EXE`, which must be able to import `klayout.db`. Only a `signoff run` whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the open list in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Netlists every xschem cell, draws and extracts the core, runs every bench at the typical corner in one `signoff sim` call, and prints signoff's table of the rows |
| `make test` | Runs the tests of the measurement code, then `signoff run` on each configuration in `signoff/` |
| `make blocks` | Runs the block testbenches of `benches/blocks/` at the typical corner, with logs in `build/blocks/` |
| `make doc/tafxc_core.png` | Redraws the picture of the core |
| `make -j8 datasheet` | Runs the datasheet's sweeps and long transients, outside CI, into `build/datasheet/`, and redraws the plots of `doc/plots/` |

`make` and `make test` run up to four ngspice at once, or one per core on a smaller machine (`make CORES=2` runs two at a
time), because eight at once cost more CPU time than they gain. The gain bench also runs its eight
mismatch samples. It keeps signoff's table in `build/results/table.md`, each bench's own log in
`build/results/BENCH.log` and the run folders under `build/results/signoff/spec/`. A missed row does not stop it,
because `signoff run` judges the rows. It fails only when signoff stops before its table or a row reads "not
measured", which means that its bench could not run. The benches run again once a netlist, a deck, a bench script or
the configuration has changed.
After the table it prints `signoff/pending`, because `signoff sim` marks no row out of reach. On a clean clone of
commit 82e5fb5 with an empty HOME, `make` took 25.5 minutes on 8 cores, with 98 minutes of user time, and exited 0
with nf_single and logic_bench missed.

`.ci/run` installs what it needs, builds everything from source and calls `make test`. The datasheet is `doc/datasheet.md`.
`benches/blocks/crossings.sh` runs block testbenches at the crossings of the supply, temperature and process ranges
(`doc/crossings.md`).

The last whole `.ci/run` (commit 39950c9, 8 cores, clean clone, empty HOME) was green and took 61.0 minutes, with
237.5 minutes of user time and 1.3 minutes of system time, measured with `time`. `make -j3 datasheet` ran on the same
machine for the first 46 minutes of it, so its minutes and user time may read somewhat high. Its last lines read
SIGNOFF PASS for `signoff/core.toml` and SIGNOFF OPEN for `signoff/tafxc.toml`, where only the two rows on
`signoff/pending` failed (nf_single, out of reach, and logic_bench), all three planted faults of `signoff/tafxc.toml`
were caught, and the figures were those of the Results table. The user time is over the bound of 150 minutes, and
stays on `signoff/pending` (`doc/attempts/ci-user-time-3.md`). The minutes of each run in it, with at most four
ngspice runs side by side (the first and last file that each run wrote):

| Bench | Minutes per run | Runs |
|---|---|---|
| iip3 | 14.3 to 16.2 | 4 |
| band | 10.8 to 11.9 | 4, and 1 at typical for the planted divider fault (2.1, stopped at its 30 ns check) |
| model | 4.6 to 5.7, with two ngspice runs at once | 4, and 1 at typical for the planted model fault (4.8) |
| gain | 3.2 to 5.6 | 4 corners and 8 mismatch samples |
| noise | 1.4 to 3.5 | 4 |
| s11 | 0.4 to 2.5 (2.5 at slow_hot, through source stepping) | 4 |
| stability_drawn | 1.6 to 2.3 | 4 |
| startup | 1.0 to 1.2 | 4 |
| stability | 0.7 to 1.5 | 4 |
| flow, logic | 1.2 and 0.1 | 1 |
| core_match of `signoff/core.toml` | 0.5 to 0.7 | 4 |

The spec check of `signoff/tafxc.toml` took 52.6 minutes and its fault check 4.8 minutes, and the checks of
`signoff/core.toml` printed 3.8 minutes in all. Against the run of commit 105e107 (56.6 minutes, 216.9 minutes of
user time), the stability_drawn bench adds about 8 minutes of user time, and the iip3 and band runs each took about
one to two minutes longer, which was not traced. At full use of two cores the 238 minutes would take about
120 minutes, the limit of landing, so the CI does not fit two cores (`signoff/pending`, ci-user-time;
`doc/attempts/ci-user-time-*.md`).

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
the device. The LNTA, bias and TIA sheets are written by the generator scripts beside them (`tafxc_lnta_gen.py`,
`tafxc_bias_gen.py`, `tafxc_tia_gen.py`, with `schgen.py`), so you edit a size there and rerun the script.
`spice/tafxc_core.spice` holds both LNTAs with their mixers, and `spice/tafxc_top.spice` adds the TIAs, the LO
generators, the clock block and the bias.

| Cell | Per | Function |
|---|---|---|
| tafxc_lnta | receiver | Balun LNTA. A cascoded common-gate NMOS on RFIN (150/0.2 µm) drives RF+, and a cascoded inverter common-source stage, AC-coupled from RFIN, drives RF−. Its PMOS is eight separate 22.5/0.2 µm units. The CG tail and the CS current follow IGM (200 µA) through degenerated mirrors. Slow error amplifiers hold RF+ through its PMOS load and RF− through the CS NMOS gate, the RF+ one with a mirror load and the RF− one through a CS replica of eight separate units cascoded like M14, with its amplifier's tail copied from the CS PMOS, so that both outputs sit within 13 mV of their references at every corner and within 14.5 mV in the 8 mismatch samples of the gain bench at typical (CI run of commit 39950c9). Each loop's dominant pole is set by a capacitor (the 4 pF C4 on the CS NMOS gate, the 10 pF C10 on the load's gate) behind a rppd of about 0.5 MΩ, short enough that its body capacitance adds little phase. Both outputs reach the mixer through 10 pF |
| tafxc_mixer | receiver | Eight NMOS switches of 144 µm at minimum length |
| tafxc_tia | 2 per receiver | Two-stage Miller TIA with a 1200/0.4 µm PMOS input pair, 14.7 pF of baseband capacitance from each input to VSS, Rf of 1.3 kΩ with 3.1 pF for a 40 MHz pole, a push-pull output stage, output common mode at 0.5 V from a filtered reference |
| tafxc_lo | receiver | Static divide-by-2 reset to I = 1, Q = 0, NOR gating and tapered drivers |
| tafxc_clk | shared | Clock receiver, and the reset synchroniser: the kit flip-flop `sg13g2_dfrbp_1` (`rtl/tafxc_sync.sv`) on CLKP's rise, a transistor master-slave stage that takes its Q_N on the next rise, and a latch that passes the release on CLKP's fall |
| tafxc_bias | shared | Constant-gm loop against an rppd for the LNTA currents, mirrors from IBIAS for the TIAs and error amplifiers |

The kit flip-flop resolves the asynchronous release of RST_N, and the second stage gets a whole clock period to
take it. The third stage then places RSTS_N's rise between the dividers' sensitive windows, which a release sweep
of both dividers found at 2.2 GHz (`doc/failures/tafxc_clk-release-edges.md`). Both receivers share RSTS_N, so they
leave reset on the same CK edge and in the same LO phase.

### The drawn core

`layout/tafxc_core.tcl` draws `tafxc_core` in Magic as a common centroid of the two receivers: the CG, its cascode,
the CS devices and every mixer switch are split into quarters in the order 1 2 2 1 | 2 1 1 2 with dummies at the row
ends, the eight CS PMOS units are placed whole in the same pattern, and the routing of both receivers is mirrored, so
every net of one receiver is within 0.2 fF of its twin. The device tables at the top of the script follow
`build/tafxc_lnta.spice` by hand, so you update them when the LNTA changes. `signoff/core.toml` holds its DRC, LVS and
an S11 row on the core alone.

![tafxc_core](doc/tafxc_core.png)

Every bench of `signoff/tafxc.toml` simulates the extracted core. `make extracted` has `signoff extract` write
Magic's netlist and then `tafxc/extraction.py` reduces it for simulation: the MOS fingers of each schematic device
are merged back into as many devices as the schematic has on those nets, chains of rppd segments are joined, and the
wiring capacitors under 0.1 fF are moved to VSS at both ends. The reduced netlist still matches the schematic and
keeps all of the wiring capacitance, and an AC sweep of it runs twenty times faster than of Magic's.

Note that a joined chain puts the resistor's whole body capacitance at its two ends, so the reduced netlist shows a
long rppd as a lumped resistor where the drawn one acts as an RC line. The extraction therefore writes a second
netlist, `build/extracted/tafxc_core.segments.spice`, reduced the same way with every resistor segment as drawn, and
the `stability_drawn` bench runs the loops on it. Every other bench reads the joined netlist. In the core's own match
bench at typical the joined netlist showed 2.11 pF on RFIN, the one with the segments as drawn 1.90 pF and Magic's
whole extraction 2.22 pF (scratch configurations of `signoff/core.toml` that point at each, commit 39950c9), so the
top-level s11 row reads the input match slightly better than the core alone does. Magic's whole extraction is over
the architecture's budget of 2.0 pF, and under the 2.4 pF at which S11 fails.

## Noise estimate

ngspice has no periodic noise analysis, so `tafxc/noise.py` estimates both noise figures from `.noise` with reset
held low, which keeps phase P0 on in both receivers. It runs one ngspice session per corner. Sources on the RF side
of the switches (the LNTA, bias, LO and clock cells) are itemised at the differential P0 TIA input current of each
receiver and at their sum, so that the cross term Re(H1·H2*)·S of every source follows from the three. They are
taken at f_LO + 10 MHz and at the sidebands of the odd LO harmonics that the complex output I + jQ keeps, each
weighted by 1/n², up to the 15th harmonic, and the harmonics beyond are bounded by the last one's level. The source's
term is referred to 290 K.

Sources on the baseband side (TIAs, switches and the bench's loads) are taken at 10 MHz at their own receiver's
output. In the running mixer only the differential voltage that such a source puts across its own mixer port reaches
the other receiver, on both RF sidebands of the LO, so the estimate takes the held-phase transfer of that voltage at
f_LO ± 10 MHz into the other receiver and drops the common-mode path through the held switch. A running-mixer
transient at typical (`benches/blocks/tafxc_crossing_tb.sp`, first-cut cells at commit 5f88d76, 500 MHz LO) injected
10 µA at 10 MHz into receiver 1's I TIA inputs and compared the three views of receiver 2's output:

| Injection | Held phase at 10 MHz (old estimate) | New estimate | Running mixer |
|---|---|---|---|
| common mode | 2584 µV | 0 | 7.6 µV |
| differential | 107 µV | 91 µV | 67 µV |

The estimate runs at LO frequencies of 100 MHz, 500 MHz and 1 GHz, in the matched and the high-impedance mode,
prints each figure and the worst LO, and writes the ten largest contributors to each figure into its log. The figures
are estimates, because the held phase stands in for the mixer's time variation.

ngspice works out the operating point again for each of the session's 64 analyses, and on the extracted core each
one took 3 to 4 seconds of gmin stepping. The bench therefore first finds the operating point in a short run of its
own and starts the session from its node voltages as nodesets (`operating_point` in `tafxc/noise.py`, which the
stability bench uses too), and ngspice writes each noise sweep to a raw file rather than printing 1247 densities.
At typical, run alone, the old session's matched mode took 8.7 minutes, and the whole bench now takes 2; the
stability bench went from 2.2 minutes to 0.5. Every printed figure stayed the same to the last digit (typical runs
of this change against the CI run of commit 63179e5).

## Model

`model/tafxc_model.sv` is a real-number SystemVerilog model of both receivers at complex baseband, with a complex
conversion gain, a third-order term, and noise of each receiver's own and noise common to both from seeded
generators. The model bench takes every parameter from the transistors at the same corner: the gain from the noise
estimate's held-phase transfers corrected to the running mixer, the two noise densities from the correlated and
single-receiver estimates, and the third-order term from short two-tone runs of the LNTA and of one TIA. It then
compares the model's gain with one transient of the whole circuit and computes the SFDR from a long record with the
crosscorrelator of `tafxc/xcorr.py`. `doc/model.md` gives the equations, the parameters and the mixer correction.

Note that the model puts a tone at LO + f at +f in I + jQ, where the circuit's I + jQ puts it at −f. The figures
that the bench prints do not depend on that sign.

## Logic and flow

`rtl/tafxc_sync.sv` is the synchroniser's first stage, which `flow/run.sh` takes through the kit's stock OpenROAD
flow at 2.2 GHz, with the slow and fast Liberty corners and a 5% derate (`flow/config.mk`, `flow/tafxc_sync.sdc`).
The output constraint is the setup of the transistor stage that takes Q_N one period later. `flow/figures.py` reads
the slack and the route violations from the flow's own reports.

`benches/logic/run.sh` compiles `rtl/tafxc_sync.sv` with behavioural models of the clock receiver, the later stages
and both dividers (`benches/logic/tafxc_clocking.sv`), whose delays and windows come from block runs of
`benches/blocks/tafxc_clk_tb.sp` and the dividers' release sweep at several corners. The testbench releases RST_N
at offsets across the clock period, in 1 ps steps near every edge, and checks that both receivers start on the same
CK edge in the same phase, that the phases form a 25% quadrature sequence, that nothing runs in reset, the release
latency and every capturing element's window. The reset test counts every output that is still unknown after reset.

## Benches

| Bench | Kind | Figures |
|---|---|---|
| noise | command, `python3 -m tafxc.noise` | nf_single_db, nf_corr_db, nf_corr_highz_db, gain_estimate_*_db |
| s11 | AC, RST_N low | s11_db, the worst from 0.1 to 1 GHz |
| gain | transient, 500 MHz LO, tone at +10 MHz | gain_db of each receiver's I and Q, gain_diff_db, rx_phase_deg |
| iip3 | transient, tones at +20 and +30 MHz at −40 dBm, then one tone at +10 MHz | iip3_dbm of each receiver |
| band | transient, 1 GHz LO, tone at +10 MHz | irr_db of each receiver, idd_ma |
| stability | command, `python3 -m tafxc.stability`, AC with RST_N low | pm_min_deg |
| stability_drawn | the same on the core with its resistor segments as drawn (`--core`) | pm_min_deg |
| startup | transient, supply ramp from 0 V with RST_N low and no clock | error_pct |
| model | command, `python3 -m tafxc.model`, AC, noise, two short block transients and one gain transient, then the model in Icarus | gain_error_db, sfdr_db, model_iip3_dbm |
| logic | command, `benches/logic/run.sh`, Icarus, no corners | failures, reset_unknowns |
| flow | command, `bash flow/run.sh`, the stock OpenROAD flow, no corners | setup_slack_ns, hold_slack_ns, route_violations |

Every bench that takes an operating point includes `benches/operating_point.cir`. It places nodesets on the levels
that the design fixes (each LNTA output at its reference, RFIN at 0.40 V, the TIA inputs at 0.35 V), turns off
ngspice's fallback to the end of a supply ramp, so that a DC solution that fails in gmin and source stepping stops
the bench, and prints the DC block's current, RF+ and RF− of both receivers and each CG drain's height above RFIN.
No figure is printed unless the current is under 1 µA, each LNTA output is within 20 mV of its error amplifier's
reference (RF+ of vref, RF− of vrefn) and both CG drains are at least 0.12 V above RFIN. Each
transient bench also reads its own start in a run of 2 ns and gives no figure unless every LNTA output starts within
20 mV of the DC solution, so an initial condition or a fallback that moves the start cannot pass
(`tests/test_operating_point.py` starts the gain bench 50 mV off). The noise, stability and model benches take the
same check through `operating_point` in `tafxc/noise.py`.

The transients hold RST_N low through the operating point and release it at 10 ns. The gain bench and the one-tone
part of the iip3 bench run 130 ns with a 20 ps step and measure from 30 ns, the band bench runs 190 ns with a 7 ps
step and measures from 90 ns, and the two-tone part of the iip3 bench runs 250 ns with a 10 ps step and measures
from 150 ns, each over one IF period (`doc/attempts/transient-length.md`). These benches integrate with ngspice's
trapezoidal method, which at those steps stays within 0.05 dB of a 5 ps step. The band bench pauses at 30 ns and goes on only where
P0 of both receivers has pulsed ten times since the release, so a divider held in reset costs about 2 minutes
instead of a whole run. It prints irr_db only where the
wanted tone is within 6 dB of 28 dB, P0 pulses once per LO period and the two receivers' I outputs are in phase.

The stability bench opens every loop in a copy of the netlist, the extracted core included: both loops of each TIA
(differential at the input pair's gates, common mode at the sensing transistor's gate), the two error-amplifier
loops of each LNTA and the constant-gm loop. It takes the loop gain from a voltage and a current injection at the
break, which holds whatever loads the two sides, and prints the least phase margin. The phase is unwrapped from the
lowest frequency, so a loop whose phase passes −180° above unity reads a negative margin, and a loop gain above one
with positive feedback at the lowest frequency stops the bench. A loop whose gain stays under one is reported and
has no margin. With `--core` it takes the drawn core from another netlist, and refuses one whose MOS and capacitors
differ from the signed core's or whose resistors add up to other lengths. The start-up bench ramps the supply in
1 µs, waits 300 µs and compares the constant-gm resistor voltage, the four LNTA outputs and the four TIA output
common modes with the operating point.

Block testbenches for each cell are in `benches/blocks/`.

## Open items

`signoff/pending` lists every row of the specification that is not met yet, with its best figure, and every part
that is not built yet. CI prints it on every run. Notes on design failures are in `doc/failures/`, records of the
attempts at missed rows in `doc/attempts/`, the block benches at the crossings in `doc/crossings.md`, and the review of
the plan in `doc/design_review.rst`.
