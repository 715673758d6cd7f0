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

Every figure below is from the CI run of commit 3032037 on 2026-12-22 (`bash .ci/run` in a clean clone with an empty HOME). Every row of the whole filter runs on npath_core extracted from its drawn layout (capacitance only), with lo_gen, gm_out, bias_cgm and rail_reg from their schematics. model_agreement compares the real-number model, with parameters from block runs at the corner, against a short transistor run of the whole filter. The control-logic rows come from Icarus and from the routed pocnpath_ctrl in OpenSTA; they simulate no corner, so signoff prints the same figure at each. The limits are the specification's, and the datasheet (doc/datasheet.md) has the project's own rows as well. Rows with one figure run at tt alone, as the specification gives them.

| Row | Limit | Unit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| main_typical | ≥ 35 | dB | 38.2 |  |  |
| rejection_400 | ≥ 35 | dB | 38.2 | 38.7 | 35.5 |
| improvement_400 | ≥ 15 | dB | 27.4 | 32.1 | 23 |
| rejection_mismatch | ≥ 28 | dB | 37 (3sigma) |  |  |
| passband_400 | ≤ 3 | dB | 0.174 | 2.27 | 0.641 |
| passband_1g | ≤ 3 | dB | 0.355 | 2.1 | 0.503 |
| edge_400 | ≥ 3 | dB | 9.81 | 14.2 | 6.67 |
| edge_1g | ≥ 3 | dB | 9.76 | 14.3 | 6.46 |
| symmetry_400 | ≤ 1.5 | dB | 0.144 | 0.341 | 0.0369 |
| symmetry_1g | ≤ 1.5 | dB | 0.205 | 0.112 | 0.185 |
| loss_400 | ≥ -10 | dB | 2.66 | 4.32 | 0.476 |
| loss_1g | ≥ -10 | dB | 3.51 | 5.36 | 0.469 |
| power_1g | ≤ 20 | mW | 10.1 |  |  |
| rail_stability | ≥ 45 | deg | 66 | 66 | 65.5 |
| rail_headroom | ≤ 1.04 | V | 0.742 | 0.859 | 0.607 |
| bias_startup | ≤ 5 | % | 2.76e-06 | 1.44e-07 | 0.00039 |
| model_agreement | ≤ 2 | dB | 0.272 | 1.63 | 0.0432 |
| ctrl_bench | ≤ 0 |  | 0 | 0 | 0 |
| ctrl_reset | ≤ 0 |  | 0 | 0 | 0 |
| ctrl_setup_slow | ≥ 0 | ns | 14.9 | 14.9 | 14.9 |
| ctrl_hold_slow | ≥ 0 | ns | 0.427 | 0.427 | 0.427 |
| ctrl_setup_fast | ≥ 0 | ns | 15.4 | 15.4 | 15.4 |
| ctrl_hold_fast | ≥ 0 | ns | 0.148 | 0.148 | 0.148 |
| ctrl_route | ≤ 0 |  | 0 | 0 | 0 |
| iip3_oob (stretch) | ≥ 15 | dBm | 22.2 |  |  |
| noise_figure (stretch) | ≤ 10 | dB | 15.9 |  |  |

`signoff run signoff/pocnpath.toml` ended SIGNOFF PASS: every row is met, with the three planted faults caught (the start-up kick, a slipped width in bank B's shift cell that the model's rows catch, and a rail wait reloaded with the filter count in pocnpath_ctrl). rejection_mismatch is mean minus three sigma of 20 fixed-seed samples at tt. The stretch row noise_figure is an estimate from .noise with the switches held in phase 1, folding ignored, and misses its limit (15.9 dB against 10 dB); stretch rows gate nothing.

`signoff run signoff/npath_core.toml` ended SIGNOFF PASS: DRC with MIM.gR, LVS, the extraction check, the planted layout fault, and core_rejection of 38.8, 39.0 and 36.1 dB at tt, slow_cold and fast_hot (limit 35 dB). `signoff run signoff/npath_core_rc.toml` ended SIGNOFF PASS, with the floor left after the subtraction on signoff's RC extraction at −54.2, −61.2 and −52.7 dB (row core_floor_leak, at most −45 dB).

`signoff run signoff/crossings.toml` ended SIGNOFF OPEN. Every trimmed filter row at the crossings is met (the datasheet gives them), and so are vcm, δ, the phase edges and the start-up there. The gm_out floor leak misses −50 dB at seven crossings, worst −41.9 dB, and stands in signoff/pending as out of reach after three recorded attempts.

The whole CI run took 844 s (14 minutes) of wall time on eight cores, within the plan's 30, and its runs summed to 74.3 CPU-minutes, within the budget of 200 (66.6 minutes of ngspice analysis time, and 7.7 minutes of wall time for the runs that print no analysis time). The host was far less loaded than in the CI runs before it, whose nearly equal decks took 178.8 and 214.2 CPU-minutes; the CPU time section below gives the spread. The design note on the filter bench CPU time gives how the decks were shortened.

## Ports

The analog macro pocnpath and its controller pocnpath_ctrl are delivered together. The datasheet (doc/datasheet.md) gives their ports, the power-up sequence and the trim.

## Getting started

You need the IHP SG13G2 PDK under PDK_ROOT (default /opt/pdk), ngspice with d_cosim and Icarus Verilog (its ivlng library), xschem, Magic, Netgen, KLayout, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME (default /opt/orfs/flow), Python 3 with pip, and the sign-off command `signoff`, which the project needs and does not contain. These commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make filters` | installs the Python packages, netlists the schematics and runs the filter benches (filter400 and filter1g) at the typical corner |
| `make layout` | draws npath_core, lo_gen, gm_out and bias_rail with Magic (build/layout/NAME.gds), extracts their capacitance and writes their flat schematics |
| `make test` | installs the Python packages, netlists the schematics and runs the pytest tests of the measurement, model, control-logic and layout scripts |
| `make rtl` | lints pocnpath_ctrl with Icarus and with Yosys |
| `make ctrl-sim` | runs the self-checking testbench of pocnpath_ctrl around the filter model and the reset test |
| `make ctrl-flow` | takes pocnpath_ctrl through the stock OpenROAD flow and reports its slacks |
| `make crossings` | runs the block testbenches at every crossing of the specification's ranges (scripts/crossing_blocks.toml) into build/crossings.log |
| `make model-parameters` | takes the model's tt parameters from block runs (model/tt_parameters.json) |
| `make model-sweeps` | sweeps the model over the tuning range, the trim ends and the LO harmonics into doc/model_sweeps.md |
| `make signoff` | runs `signoff run` on every configuration in signoff/ |

There are seven configurations. signoff/pocnpath.toml holds every row of the specification and the project's block rows, on the whole filter with its four drawn blocks extracted, with the model bench, the control logic's testbench and flow, the power-up and the standby testbenches. signoff/npath_core.toml signs off the drawn core alone (DRC, LVS, extraction and its rejection row), and signoff/lo_gen.toml, signoff/gm_out.toml and signoff/bias_rail.toml do the same for the other drawn blocks, each with its own rows. signoff/npath_core_rc.toml simulates the drawn core from signoff's own extraction with wire resistance. signoff/crossings.toml runs the corners that the specification's ranges allow but the sign-off corners never reach, with the production trim. The last line of each run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss stands in signoff/pending, the list of rows not met yet and of parts not built yet, which CI prints.

## Tree

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (lo_div2, lo_phase, npath_bank, gm_nauta and its bank variants gm_nauta_up and gm_nauta_down, gm_out, bias_cgm, rail_reg) |
| spice/ | lo_gen, npath_core, bias_rail and the top level pocnpath, and the wire estimate of a schematic bank |
| layout/ | the Magic scripts that draw npath_core, lo_gen, gm_out and bias_rail with their shared drawing helpers, the extraction script, the junction-area fix of the merged extraction and the reader of the blocks' route reports |
| rtl/ | pocnpath_ctrl, the power-up sequencer (SystemVerilog) |
| flow/ | the OpenROAD flow configuration and constraints of pocnpath_ctrl |
| model/ | the real-number model of the filter (SystemVerilog) and its tt parameters |
| benches/ | ngspice testbenches, the LNTA load, the bench sources, the trim search and the model's block runs |
| measure/ | tone measurement, design equations, shape fit, trim search, MIM area, model runner and bench, power-up, control-logic bench and flow (Python) |
| scripts/ | datasheet tables and plots, the layout pictures, the model parameters and sweeps, and the configuration of the block testbenches at the crossings |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, their cases, the control-logic testbenches and the planted faults |
| doc/ | datasheet, design review, block descriptions, model sweeps and design notes |

## CPU time

Every run that the four `signoff run` commands of CI made in the CI run of commit 3032037 (eight cores, every core busy for most of the run), with ngspice's own analysis time, and beside it the same runs in the CI runs of commits 65377e7 and 8253344. Runs whose decks print no analysis time are counted by their wall time, which is at least their CPU time. The fault reruns are included. The decks of 3032037 are those of 65377e7 except mismatch400 and iip3, which are shorter (280 ns instead of 340 ns, and 240 ns instead of 280 ns); 65377e7 and 8253344 ran the same decks.

| Run | Runs | CPU, 3032037 | CPU, 65377e7 | CPU, 8253344 |
|---|---|---|---|---|
| mismatch400, 20 samples at tt | 20 | 22.7 min | 77.6 min | 59.5 min |
| filter400 (filter and single-bank reference), tt, slow_cold, fast_hot | 3 | 10.7 min | 29.6 min | 23.0 min |
| filter1g, tt, slow_cold, fast_hot | 3 | 7.8 min | 23.1 min | 19.6 min |
| trim1g and trim400 (search and filter) at their crossings | 4 | 7.9 min | 21.0 min | 18.9 min |
| powerup (whole filter under pocnpath_ctrl), tt, slow_cold, fast_hot | 3 | 7.7 min | 20.9 min | 20.4 min |
| model (block runs, transistor run, model), tt, slow_cold, fast_hot | 3 | 4.2 min | 13.1 min | 10.4 min |
| iip3 (two filters), tt | 1 | 3.5 min | 10.4 min | 10.6 min |
| core400, tt, slow_cold, fast_hot | 3 | 2.1 min | 4.5 min | 4.0 min |
| ctrl_flow (the OpenROAD flow, which signoff runs at each corner), wall time | 3 | 2.6 min | 6.6 min | 5.3 min |
| every block testbench, model_response, ctrl_sim, core_floor, the fault reruns, DRC, LVS and extraction, wall time | | 5.1 min | 7.4 min | 7.2 min |
| all | | 74.3 min | 214.2 min | 178.8 min |

The budget is 200 CPU-minutes, and the run of 3032037 kept it with a wide margin. The same filter400 decks took 10.7, 29.6 and 23.0 CPU-minutes in the three runs, so the host's load moved each run's CPU by up to a factor of 2.8 between runs of the same decks on the same eight-core machine. The shorter mismatch400 and iip3 decks take 15 to 16% less CPU than the decks before them on the same host (design note on the filter bench CPU time); at the load of the run of 65377e7, the decks of 3032037 would have summed to about 201 CPU-minutes, so on a host that loaded the budget is only just met or missed. The run of 3032037 took 844 s (14 minutes) of wall time including the build and the tests, that of 65377e7 2,474 s (41 minutes) and that of 8253344 2,164 s (36 minutes), against the plan's 30 minutes on eight cores. A two-core machine needs about 40 minutes for the CPU-minutes of 3032037 and about 100 for those of 65377e7. In the run of 3032037 a power-up run took 2.5 to 2.6 CPU-minutes, above the plan's cap of 2 for the runs it does not name; every other run kept its cap there, the trim rows' filter runs counted as filter runs.
