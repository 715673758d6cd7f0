# Phase generator

The phase generator (lo_gen) turns the differential clock at 2·f_lo into four non-overlapping phases of 25% each, which drive the gates of all sixteen switches of both banks. It contains one divider (lo_div2) and four phase cells (lo_phase), and is a SPICE subcircuit in spice/lo_gen.spice. The estimated loads of the I and Q nets are in spice/lo_gen_wires.spice.

## Divider

Each clock input has its own receiver inverter, so the master latch is clocked by the inverted clk_n and the slave latch by the inverted clk_p. Each latch is a pair of clocked inverters (C2MOS) that write both outputs actively in both directions, with a weak cross-coupled inverter pair as keeper. The slave's outputs return to the master crossed over, so the master toggles on every second clock edge. The master gives I and Ib, and the slave gives Q and Qb half a clock period later, so Q lags I by 90°. Four matched inverters buffer the latch nodes onto the outputs.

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
| inverter 1 | 8 µm | 18 µm |
| inverter 2 | 25 µm | 58 µm |
| inverter 3 | 52 µm | 130 µm |

## Phase generator

| Port | Direction | Description |
|---|---|---|
| clk_p, clk_n | in | clock at 2·f_lo |
| en_lo | in | phase enable, low holds every phase low |
| ph1, ph2, ph3, ph4 | out | phases I·Q, Q·Ib, Ib·Qb, Qb·I, in that order |
| vdd, vss | supply | |

## Verification

The testbench lo_gen runs f_lo = 1 GHz from a supply ramp with en_lo raised at 4 ns, and loads each phase with four bank switches (sg13_lv_nmos, 16 µm, 0.13 µm, 4 fingers) at vcm = 0.33 V and 100 fF of wire. A switch is taken as on above vcm + Vth, where Vth is read from the operating point of one switch at V_SB = vcm at the same corner. The testbench lo_toggle runs the same circuit from a 2.5 GHz clock and times eight periods of I.

| Figure | tt | slow_cold | fast_hot | Budget |
|---|---|---|---|---|
| on threshold (V) | 0.803 | 0.865 | 0.726 | |
| edge_ps | 27.2 | 32.1 | 23.8 | ≤ 40 |
| gap_ps | 15.5 | 25.7 | 13.4 | > 0 |
| gap_pct | 1.66 | 2.72 | 1.42 | ≤ 5 |
| power_mw | 5.99 | 5.22 | 7.03 | about 5 at tt |
| idle_mv | 0.004 | 0.003 | 0.011 | |
| div_ratio at 2.5 GHz | 2.000 | 2.000 | 2.000 | 2.000 |

The figures are from `signoff sim signoff/pocnpath.toml lo_gen --corner NAME` on the schematic on 2026-12-21, and the divider row from the lo_toggle runs of the crossings table (design note on the crossings). The slowest edge over every crossing is 35.5 ps, at ss with 85 °C and 1.14 V.

Note that power_mw is above the 5 mW estimate. The drivers were sized for the first bank's 64 µm switches, and the 16 µm switches of the present bank load them about half as much, so the edges have margin that a smaller taper could turn into power. The drivers were not resized.
