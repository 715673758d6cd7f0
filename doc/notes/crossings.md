# Crossings of the specification's ranges

The sign-off corners pair wcs passives with −20 °C and bcs passives with 85 °C, as the kit's slow and fast corners do, so they never reach a part whose passives and transistors, temperature or supply pull the other way. Each block's shortest testbench was therefore run once at every crossing that the ranges allow, outside CI, on the schematic of commit da7e66d (2026-12-21), through a scratch configuration that holds the block testbenches of signoff/pocnpath.toml and one corner for each crossing (`signoff sim` of each bench at every corner). The shape factor, the rail and its loop are tabulated over a finer set of crossings in the note on the bias and rail at the crossings.

| Crossing | R_sw (Ω) | overdrive (V) | δ | vcm (V) | gm_out gain (dB) | gm_out input (fF) | edge (ps) | phase margin (°) | start-up error (%) |
|---|---|---|---|---|---|---|---|---|---|
| ss, wcs, 85 °C, 1.14 V | 124.7 | 0.320 | 1.707 | 0.314 | 3.29 | 33.3 | 35.5 | 65.6 | 3.5e-6 |
| ff, bcs, −20 °C, 1.26 V | 60.3 | 0.488 | 1.620 | 0.303 | 1.51 | 63.4 | 21.2 | 65.6 | 3.3e-6 |
| ff, bcs, 85 °C, 1.14 V | 88.4 | 0.436 | 1.672 | 0.247 | 1.10 | 64.3 | 26.8 | 65.5 | 3.6e-4 |
| ss, bcs, −20 °C, 1.14 V | 128.8 | 0.260 | 1.767 | 0.377 | 6.54 | 14.3 | 32.1 | 68.0 | 1.0e-7 |
| ss, bcs, 85 °C, 1.14 V | 124.7 | 0.320 | 1.670 | 0.327 | 3.22 | 39.7 | 35.5 | 67.0 | 4.0e-6 |
| ff, wcs, −20 °C, 1.14 V | 84.9 | 0.368 | 1.655 | 0.288 | 3.25 | 50.2 | 24.3 | 64.8 | 2.5e-6 |
| ff, wcs, 85 °C, 1.14 V | 88.4 | 0.436 | 1.744 | 0.232 | 1.50 | 61.6 | 26.8 | 63.8 | 3.1e-4 |
| tt, −20 °C, 1.2 V | 82.7 | 0.373 | 1.637 | 0.335 | 3.77 | 42.2 | 25.9 | 65.5 | 1.8e-7 |
| tt, 85 °C, 1.2 V | 86.1 | 0.439 | 1.692 | 0.282 | 2.01 | 56.1 | 28.9 | 65.5 | 4.4e-5 |

The divider halved a 2.5 GHz clock at every crossing, every phase stayed below 0.011 mV while en_lo was low, and the phase gap stayed between 1.4 and 2.7% of the LO period. The gm_out floor leak was not sampled at the crossings, because its mismatch row runs at tt.

## Cases that failed

- With the first lo_gen testbench, whose phase loads were still 48 µm switches, the slowest edge was 43.7 ps at ss with 85 °C and 1.14 V against the 40 ps row. The bank's switches are now 16 µm, and the testbench loads each phase with four of them, which gives 35.5 ps there. The case is the row cross_phase_edges of signoff/crossings.toml.
- vcm reaches 0.385 V at ss with bcs passives, −20 °C and 1.26 V, above the 0.38 V of the common_mode row (note on the bias and rail at the crossings). The row exists for the switch overdrive, which is 0.33 V there because the supply is 0.12 V higher than at slow_cold. The case is the row cross_common_mode of signoff/crossings.toml and stands in signoff/pending.
- On the first circuit's schematic (commit 7255e71), dev5 was 6.15 dB at 400 MHz and 6.25 dB at 1 GHz at ss with wcs passives, 85 °C and 1.14 V, and rej50 was 32.9 dB at ff with bcs passives, −20 °C and 1.26 V. A rough scaling to the present impedance level also missed dev5 at 1 GHz at ff with wcs passives, 85 °C and 1.14 V (4.55 dB). These cases are the trimmed filter rows of signoff/crossings.toml.
