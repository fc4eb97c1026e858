# LNTA outputs on their references, attempt 1

Each LNTA output must sit within 20 mV of its error amplifier's reference at the operating point of every bench:
RF+ of each receiver within 20 mV of vref and RF- within 20 mV of vrefn. With the diode-loaded amplifiers of the
present design they sit −68 to +1 mV off, because each amplifier's gain of about 1.6 cannot hold its output against
the DC paths R14 and R18.

## What was tried

The change below was drawn in `xschem/tafxc_lnta_gen.py` and in the device tables of `layout/tafxc_core.tcl` in a
separate clone, extracted, and matched by LVS (204 devices, 112 nets). It was not landed.

| Device | Present | Tried | Why |
|---|---|---|---|
| M30 | diode on eap_b | gate on eap_a, a mirror of M29 | high-gain RF+ output at eap_b |
| M26, M27 | 10/0.5 µm, 2 fingers | 2/1 µm, 1 finger | higher VGS, so the pair leaves triode |
| M34, M35 | 0.67/0.13 µm | 2.58/0.5 µm | copy ratio of M41 steady over the corners |
| M41 | 1.34/0.13 µm | 3.5/0.5 µm, 2 fingers | balance at the CS replica current at typical |
| R7 | 1945.6 µm | 3891.2 µm | RF- margin back above 45 degrees at fast_cold |

## Figures

`signoff sim` of the s11, stability, noise and startup benches at each corner on the extracted core, before and after.
Receiver 2 read the same as receiver 1 in every run. The slow_cold noise run of the change had not finished when the
attempt was stopped.

| Figure | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| RF+ from vref (mV) | −26.7 → −6.1 | −19.8 → −3.7 | −10.0 → −5.1 | +1.0 → −0.6 |
| RF- from vrefn (mV) | −43.9 → +5.0 | −16.6 → +13.1 | −27.6 → +18.6 | −67.7 → −24.1 |
| pm_min_deg | 59.69 → 60.85 | 56.92 → 59.98 | 61.30 → 61.30 | 46.16 → 60.76 |
| nf_corr_db | 1.755 → 1.719 | 1.554 → not run | 1.698 → 1.650 | 1.569 → 1.562 |
| nf_single_db | 7.008 → 7.223 | 6.437 → not run | 8.080 → 8.342 | 6.163 → 6.441 |
| s11_db | −10.34 → −9.86 | −10.10 → −9.64 | −9.15 → −8.72 | −10.73 → −10.28 |

The gain, band and iip3 benches were not run on the change.

## Findings

- A whole mirror in the RF- amplifier raised its loop gain by 21 dB and held RF- within 5 mV, but moved the crossover
  to about 25 MHz with the phase through −180 degrees at +16 dB near 10 MHz, so the loop was unstable. Holding the
  old crossover would need a dominant pole about 11 times lower.
- A partial mirror (a gain of 2 or 3) with R7 at 2 to 4 times its length left the RF- margin at 28 to 38 degrees,
  from a resonance near 3 to 6 MHz that appears when both receivers' RF- loops and the RF+ loop are made faster.
  Its source was not found.
- With diode loads and M41 resized alone, RF- spreads over about 36 mV across the corners with 0.5 µm loads, and
  fast_cold sits about 30 mV below the others (its amplifier tail is 8% higher, its CS current 7% lower).
- Doubling R7 restored the RF- margin but cost about 0.45 dB of S11 and 0.2 to 0.3 dB of nf_single at every corner.
- The RF+ mirror moves eap_b to a high-impedance node, which the extraction couples to P90 of the other receiver by
  1.8 fF, so LO feedthrough into the RF+ loop needs a clocked transient.

Left to try: keep R7 and slow the RF+ loop instead (R17 or C10), and take the RF- amplifier's tail from a current that
tracks the CS current over the corners.
