# pocnpath datasheet

pocnpath is a fourth-order N-path band-pass filter for receive centres from 0.4 to 1.0 GHz in IHP SG13G2, delivered as a hard IP block with its power-up controller. Its centre is half the clock frequency, so it follows the clock over that range without retuning. Two differential 4-path banks share one 50 Ω port. Cross-coupled Nauta transconductors between each bank's I and Q capacitors move bank A below f_lo and bank B above it, and an output transconductor takes the difference of the two banks' RF nodes. Far from the centre both banks show the same switch-resistance floor, which cancels in the difference, so the stopband falls with the fourth order of the offset. Its main figure is the rejection at ±50 MHz.

## Block diagram

```
 clk_p/n (2 f_lo) --> lo_gen: lo_div2 -> 4 x lo_phase --> ph1..ph4 (all 16 switches)      en_lo
                                                                                      ^
                R_iso     bank A: 8 switches, C_d on I and Q, 2 x gm_nauta_down (-Δ)   |
 rf_p/n --+----/\/\/---> rfa_p/n ---------------------------------+                   |
 (50 ohm) |                                                       v                   |
          |     R_iso     bank B: 8 switches, C_d on I and Q,   gm_out (A - B) --||-- out_p/n --> LNTA
          +----/\/\/---> rfb_p/n   2 x gm_nauta_up (+Δ) ----------^                   |
                          cd_trim[2:0] switches C_d units in both banks               |
                                                                                      |
 ibias, en_bias --> bias_rail: bias_cgm --> rail_reg (replica inverter, pass device) --> vddgm, vcm
                                             ^-- vsense, gsense: Kelvin pair from the cells in the core
                                                                                      |
 clk_ctrl, rst_n, en, trim[2:0] --> pocnpath_ctrl --> en_bias, en_lo, cd_trim[2:0], ready
```

Every analog block is drawn: npath_core (both banks, their C_d arrays and trim units, and the four gm_nauta cells), lo_gen, gm_out, and bias_rail (bias_cgm and rail_reg in one cell). Each is simulated from its capacitance-only extraction in every whole-filter run. The blocks are not yet assembled into one macro, so the wires between them and the two 20 kΩ resistors that set the port's common mode are not drawn. pocnpath_ctrl is synthesised and placed and routed with the kit's stock OpenROAD flow.

## Ports

The analog macro pocnpath:

| Port | Direction | Description |
|---|---|---|
| rf_p, rf_n | in | 50 Ω differential RF port, DC-coupled, common mode set inside to vcm through 20 kΩ; drive it from a floating or AC-coupled source |
| clk_p, clk_n | in | differential clock at 2·f_lo, rail to rail |
| out_p, out_n | out | filter output, AC-coupled through 5 pF, for an inverter LNTA input that holds its own bias |
| ibias | in | 10 µA bias current into the pin |
| en_bias, en_lo | in | bias and phase-generator enables, active high, from pocnpath_ctrl |
| cd_trim0, cd_trim1, cd_trim2 | in | static C_d trim code cd_trim[2:0], from pocnpath_ctrl |
| vdd, vss | supply | 1.14 to 1.26 V, −20 to 85 °C |

The controller pocnpath_ctrl:

| Port | Direction | Description |
|---|---|---|
| clk_ctrl | in | control clock, 32 MHz nominal, closed at 50 MHz |
| rst_n | in | asynchronous reset, active low, released inside on a clock edge |
| en | in | request to run the filter, asynchronous, synchronised inside |
| trim[2:0] | in | production trim code of the part |
| en_bias, en_lo | out | to pocnpath |
| cd_trim[2:0] | out | to pocnpath, follows trim only while en is low |
| ready | out | the filter output is valid |

## Operation

### Power-up

You start the filter by raising en after rst_n has been released. pocnpath_ctrl then runs this sequence, with every output straight from a register:

| Step | Output | When | At 50 MHz | At 32 MHz |
|---|---|---|---|---|
| request seen | | 2 cycles of the synchroniser | 40 ns | 62.5 ns |
| bias and rail on | en_bias rises | next cycle | | |
| rail wait | | 64 cycles | 1.28 µs | 2.0 µs |
| phases on | en_lo rises | next cycle | | |
| filter wait | | 16 cycles | 320 ns | 500 ns |
| output valid | ready rises | next cycle | | |

The rail settles within 1% in 0.27 µs after en_bias at slow_cold, and the centre gain is within 0.22 dB of its settled value 300 ns after the phases start at slow_cold, so both waits hold at any clock up to 50 MHz. When en falls, ready, en_lo and en_bias fall in that order on three successive edges. A request withdrawn during either wait drops what has been raised, in the same order, and a request that returns during the shutdown waits for the rail again. Treat the output as valid only while ready is high.

### Standby

With en_bias and en_lo low, the clock parked (clk_p low, clk_n high) and no current into ibias, the bias, the rail and the phases are off and the IP draws only leakage. A wearable receiver spends most of its time in this state. The standby testbench reads the IP's vdd current, averaged over the last 0.5 µs of a 2 µs transient, and, beside it, the current of a second copy whose clock runs at 2 GHz with en_lo low.

| Condition | tt | fast_hot | Limit |
|---|---|---|---|
| standby, clock parked, ibias at zero | 0.254 µA | 4.55 µA | 1 µA at tt, 5 µA at fast_hot |
| clock running at 2 GHz, en_lo low | 1259 µA | 1397 µA | |

While the clock runs with en_lo low, the divider keeps toggling and draws the current in the second row, so park the clock to reach standby. From a request on en to ready, pocnpath_ctrl takes 2.59 µs at a 32 MHz control clock (power-up testbench at tt, scaled from its 50 MHz clock by the cycle count). The leakage that remains is the off-state current of lo_gen's last driver stages and of rail_reg's pass device (design note on the standby leakage). The figures are from the CI run of commit c4df412, with every analog block extracted.

### Clock and RF port

The clock is a rail-to-rail differential square wave at twice the centre frequency. lo_gen divides it by two into quadrature and decodes four 25% phases, which drive all sixteen switches over shared phase wires, so the eight paths of both banks see the same edges. The divider has no reset and starts from any supply ramp. While en_lo is low every phase is held low. When you stop the clock, park it with clk_p low and clk_n high: with both inputs low the divider keeps switching internally.

Drive the RF port from a floating or AC-coupled 50 Ω differential source (for example a balun). Its common mode is set inside to vcm, and the baseband capacitors stay DC-coupled to the port through the switches.

### Bias and rail

The bias pin takes 10 µA into the pin. bias_cgm is a constant-gm beta multiplier with a start-up kick, whose resistor is a scaled replica of a bank's Thevenin resistance R_th (rsil for R_iso, an on-switch replica for R_sw and an rppd part for the port's share). rail_reg regulates the transconductor rail vddgm so that a replica of the gm_nauta inverter, held at its own trip point, draws the constant-gm current. The transconductance g of the shift cells therefore follows 1/R_th, and the shape factor δ = 2·g·R_th stays between 1.65 and 1.78 over every corner and crossing. Bank B's cells have 8% more g than nominal and bank A's 8% less, which holds the composite centre on f_lo against the capacitance of the RF nodes. The same replica gives vcm.

rail_reg senses the rail and the cells' ground at the transconductor cells, through a Kelvin pair (vsense and gsense) that the core brings out beside its rail pins. The drop on the supply routes between bias_rail and the core therefore leaves vddgm at the cells, g and δ alone. While en_bias is low, the ibias pin is clamped to vss inside the IP, so a reference that stays on through standby can't lift the pin into a junction.

### Bandwidth trim

The bandwidth is set by the static 3-bit code cd_trim[2:0], which switches C_d units in both banks alike, from 0.80 of nominal at code 0 to 1.27 at code 7 in steps of 1/15. Code 3 is nominal. The code is a production trim. You choose it once per part at 27 °C and 1.2 V, as the code whose held-phase pole of one bank lies nearest 5.49 MHz (benches/trim_search.sp predicts it from a block run), program it into trim[2:0], and keep it at every temperature and supply. pocnpath_ctrl passes trim to cd_trim only while en is low, so the code never changes while the filter runs.

### Output

The output stage gm_out compares bank A with bank B on each side in tailed inverter pairs, so the floor is common mode at its inputs, and drives the LNTA input through 5 pF of cap_cmim per side. The output is AC-coupled, so gm_out sets no DC level at the LNTA input: the LNTA must hold its own input at its trip point, as the LNTA of benches/lnta.spice does through 2 kΩ from its output. Row lnta_bias reads that LNTA's output against the trip point of a self-biased twin.

## Design values

The model bench (measure/model_bench.py) takes the filter's parameters from block runs at each sign-off corner, with the IP's own bias and rail setting vcm and vddgm, and the table gives them from the CI run of commit c4df412. R_sw of each bank is a switch as drawn at its bank's own level, g of each bank's cells comes from a ±5 mV sweep, C_d is one pair at code 3, and C_rf is taken on the extracted core with the extracted gm_out on its RF nodes.

| Quantity | tt | slow_cold | fast_hot |
|---|---|---|---|
| R_sw, bank A | 75.6 Ω | 155.3 Ω | 56.8 Ω |
| R_sw, bank B | 74.7 Ω | 151.8 Ω | 56.5 Ω |
| R_iso | 267.9 Ω | 260.5 Ω | 272.8 Ω |
| vcm | 0.302 V | 0.359 V | 0.241 V |
| g of bank A's cells (gm_nauta_down) | 2.14 mS | 1.86 mS | 2.30 mS |
| g of bank B's cells (gm_nauta_up) | 2.30 mS | 1.96 mS | 2.51 mS |
| C_d at code 3, one I or Q pair | 38.6 pF | 42.4 pF | 34.8 pF |
| C_rf on each RF node | 269 fF | 240 fF | 260 fF |
| gm_out difference gain into the LNTA at 400 MHz | 1.37 | 1.94 | 1.04 |

Further values at tt, from the block testbenches of the same run (gm_nauta and bank_shift on the schematic of their block, the regulator on the extracted bias_rail, power on the whole filter with every block extracted):

| Quantity | Value | Source |
|---|---|---|
| R_th per side | 366 Ω (436 Ω at slow_cold, 352 Ω at fast_hot) | gm_nauta testbench |
| δ = 2·g·R_th | 1.67 (1.74 at slow_cold, 1.73 at fast_hot) | gm_nauta testbench |
| shift Δ = g/(4π·C_d), held resonance of bank A | 4.74 MHz, held resonance 4.77 MHz | bank_shift testbench |
| vddgm at the cells | 0.741 V (0.858 V at slow_cold, 0.606 V at fast_hot) | regulator testbench |
| MIM of the whole IP | 138,852 µm², under the 160,000 µm² budget | mim testbench |
| supply power at a 1.0 GHz centre | 13.2 mW | filter1g |

## Performance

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
| gm_nauta_g | ≥ 1.9 and ≤ 2.8 | mS | 2.28 | 2 | 2.46 |
| gm_nauta_delta | ≥ 1.6 and ≤ 1.8 |  | 1.67 | 1.74 | 1.73 |
| gm_nauta_output | ≥ 0 | uS | 32.5 | 18.4 | 48.5 |
| gm_nauta_offset | ≤ 2 | mV | 1.09 (sigma) |  |  |
| common_mode | ≤ 0.38 | V | 0.301 | 0.359 | 0.24 |
| rail_sense | ≤ 0.5 | mV | 0.107 | 0.0561 | 0.164 |
| rail_floor | ≥ 0.55 | V | 0.741 | 0.858 | 0.606 |
| phase_edges | ≤ 40 | ps | 29.2 | 35.8 | 26.1 |
| phase_overlap | ≥ 0 | ps | 13.4 | 38.7 | 11.2 |
| phase_gap | ≤ 5 | % | 1.63 | 4.49 | 1.32 |
| phase_idle | ≤ 10 | mV | 0.0027 | 0.00202 | 0.00994 |
| divider_toggle | ≥ 1.999 and ≤ 2.001 |  | 2 | 2 | 2 |
| switch_overdrive | ≥ 0.2 | V | 0.401 | 0.26 | 0.556 |
| switch_resistance | ≤ 140 | ohm | 82.7 | 129 | 67.1 |
| switch_capacitance | ≤ 62.5 | fF | 58.8 | 57.9 | 59.9 |
| gm_out_gain | ≥ 0 | dB | 2.71 | 5.75 | 0.346 |
| gm_out_gain_1g | ≥ 0 | dB | 3.72 | 5.98 | 0.595 |
| gm_out_floor_leak | ≤ -50 | dB | -42.9 (3sigma) |  |  |
| mim_area | ≤ 160000 | um2 | 1.39e+05 | 1.39e+05 | 1.39e+05 |
| gm_out_input | ≤ 50 | fF | 112 |  |  |
| lnta_bias | ≥ -0.1 and ≤ 0.1 | V | -1.32e-05 | -1.46e-05 | 2.23e-05 |
| shift_equation | ≤ 10 | % | 0.662 |  |  |
| model_passband | ≤ 3 | dB | 0.229 | 2.49 | 0.764 |
| model_symmetry | ≤ 1.5 | dB | 0.156 | 0.186 | 0.0398 |
| standby_current | ≤ 1 | uA | 0.254 |  |  |
| standby_current_hot | ≤ 5 | uA |  |  | 4.55 |
| powerup_sequence | ≤ 0 |  | 0 | 0 | 0 |
| powerup_rail | ≤ 5 | % | 0.13 | 0.103 | 0.19 |
| powerup_passband | ≥ -10 | dB | 2.32 | 3.28 | 0.233 |
| powerup_ready | ≤ 0.5 | dB | 0.00722 | 0.102 | 0.00371 |

Origin of each figure: the whole-filter rows (main_typical to power_1g, iip3_oob, noise_figure, lnta_bias, the standby and the power-up rows) run with npath_core, lo_gen, gm_out and bias_rail each extracted from its drawn layout (capacitance only). model_agreement compares the real-number model, with its block parameters at the corner, against a short transistor run of the whole filter on the same extracted blocks. The model rows (model_passband, model_symmetry) are the model's own response with those parameters. The control-logic rows come from Icarus (ctrl_bench, ctrl_reset) and from the routed layout of pocnpath_ctrl in OpenSTA (slacks and route violations). The power-up rows run the whole filter on transistors with pocnpath_ctrl in Icarus through d_cosim. Of the other project rows, those of lo_gen, gm_out and the regulator run on the extracted block, and those of gm_nauta, the switch, the start-up and the bank shift on the schematic of their block. Rows with one figure run at tt alone: the mismatch rows (20 fixed-seed samples) and the rows that the specification gives at typical. rejection_mismatch is the small-signal response: each sample's own output at f_lo, read before its centre tone starts, is subtracted from the centre tone (section LO leakage). The logic's rows simulate no corner, so the same figure stands in each column. All figures are from the CI run of commit c4df412 on 2026-12-22 (`bash .ci/run` in a clean clone with an empty HOME).

## Curves

![Response at 0.4 and 1.0 GHz](response.png)

The points are the seven grid tones of filter400 and filter1g at tt in the CI run of commit 30985ae, on the extracted core. The lines are the averaged model of two shifted banks fitted to those points with δ and f_p free, which shows the shape between the tones. They are a model curve, not a simulation. The plot is made by scripts/plot_response.py from the tones.dat files of those runs.

![Model over the tuning range](model_sweeps.png)

The real-number model at tt, at codes 0, 3 and 7, over centres from 0.4 to 1.0 GHz, with its responses at 2·f_lo and 3·f_lo (`make model-sweeps`, commit 7c5f895, parameters from the model bench's block runs at tt). The table with every figure, and the misses at the trim ends, is in the model sweeps record (doc/model_sweeps.md). At code 3 the model meets every passband and rejection limit over the whole range (rej50 37.3 to 38.0 dB). A tone at 3·f_lo + 5 MHz reaches the output folded to f_lo − 5 MHz, 9.4 dB below the centre tone, and a tone at 2·f_lo + 5 MHz 48 dB below it.

![Rejection over mismatch](mismatch.png)

rej50 at 400 MHz of the 20 fixed-seed mismatch samples of mismatch400 in the CI run of commit 3032037, on the extracted core, with their mean and mean minus three sigma, made by scripts/plot_mismatch.py.

## Model

pocnpath_model (model/pocnpath_model.sv) is a real-number SystemVerilog model of the periodically time-varying filter for Icarus, with one state per capacitor and the switches as time-varying conductances (see its block description). The model bench runs the block runs above, a short transistor run of the whole filter on the extracted blocks (the centre and ±50 MHz on a 10 MHz grid, 340 ns) and the model with the same tones, at every sign-off corner:

| Corner | transistors rej50 | model rej50 | model_agreement (at most 2 dB) |
|---|---|---|---|
| tt | 38.04 dB | 37.86 dB | 0.18 dB |
| slow_cold | 38.39 dB | 37.04 dB | 1.35 dB |
| fast_hot | 35.33 dB | 35.31 dB | 0.02 dB |

The model's floor cancels only as far as the two banks' switch resistances agree. Bank A's weaker shift cells hold its baseband a few mV above bank B's, and at slow_cold, where the switches have the least overdrive, that leaves about 2% between the banks' switch resistances and sets the rejection there (design note on the banks' switch resistance).

## Crossings and trim

The sign-off corners run at the nominal code. At the crossings of process against passives, temperature and supply, signoff/crossings.toml chooses each part's code at 27 °C and 1.2 V and then runs the filter at the crossing. From the same CI run, on the extracted blocks:

| Crossing | Code | dev5 at 400 MHz | rej50 at 400 MHz | dev5 at 1 GHz | asym5 at 1 GHz |
|---|---|---|---|---|---|
| ss, wcs, 85 °C, 1.14 V | 0 | 1.48 dB | 39.6 dB | 1.66 dB | 0.77 dB |
| ff, bcs, −20 °C, 1.26 V | 7 | 0.44 dB | 35.9 dB | not run | not run |
| ff, wcs, 85 °C, 1.14 V | 1 | not run | not run | 1.84 dB | 1.17 dB |

Each of these meets the specification's limit (dev5 at most 3 dB, rej50 at least 35 dB, asym5 at most 1.5 dB). At ff with bcs passives in the cold the search takes the top code, so that crossing has no trim range left. The block testbenches at every crossing are in the design note on the crossings, and the rows of signoff/crossings.toml hold vcm, δ, the phase edges, the start-up and the gm_out floor leak there. Only the floor leak misses (see Known limits).

## LO leakage

Offsets on the baseband capacitors (the input offsets of the gm_nauta cells and the unequal charge injection of the switches) are commutated by the switches into a tone at f_lo on each bank's RF node. It reaches the RF port through R_iso, and the output through gm_out, where it falls in the centre tone's bin. mismatch400 reads both at f_lo before its centre tone starts, subtracts the output part from the centre tone, and prints the port part as power into the 50 Ω source (lo_leakage_dbm). The LO leakage is no row of the specification.

| LO leakage at the RF port, 400 MHz centre | Value |
|---|---|
| mean of 20 fixed-seed samples at tt | −73.8 dBm |
| sigma | 7.6 dB |
| mean + 3 sigma | −51.1 dBm |
| power average over the 20 samples | −69.0 dBm |
| worst sample (seed 12) | −61.4 dBm |

mismatch400 drives each of its tones at 10 mV peak, open-circuit, from the 50 Ω source. Over the 20 samples of the table the output at f_lo lay 4.7 to 24.0 dB below the response to that 10 mV centre tone. The output at f_lo comes from the offsets and does not scale with the tone, so a weaker tone lies closer to it, and a receiver that needs its centre at exactly f_lo sees that output on top of its signal. The figures are from the 20 mismatch400 samples of the CI run of commit 3032037, on the extracted core, read through the ring of the in-band poles (design note on the mismatch400 feedthrough window). The cause is in the design note on the LO leakage at the RF port.

## Layout

Each analog block is drawn by one Magic script under layout/, which places the kit's device generators and draws straight wires, and is signed off alone in a configuration of its own (DRC in the kit's KLayout deck, LVS, extraction and one row at tt, slow_cold and fast_hot on its extraction). The kit's KLayout table for latch-up rule LU.b flags only nmos diffusion that no substrate tie grown by 20 µm touches at all, so the project checks the rule as the layout rules state it (section 7.2, latch-up): layout/latchup.py keeps every part of the nmos diffusion that lies more than 20 µm from a tie, and tests/test_latchup.py holds that empty on each of the four blocks.

| Block | Size | MIM | Matching drawn | Row of its own configuration |
|---|---|---|---|---|
| npath_core | 600.0 µm × 841.7 µm | 129,601 µm² | banks interdigitated by phase, C_d common-centroid, shift cells mirrored | core_rejection |
| lo_gen | 203.2 µm × 113.3 µm | none | phase cells alike and mirrored, symmetric divider, equal phase wires with the same neighbours | phase_edges_drawn, divider_toggle_drawn |
| gm_out | 329.9 µm × 468.7 µm | 9,251 µm² | A and B halves mirrored, input pairs common-centroid, inputs in the core's order and pitch | gm_out_input_drawn, gm_out_floor_leak_drawn |
| bias_rail | 196.4 µm × 328.2 µm | none | beta multiplier, mirrors, replica and error amplifier common-centroid, R_th replica drawn as R_iso | rail_stability_drawn |

![npath_core layout](layout.png)

![lo_gen layout](lo_gen_layout.png) ![gm_out layout](gm_out_layout.png) ![bias_rail layout](bias_rail_layout.png)

The pictures are rendered from the GDS of `make layout` by scripts/plot_layout.py. Each script prints the squares, current and drop of its supply routes and the squares of its matched route pairs, and tests/test_block_routes.py holds every drop under 1 mV and every pair equal within 1%. pocnpath_ctrl is placed and routed by the stock OpenROAD flow in a 100 µm × 100 µm die.

The whole IP holds 138,852 µm² of MIM with the core at its top trim code, which is 79% of the 174,800 µm² that the kit's recommended rule MIM.gR allows per chip. A chip that holds pocnpath therefore has about 36,000 µm² of MIM left for its other blocks.

## Known limits

Every row of the specification that CI runs is met. The rows listed here miss and stand in signoff/pending with their reasons.

| Limit | Figure | Status |
|---|---|---|
| noise_figure, at most 10 dB at tt (stretch row) | 15.9 dB, an estimate from .noise with the switches held in phase 1, folding ignored | missed; the 268 Ω isolation resistors set most of it, and it gates nothing |
| gm_out floor leak at the crossings (row cross_floor_leak), at most −50 dB | −37.2 dB at ss with wcs passives, 85 °C and 1.14 V on the drawn gm_out, misses at seven of ten crossings | out of reach after analysis and three recorded attempts (design note on the gm_out floor leak at the crossings); rejection_mismatch is met at tt |
| gm_out input capacitance through its coupling (rows gm_out_input and gm_out_input_drawn), at most 50 fF | 112, 87 and 130 fF at tt, slow_cold and fast_hot on the drawn gm_out | out of reach with this input stage after three recorded drawings (design note on the gm_out layout); the symmetry rows stay met with it |
| gm_out floor leak at tt (rows gm_out_floor_leak and gm_out_floor_leak_drawn), at most −50 dB at mean plus three sigma | −42.9 dB taken in dB, every one of the 20 samples at −51.3 dB or below | out of reach after three recorded drawings (design note on the gm_out layout) |

Other limits of the IP as built:
- The blocks are drawn and signed off one by one but not yet assembled into one macro, so the wires between them, the port's common-mode resistors, the pins and the LEF are missing, and only the extraction of each block enters the runs.
- rej50 at 400 MHz has 0.3 dB of margin at fast_hot. asym5 at 1 GHz reaches 1.17 dB of its 1.5 dB at ff with wcs passives, 85 °C and 1.14 V, because the drawn gm_out puts about 60 fF more on each RF node than its schematic.
- The slowest phase edge at ss with wcs passives, 85 °C and 1.14 V is 39.6 ps against 40 ps, with 20 fF allowed for the route from lo_gen to the core, so that route must stay short when the macro is assembled. The phase gap at slow_cold is 4.49 % of the LO period against 5%.
- Standby at fast_hot is 4.55 µA against 5 µA. What remains is the off-state leakage of lo_gen's last driver stages and of rail_reg's pass device.
- LO leakage at the RF port is −73.8 dBm on average and −51.1 dBm at mean plus three sigma on the extracted core with schematic blocks (above). It is no row of the specification yet; the offset work and its row lo_emission stand in signoff/pending.
- vddgm stays above its floor of 0.55 V at every corner and crossing but falls to 0.568 V at ff with wcs passives, 85 °C and 1.14 V, under the 0.7 V of the first budget.
- CI kept its budgets in the CI run of commit c4df412 (123.4 CPU-minutes against 200, and 22 minutes on eight cores against 30). The CI run of commit 6c87150, with the same benches, took 173.9 CPU-minutes and 1,840 s, 40 s over the 30 minutes. The CI run of commit 79caea8, whose mismatch400 uses tighter step control (reltol 1e-3, trtol 7), took 157.0 CPU-minutes and 1,672 s. Each run's CPU time moves with the host's load: two earlier CI runs of nearly the same decks took 2.4 and 2.9 times the CPU of the lightly loaded run of commit 3032037 (README, CPU time).
- With both clock inputs low, lo_gen's divider oscillates while the phases stay low. Park a stopped clock with clk_p low and clk_n high.
- The model leaves out gm_out's roll-off above 1 GHz, the trim switches' on resistance, gm_nauta's output conductance and mismatch. At tt it holds codes 0 and 7 to the limits for information only: code 0 gives 33.8 to 34.4 dB of rej50 (below 35 dB) and code 7 up to 2.97 dB of dev5 at the top of the range, although a part trimmed to those codes has the opposite R·C spread.
- The trim is static and chosen per part at 27 °C and 1.2 V. A part that needs code 7 at ff with bcs passives in the cold has no range left (trim-range in signoff/pending).
