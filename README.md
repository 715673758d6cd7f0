# pocnpath

pocnpath is a tunable fourth-order N-path RF band-pass filter in IHP SG13G2, delivered as a hard IP block for the receiver of a wearable medical patch. It follows its clock from a 0.4 to a 1.0 GHz centre without retuning, and its main figure is stopband rejection.

A plain 4-path filter can't reject beyond the divider of its switch resistance against the source. pocnpath hangs two differential 4-path banks on one 50 Ω port. Cross-coupled Nauta transconductors between the I and Q capacitors move bank A up by Δ and bank B down by Δ, and an output transconductor takes the difference of the two banks' RF nodes. Far from the centre both banks show the same switch-resistance floor, which cancels in the difference, while near the centre the two second-order responses differ and leave a fourth-order band-pass.

```
 clk_p/n --> lo_gen: lo_div2 -> 4 x lo_phase (NAND non-overlap, taper) --> ph1..ph4 (all 16 switches)

                  R_iso      npath_bank A (8 switches, C_d on I and Q)    rfa_p/n
 rf_p/n --+------/\/\/-----> gm_nauta x2 cross-coupled I<->Q, shift +Δ ---------+
 (50 ohm) |                                                                     v
          |       R_iso      npath_bank B (8 switches, C_d on I and Q)    rfb_p/n  gm_out --||-- out_p/n --> LNTA
          +------/\/\/-----> gm_nauta x2 cross-coupled I<->Q, shift -Δ -----------^

 ibias, en_bias --> bias_cgm --> rail_reg (replica inverter, pass device) --> vddgm, vcm
```

## Results

Every figure below is from the schematic with estimated wire loads, because the core is not drawn yet. The limits are the specification's, and the pocnpath datasheet has the project's own block rows as well. Rows with one figure run at tt alone, as the specification gives them.

| Row | Limit | Unit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| main_typical | ≥ 35 | dB | 39.9 |  |  |
| rejection_400 | ≥ 35 | dB | 39.9 | 43.7 | 37.1 |
| improvement_400 | ≥ 15 | dB | 28.9 | 37 | 24.1 |
| rejection_mismatch | ≥ 28 | dB | 38.8 (3sigma) |  |  |
| passband_400 | ≤ 3 | dB | 0.503 | 2.05 | 0.316 |
| passband_1g | ≤ 3 | dB | 0.337 | 1.82 | 0.446 |
| edge_400 | ≥ 3 | dB | 11.3 | 15.1 | 8.34 |
| edge_1g | ≥ 3 | dB | 11.4 | 15.4 | 8.3 |
| symmetry_400 | ≤ 1.5 | dB | 0.0302 | 0.0292 | 0.0475 |
| symmetry_1g | ≤ 1.5 | dB | 0.0892 | 0.00461 | 0.126 |
| loss_400 | ≥ -10 | dB | 0.176 | 0.768 | -1.64 |
| loss_1g | ≥ -10 | dB | 1.02 | 1.2 | -1.49 |
| power_1g | ≤ 20 | mW | 15.5 |  |  |
| rail_stability | ≥ 45 | deg | 77.1 | 78.2 | 77.8 |
| rail_headroom | ≤ 1.04 | V | 0.754 | 0.875 | 0.616 |
| bias_startup | ≤ 5 | % | 9.48e-06 | 2.01e-08 | 0.00128 |
| iip3_oob (stretch) | ≥ 15 | dBm | 22 |  |  |
| noise_figure (stretch) | ≤ 10 | dB | 10.6 |  |  |

The figures come from the CI run of commit 9a41ad6 on 2026-12-20 (`signoff run signoff/pocnpath.toml` in a clean clone, verdict SIGNOFF OPEN), on the schematic with estimated wire loads. rejection_mismatch is mean minus three sigma of 20 fixed-seed samples at tt (mean 39.9 dB, sigma 0.34 dB). noise_figure is an estimate from .noise with the switches held in phase 1, folding ignored, and misses its stretch limit. The model_agreement and control-logic rows have no figure yet, because the real-number model and pocnpath_ctrl are not built, and stand in signoff/pending.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_p, rf_n | in | 50 Ω differential RF port, DC-coupled, common mode set inside to vcm through 20 kΩ; drive it from a floating or AC-coupled source |
| clk_p, clk_n | in | differential clock at 2·f_lo, rail to rail |
| out_p, out_n | out | filter output, AC-coupled through 5 pF, for an inverter LNTA input |
| ibias | in | 10 µA bias current into the pin |
| en_bias, en_lo | in | bias and phase-generator enables, active high |
| vdd, vss | supply | 1.14 to 1.26 V, −20 to 85 °C |

## Getting started

You need the IHP SG13G2 PDK under PDK_ROOT (default /opt/pdk), ngspice, xschem, Python 3 with pip, and the sign-off command `signoff`, which the project needs and does not contain. Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make filters` | installs the Python packages, netlists the schematics and runs the filter benches (filter400 and filter1g) at the typical corner |
| `make test` | installs the Python packages, netlists the schematics and runs the pytest tests of the measurement and design-equation scripts |

`make signoff` runs `signoff run signoff/pocnpath.toml`, every bench at every corner with the mismatch samples and the planted faults. The last line of its output is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss stands in signoff/pending, the list of rows not met yet and of parts not built yet, which CI prints.

## Tree

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (lo_div2, lo_phase, npath_bank, gm_nauta, gm_out, bias_cgm, rail_reg) |
| spice/ | lo_gen, npath_core and the top level pocnpath, with the wire-load estimates |
| benches/ | ngspice testbenches, the LNTA load and the bench sources |
| measure/ | tone measurement, design equations and shape fit (Python, numpy and scipy) |
| scripts/ | datasheet plot |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | datasheet, design review, block descriptions and design notes |

## CPU time

| Bench | CPU at tt | Budget |
|---|---|---|
| filter400 (filter and single-bank reference) | 17.9 min | 8 min |
| filter1g | 10.6 min | 8 min |
| mismatch400, one sample | 8.8 min | 4.5 min |
| iip3 (two filters) | 10.1 min | 8 min |
| startup | about 10 s | 2 min |
| every other bench | a few seconds | 2 min |

The times are ngspice's own analysis time at tt in the CI run of commit 9a41ad6, except the last two lines, which are timed block runs. The CI run took 274 CPU-minutes of simulation and 36 minutes on eight cores, against a budget of 200 CPU-minutes and 35 minutes. Most of it is model evaluation around the phase edges, about 115 time points a nanosecond at a 400 MHz centre. The overrun stands in signoff/pending.
