# pocnpath datasheet

pocnpath is a fourth-order N-path band-pass filter for receive centres from 0.4 to 1.0 GHz in IHP SG13G2. Its centre is half the clock frequency, so it needs no retuning over that range. Two differential 4-path banks are shifted apart by Gm-C gyrators and subtracted, so the switch-resistance floor of a plain N-path filter cancels and the stopband falls with the fourth order of the offset.

## Operation

The RF port is driven from a floating or AC-coupled 50 Ω differential source (for example a balun). Its common mode is set inside to vcm through two 20 kΩ rppd resistors, and the baseband capacitors stay DC-coupled to the port through the switches.

The clock is a rail-to-rail differential square wave at twice the centre frequency. lo_gen divides it by two into quadrature and decodes four 25% phases, which drive all sixteen switches over shared phase wires, so the eight paths of both banks see the same edges. The divider has no reset and starts from any supply ramp.

The bias pin takes 10 µA into the pin. bias_cgm is a constant-gm beta multiplier with a start-up kick, whose resistor is a scaled replica of a bank's Thevenin resistance R_th (rsil for R_iso, an on-switch replica for R_sw and an rppd part for the port's share). rail_reg regulates the transconductor rail vddgm so that a replica of the gm_nauta inverter, held at its own trip point, draws the constant-gm current. The transconductance g of the shift cells therefore follows 1/R_th, and the shape factor δ = 2·g·R_th stays between 1.62 and 1.77 over every corner and crossing. Bank B's cells have 8% more g than nominal and bank A's 8% less, which holds the composite centre on f_lo against the capacitance of the RF nodes. The same replica gives vcm.

en_bias powers the bias and the rail, and en_lo holds every phase low while it is low. Assert en_bias first and en_lo once the rail has settled (about 20 µs).

The bandwidth is set by a static 3-bit code cd_trim[2:0] (pins cd_trim0 to cd_trim2), which switches C_d units in both banks alike, from 0.80 of nominal at code 0 to 1.27 at code 7 in steps of 1/15. Code 3 is nominal. The code is a production trim: choose it once per part at 27 °C and 1.2 V, as the code whose held-phase pole of one bank lies nearest 5.49 MHz (benches/trim_search.sp predicts it from a block run), and keep it at every temperature and supply. The sign-off corners run at code 3; the crossings of process against passives run with the code that the search chose.

The output stage gm_out compares bank A with bank B on each side in tailed inverter pairs, so the floor is common mode at its inputs, and drives the LNTA input through 5 pF of cap_cmim per side.

| Port | Direction | Description |
|---|---|---|
| rf_p, rf_n | in | 50 Ω differential RF port, common mode set inside |
| clk_p, clk_n | in | clock at 2·f_lo, rail to rail |
| out_p, out_n | out | AC-coupled output into an inverter LNTA input |
| ibias | in | 10 µA into the pin |
| en_bias, en_lo | in | bias and phase enables, active high |
| cd_trim0, cd_trim1, cd_trim2 | in | static C_d trim code, logic levels, nominal code 3 |
| vdd, vss | supply | 1.14 to 1.26 V |

## Design values

The values are from the block testbenches at tt (`signoff sim signoff/pocnpath.toml` at commit f381f51 on 2026-12-21), on the schematic of each block, with the range over the three sign-off corners in parentheses. The power split comes from the same block runs.

| Quantity | Value at tt | Source |
|---|---|---|
| R_iso | 266 Ω of rsil per side (2 µm × 76 µm) | npath_bank |
| R_sw | 82.7 Ω (67.1 to 128.8 Ω over the corners) | switch testbench |
| R_th per side | 368 Ω (353 to 447 Ω) | gm_nauta testbench |
| C_d at code 3 | 38.6 pF per I or Q pair (34.8 to 42.4 pF) | bank_shift testbench |
| f_p = 1/(2π·4·R_th·C_d) | 2.80 MHz | from the two lines above |
| g per main inverter of the nominal cell | 2.25 mS (1.97 to 2.42 mS); bank A 8% less, bank B 8% more | gm_nauta testbench |
| δ = 2·g·R_th | 1.65 (1.65 to 1.76) | gm_nauta testbench |
| shift Δ = g/(4π·C_d) | 4.66 MHz, held resonance 4.68 MHz | bank_shift testbench |
| vddgm | 0.75 V (0.62 to 0.87 V) | regulator testbench |
| vcm | 0.31 V (0.25 to 0.37 V) | gm_nauta testbench |
| C_rf on each RF node | 58.8 fF of switches, 49.1 fF of gm_out input, 50 to 55 fF of wiring | switch and gm_out testbenches, the extraction |
| MIM of the whole IP | 138,850 µm², under the 160,000 µm² budget | mim testbench |
| supply power at a 1.0 GHz centre | 10.1 mW (lo_gen 6.0, gm_out 2.85, the four gm_nauta cells 1.2 counted at vdd) | filter1g in the CI run of commit c2f0463, extracted core; the split from the block testbenches (the gm_nauta cells from a block run at commit 8115a34) |

## Performance

| Row | Limit | Unit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| main_typical | ≥ 35 | dB | 38.5 |  |  |
| rejection_400 | ≥ 35 | dB | 38.5 | 38.6 | 35.8 |
| improvement_400 | ≥ 15 | dB | 27.9 | 32.2 | 23.4 |
| rejection_mismatch | ≥ 28 | dB | 37.3 (3sigma) |  |  |
| passband_400 | ≤ 3 | dB | 0.35 | 2.6 | 0.54 |
| passband_1g | ≤ 3 | dB | 0.519 | 2.43 | 0.419 |
| edge_400 | ≥ 3 | dB | 10.2 | 14.7 | 7.05 |
| edge_1g | ≥ 3 | dB | 10.1 | 14.8 | 6.81 |
| symmetry_400 | ≤ 1.5 | dB | 0.134 | 0.327 | 0.0396 |
| symmetry_1g | ≤ 1.5 | dB | 0.237 | 0.0973 | 0.216 |
| loss_400 | ≥ -10 | dB | 2.68 | 4.18 | 0.547 |
| loss_1g | ≥ -10 | dB | 3.5 | 5.21 | 0.533 |
| power_1g | ≤ 20 | mW | 10.1 |  |  |
| rail_stability | ≥ 45 | deg | 65.7 | 65.9 | 65.4 |
| rail_headroom | ≤ 1.04 | V | 0.752 | 0.868 | 0.619 |
| bias_startup | ≤ 5 | % | 2.77e-06 | 7.39e-08 | 0.000381 |
| model_agreement | ≤ 2 | dB |  |  |  |
| ctrl_bench | ≤ 0 |  |  |  |  |
| ctrl_reset | ≤ 0 |  |  |  |  |
| ctrl_setup_slow | ≥ 0 | ns |  |  |  |
| ctrl_hold_slow | ≥ 0 | ns |  |  |  |
| ctrl_setup_fast | ≥ 0 | ns |  |  |  |
| ctrl_hold_fast | ≥ 0 | ns |  |  |  |
| ctrl_route | ≤ 0 |  |  |  |  |
| iip3_oob (stretch) | ≥ 15 | dBm | 21.4 |  |  |
| noise_figure (stretch) | ≤ 10 | dB | 16 |  |  |
| gm_nauta_g | ≥ 1.9 and ≤ 2.8 | mS | 2.25 | 1.97 | 2.42 |
| gm_nauta_delta | ≥ 1.6 and ≤ 1.8 |  | 1.65 | 1.76 | 1.71 |
| gm_nauta_output | ≥ 0 | uS | 27.5 | 13.9 | 42.9 |
| gm_nauta_offset | ≤ 2 | mV | 1.1 (sigma) |  |  |
| common_mode | ≤ 0.38 | V | 0.312 | 0.368 | 0.252 |
| rail_floor | ≥ 0.55 | V | 0.752 | 0.868 | 0.619 |
| phase_edges | ≤ 40 | ps | 27.2 | 32.1 | 23.8 |
| phase_overlap | ≥ 0 | ps | 15.5 | 25.7 | 13.4 |
| phase_gap | ≤ 5 | % | 1.66 | 2.72 | 1.42 |
| phase_idle | ≤ 10 | mV | 0.00392 | 0.00289 | 0.0107 |
| divider_toggle | ≥ 1.999 and ≤ 2.001 |  | 2 | 2 | 2 |
| switch_overdrive | ≥ 0.2 | V | 0.401 | 0.26 | 0.556 |
| switch_resistance | ≤ 140 | ohm | 82.7 | 129 | 67.1 |
| switch_capacitance | ≤ 62.5 | fF | 58.8 | 57.9 | 59.9 |
| gm_out_gain | ≥ 0 | dB | 2.96 | 6.75 | 0.491 |
| gm_out_gain_1g | ≥ 0 | dB | 4.37 | 8.35 | 1.01 |
| gm_out_floor_leak | ≤ -50 | dB | -50.7 (3sigma) |  |  |
| mim_area | ≤ 160000 | um2 | 1.39e+05 | 1.39e+05 | 1.39e+05 |
| gm_out_input | ≤ 50 | fF | 49.1 |  |  |
| lnta_bias | ≥ -0.1 and ≤ 0.1 | V | -1.69e-05 | -3.81e-06 | 5.46e-05 |
| shift_equation | ≤ 10 | % | 0.393 |  |  |

All figures are from the CI run of commit c2f0463 on 2026-12-21 (`signoff run signoff/pocnpath.toml` in a clean clone). The whole-filter rows (rejection_400 to power_1g, iip3_oob, noise_figure, lnta_bias) run on npath_core extracted from its drawn layout, with lo_gen, gm_out, bias_cgm and rail_reg from their schematics. The rows below noise_figure are the project's own block rows, run on the schematic of each block, except mim_area, which sums the IP's netlists with the drawn core. Rows with one column run at tt alone: the mismatch rows (20 fixed-seed samples) and the rows that the specification gives at typical. The model and the control logic are not built, so their rows have no figure.

![Response at the typical corner](response.png)

The points are the seven grid tones of filter400 and filter1g at tt in the same CI run, on the extracted core. The lines are the averaged model of two shifted banks fitted to those points with δ and f_p free (δ 1.50 and f_p 2.98 MHz at 400 MHz, δ 1.44 and f_p 3.10 MHz at 1.0 GHz, 0.15 and 0.18 dB rms error), which shows the shape between the tones. They are a model curve, not a simulation, and the fitted δ and f_p absorb the harmonic loss and C_rf, so they differ from the design values. The plot is made by scripts/plot_response.py from the tones.dat files of those runs.

## Crossings and trim

The sign-off corners run at the nominal code. At the crossings of process against passives, temperature and supply, signoff/crossings.toml chooses each part's code at 27 °C and 1.2 V and then runs the filter at the crossing. From the same CI run, on the extracted core:

| Crossing | Code | dev5 at 400 MHz | rej50 at 400 MHz | dev5 at 1 GHz | asym5 at 1 GHz |
|---|---|---|---|---|---|
| ss, wcs, 85 °C, 1.14 V | 0 | 1.57 dB | 40.0 dB | 1.81 dB | 0.47 dB |
| ff, bcs, −20 °C, 1.26 V | 7 | 0.42 dB | 36.4 dB | not run | not run |
| ff, wcs, 85 °C, 1.14 V | 1 | not run | not run | 1.72 dB | 0.78 dB |

Each row meets the specification's limit (dev5 at most 3 dB, rej50 at least 35 dB, asym5 at most 1.5 dB). At ff with bcs passives in the cold the search takes the top code, so that crossing has no trim range left. The block testbenches at every crossing are in the design note on the crossings.

## LO leakage

Offsets on the baseband capacitors (the input offsets of the gm_nauta cells and the unequal charge injection of the switches) are commutated by the switches into a tone at f_lo on each bank's RF node. It reaches the RF port through R_iso, and the output through gm_out, where it falls in the centre tone's bin. mismatch400 reads both at f_lo before its centre tone starts, subtracts the output part from the centre tone, and prints the port part as power into the 50 Ω source (lo_leakage_dbm). The LO leakage is no row of the specification.

| LO leakage at the RF port, 400 MHz centre | Value |
|---|---|
| mean of 20 fixed-seed samples at tt | −73.6 dBm |
| sigma | 7.7 dB |
| mean + 3 sigma | −50.6 dBm |
| power average over the 20 samples | −68.7 dBm |
| worst sample (seed 12) | −61.2 dBm |

The output at f_lo lay between −24.3 and −4.7 dB below the centre tone's response over the same samples, so a receiver that needs its centre at exactly f_lo sees that tone on top of its signal. The figures are from the 20 mismatch400 samples of the CI run of commit c2f0463 on 2026-12-21, on the extracted core. Each sample is good to about 2 dB, because the offsets still ring out of the operating point in the window. The cause and a per-seed table of the first circuit are in the design note on the LO leakage at the RF port.

## Layout

![npath_core layout](layout.png)

npath_core (both banks, their C_d arrays and trim units, and the four transconductor cells) is drawn by layout/npath_core.tcl and is 600 µm × 842 µm. Its block description gives the floorplan, the matching and the wire resistance of its routes. The rest of the IP (lo_gen, gm_out, bias_cgm, rail_reg) is not drawn yet.

## Verification status

Every whole-filter figure is from npath_core extracted from its layout (capacitance only, with the junction areas per finger) and the other blocks on their schematics, in the CI run of commit c2f0463. What is not covered:
- The wire resistance of the drawn routes enters no CI run. A scratch run at slow_cold with lumped route resistances moved dev5 by −0.03 dB and rej50 by +0.2 dB.
- lo_gen, gm_out, bias_cgm and rail_reg are not drawn, so their wiring is not in any run.
- The real-number model and the control logic pocnpath_ctrl are not built, and their rows have no figure.
- At the crossings, vcm reaches 0.385 V against the 0.38 V of the common-mode row, the gm_out floor leak misses −50 dB at seven crossings (worst −41.9 dB), and the start-up testbench did not run through at ss with bcs passives, −20 °C and 1.26 V.
- The stretch row noise_figure is an estimate of 16.0 dB against 10 dB.
- The whole CI run takes 332 CPU-minutes against the budget of 200.

Each of these stands in signoff/pending, with every row not met yet.
