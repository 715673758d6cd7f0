# Shape factor, rail and loop over the corners and crossings

The table gives g, R_th and δ = 2·g·R_th from the gm_nauta testbench and the phase margin from the regulator testbench at the three sign-off corners and at every crossing of process, passives, temperature and supply. The passives corner sets res, cap and hbt together. ss with wcs passives at −20 °C and 1.14 V is slow_cold, and ff with bcs passives at 85 °C and 1.26 V is fast_hot, so they are listed once. R_th is measured on a replica of one bank side with R_iso of 2 µm by 76 µm, as the bank is drawn.

| Corner | g (mS) | R_th (Ω) | δ | vcm (V) | vddgm (V) | phase margin (°) |
|---|---|---|---|---|---|---|
| tt | 2.25 | 368 | 1.655 | 0.312 | 0.752 | 65.7 |
| slow_cold | 1.97 | 447 | 1.761 | 0.368 | 0.868 | 65.9 |
| fast_hot | 2.42 | 353 | 1.709 | 0.252 | 0.619 | 65.4 |
| tt, typ, −20 °C, 1.2 V | 2.43 | 336 | 1.637 | 0.335 | 0.799 | 65.5 |
| tt, typ, 85 °C, 1.2 V | 2.04 | 414 | 1.692 | 0.282 | 0.686 | 65.5 |
| ss, wcs, −20 °C, 1.26 V | 2.22 | 377 | 1.672 | 0.375 | 0.882 | 65.1 |
| ss, wcs, 85 °C, 1.14 V | 1.71 | 499 | 1.707 | 0.314 | 0.756 | 65.6 |
| ss, wcs, 85 °C, 1.26 V | 1.85 | 464 | 1.715 | 0.320 | 0.769 | 65.3 |
| ss, bcs, −20 °C, 1.14 V | 2.25 | 393 | 1.767 | 0.377 | 0.884 | 68.0 |
| ss, bcs, −20 °C, 1.26 V | 2.57 | 319 | 1.640 | 0.385 | 0.902 | 66.3 |
| ss, bcs, 85 °C, 1.14 V | 2.00 | 418 | 1.670 | 0.327 | 0.782 | 67.0 |
| ss, bcs, 85 °C, 1.26 V | 2.18 | 380 | 1.658 | 0.335 | 0.797 | 66.6 |
| ff, wcs, −20 °C, 1.14 V | 2.32 | 356 | 1.655 | 0.288 | 0.699 | 64.8 |
| ff, wcs, −20 °C, 1.26 V | 2.50 | 338 | 1.689 | 0.292 | 0.708 | 64.5 |
| ff, wcs, 85 °C, 1.14 V | 1.93 | 451 | 1.744 | 0.232 | 0.580 | 63.8 |
| ff, wcs, 85 °C, 1.26 V | 2.04 | 439 | 1.790 | 0.237 | 0.589 | 63.7 |
| ff, bcs, −20 °C, 1.14 V | 2.71 | 296 | 1.601 | 0.298 | 0.719 | 65.9 |
| ff, bcs, −20 °C, 1.26 V | 2.93 | 277 | 1.620 | 0.303 | 0.730 | 65.6 |
| ff, bcs, 85 °C, 1.14 V | 2.28 | 366 | 1.672 | 0.247 | 0.608 | 65.5 |

The sign-off corners are from `signoff sim signoff/pocnpath.toml gm_nauta --corner NAME` and `signoff sim signoff/pocnpath.toml regulator --corner NAME`. The other lines come from the same two decks run by hand with ngspice, with the header that signoff writes (the kit's cornerMOSlv, cornerRES, cornerCAP and cornerHBT sections, `.temp` and `.param vdd`) changed for each crossing. Every run is on the schematic netlists of commit 8115a34, made on 2026-12-21, at the nominal bias and without mismatch.

δ spans 1.601 (ff, bcs, −20 °C, 1.14 V) to 1.790 (ff, wcs, 85 °C, 1.26 V), so it is inside 1.6 to 1.8 everywhere, with almost no margin at the low end. The mismatch sigma of δ is 0.034 at tt and 0.051 at slow_cold (20 samples each). δ still rises with R_th, because the multiplier's gm·R grows as its devices move towards weak inversion (see the design note on δ tracking).

vcm exceeds 0.38 V at ss with bcs passives, −20 °C and 1.26 V (0.385 V). The switch overdrive is larger there than at slow_cold, because the supply is 0.12 V higher. vddgm falls under the budgeted 0.7 V at every ff corner at 85 °C (0.580 to 0.619 V), at ff with wcs passives, −20 °C and 1.14 V (0.699 V) and at tt at 85 °C (0.686 V), while rail_floor (0.55 V) holds. A pmos with one eighth of the W/L in the cells and the replica (0.8 µm long and half as wide) raised vddgm to 0.714 to 0.988 V at every corner and crossing, but g fell by 27% and the ratio of the highest to the lowest δ grew from 1.124 to 1.156, wider than the 1.6 to 1.8 window allows (trial with the earlier 3 µm multiplier and 70 µm replica). The cells therefore keep the 0.2 µm pmos, and vddgm misses its budget at hot fast corners.

The filter benches were not run at the crossings. At tt they were run once on the cells of commit 8115a34 (schematic, 2026-12-21), each from the deck that `signoff sim` writes, run by hand with ngspice because the loaded machine ran past the bench's 20-minute limit, and measured with the bench's own `measure.tones` command:

| Figure | filter400 | filter1g |
|---|---|---|
| rej50_db | 39.2 | 39.2 |
| dev5_db | 0.29 | 0.45 |
| asym5_db | 0.18 | 0.40 |
| drop10_db | 10.5 | 10.4 |
| gain_db | 2.6 | 3.5 |
| improvement_db | 28.5 | |
| power_mw | | 10.4 |

ngspice reported 36.5 and 27.5 minutes of analysis time for the two decks, against 17.9 and 10.6 minutes in the CI run of the first circuit, while about fifteen other simulations shared the eight cores.
