# LNTA outputs on their references, attempt 2

Each LNTA output must sit within 20 mV of its error amplifier's reference at the operating point of every bench.
The first attempt held RF+ with a mirror load, but RF- still spread from +18.6 to −24.1 mV over the corners, and its
doubled R7 cost S11 and nf_single. This attempt finds where the RF- spread comes from and removes most of it, so that
R7 can go back to its old length.

## Design

The RF- amplifier sets the CS NMOS current through a chain of two copies: M41 copies the ean_a current of M34 into the
replica M19, and M14 copies M19. Both copies had unlike drain voltages, so their ratio moved with the corner:

| Ratio | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| M14 / M19 current | 231 | 228 | 217 | 250 |
| M41 / M34 current | 1.40 | 1.35 | 1.37 | 1.45 |
| M14 drain (V) | 0.28 | 0.20 | 0.22 | 0.37 |
| M19 drain (V) | 0.57 | 0.65 | 0.60 | 0.54 |

The M14 to M19 ratio is the larger error. M19 is a diode at its own gate voltage, while M14 sits under the cascode
M15. A cascode M44 on M19, with its gate on vcasn and the same current density as M15, puts M19 at the M14 drain
voltage. Lengthening M34, M35 and M41 to 1 µm moved RF- by less than 1 mV at typical and slow_cold, so they stay at 0.5 µm.

| Device | Main | This attempt | Why |
|---|---|---|---|
| M30 | diode on eap_b | gate on eap_a | high-gain RF+ output (attempt 1) |
| M26, M27 | 10/0.5 µm, 2 fingers | 2/1 µm, 1 finger | pair saturated with eap_b near 0.5 V (attempt 1) |
| M34, M35 | 0.67/0.13 µm | 2.58/0.5 µm | steady copy ratio (attempt 1) |
| M41 | 1.34/0.13 µm | 2.58/0.5 µm, 2 fingers | centres RF- with the cascoded replica |
| M44 | none | 1/0.13 µm, gate vcasn | M19 at the M14 drain voltage |
| R7 | 1945.6 µm | 1945.6 µm | unchanged |
| R17 | 1946 µm | 3892 µm | RF+ loop slower than the RF- loop |

The core was drawn, extracted and matched by LVS (206 devices, 114 nets, circuits match uniquely).

## Figures

Each figure comes from `signoff sim signoff/tafxc.toml BENCH --corner CORNER -j 1` on the extracted core, before
(main) and after. Receiver 2 read the same as receiver 1 in every run.

| Figure | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| RF+ from vref (mV) | −26.7 → −6.1 | −19.8 → −3.7 | −10.0 → −5.1 | +1.0 → −0.7 |
| RF- from vrefn (mV) | −43.9 → +10.0 | −16.6 → +6.4 | −27.6 → +11.1 | −67.7 → −10.2 |
| CG headroom (V) | 0.162 → 0.164 | 0.132 → 0.133 | 0.133 → 0.133 | 0.196 → 0.196 |
| RF+ loop gain (dB), margin (°) | 20.7, 88.0 → 33.7, 75.6 | 24.6, 80.9 → 39.3, 69.4 | 11.9, 103.1 → 29.8, 79.2 | 27.8, 79.2 → 46.0, 70.9 |
| RF- loop gain (dB), margin (°) | 36.5, 59.7 → 33.7, 65.6 | 36.3, 56.9 → 34.9, 58.7 | 31.0, 71.3 → 29.2, 74.3 | 41.5, 46.2 → 38.6, 50.7 |
| pm_min_deg | 59.69 → 60.85 | 56.92 → 58.73 | 61.30 → 61.30 | 46.16 → 50.67 |
| nf_corr_db | 1.755 → 1.750 | 1.554 → 1.541 | 1.698 → 1.680 | 1.569 → 1.592 |
| nf_single_db | 7.008 → 7.065 | 6.437 → 6.489 | 8.080 → 8.147 | 6.163 → 6.241 |
| s11_db | −10.34 → −10.26 | −10.10 → −10.03 | −9.15 → −9.08 | −10.73 → −10.66 |
| startup error_pct | 9.0e-5 → 7.8e-5 | 9.9e-5 → 9.9e-5 | 7.9e-5 → 9.1e-4 | 3.1e-4 → 3.1e-4 |
| gain_db, nominal run | 27.93 → 27.94 | not run | not run | 28.99 → 29.01 |

The DC block current was 0 µA in every run. The band and iip3 benches were not run.

## Findings

- RF- now spreads over 21 mV and stays within 11.1 mV of vrefn. fast_cold is still the low end, because its
  amplifier tail (from IEA) is about 8% above the current that the CS stage asks for there.
- nf_single is 0.05 to 0.08 dB worse at every corner. The noise bench's conversion gain estimate is 0.1 dB lower
  at typical, and the TIA shares rise by about 2%, which fits the move of both outputs to their references rather
  than any new noise source.
- Halving the RF- degeneration (R19, R20) moved fast_cold RF- by only 2.3 mV and cost 5.5 degrees of margin.
- An RF- tail from IGM would track the CS current better, but its mirror needs the source degeneration of M7, and
  ean_t sits only 0.17 V above VSS at slow_cold.
