# stability, attempt 1

The stability bench on the extracted core found the LNTA's RF− loop (error amplifier into the CS NMOS gate through R7) at 43.9° at fast_cold, against 51.1° on the schematic. R7 sets the loop's dominant pole with the capacitance of the CS gate, so it was doubled to 1945.6 µm, in the schematic and in the drawn core.

| Run | Corner | Commit | pm_min_deg (loop) |
|---|---|---|---|
| signoff sim stability, schematic core (a scratch configuration without the core's layout) | fast_cold | 476c069 | 51.1° (RF− loop) |
| signoff sim signoff/tafxc.toml stability (extracted core) | fast_cold | 4bc06c0 | 43.9° (RF− loop), missed |
| same, R7 doubled, schematic core | fast_cold | 73e00a5 | 58.5° (RF− loop) |
| same, R7 doubled, extracted core | fast_cold | 73e00a5 | 46.2° (RF− loop) |

The row is met with 1.2° to spare. The extracted wiring still costs the loop 12°, which has not been traced to a net yet.
