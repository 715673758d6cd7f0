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

Every figure below is from the CI run of commit c4df412 on 2026-12-22 (`bash .ci/run` in a clean clone with an empty HOME). Every row of the whole filter runs with each analog block simulated from the capacitance-only extraction of its drawn layout: npath_core, lo_gen, gm_out and bias_rail (bias_cgm and rail_reg in one cell). The blocks are not yet assembled into one macro, so the wires between them are not in these runs. model_agreement compares the real-number model, with parameters from block runs at the corner, against a short transistor run of the whole filter. The control-logic rows come from Icarus and from the routed pocnpath_ctrl in OpenSTA; they simulate no corner, so signoff prints the same figure at each. The limits are the specification's, and the datasheet (doc/datasheet.md) has the project's own rows as well. Rows with one figure run at tt alone, as the specification gives them.

| Row | Limit | Unit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| main_typical | ≥ 35 | dB | 38 |  |  |
| rejection_400 | ≥ 35 | dB | 38 | 38.4 | 35.3 |
| improvement_400 | ≥ 15 | dB | 27.2 | 31.7 | 22.9 |
| rejection_mismatch | ≥ 28 | dB | 36.3 (3sigma) |  |  |
| passband_400 | ≤ 3 | dB | 0.23 | 2.29 | 0.558 |
| passband_1g | ≤ 3 | dB | 0.656 | 2.15 | 0.401 |
| edge_400 | ≥ 3 | dB | 9.88 | 14.3 | 6.74 |
| edge_1g | ≥ 3 | dB | 9.4 | 14.7 | 6.08 |
| symmetry_400 | ≤ 1.5 | dB | 0.0302 | 0.13 | 0.0347 |
| symmetry_1g | ≤ 1.5 | dB | 0.54 | 0.179 | 0.364 |
| loss_400 | ≥ -10 | dB | 2.32 | 3.36 | 0.203 |
| loss_1g | ≥ -10 | dB | 2.62 | 2.44 | -0.221 |
| power_1g | ≤ 20 | mW | 13.2 |  |  |
| rail_stability | ≥ 45 | deg | 67.3 | 67.2 | 67 |
| rail_headroom | ≤ 1.04 | V | 0.741 | 0.858 | 0.606 |
| bias_startup | ≤ 5 | % | 0.0428 | 0.0705 | 0.0297 |
| model_agreement | ≤ 2 | dB | 0.176 | 1.35 | 0.0203 |
| ctrl_bench | ≤ 0 |  | 0 | 0 | 0 |
| ctrl_reset | ≤ 0 |  | 0 | 0 | 0 |
| ctrl_setup_slow | ≥ 0 | ns | 14.9 | 14.9 | 14.9 |
| ctrl_hold_slow | ≥ 0 | ns | 0.427 | 0.427 | 0.427 |
| ctrl_setup_fast | ≥ 0 | ns | 15.4 | 15.4 | 15.4 |
| ctrl_hold_fast | ≥ 0 | ns | 0.148 | 0.148 | 0.148 |
| ctrl_route | ≤ 0 |  | 0 | 0 | 0 |
| iip3_oob (stretch) | ≥ 15 | dBm | 22.1 |  |  |
| noise_figure (stretch) | ≤ 10 | dB | 15.9 |  |  |

`signoff run signoff/pocnpath.toml` ended SIGNOFF OPEN: every row of the specification is met, with the three planted faults caught, and the project rows that miss stand in signoff/pending. Those are gm_out's input capacitance through its coupling (112 fF at tt against 50 fF) and its floor leak under mismatch (−42.9 dB at mean plus three sigma in dB against −50 dB, every sample at −51.3 dB or below), both on the drawn gm_out, where the schematic had met them. rejection_mismatch is mean minus three sigma of 20 fixed-seed samples at tt. The stretch row noise_figure is an estimate from .noise with the switches held in phase 1, folding ignored, and misses its limit (15.9 dB against 10 dB); stretch rows gate nothing. Standby, with the clock parked and ibias at zero, draws 0.254 µA at tt and 4.55 µA at fast_hot (rows at most 1 and 5 µA).

Each drawn block has a configuration of its own. signoff/npath_core.toml ended SIGNOFF PASS (DRC with MIM.gR, LVS, extraction, the planted layout fault, and core_rejection of 38.9, 39.0 and 36.1 dB at tt, slow_cold and fast_hot against 35 dB), and signoff/npath_core_rc.toml SIGNOFF PASS, with the floor left after the subtraction on signoff's RC extraction at −54.9, −62.8 and −53.2 dB (row core_floor_leak, at most −45 dB). signoff/lo_gen.toml ended SIGNOFF PASS (slowest phase edge 29.2, 35.8 and 26.1 ps against 40 ps, the divider halving a 2.5 GHz clock at every corner) and signoff/bias_rail.toml SIGNOFF PASS (phase margin of the rail 67.3, 67.2 and 67.0° against 45°). signoff/gm_out.toml ended SIGNOFF OPEN with DRC, LVS and extraction passed and both of its rows in signoff/pending: input capacitance 112, 87 and 130 fF against 50 fF, floor leak −42.9 dB against −50 dB.

`signoff run signoff/crossings.toml` ended SIGNOFF OPEN. Every trimmed filter row at the crossings is met (the datasheet gives them), and so are vcm, δ, the phase edges and the start-up there. The gm_out floor leak misses −50 dB at seven crossings, worst −37.2 dB, and stands in signoff/pending as out of reach after three recorded attempts.

The whole CI run took 1,301 s (22 minutes) of wall time on eight cores, within the plan's 30, and its runs summed to 123.4 CPU-minutes, within the budget of 200 (110.1 minutes of ngspice analysis time, and 13.3 minutes of wall time for the runs that print none). The CI run of commit 6c87150 on 2026-12-23, whose benches, configurations and GDS are those of c4df412, took 1,840 s on eight cores, 40 s over the plan's 30 minutes, and 173.9 CPU-minutes (section CPU time).

## Ports

The analog macro pocnpath and its controller pocnpath_ctrl are delivered together. The datasheet (doc/datasheet.md) gives their ports, the power-up sequence and the trim.

## Getting started

You need the IHP SG13G2 PDK under PDK_ROOT (default /opt/pdk), ngspice with d_cosim and Icarus Verilog (its ivlng library), xschem, Magic, Netgen, KLayout, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME (default /opt/orfs/flow), Python 3 with pip, and the sign-off command `signoff`, which the project needs and does not contain. These commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make filters` | installs the Python packages, netlists the schematics and runs the filter benches (filter400 and filter1g) at the typical corner |
| `make layout` | draws npath_core, lo_gen, gm_out and bias_rail with Magic (build/layout/NAME.gds), extracts their capacitance and writes their flat schematics |
| `make test` | installs the Python packages, netlists the schematics and runs the pytest tests of the measurement, model, control-logic and layout scripts, and of latch-up rule LU.b on each drawn block |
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
| layout/ | the Magic scripts that draw npath_core, lo_gen, gm_out and bias_rail with their shared drawing helpers, the extraction script, the junction-area fix of the merged extraction, the reader of the blocks' route reports and the check of latch-up rule LU.b |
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

Every run that the seven `signoff run` commands of CI made in the CI runs of commits 79caea8, 6c87150 and c4df412 (eight cores, every core busy for most of each run), with ngspice's own analysis time, and beside them the same kind of runs in the CI run of commit 3032037, when only the core was drawn. Runs whose decks print no analysis time are counted by their wall time, which is at least their CPU time. The fault reruns are included. The figures were summed from the runs' logs in build/signoff.

| Run | Runs | CPU, 79caea8 | CPU, 6c87150 | CPU, c4df412 | CPU, 3032037 |
|---|---|---|---|---|---|
| mismatch400, 20 samples at tt | 20 | 65.1 min | 60.7 min | 45.5 min | 22.7 min |
| filter400 (filter and single-bank reference), tt, slow_cold, fast_hot | 3 | 19.6 min | 22.9 min | 20.0 min | 10.7 min |
| filter1g, tt, slow_cold, fast_hot | 3 | 13.2 min | 17.5 min | 12.4 min | 7.8 min |
| trim1g and trim400 (search and filter) at their crossings | 4 | 14.4 min | 14.8 min | 9.6 min | 7.9 min |
| powerup (whole filter under pocnpath_ctrl), tt, slow_cold, fast_hot | 3 | 11.5 min | 15.8 min | 9.6 min | 7.7 min |
| model (block runs, transistor run, model), tt, slow_cold, fast_hot | 3 | 7.3 min | 9.3 min | 6.4 min | 4.2 min |
| iip3 (two filters), tt | 1 | 4.8 min | 6.3 min | 4.3 min | 3.5 min |
| core400, tt, slow_cold, fast_hot | 3 | 3.1 min | 3.3 min | 2.3 min | 2.1 min |
| ctrl_flow (the OpenROAD flow, which signoff runs at each corner), wall time | 3 | 3.2 min | 4.6 min | 3.4 min | 2.6 min |
| standby (two IPs, one clock running), tt and fast_hot, wall time | 2 | 3.6 min | 4.2 min | 2.7 min | |
| every block testbench, the block configurations of lo_gen, gm_out and bias_rail, model_response, ctrl_sim, core_floor, the fault reruns, DRC, LVS and extraction, wall time | | 11.3 min | 14.4 min | 7.2 min | 5.1 min |
| all | | 157.0 min | 173.9 min | 123.4 min | 74.3 min |

The 79caea8 and 6c87150 columns were summed from those runs' logs in build/signoff: ngspice's analysis time where a deck prints it (commands included), and otherwise the wall time between a run's command file and its log. The budget is 200 CPU-minutes, and both the run of c4df412 and that of 6c87150 kept it. With the same benches and configurations, 6c87150 took 1.41 times the CPU of c4df412, 1.33 times for mismatch400's 20 samples, so the host and its load move the sum by that much. The drawn blocks and the longer mismatch400 deck (320 ns instead of 280 ns) add to every whole-filter run, but part of the rise is the host's load: the earlier CI run of commit 9c164a6, with the same decks but for the cell lists of the command benches and the mismatch400 timing, took 14.5 CPU-minutes for filter400 where c4df412 took 20.0. Two CI runs of nearly the same decks before 3032037 took 2.4 and 2.9 times its CPU, so on a host loaded like those the present decks could pass 200 CPU-minutes. The run of c4df412 took 1,301 s (22 minutes) of wall time including the build and the tests, against the plan's 30 minutes on eight cores; a two-core machine needs about 62 minutes for its CPU-minutes. Every bench's time-out, its minutes times the patience of 2, is at least four times its longest run there (filter400 6.7 minutes against 40, powerup 3.3 against 40, mismatch400 2.7 against 20), and was in the run of 6c87150 too (filter1g 6.3 minutes against 28, filter400 7.9 against 40, powerup 5.5 against 40, mismatch400 3.2 against 20). That run took 1,840 s of wall time on this project's eight-core development machine, 40 s over the plan's 30 minutes on eight cores, where CI's own run of commit 74cbeb7, with the same benches, took 951 s; on two cores its 173.9 CPU-minutes need about 87 minutes, within CI's 120, for its CPU-minutes alone. The CI run of commit efd092f, with bias_rail's side tie strips and the same benches, took 143.1 CPU-minutes (mismatch400 46.1) and 1,566 s of wall time on the same development machine. mismatch400 then moved to the configuration's reltol of 1e-3 and ngspice's default trtol of 7, because with the looser step control one of its samples sat at the edge of its settling check (design note on the mismatch400 feedthrough window). The CI run of commit 79caea8, with that deck, took 157.0 CPU-minutes (mismatch400 65.1) and 1,672 s, 128 s under the plan's 30 minutes; every time-out there was at least five times the bench's longest run (filter400 6.6 minutes against 40, filter1g 4.8 against 28, iip3 4.8 against 56, powerup 4.0 against 40, trim1g 4.3 against 36, trim400 2.9 against 24, mismatch400 3.5 against 20). On a host loaded like that of 6c87150's run, whose mismatch400 took 1.32 times the CPU of efd092f's with the same deck, the present decks would come near the 200 CPU-minutes.
