# pocnpath datasheet

pocnpath is a fourth-order N-path band-pass filter for receive centres from 0.4 to 1.0 GHz in IHP SG13G2. Its centre is half the clock frequency, so it needs no retuning over that range. Two differential 4-path banks are shifted apart by Gm-C gyrators and subtracted, so the switch-resistance floor of a plain N-path filter cancels and the stopband falls with the fourth order of the offset.

## Operation

The RF port is driven from a floating or AC-coupled 50 Ω differential source (for example a balun). Its common mode is set inside to vcm through two 20 kΩ rppd resistors, and the baseband capacitors stay DC-coupled to the port through the switches.

The clock is a rail-to-rail differential square wave at twice the centre frequency. lo_gen divides it by two into quadrature and decodes four 25% phases, which drive all sixteen switches over shared phase wires, so the eight paths of both banks see the same edges. The divider has no reset and starts from any supply ramp.

The bias pin takes 10 µA into the pin. bias_cgm is a constant-gm beta multiplier on rsil with a start-up kick. rail_reg regulates the transconductor rail vddgm so that a replica of the gm_nauta inverter, held at its own trip point, draws the constant-gm current. The transconductance g of the shift cells therefore follows the rsil resistors that also make up most of each bank's source resistance, and the shape factor δ = 2·g·R_th tracks over process and temperature. The same replica gives vcm.

en_bias powers the bias and the rail, and en_lo holds every phase low while it is low. Assert en_bias first and en_lo once the rail has settled (about 20 µs).

The output stage gm_out compares bank A with bank B on each side in tailed inverter pairs, so the floor is common mode at its inputs, and drives the LNTA input through 5 pF of cap_cmim per side.

| Port | Direction | Description |
|---|---|---|
| rf_p, rf_n | in | 50 Ω differential RF port, common mode set inside |
| clk_p, clk_n | in | clock at 2·f_lo, rail to rail |
| out_p, out_n | out | AC-coupled output into an inverter LNTA input |
| ibias | in | 10 µA into the pin |
| en_bias, en_lo | in | bias and phase enables, active high |
| vdd, vss | supply | 1.14 to 1.26 V |

## Design values

The values are from the block benches at tt in the CI run of commit 9a41ad6, on the schematic, with the range over the three sign-off corners in parentheses. The power split comes from block runs of lo_gen, gm_out and the transconductor rail at tt on the schematic (`signoff sim` of their benches), and the fitted δ and f_p from the averaged model fitted to the CI run's tones.

| Quantity | Value at tt | Source |
|---|---|---|
| R_iso | 49 Ω of rsil per side | npath_bank |
| R_sw | 20.7 Ω (16.8 to 32.2 Ω over the corners) | switch bench |
| C_d | 169 pF per I or Q pair | bank_shift bench |
| g per main gm_nauta inverter | 9.1 mS (8.3 to 9.5 mS over the corners) | gm_nauta bench |
| shift Δ = g/(4π·C_d) | 4.29 MHz, held resonance 4.31 MHz | bank_shift bench |
| vddgm | 0.75 V (0.62 to 0.87 V) | regulator bench |
| vcm | 0.31 V (0.25 to 0.37 V) | gm_nauta bench |
| δ and f_p fitted to the 1.0 GHz tones | 1.68 and 2.53 MHz | filter1g at tt, averaged model fitted |
| supply power at a 1.0 GHz centre | 15.5 mW (lo_gen 6.8, gm_out 2.9, gm_nauta cells 5.0 counted at vdd, bias and rail 0.3) | filter1g, and the block benches for the split |

## Performance

| Row | Limit | Unit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| main_typical | ≥ 35 | dB | 39.9 |  |  |
| rejection_400 | ≥ 35 | dB | 39.9 | 43.6 | 37.1 |
| improvement_400 | ≥ 15 | dB | 29 | 37 | 24.2 |
| rejection_mismatch | ≥ 28 | dB | 38.8 (3sigma) |  |  |
| passband_400 | ≤ 3 | dB | 0.505 | 1.87 | 0.314 |
| passband_1g | ≤ 3 | dB | 0.367 | 1.52 | 0.435 |
| edge_400 | ≥ 3 | dB | 11.3 | 15.1 | 8.34 |
| edge_1g | ≥ 3 | dB | 11.4 | 15.5 | 8.29 |
| symmetry_400 | ≤ 1.5 | dB | 0.0269 | 0.0313 | 0.0547 |
| symmetry_1g | ≤ 1.5 | dB | 0.0909 | 0.00504 | 0.142 |
| loss_400 | ≥ -10 | dB | 0.171 | 0.694 | -1.66 |
| loss_1g | ≥ -10 | dB | 1.06 | 0.834 | -1.48 |
| power_1g | ≤ 20 | mW | 15.5 |  |  |
| rail_stability | ≥ 45 | deg | 77.1 | 78.2 | 77.8 |
| rail_headroom | ≤ 1.04 | V | 0.754 | 0.875 | 0.616 |
| bias_startup | ≤ 5 | % | 9.48e-06 | 2.01e-08 | 0.00128 |
| iip3_oob (stretch) | ≥ 15 | dBm | 22 |  |  |
| noise_figure (stretch) | ≤ 10 | dB | 10.2 |  |  |
| gm_nauta_g | ≥ 8 and ≤ 10.5 | mS | 9.07 | 8.33 | 9.54 |
| gm_nauta_output | ≥ 0 | uS | 96.3 | 43.4 | 164 |
| gm_nauta_offset | ≤ 2 | mV | 0.708 (sigma) |  |  |
| common_mode | ≤ 0.38 | V | 0.313 | 0.372 | 0.251 |
| rail_floor | ≥ 0.55 | V | 0.754 | 0.875 | 0.616 |
| phase_edges | ≤ 40 | ps | 33.8 | 39.6 | 29.5 |
| phase_overlap | ≥ 0 | ps | 15.8 | 28 | 12.3 |
| phase_gap | ≤ 5 | % | 1.68 | 2.95 | 1.31 |
| phase_idle | ≤ 10 | mV | 0.00369 | 0.00271 | 0.0104 |
| divider_toggle | ≥ 1.999 and ≤ 2.001 |  | 2 | 2 | 2 |
| switch_overdrive | ≥ 0.2 | V | 0.401 | 0.26 | 0.556 |
| switch_resistance | ≤ 35 | ohm | 20.7 | 32.2 | 16.8 |
| switch_capacitance | ≤ 250 | fF | 226 | 222 | 230 |
| gm_out_gain | ≥ 0 | dB | 2.91 | 6.64 | 0.458 |
| gm_out_gain_1g | ≥ 0 | dB | 4.31 | 8.26 | 0.981 |
| gm_out_floor_leak | ≤ -50 | dB | -50.4 (3sigma) |  |  |
| lnta_bias | ≥ -0.1 and ≤ 0.1 | V | -2.91e-06 | -2.92e-06 | 0.000107 |
| shift_equation | ≤ 10 | % | 0.32 |  |  |

All figures are from the CI run of commit e8b5774 on 2026-12-21 (`signoff run signoff/pocnpath.toml` in a clean clone), on the schematic with estimated wire loads. Rows below noise_figure are the project's own block rows. Rows with one column run at tt alone: the mismatch rows (20 fixed-seed samples) and the rows that the specification gives at typical. The figures of the model and of the control logic do not exist yet.

![Response at the typical corner](response.png)

The points are the seven grid tones of filter400 and filter1g at tt in the same CI run, on the schematic. The lines are the averaged model of two shifted banks fitted to those points with δ and f_p free (δ 1.61 and f_p 2.64 MHz at 400 MHz, δ 1.68 and f_p 2.53 MHz at 1.0 GHz, 0.06 dB rms error), which shows the shape between the tones. They are a model curve, not a simulation. The plot is made by scripts/plot_response.py from the tones.dat files of those runs.

## LO leakage

Offsets on the baseband capacitors (the input offsets of the gm_nauta cells and the unequal charge injection of the switches) are commutated by the switches into a tone at f_lo on each bank's RF node. It reaches the RF port through R_iso, and the output through gm_out, where it falls in the centre tone's bin. mismatch400 reads both at f_lo before its centre tone starts, subtracts the output part from the centre tone, and prints the port part as power into the 50 Ω source (lo_leakage_dbm). Without mismatch the leakage is negligible, so it comes from mismatch alone (design note on the LO leakage at the RF port).

| LO leakage at the RF port, 400 MHz centre | Value |
|---|---|
| mean of 20 fixed-seed samples at tt | −66.3 dBm |
| sigma | 4.4 dB |
| mean + 3 sigma | −53.0 dBm |
| worst sample | −57.4 dBm |

The output at f_lo lay between −27.3 and −8.7 dB below the centre tone's response over the same samples. The figures are from the 20 mismatch400 samples of the CI run of commit e8b5774 on 2026-12-21, on the schematic. Each sample is good to about 2 dB, because the offsets still ring out of the operating point in the window.

## Verification status

The core is not drawn yet, so every figure is from the schematic with estimated wire loads on the phase wires, the RF nodes and vddgm. No extracted run exists, and the real-number model and the control logic are not built. At the crossings of process against passives and temperature the filter misses dev5 (6.15 dB at ss with wcs passives, 85 °C and 1.14 V) and rej50 (32.9 dB at ff with bcs passives, −20 °C and 1.26 V), and this tree has no bandwidth trim to mend them. The C_d of this tree needs about 450,000 µm² of MIM, more than the kit's MIM.gR allows a chip, so the core can't be drawn clean at this impedance level. Each of these stands in signoff/pending, with every row not met yet.
