# Crossings of the specification's ranges

The sign-off corners pair wcs passives with −20 °C and bcs passives with 85 °C, as the kit's slow and fast corners do, so they never reach a part whose passives and transistors, temperature or supply pull the other way. Each block's shortest testbench was therefore run once at every crossing that the ranges allow, outside CI, on the schematic of commit ea09411 (2026-12-21, C_d from bank_shift at commit c2f0463 with the units of 29.2 µm), through a scratch configuration that holds the block testbenches of signoff/pocnpath.toml and one corner for each crossing (`signoff sim` of each bench at every corner). The gm_out floor leak is the mean plus three sigma of 20 mismatch samples at each crossing.

| Crossing | R_sw (Ω) | overdrive (V) | δ | vcm (V) | C_d (pF) | gm_out gain (dB) | gm_out input (fF) | floor leak (dB) | edge (ps) | phase margin (°) | start-up error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, wcs, 85 °C, 1.14 V | 124.7 | 0.320 | 1.707 | 0.314 | 42.4 | 3.29 | 33.3 | −41.9 | 35.5 | 65.6 | 3.5e-6 |
| ff, bcs, −20 °C, 1.26 V | 60.3 | 0.488 | 1.620 | 0.303 | 34.7 | 1.51 | 63.4 | −48.5 | 21.2 | 65.6 | 3.3e-6 |
| ff, bcs, 85 °C, 1.14 V | 88.4 | 0.436 | 1.672 | 0.247 | 34.8 | 1.10 | 64.3 | −45.7 | 26.8 | 65.5 | 3.6e-4 |
| ss, bcs, −20 °C, 1.14 V | 128.8 | 0.260 | 1.767 | 0.377 | 34.7 | 6.54 | 14.3 | −51.0 | 32.1 | 68.0 | 6.4e-8 |
| ss, bcs, 85 °C, 1.14 V | 124.7 | 0.320 | 1.671 | 0.327 | 34.8 | 3.22 | 39.7 | −45.7 | 35.5 | 67.0 | 4.1e-6 |
| ff, wcs, −20 °C, 1.14 V | 84.9 | 0.368 | 1.655 | 0.288 | 42.4 | 3.25 | 50.2 | −49.7 | 24.3 | 64.8 | 2.5e-6 |
| ff, wcs, 85 °C, 1.14 V | 88.4 | 0.436 | 1.745 | 0.232 | 42.4 | 1.50 | 61.6 | −45.6 | 26.8 | 63.8 | 3.1e-4 |
| tt, −20 °C, 1.2 V | 82.7 | 0.373 | 1.637 | 0.335 | 38.6 | 3.77 | 42.2 | −52.1 | 25.9 | 65.5 | 1.8e-7 |
| tt, 85 °C, 1.2 V | 86.1 | 0.439 | 1.692 | 0.282 | 38.6 | 2.01 | 56.1 | −47.9 | 28.9 | 65.5 | 4.5e-5 |
| ss, bcs, −20 °C, 1.26 V | 77.9 | 0.380 | 1.640 | 0.385 | 34.7 | 4.32 | 35.0 | −52.3 | 27.0 | 66.3 | did not run |

The divider halved a 2.5 GHz clock at every crossing, every phase stayed below 0.011 mV while en_lo was low, and the phase gap stayed between 1.2 and 2.7% of the LO period. The shift of one bank matched g/(4π·C_d) within 1% at every crossing (bank_shift).

## Cases that failed

- With the first lo_gen testbench, whose phase loads were still 48 µm switches, the slowest edge was 43.7 ps at ss with 85 °C and 1.14 V against the 40 ps row. The bank's switches are now 16 µm, and the testbench loads each phase with four of them, which gives 35.5 ps there. The case is the row cross_phase_edges of signoff/crossings.toml.
- vcm reaches 0.385 V at ss with bcs passives, −20 °C and 1.26 V, above the 0.38 V of the common_mode row (note on the bias and rail at the crossings). The row exists for the switch overdrive, which is 0.38 V there because the supply is 0.12 V higher than at slow_cold. The case is the row cross_common_mode of signoff/crossings.toml and stands in signoff/pending.
- The gm_out floor leak misses its −50 dB at seven of the ten crossings, by up to 8.1 dB at ss with wcs passives, 85 °C and 1.14 V. The leak is the gain mismatch of gm_out's tailed pairs, and at tt it meets its row with little margin. The cases are the row cross_floor_leak of signoff/crossings.toml and stand in signoff/pending.
- The start-up testbench did not run through at ss with bcs passives, −20 °C and 1.26 V. ngspice stopped 30 ns into the 100 ns enable step with a time step too small at the supply node of the enable case, also with a 1 µs maximum step and with itl4 raised to 100. A scratch copy of the same run with a 1 µs enable edge settled, with a worst error of 7e-8 %. The cause was not found. The case is the row cross_startup of signoff/crossings.toml and stands in signoff/pending.
- On the first circuit's schematic (commit 7255e71), dev5 was 6.15 dB at 400 MHz and 6.25 dB at 1 GHz at ss with wcs passives, 85 °C and 1.14 V, and rej50 was 32.9 dB at ff with bcs passives, −20 °C and 1.26 V. A rough scaling to the present impedance level also missed dev5 at 1 GHz at ff with wcs passives, 85 °C and 1.14 V (4.55 dB). These cases are the trimmed filter rows of signoff/crossings.toml.

## The whole filter at the crossings

The rows of signoff/crossings.toml choose each part's code at 27 °C and 1.2 V (held-phase pole nearest 5.49 MHz) and run the filter at the crossing's own temperature and supply. CI run of commit c2f0463 on 2026-12-21, extracted core:

| Row | Crossing | Code | dev5 | rej50 | asym5 |
|---|---|---|---|---|---|
| trim400 | ss, wcs, 85 °C, 1.14 V | 0 | 1.57 dB | 40.0 dB | 0.10 dB |
| trim400 | ff, bcs, −20 °C, 1.26 V | 7 | 0.42 dB | 36.4 dB | 0.12 dB |
| trim1g | ss, wcs, 85 °C, 1.14 V | 0 | 1.81 dB | 39.8 dB | 0.47 dB |
| trim1g | ff, wcs, 85 °C, 1.14 V | 1 | 1.72 dB | 40.1 dB | 0.78 dB |

Every filter row meets its limit. The ff crossing with bcs passives in the cold takes the top code, whose pole of 5.51 MHz is 0.4% over the target, so the trim range has no room left there. At ss with wcs passives at 85 °C code 0 leaves the pole at 5.51 MHz as well, the bottom end. The untrimmed sign-off corners are in the README.
