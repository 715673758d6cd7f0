# Drawing the phase generator

layout/lo_gen.tcl draws lo_gen as four phase cells and one divider. Each cell is a row of columns, one pmos over one nmos, with a channel of metal4 tracks between the rows. The cells of ph1 and ph2 sit above the phase bus on the west edge, and those of ph3 and ph4 are their mirror images below it. The outer cell sits one cell higher and far enough to the west that its wire passes the inner cell, so every phase wire runs down from its cell and then west along the bus with exactly the same length. The phase pins are on metal4 at the core's pitch of 3.5 µm, in the order ph1 to ph4 from the top, and every phase wire has a grounded shield on each side at half that pitch. TopMetal1 spines carry vdd from the north band and vss from the south band.

The divider is drawn as two latch cells and a clock receiver. The master and the slave come from one column plan with their nets renamed, and the slave is the master's mirror image above it, so both latches carry the same wiring. In each latch the clocked stack sits next to its data stack, and the node between them is bridged on metal3 in the device row instead of taking a track in the channel. Four metal5 lines cross both latches over their pull-down columns and join each latch node to the other latch's input. The two clock lines run east of the latches to the receiver, and the clock pins are on the east edge. The quadrature lines between the phase cells and the divider are 4 µm apart, are stretched to one common length, and have no spine above them.

`make build/layout/lo_gen.gds` prints the route report into build/layout/lo_gen.txt, and tests/test_block_routes.py holds it.

| Route | Squares | Drop at the cell's average current |
|---|---|---|
| phase wire, ph1 to ph4 | 49.26 each | |
| vdd, worst cell (ph4) | 20.47 | 0.27 mV |
| vss, worst cell (ph1) | 16.47 | 0.39 mV |
| vdd, divider | 10.22 | 0.11 mV |
| vss, divider | 15.38 | 0.18 mV |

The divider's average current (0.772 mA) was measured on the schematic at tt with f_lo = 1 GHz after the resize described below.

## Results

The block measures 202.20 × 113.12 µm. The figures below come from `signoff run signoff/lo_gen.toml`, which ends SIGNOFF PASS. Bench lo_gen_drawn drives the extracted block into the core's phase buses at a 1 GHz centre, and bench lo_toggle clocks it at 2.5 GHz. The judged rows are phase_edges_drawn (slowest edge, at most 40 ps) and divider_toggle_drawn (div_ratio, 1.999 to 2.001). The other columns are printed for information.

| Corner | Slowest edge | Skew from a quarter period | Largest gap | Power | div_ratio |
|---|---|---|---|---|---|
| tt | 29.1 ps | 1.5 ps | 3.5 % | 8.14 mW | 2.000001 |
| slow_cold | 34.5 ps | 3.5 ps | 6.6 % | 6.99 mW | 2.000001 |
| fast_hot | 25.4 ps | 0.9 ps | 2.8 % | 9.53 mW | 2.000001 |

At slow_cold the extracted divider still divides a 2.9 GHz clock (div_ratio 1.99902) and stops at 3.0 GHz, in a copy of the lo_toggle run with only the clock frequency changed. Note that the largest gap at slow_cold (6.6 %) is above the 5 % that the schematic row phase_gap allows, while the schematic gives 3.4 % there. The gap is printed but not judged on the drawn block.

| Pin | Layer | Position (µm) |
|---|---|---|
| ph1, ph2, ph3, ph4 | metal4 | west edge, y = 61.81, 58.31, 54.81, 51.31 |
| clk_p, clk_n | metal4 | east edge, y = 47.09, 48.69 |
| en_lo | metal5 | north edge, x = 125.16 |
| vdd, vss | TopMetal1 | north and south bands, full width |

## Devices placed into the wrong cell

The first run placed most of the divider's devices inside a keeper pmos instead of the divider. The script took the cell to return to with `cellname list self`, which names the selected cell, and after a placement that is the last device placed. The script now takes the cell shown in the window (`cellname list window`).

## Short fingers and the kit's gate bars

The keepers (0.5 to 0.96 µm, one finger) failed M2.d and M2.b. The kit's metal2 strips of so short a finger lie within 0.185 µm of the gate bar, and a single finger's bar has less than the minimum metal2 area. A finger under 1.2 µm now gets no kit metal2, and each diffusion gets its own pad that reaches outwards, 0.14 µm short of the bar's via bits. Every gate bar is covered by one piece of metal2 over its outer via bits, which also removed the notches where a gate riser left the bar.

## One-sided gate contacts

An nmos is contacted on the channel side only, which keeps the far bar off its gate net. The kit then moves the diffusion 0.095 µm away from the bar, so the script places the cell 0.095 µm back. The kit's one-sided pmos fails pSD.i, so every pmos keeps both bars.

## Quadrature skew

With the divider drawn as one row, q and qb led i and ib by about 15 ps at tt, and the rising phase edges were up to 27.5 ps away from a quarter period. Three causes were found: the latch nodes had different track lengths, the quadrature lines were 1.6 µm apart with complementary lines side by side, and each quadrature line sat under a different share of the TopMetal1 spines. The mirrored latches, the stretched and widely spaced quadrature lines and the spine keep-out bring the skew down to 9.0 ps at tt. Part of what remains comes from the extraction described next.

## Junction areas of the merged extraction

After `ext2spice merge aggressive`, Magic gave identical phase cells different drain areas. The ph1 net carried 0.75 µm² of junction while ph2 to ph4 carried 19.6 µm² each, so the ph1 driver switched slightly faster and the skew at tt read 9.0 ps. layout/junctions.py now rebuilds every merged device as one device of its fingers and lets the kit's model compute its junctions (`--kit-areas`), which gives the four cells the same junctions.

## Divider at slow_cold

The drawn divider first failed to toggle at slow_cold. Each latch node carried about 27 fF of wiring, of which about 18.5 fF was inside the latch cell (track, gate risers and drain risers across a channel of twelve tracks). The clocked stacks of 2.5 µm nmos and 5 µm pmos could not slew that load within half a clock period at 1.14 V and -20 °C, and the nodes settled at mid levels. Scaling the latch wiring in the extracted netlist showed that the divider toggles once that wiring is about halved.

The latch cell was redrawn in the following steps. The wiring is the sum of the extracted capacitance on one latch node.

| Drawing | Latch node wiring | Stack node wiring | tt div_ratio | slow_cold | Skew at tt |
|---|---|---|---|---|---|
| channel of twelve tracks | 27.0 to 27.6 fF | 3.8 to 8.3 fF | 2.000002 | no toggle | 5.3 ps |
| columns mirrored about the centre, latch lines at 1 µm pitch | 32.8 to 36.5 fF | 2.8 to 5.3 fF | 2.0095 | no toggle | 26.6 ps |
| the same, latch lines at 2 µm pitch, buffer outputs on the outer tracks | 29.1 to 30.0 fF | not recorded | 2.0001 | no toggle | 17.8 ps |
| stack nodes bridged in the rows, channel of eight tracks | 24.6 to 25.7 fF | not recorded | 2.000001 | no toggle | 4.8 ps |
| bridged, with the resized divider | 28.7 to 29.8 fF | 4.4 to 8.6 fF | 2.000001 | 2.000001 | 1.5 ps |

The layout mirrored about the centre kept the latch nodes to four columns, but it needed the four latch lines side by side over both latches, and their coupling (up to 6 fF between two of them) outweighed the shorter tracks. It also moved the TopMetal1 spines over the latches. The bridges are kept, because they remove the four stack-node tracks from the channel without moving any line. Even so, the channel style cannot halve the latch wiring, so the divider was resized as described next.

Two more changes were tried on the resized divider and dropped. Feeding each clock between the keepers, so that the four clocked devices of a latch sit on equal wires, needs a metal5 line across both latches and a metal4 return in the gap between their vdd rails. The clock nets grew from 29.5 fF to 34.4 fF and the slow_cold limit fell from 2.9 GHz to 2.7 GHz, so the clocks still enter from the east edge. The two clocked columns of a latch are 18 µm apart along a 0.6 µm metal4 track, which adds about 3 Ω and well under 0.1 ps to the far one. Closing the gap between columns from 1.6 µm to 0.8 µm took less than 1 fF off each latch node and did not move the limit.

## Resized divider

The latch stacks, the keepers and the clock receiver of xschem/lo_div2.sch were doubled, which keeps every ratio of the static master-slave divider. The output buffers are unchanged. Because the wider devices keep their finger length, the latch columns hardly grow, and the wiring rises by only 4 fF while the drive current doubles.

| Device | Before | After |
|---|---|---|
| latch stack pmos (data and clock) | 5 µm, ng 2 | 10 µm, ng 4 |
| latch stack nmos (data and clock) | 2.5 µm, ng 1 | 5 µm, ng 2 |
| keeper pmos (mq, others) | 0.96 µm, 0.8 µm | 1.92 µm, 1.6 µm |
| keeper nmos | 0.5 µm | 1.0 µm |
| clock receiver pmos / nmos | 6 µm, ng 4 / 3 µm, ng 2 | 12 µm, ng 8 / 6 µm, ng 4 |

The schematic rows of signoff/pocnpath.toml (`signoff sim signoff/pocnpath.toml lo_gen lo_toggle --corner C`) before and after the resize are listed below. Power is lo_gen's at a 1 GHz centre.

| Corner | phase_edges | phase_overlap | phase_gap | phase_idle | divider_toggle | Power |
|---|---|---|---|---|---|---|
| tt, before | 25.36 ps | 17.31 ps | 1.83 % | 0.0061 mV | 2.000000 | 6.05 mW |
| tt, after | 25.33 ps | 20.60 ps | 2.14 % | 0.0086 mV | 2.000000 | 6.32 mW |
| slow_cold, before | 29.82 ps | 27.44 ps | 2.87 % | 0.0050 mV | 1.999998 | 5.27 mW |
| slow_cold, after | 29.84 ps | 32.95 ps | 3.40 % | 0.0071 mV | 2.000000 | 5.50 mW |
| fast_hot, before | 22.09 ps | 16.61 ps | 1.73 % | 0.0133 mV | 1.999998 | 7.11 mW |
| fast_hot, after | 22.08 ps | 17.44 ps | 1.80 % | 0.0154 mV | 2.000001 | 7.42 mW |

The drawn block takes 8.14 mW at tt and 9.53 mW at fast_hot. With the resized schematic divider, the row power_1g of signoff/pocnpath.toml gives 10.4 mW for the whole filter at tt, and the drawn block adds about 1.8 mW to that, against a limit of 20 mW.

## Resized driver chain

The driver chain of xschem/lo_phase.sch was resized for the drawn wiring, with the last stage made smaller to hold the off-state leakage.

| Stage | Before (pmos / nmos) | After (pmos / nmos) |
|---|---|---|
| d1 | 18 µm, ng 10 / 8 µm, ng 4 | 21.6 µm, ng 12 / 10.2 µm, ng 6 |
| d2 | 58 µm, ng 30 / 25 µm, ng 12 | 77 µm, ng 40 / 33 µm, ng 16 |
| d3 | 130 µm, ng 66 / 52 µm, ng 26 | 118 µm, ng 60 / 44 µm, ng 22 |

With en_lo low and the clock parked, the off-state current at fast_hot is set by the devices that are off: the d3 pmos, the d2 nmos and the d1 pmos. It falls from 2.61 µA to 2.55 µA on the schematic, because the 12 µm taken from each d3 pmos outweighs the larger d2 nmos and d1 pmos. The d2 pmos and the d1 nmos are on in that state, so their growth costs no leakage. The ratio of the d1 nmos to the d2 pmos sets the gap between phases, and a smaller d1 nmos or d2 pmos than listed makes adjacent phases overlap at tt.

## Gap between phases on the drawn block

Once lo_gen ran drawn inside signoff/pocnpath.toml, the row phase_gap (at most 5% of the LO period) read 6.79% at slow_cold, because the drawn wiring slows the rising path of each phase more than its falling path. The rising path (NAND stack, d1 pmos, d2 nmos, d3 pmos) was made faster and the falling path's d2 pmos a little weaker:

| Stage | Before (pmos / nmos) | After (pmos / nmos) |
|---|---|---|
| d1 | 21.6 µm, ng 12 / 10.2 µm, ng 6 | 28.8 µm, ng 16 / 10.2 µm, ng 6 |
| d2 | 77 µm, ng 40 / 33 µm, ng 16 | 73.15 µm, ng 38 / 37.08 µm, ng 18 |

A 10% larger last stage (130 µm / 48 µm) gained nothing on the edges, and a chain scaled up by 15% in every stage opened the gap to 6.7% again, so neither was kept.

At the same time the lo_gen testbench took the load that the drawn core gives: four switch gates, the core's extracted wiring of each phase net (41.2, 43.4, 41.2 and 41.8 fF) and 20 fF for the route between lo_gen and the core, in place of the 100 fF estimate it carried while the core was a schematic. The same testbench now serves signoff/lo_gen.toml, signoff/pocnpath.toml and signoff/crossings.toml. Extracted, with `signoff sim` at commit bcae5d9:

| Corner | edge_ps | gap_pct | skew_ps | power_mw |
|---|---|---|---|---|
| tt | 29.2 | 1.63 | 1.5 | 8.39 |
| slow_cold | 35.8 | 4.49 | 3.6 | 7.21 |
| fast_hot | 26.1 | 1.32 | 0.9 | 9.81 |
| ss, wcs, 85 °C, 1.14 V (signoff/crossings.toml) | 39.6 | 5.26 | | |

Note that the crossing ss, wcs, 85 °C, 1.14 V meets its 40 ps row (cross_phase_edges) by 0.4 ps only. Its gap of 5.26% has no row at the crossings. The route between lo_gen and the core that the macro draws must stay within the 20 fF allowed for it here.
