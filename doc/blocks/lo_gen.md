# Phase generator

The phase generator (lo_gen) turns the differential clock at 2·f_lo into four non-overlapping phases of 25% each, which drive the gates of all sixteen switches of both banks. It contains one divider (lo_div2) and four phase cells (lo_phase), and is a SPICE subcircuit in spice/lo_gen.spice. It is drawn by layout/lo_gen.tcl and simulated from its extraction (see Layout).

## Divider

Each clock input has its own receiver inverter, so the master latch is clocked by the inverted clk_n and the slave latch by the inverted clk_p. Each latch is a pair of clocked inverters (C2MOS) that write both outputs actively in both directions, with a weak cross-coupled inverter pair as keeper. The slave's outputs return to the master crossed over, so the master toggles on every second clock edge. The master gives I and Ib, and the slave gives Q and Qb half a clock period later, so Q lags I by 90°. Four matched inverters buffer the latch nodes onto the outputs. The latch stacks (10 µm pmos, 5 µm nmos), keepers (1.92 and 1.6 µm pmos, 1 µm nmos) and clock receivers (12 µm pmos, 6 µm nmos) are twice the first cut, because each drawn latch node carries about 29 fF of wiring. Drawn, the divider still halves a 2.9 GHz clock at slow_cold.

The divider has no reset. Every state of the two latches lies on the counting cycle, so it divides from whatever state the supply ramp leaves. The only rest point is the symmetric one, where both nodes of each latch are equal. One keeper PMOS of the master is 20% wider than its twin, so the master always leaves that point during the ramp and the start state does not depend on simulator noise. The divider was seen to start with supply ramps of 0.05, 1 and 30 ns, and with the clock held until after the ramp.

| Port | Direction | Description |
|---|---|---|
| clk_p, clk_n | in | clock at 2·f_lo, rail to rail |
| i, ib | out | master latch, f_lo |
| q, qb | out | slave latch, 90° after I |
| vdd, vss | supply | |

## Phase cell

A NAND3 of a, b and en drives a three-stage tapered inverter chain onto the phase wire, so ph is high while a, b and en are all high. The input b starts the phase and sits next to the NAND output. The phase ends when a falls, through a single PMOS. The ratio of that PMOS (7.5 µm) to the stack of three NMOS (6 µm each) sets how far the rising phase lags the falling one, which is the non-overlap. With en low the NAND output is held high and the phase low.

| Port | Direction | Description |
|---|---|---|
| a | in | quadrature input whose falling edge ends the phase |
| b | in | quadrature input whose rising edge starts the phase |
| en | in | enable, active high |
| ph | out | phase wire to 4 switch gates |
| vdd, vss | supply | |

| Stage | NMOS | PMOS |
|---|---|---|
| NAND3 | 6 µm, stack of 3 | 7.5 µm, 3 in parallel |
| inverter 1 | 10.2 µm | 28.8 µm |
| inverter 2 | 37.08 µm | 73.15 µm |
| inverter 3 | 44 µm | 118 µm |

The chain was resized for the drawn wiring. The strong pmos of inverter 1 and nmos of inverter 2 speed the rising path of a phase, which keeps the gap between phases under 5% at slow_cold (design note on the lo_gen layout).

## Phase generator

| Port | Direction | Description |
|---|---|---|
| clk_p, clk_n | in | clock at 2·f_lo |
| en_lo | in | phase enable, low holds every phase low |
| ph1, ph2, ph3, ph4 | out | phases I·Q, Q·Ib, Ib·Qb, Qb·I, in that order |
| vdd, vss | supply | |

## Verification

The testbench lo_gen runs f_lo = 1 GHz from a supply ramp with en_lo raised at 4 ns. Each phase drives four bank switches (sg13_lv_nmos, 16 µm, 0.13 µm, 4 fingers) at vcm = 0.33 V, the core's extracted wiring of that phase net (41.2, 43.4, 41.2 and 41.8 fF) and 20 fF for the route from lo_gen to the core. A switch is taken as on above vcm + Vth, where Vth is read from the operating point of one switch at V_SB = vcm at the same corner. skew_ps is the largest departure of consecutive rising phase edges from a quarter period. The testbench lo_toggle runs the same circuit from a 2.5 GHz clock and times eight periods of I.

| Figure | tt | slow_cold | fast_hot | Budget |
|---|---|---|---|---|
| on threshold (V) | 0.803 | 0.865 | 0.726 |  |
| edge_ps | 29.2 | 35.8 | 26.1 | ≤ 40 |
| gap_ps | 13.4 | 38.7 | 11.2 | > 0 |
| gap_pct | 1.63 | 4.49 | 1.32 | ≤ 5 |
| skew_ps | 1.5 | 3.6 | 0.9 | under 2 at the switch gates, in the macro |
| power_mw | 8.39 | 7.21 | 9.81 |  |
| idle_mv | 0.0027 | 0.002 | 0.0099 | ≤ 10 |
| div_ratio at 2.5 GHz | 2.0000 | 2.0000 | 2.0000 | 1.999 to 2.001 |

The figures are from the CI run of commit c4df412, on the extracted lo_gen (signoff/lo_gen.toml and the same testbenches in signoff/pocnpath.toml). The slowest edge over the crossings is 39.6 ps at ss with wcs passives, 85 °C and 1.14 V (row cross_phase_edges), which leaves little room for the route between lo_gen and the core.

## Layout

layout/lo_gen.tcl draws the block in 203.2 µm × 113.3 µm. The four phase cells are copies of one cell, ph1 and ph2 above the phase bus and ph3 and ph4 mirrored below it. ph1 to ph4 leave on Metal4 at the west edge at the core's 3.5 µm pitch, each in one L-shaped wire of the same length with a vss shield on both sides. The divider's master and slave latches are mirrored, and i, ib, q and qb run equal and 4 µm apart with no supply over them. clk_p and clk_n enter at the east edge, en_lo at the north edge, and vdd and vss are TopMetal1 bands with straps across the block. The route report and the failures met on the way are in the design note on the lo_gen layout.

![lo_gen layout](../lo_gen_layout.png)
