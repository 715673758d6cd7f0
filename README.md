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

Every figure below is from the CI run of commit c2f0463 on 2026-12-21 (`bash .ci/run` in a clean clone with an empty HOME, exit 0). Every row of the whole filter runs on npath_core extracted from its drawn layout (capacitance only), with lo_gen, gm_out, bias_cgm and rail_reg from their schematics. The limits are the specification's, and the pocnpath datasheet has the project's own block rows as well. Rows with one figure run at tt alone, as the specification gives them.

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

`signoff run signoff/pocnpath.toml` ended SIGNOFF OPEN: every row above with a figure is met, and the model_agreement and control-logic rows have no figure, because the real-number model and pocnpath_ctrl are not built (signoff/pending). rejection_mismatch is mean minus three sigma of 20 fixed-seed samples at tt. noise_figure is an estimate from .noise with the switches held in phase 1, folding ignored, and misses its stretch limit.

`signoff run signoff/npath_core.toml` ended SIGNOFF PASS: DRC with MIM.gR, LVS, the extraction check, the planted layout fault, and core_rejection of 39.2, 38.9 and 36.5 dB at tt, slow_cold and fast_hot (limit 35 dB).

`signoff run signoff/crossings.toml` ended SIGNOFF OPEN. Each filter row there searches the trim code at 27 °C and 1.2 V and then runs the filter at the crossing:

| Row | Crossing | Code | Figure | Limit |
|---|---|---|---|---|
| cross_passband_400 | ss, wcs, 85 °C, 1.14 V | 0 | dev5 1.57 dB | ≤ 3 dB |
| cross_rejection_400 | ff, bcs, −20 °C, 1.26 V | 7 | rej50 36.4 dB | ≥ 35 dB |
| cross_passband_1g | ss, wcs, 85 °C, 1.14 V | 0 | dev5 1.81 dB | ≤ 3 dB |
| cross_passband_1g | ff, wcs, 85 °C, 1.14 V | 1 | dev5 1.72 dB | ≤ 3 dB |
| cross_symmetry_1g | ss, wcs, 85 °C, 1.14 V | 0 | asym5 0.47 dB | ≤ 1.5 dB |
| cross_symmetry_1g | ff, wcs, 85 °C, 1.14 V | 1 | asym5 0.78 dB | ≤ 1.5 dB |

The block rows of the crossings met their limits except three, which stand in signoff/pending: vcm of 0.385 V against 0.38 V at ss with bcs passives, −20 °C and 1.26 V, the gm_out floor leak at seven crossings (worst −41.9 dB against −50 dB), and the start-up testbench, which did not run through at ss with bcs passives, −20 °C and 1.26 V.

## Ports

The analog macro pocnpath and its controller pocnpath_ctrl are delivered together. The datasheet (doc/datasheet.md) gives their ports, the power-up sequence and the trim.

## Getting started

You need the IHP SG13G2 PDK under PDK_ROOT (default /opt/pdk), ngspice with d_cosim and Icarus Verilog (its ivlng library), xschem, Magic, Netgen, KLayout, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME (default /opt/orfs/flow), Python 3 with pip, and the sign-off command `signoff`, which the project needs and does not contain. These commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make filters` | installs the Python packages, netlists the schematics and runs the filter benches (filter400 and filter1g) at the typical corner |
| `make layout` | draws npath_core with Magic (build/layout/npath_core.gds), extracts its capacitance and writes its flat schematic |
| `make test` | installs the Python packages, netlists the schematics and runs the pytest tests of the measurement, model, control-logic and layout scripts |
| `make rtl` | lints pocnpath_ctrl with Icarus and with Yosys |
| `make ctrl-sim` | runs the self-checking testbench of pocnpath_ctrl around the filter model and the reset test |
| `make ctrl-flow` | takes pocnpath_ctrl through the stock OpenROAD flow and reports its slacks |
| `make model-parameters` | takes the model's tt parameters from block runs (model/tt_parameters.json) |
| `make model-sweeps` | sweeps the model over the tuning range, the trim ends and the LO harmonics into doc/model_sweeps.md |
| `make signoff` | runs `signoff run` on every configuration in signoff/ |

There are four configurations. signoff/pocnpath.toml holds every row of the specification and the project's block rows, on the whole filter with the extracted core, with the model bench, the control logic's testbench and flow, and the power-up testbench. signoff/npath_core.toml signs off the drawn core alone (DRC, LVS, extraction and its rejection row). signoff/npath_core_rc.toml simulates the drawn core from signoff's own extraction with wire resistance. signoff/crossings.toml runs the corners that the specification's ranges allow but the sign-off corners never reach, with the production trim. The last line of each run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss stands in signoff/pending, the list of rows not met yet and of parts not built yet, which CI prints.

## Tree

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (lo_div2, lo_phase, npath_bank, gm_nauta and its bank variants gm_nauta_up and gm_nauta_down, gm_out, bias_cgm, rail_reg) |
| spice/ | lo_gen, npath_core and the top level pocnpath, and the wire estimate of a schematic bank |
| layout/ | the Magic script that draws npath_core, its extraction script and the junction-area fix of the merged extraction |
| rtl/ | pocnpath_ctrl, the power-up sequencer (SystemVerilog) |
| flow/ | the OpenROAD flow configuration and constraints of pocnpath_ctrl |
| model/ | the real-number model of the filter (SystemVerilog) and its tt parameters |
| benches/ | ngspice testbenches, the LNTA load, the bench sources, the trim search and the model's block runs |
| measure/ | tone measurement, design equations, shape fit, trim search, MIM area, model runner and bench, power-up, control-logic bench and flow (Python) |
| scripts/ | datasheet tables and plots, the layout picture, the model parameters and sweeps |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, their cases, the control-logic testbenches and the planted faults |
| doc/ | datasheet, design review, block descriptions, model sweeps and design notes |

## CPU time

Every run that the three `signoff run` commands of CI make, with ngspice's own analysis time in the CI run of commit c2f0463 on 2026-12-21 (eight cores, every core busy for most of the run, and for its first 25 minutes one or two other simulations beside it). Runs whose decks print no analysis time are counted by their wall time, which is at least their CPU time.

| Run | Runs | CPU each | CPU in all | Budget each |
|---|---|---|---|---|
| filter400 (filter and single-bank reference), tt, slow_cold, fast_hot | 3 | 16.7, 17.2, 17.6 min | 51.5 min | 8 min |
| filter1g, tt, slow_cold, fast_hot | 3 | 13.7, 12.6, 12.7 min | 39.0 min | 8 min |
| mismatch400, 20 samples at tt | 20 | 8.2 min on average | 164.4 min | 4.5 min |
| iip3 (two filters), tt | 1 | 19.5 min | 19.5 min | 8 min |
| trim400 (search and filter), ss_wcs_hot and ff_bcs_cold | 2 | 8.5, 8.8 min | 17.3 min | 8 min |
| trim1g (search and filter), ss_wcs_hot and ff_wcs_hot | 2 | 11.8, 13.1 min | 24.9 min | 8 min |
| core400, tt, slow_cold, fast_hot | 3 | 2.8, 3.0, 3.0 min | 8.7 min | 4 min |
| block testbenches of pocnpath (lo_gen, lo_toggle, switch, gm_out, gm_nauta, startup, regulator, mim at three corners, 20 samples each of gm_out and gm_nauta, noise, bank_shift) | 66 | 0 to 32 s wall | 3.7 min wall | 2 min |
| block testbenches of the crossings (lo_gen, gm_nauta, startup, 20 samples of gm_out at seven corners) | 146 | 0 to 31 s wall | 2.8 min wall | 2 min |
| the three reruns of the start-up fault | 3 | 8 to 13 s wall | 0.5 min wall | 2 min |
| all | | | 332.2 min | 200 min |

The layout fault reruns LVS only. The CI run took 3,806 s (63 minutes) of wall time on eight cores, including the build and the tests, with the three configurations run one after another. The sum misses the 200 CPU-minute budget and the 30 minutes on eight cores, and a two-core machine would need about 170 minutes for it, over CI's 120. The 20 mismatch samples are half of it. The overrun stands in signoff/pending (cpu-budget), and the design note on the filter bench CPU time gives what was tried.

### Runs with the shorter decks

The table gives the runs of the shorter decks that were made after the CI run, each a `signoff sim` run on the extracted core on 2026-12-21 with five to nine simulations on the eight cores. CI has not run them yet.

| Run | Commit | CPU each | CI run of c2f0463 | Target each |
|---|---|---|---|---|
| mismatch400, samples 1, 2, 3 at tt (340 ns) | 1f27c79 | 4.2, 4.2, 3.5 min | 8.2 min on average | 3.5 min |
| filter400, tt, slow_cold, fast_hot (400 ns) | a9a2b7a | 8.1, 9.8, 9.8 min | 16.7, 17.2, 17.6 min | 7 min |
| filter1g, tt, slow_cold, fast_hot (400 ns) | a9a2b7a | 5.8, 6.8, 6.6 min | 13.7, 12.6, 12.7 min | 6 min |
| iip3 at tt (280 ns) | d1c6e73 | 12.4 min | 19.5 min | 8 min |
| trim400, ss_wcs_hot and ff_bcs_cold (620 ns, before the fit) | d1c6e73 | 7.8, 9.2 min | 8.5, 8.8 min | 6 min |
| trim1g, ss_wcs_hot and ff_wcs_hot (620 ns, before the fit) | d1c6e73 | 10.7, 13.5 min | 11.8, 13.1 min | 6 min |
| trim400, ff_bcs_cold (400 ns) | 221067d | 4.6 min | 8.8 min | 6 min |
| trim1g, ff_wcs_hot (400 ns) | 221067d | 7.9 min | 13.1 min | 6 min |

The 400 ns trim runs at ss_wcs_hot were not made. Read to 400 ns, the 620 ns waveforms there give every figure within 0.03 dB of the 620 ns reading, and the runs should take about 4.7 and 6.3 min.

With these runs and the two trim estimates in place of CI's, and the CI figures for every run that was not repeated, the sum would be about 180 CPU-minutes (mismatch400 at 4 min a sample), against 332 in CI and 200 allowed, before the model and power-up benches are added. The design note on the filter bench CPU time gives how the decks were shortened and what was tried.
