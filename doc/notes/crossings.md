# Crossings of the specification's ranges

The sign-off corners pair wcs passives with −20 °C and bcs passives with 85 °C, as the kit's slow and fast corners do, so they never reach a part whose passives and transistors, temperature or supply pull the other way. Each block's shortest testbench is therefore run at every crossing that the ranges allow by `make crossings`, outside CI, through scripts/crossing_blocks.toml, which holds the block testbenches of signoff/pocnpath.toml, one corner for each crossing and the block rows, so that each run prints its verdict. lo_gen, gm_out and bias_rail run from the extraction of their drawn layouts, the other blocks from their schematics. The table is from `make crossings` at commit 3ee14f3 on 2026-12-22. The gm_out floor leak is the mean plus three sigma of 20 mismatch samples at each crossing, taken in dB.

| Crossing | R_sw (Ω) | overdrive (V) | δ | vcm (V) | C_d (pF) | gm_out gain (dB) | gm_out input (fF) | floor leak (dB) | edge (ps) | gap (%) | phase margin (°) | start-up error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, wcs, 85 °C, 1.14 V | 124.7 | 0.320 | 1.713 | 0.302 | 42.4 | 2.14 | 108.5 | -37.2 | 39.6 | 5.26 | 67.2 | 0.042 |
| ff, bcs, −20 °C, 1.26 V | 60.3 | 0.488 | 1.643 | 0.293 | 34.7 | 1.33 | 123.9 | -44.1 | 22.7 | 1.23 | 67.3 | 0.044 |
| ff, bcs, 85 °C, 1.14 V | 88.4 | 0.436 | 1.692 | 0.234 | 34.8 | 0.78 | 126.3 | -42.1 | 29.7 | 2.57 | 67.1 | 0.041 |
| ss, bcs, −20 °C, 1.14 V | 128.8 | 0.260 | 1.741 | 0.367 | 34.7 | 5.68 | 90.7 | -45.3 | 35.8 | 4.49 | 68.8 | 0.11 |
| ss, bcs, 85 °C, 1.14 V | 124.7 | 0.320 | 1.669 | 0.314 | 34.8 | 2.31 | 107.8 | -41.2 | 39.6 | 5.26 | 68.5 | 0.071 |
| ff, wcs, −20 °C, 1.14 V | 84.9 | 0.368 | 1.672 | 0.278 | 42.4 | 3.08 | 112.7 | -44.3 | 26.5 | 2.46 | 66.4 | 0.038 |
| ff, wcs, 85 °C, 1.14 V | 88.4 | 0.436 | 1.766 | 0.220 | 42.4 | 1.33 | 125.0 | -43.6 | 29.7 | 2.57 | 65.4 | 0.024 |
| tt, −20 °C, 1.2 V | 82.7 | 0.373 | 1.648 | 0.325 | 38.6 | 3.56 | 105.7 | -46.1 | 27.9 | 1.68 | 67.2 | 0.054 |
| tt, 85 °C, 1.2 V | 86.1 | 0.439 | 1.710 | 0.269 | 38.6 | 1.74 | 119.1 | -41.6 | 31.4 | 1.80 | 67.1 | 0.034 |
| ss, bcs, −20 °C, 1.26 V | 77.9 | 0.380 | 1.644 | 0.375 | 34.7 | 4.04 | 99.7 | -48.7 | 29.4 | 0.81 | 68.0 | 0.075 |

The divider halved a 2.5 GHz clock at every crossing, every phase stayed below 0.01 mV while en_lo was low, and the shift of one bank matched g/(4π·C_d) within 1% at every crossing (bank_shift). The table of the first circuit's schematics, before the blocks were drawn, is in the history of this note (commit 12c28e4).

## Cases that failed

- On the drawn blocks the gm_out floor leak misses −50 dB at all ten crossings, by up to 12.8 dB at ss with wcs passives, 85 °C and 1.14 V, where its 20 samples lie between −65.5 and −45.4 dB. On the schematic it missed at seven crossings. The row cross_floor_leak of signoff/crossings.toml holds seven of them and stands in signoff/pending.
- The gap between phases reaches 5.26% of the LO period at ss with 85 °C and 1.14 V, with either passives, against the 5% of the row phase_gap, on the drawn lo_gen with the core's load. The case is listed in signoff/pending (crossing-phase-gap).

The cases below were found on the schematics before the blocks were drawn.

- With the first lo_gen testbench, whose phase loads were still 48 µm switches, the slowest edge was 43.7 ps at ss with 85 °C and 1.14 V against the 40 ps row. The bank's switches are now 16 µm, and the testbench loads each phase with four of them, which gives 35.5 ps there. The case is the row cross_phase_edges of signoff/crossings.toml.
- vcm reaches 0.385 V at ss with bcs passives, −20 °C and 1.26 V, above the 0.38 V of the common_mode row (note on the bias and rail at the crossings). The row exists for the switch overdrive, which is 0.38 V there because the supply is 0.12 V higher than at slow_cold. The case is the row cross_common_mode of signoff/crossings.toml, which is now met (0.375 V in the CI run of commit c4df412).
- The gm_out floor leak misses its −50 dB at seven of the ten crossings, by up to 8.1 dB at ss with wcs passives, 85 °C and 1.14 V. The leak is the gain mismatch of gm_out's tailed pairs, and at tt it meets its row with little margin. The cases are the row cross_floor_leak of signoff/crossings.toml and stand in signoff/pending.
- The start-up testbench did not run through at ss with bcs passives, −20 °C and 1.26 V. ngspice stopped 30 ns into the 100 ns enable step with a time step too small at the supply node of the enable case, also with a 1 µs maximum step and with itl4 raised to 100. A scratch copy of the same run with a 1 µs enable edge settled, with a worst error of 7e-8 %. The cause was not found. The case is the row cross_startup of signoff/crossings.toml, which now runs through with its decoupled enable case (0.075% in the CI run of commit c4df412).
- On the first circuit's schematic (commit 7255e71), dev5 was 6.15 dB at 400 MHz and 6.25 dB at 1 GHz at ss with wcs passives, 85 °C and 1.14 V, and rej50 was 32.9 dB at ff with bcs passives, −20 °C and 1.26 V. A rough scaling to the present impedance level also missed dev5 at 1 GHz at ff with wcs passives, 85 °C and 1.14 V (4.55 dB). These cases are the trimmed filter rows of signoff/crossings.toml.

## The whole filter at the crossings

The rows of signoff/crossings.toml choose each part's code at 27 °C and 1.2 V (held-phase pole nearest 5.49 MHz) and run the filter at the crossing's own temperature and supply. CI run of commit c4df412 on 2026-12-22, every block extracted:

| Row | Crossing | Code | dev5 | rej50 | asym5 |
|---|---|---|---|---|---|
| trim400 | ss, wcs, 85 °C, 1.14 V | 0 | 1.48 dB | 39.6 dB | 0.18 dB |
| trim400 | ff, bcs, −20 °C, 1.26 V | 7 | 0.44 dB | 35.9 dB | 0.05 dB |
| trim1g | ss, wcs, 85 °C, 1.14 V | 0 | 1.66 dB | 39.0 dB | 0.77 dB |
| trim1g | ff, wcs, 85 °C, 1.14 V | 1 | 1.84 dB | 39.2 dB | 1.17 dB |

Every filter row meets its limit. asym5 at 1 GHz at ff with wcs passives rose from 0.78 dB on the extracted core with schematic blocks to 1.17 dB with the drawn gm_out, whose input puts about 60 fF more on each RF node. The ff crossing with bcs passives in the cold takes the top code, whose pole of 5.51 MHz is 0.4% over the target, so the trim range has no room left there. At ss with wcs passives at 85 °C code 0 leaves the pole at 5.51 MHz as well, the bottom end. The untrimmed sign-off corners are in the README.
