# Shape factor, rail and loop over the corners and crossings

The table gives g, R_th and δ = 2·g·R_th from the gm_nauta testbench and the phase margin from the regulator testbench at the three sign-off corners and at every crossing of process, passives, temperature and supply. The passives corner sets res, cap and hbt together. ss with wcs passives at −20 °C and 1.14 V is slow_cold, and ff with bcs passives at 85 °C and 1.26 V is fast_hot, so they are listed once.

| Corner | g (mS) | R_th (Ω) | δ | vcm (V) | vddgm (V) | phase margin (°) |
|---|---|---|---|---|---|---|
| tt | 2.37 | 349 | 1.652 | 0.316 | 0.760 | 66.1 |
| slow_cold | 2.02 | 428 | 1.725 | 0.370 | 0.871 | 66.1 |
| fast_hot | 2.58 | 333 | 1.718 | 0.259 | 0.631 | 66.0 |
| tt, typ, −20 °C, 1.2 V | 2.55 | 320 | 1.629 | 0.338 | 0.805 | 65.8 |
| tt, typ, 85 °C, 1.2 V | 2.17 | 390 | 1.694 | 0.287 | 0.696 | 66.0 |
| ss, wcs, −20 °C, 1.26 V | 2.31 | 358 | 1.657 | 0.378 | 0.888 | 65.5 |
| ss, wcs, 85 °C, 1.14 V | 1.79 | 472 | 1.695 | 0.317 | 0.764 | 66.0 |
| ss, wcs, 85 °C, 1.26 V | 1.96 | 437 | 1.712 | 0.325 | 0.778 | 65.8 |
| ss, bcs, −20 °C, 1.14 V | 2.26 | 379 | 1.716 | 0.377 | 0.885 | 68.2 |
| ss, bcs, −20 °C, 1.26 V | 2.66 | 305 | 1.619 | 0.388 | 0.906 | 66.6 |
| ss, bcs, 85 °C, 1.14 V | 2.07 | 399 | 1.648 | 0.330 | 0.788 | 67.4 |
| ss, bcs, 85 °C, 1.26 V | 2.29 | 360 | 1.650 | 0.340 | 0.806 | 67.0 |
| ff, wcs, −20 °C, 1.14 V | 2.46 | 337 | 1.656 | 0.291 | 0.706 | 65.2 |
| ff, wcs, −20 °C, 1.26 V | 2.66 | 319 | 1.694 | 0.297 | 0.717 | 64.9 |
| ff, wcs, 85 °C, 1.14 V | 2.06 | 424 | 1.749 | 0.238 | 0.591 | 64.5 |
| ff, wcs, 85 °C, 1.26 V | 2.19 | 412 | 1.799 | 0.243 | 0.601 | 64.4 |
| ff, bcs, −20 °C, 1.14 V | 2.84 | 281 | 1.600 | 0.301 | 0.726 | 66.3 |
| ff, bcs, −20 °C, 1.26 V | 3.10 | 262 | 1.625 | 0.308 | 0.739 | 66.1 |
| ff, bcs, 85 °C, 1.14 V | 2.42 | 346 | 1.676 | 0.253 | 0.619 | 66.1 |

The sign-off corners are from `signoff sim signoff/pocnpath.toml gm_nauta --corner NAME` and `signoff sim signoff/pocnpath.toml regulator --corner NAME`. The other lines come from the same two decks run by hand with ngspice, with the header that signoff writes (the kit's cornerMOSlv, cornerRES, cornerCAP and cornerHBT sections, `.temp` and `.param vdd`) changed for each crossing. Every run is on the schematic netlists of commit cca0d98, made on 2026-12-21, at the nominal bias and without mismatch.

δ spans 1.600 (ff, bcs, −20 °C, 1.14 V) to 1.799 (ff, wcs, 85 °C, 1.26 V), so it is inside 1.6 to 1.8 everywhere, with no margin at those two crossings. The mismatch sigma of δ is 0.033 at tt (20 samples). δ still rises with R_th, because the multiplier's gm·R grows as its devices move towards weak inversion (see the design note on δ tracking).

vcm exceeds 0.38 V at ss with bcs passives, −20 °C and 1.26 V (0.388 V). The switch overdrive is larger there than at slow_cold, because the supply is 0.12 V higher. vddgm falls under the budgeted 0.7 V at every ff corner at 85 °C (0.591 to 0.632 V) and at tt at 85 °C (0.696 V), while rail_floor (0.55 V) holds. A pmos with one eighth of the W/L in the cells and the replica (0.8 µm long and half as wide) raised vddgm to 0.714 to 0.988 V at every corner and crossing, but g fell by 27% and the ratio of the highest to the lowest δ grew from 1.124 to 1.156, wider than the 1.6 to 1.8 window allows. The cells therefore keep the 0.2 µm pmos, and vddgm misses its budget at hot fast corners.

The filter benches were not run at the crossings.
