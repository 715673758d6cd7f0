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

Every figure below is from the schematic with estimated wire loads, because the drawn core is not part of this tree yet. The limits are the specification's, and the pocnpath datasheet has the project's own block rows as well. Rows with one figure run at tt alone, as the specification gives them.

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

The figures come from the CI run of commit e8b5774 on 2026-12-21 (`bash .ci/run` in a clean clone with an empty HOME, `signoff run signoff/pocnpath.toml`, verdict SIGNOFF OPEN), on the schematic with estimated wire loads. rejection_mismatch is mean minus three sigma of 20 fixed-seed samples at tt. noise_figure is an estimate from .noise with the switches held in phase 1, folding ignored, and misses its stretch limit. The model_agreement and control-logic rows have no figure yet, because the real-number model and pocnpath_ctrl are not built, and stand in signoff/pending.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_p, rf_n | in | 50 Ω differential RF port, DC-coupled, common mode set inside to vcm through 20 kΩ; drive it from a floating or AC-coupled source |
| clk_p, clk_n | in | differential clock at 2·f_lo, rail to rail |
| out_p, out_n | out | filter output, AC-coupled through 5 pF, for an inverter LNTA input |
| ibias | in | 10 µA bias current into the pin |
| en_bias, en_lo | in | bias and phase-generator enables, active high |
| cd_trim0, cd_trim1, cd_trim2 | in | static C_d trim code cd_trim[2:0], logic levels, nominal code 3 |
| vdd, vss | supply | 1.14 to 1.26 V, −20 to 85 °C |

## Getting started

You need the IHP SG13G2 PDK under PDK_ROOT (default /opt/pdk), ngspice, xschem, Magic, Netgen, KLayout, Python 3 with pip, and the sign-off command `signoff`, which the project needs and does not contain. These commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make filters` | installs the Python packages, netlists the schematics and runs the filter benches (filter400 and filter1g) at the typical corner |
| `make layout` | draws npath_core with Magic (build/layout/npath_core.gds), extracts its capacitance and writes its flat schematic |
| `make test` | installs the Python packages, netlists the schematics and runs the pytest tests of the measurement, trim and layout scripts |
| `make signoff` | runs `signoff run` on every configuration in signoff/ |

There are three configurations. signoff/pocnpath.toml holds every row of the specification and the project's block rows, on the whole filter with the extracted core. signoff/npath_core.toml signs off the drawn core alone (DRC, LVS, extraction and its rejection row). signoff/crossings.toml runs the corners that the specification's ranges allow but the sign-off corners never reach, with the production trim. The last line of each run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss stands in signoff/pending, the list of rows not met yet and of parts not built yet, which CI prints.

## Tree

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (lo_div2, lo_phase, npath_bank, gm_nauta, gm_out, bias_cgm, rail_reg) |
| spice/ | lo_gen, npath_core and the top level pocnpath, and the wire estimate of a schematic bank |
| layout/ | the Magic script that draws npath_core, and its extraction script |
| benches/ | ngspice testbenches, the LNTA load, the bench sources and the trim search |
| measure/ | tone measurement, design equations, shape fit, trim search and MIM area (Python, numpy and scipy) |
| scripts/ | datasheet tables and plots |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | datasheet, design review, block descriptions and design notes |

## CPU time

Every run that `signoff run signoff/pocnpath.toml` makes, with ngspice's own analysis time in the CI run of commit e8b5774 on 2026-12-21 (eight cores, every core busy for most of the run):

| Run | Runs | CPU each | CPU in all | Budget each |
|---|---|---|---|---|
| filter400 (filter and single-bank reference), tt, slow_cold, fast_hot | 3 | 10.1, 9.9, 10.9 min | 30.9 min | 8 min |
| filter1g, tt, slow_cold, fast_hot | 3 | 10.1, 8.4, 9.2 min | 27.7 min | 8 min |
| mismatch400, 20 samples at tt | 20 | 6.4 min on average | 129.0 min | 4.5 min |
| iip3 (two filters), tt | 1 | 17.4 min | 17.4 min | 8 min |
| block testbenches (lo_gen, lo_toggle, switch, gm_out, gm_nauta, startup, regulator at three corners, 20 samples each of gm_out and gm_nauta, noise, bank_shift) and the three reruns of the start-up fault | 66 | seconds | not timed | 2 min |
| all | | | 205.0 min and the untimed block runs | 200 min |

The block testbenches print no analysis time. They are operating points, DC sweeps, AC sweeps and short transients, each of which took a few seconds of wall time in the same run. The CI run took 2,229 s (37 minutes) of wall time on eight cores, including the build and the tests. At tt filter400 took 10.1 CPU-minutes against 17.9 in the CI run of commit 9a41ad6, a mismatch sample 6.4 against 8.8 and filter1g 10.1 against 10.6. Alone on a shared machine the same decks took about half the CPU of the 800 ns decks (design note on the filter bench CPU time), so much of the difference here is the load of a machine with every core busy. The sum still misses the 200 CPU-minute budget and the 30 minutes on eight cores, mostly through the 20 mismatch samples and iip3. The overrun stands in signoff/pending.
