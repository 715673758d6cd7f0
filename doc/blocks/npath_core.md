# npath_core

npath_core is the drawn core of the filter: both switch banks (A and B) with their isolation resistors, their baseband capacitors and C_d trim units, and the four transconductors that shift the banks apart (two gm_nauta_down cells on bank A and two gm_nauta_up cells on bank B). One Magic script, layout/npath_core.tcl, places the kit's device generators and wires them. `make layout` runs it and writes build/layout/npath_core.gds and the flat schematic build/npath_core.spice, which joins the netlisted npath_bank, gm_nauta_up and gm_nauta_down with spice/npath_core.spice. The script reads the sizes of the transconductor devices and of R_iso from the netlisted cells, so the layout follows the schematic when those are resized.

![npath_core layout](../layout.png)

The picture is rendered from the GDS of `make layout` with the kit's layer colours by scripts/plot_layout.py (`$PYTHON_EXE scripts/plot_layout.py`, which needs the klayout module), at commit f092324.

| Port | Direction | Description |
|---|---|---|
| rf_p, rf_n | in | port side of the four isolation resistors |
| rfa_p, rfa_n, rfb_p, rfb_n | out | RF nodes of banks A and B, to gm_out |
| ph1 to ph4 | in | switch gates of both banks |
| cd_trim0 to cd_trim2 | in | static C_d trim code |
| vddgm | supply | gm_nauta rail |
| vsense | out | Kelvin sense of vddgm at the cells, through one square of rsil, to rail_reg |
| gsense | out | Kelvin sense of the cells' ground, through one square of rsil, to rail_reg |
| vss | supply | gm_nauta ground, switch bodies and substrate |

## Floorplan

The core is 600 µm wide and 842 µm high. The two Kelvin sense lines leave the transconductor rails where bank A's Metal3 rails meet the Metal5 crossing to bank B, between the two banks' cells, run back over bank A on TopMetal1, and end in one square of rsil each and the pins vsense and gsense, 12 µm left of the rail pins. They carry no current, so rail_reg regulates the rail as the cells see it, whatever the route to the core drops. The baseband bus tracks carry labels ai_p to bq_n, so the extracted netlist keeps the schematic's names for the baseband nodes. From the bottom up:

| Band | Contents |
|---|---|
| Isolation resistors and gm_nauta | four rsil R_iso (2 µm by 76 µm) at the centre, gma_iq and gma_qi on the left, gmb_qi and gmb_iq on the right |
| RF and phase tracks | nine Metal4 tracks of one length: rfa_p, rfb_p, rfa_n, rfb_n (1 µm wide), a grounded shield, then ph1 to ph4 (2 µm wide) |
| Bank switches | sixteen sg13_lv_nmos switches (16 µm, 0.13 µm, 4 fingers) in one row at a 7 µm pitch |
| Baseband bus | eight Metal4 tracks, 3 µm wide: ai_p, bi_p, ai_n, bi_n, aq_p, bq_p, aq_n, bq_n |
| C_d array | 8 columns of 19 cap_cmim units (29.2 µm by 29.2 µm), each with a channel of Metal3 tracks |
| Trim switches and code lines | 24 trim switches above the array, cd_trim0 to cd_trim2 on Metal4 |

Every port is labelled on metal in the top cell: rf_p and rf_n on Metal4 below the resistors, rfa_p to rfb_n and ph1 to ph4 at the right end of their tracks, cd_trim0 to cd_trim2 at the left end of their lines, vddgm and vss on the Metal3 rails of the left gm_nauta pair. The gm_nauta rails of the two sides are joined on Metal5 across the centre.

## Matching

The switches are grouped by phase in the order ph1, ph2, ph4, ph3, and each group holds A+, B+, B−, A− (the RF node of bank A or B, p or n side). The RF node is on the inner drains of every switch. With this order the two switches of every baseband node sit symmetric about the centre line, and each R_iso is in the gap that puts it the same distance (6.5 switch pitches) from the farthest switch of its node. Every gate riser runs on Metal2 down to the lowest phase track and every drain riser on Metal3 down to the lowest RF track, whichever track it lands on, so all sixteen switches see the same gate and drain wires and each phase track carries four identical taps. Each R_iso riser climbs through the track band between two grounded Metal2 strips, which keep it from coupling to the gate riser beside it (design note on the phase-to-RF coupling). With them every RF node takes 1.35 to 1.48 fF from each phase, and the p and n nodes of a bank differ by at most 0.08 fF on any phase.

The C_d units are common-centroid across A and B and across I and Q. I takes columns 0, 3, 4 and 7 and Q columns 1, 2, 5 and 6, and within every column A and B alternate row by row. Columns 4 to 7 are the mirror images of columns 3 to 0 about the centre line, with their rows in reverse order, so each pair's fixed units of either orientation have their centroid at the array centre. The four main tracks of a channel run A+, B+, B−, A− in the outer columns (0, 1, 6 and 7) and B+, A+, A−, B− in the inner ones, so over its four columns each pair has its p and n tracks side by side twice and apart twice, in both banks. A column holds 10 units of one bank (6 fixed, 4 of the largest trim bit) and 9 of the other (6 fixed, the 1- and 2-unit trim bits), and the bank with 10 alternates so that each pair gets 19 units in the outer and 19 in the inner columns. Trim units sit in the middle rows of their column.

The four transconductor cells are mirror images about the centre line, bank A's gm_nauta_down pair on the left and bank B's gm_nauta_up pair on the right. The two variants differ only in the finger width of their main inverters and share one frame, so their tracks and ports line up.

## Areas

| Item | Value |
|---|---|
| Core outline | 600 µm × 842 µm, 505,070 µm² |
| cap_cmim units | 152 (38 per I or Q pair) |
| MIM area | 129,601 µm² |
| Trim switches | 24 |

The MIM area is the same at every trim code, because the trim units are switched in and out, not removed. It is 74% of the kit's MIM.gR limit of 174,800 µm² per chip. The whole IP holds 138,850 µm² of MIM with gm_out's coupling capacitors (mim testbench, commit 56728ea), under its budget of 160,000 µm². The outline and the core's MIM area come from the layout script and signoff's area figure (`signoff run signoff/npath_core.toml --only drc,lvs,pex`, commit 56728ea).

The extracted wiring capacitance (the project's extraction at commit 56728ea, summed per net) is 53.4 fF on rfa_p, 50.0 fF on rfb_p, 54.5 fF on rfa_n and 55.0 fF on rfb_n, and 41.2 to 43.4 fF on each phase. The baseband p nodes carry 222 to 255 fF and the n nodes 303 to 323 fF. Bank A and bank B differ by at most 33 fF on a baseband node, 0.1% of C_d.

## Wire resistance

Only capacitance is extracted, so the script prints the squares of the worst series path of each route and its resistance at the typical sheet resistance (Metal1 0.135 Ω, Metal2 to Metal5 0.103 Ω, TopMetal1 0.021 Ω per square). An RF route runs from the top of R_iso along its RF track to the switch farthest from it, and down that switch's drain riser. A switch-to-C_d route runs from a switch up its Metal5 riser, along the bus to the column track farthest from its nearer switch, and up the whole of that column track. tests/test_layout_routes.py holds bank A against bank B within 1%.

| Route | Squares A | Squares B | Resistance A | Resistance B |
|---|---|---|---|---|
| RF node, p side | 92.63 | 92.63 | 9.54 Ω | 9.54 Ω |
| RF node, n side | 91.23 | 91.23 | 9.40 Ω | 9.40 Ω |
| switch to C_d, I p | 358.54 | 359.77 | 36.93 Ω | 37.06 Ω |
| switch to C_d, I n | 362.24 | 361.00 | 37.31 Ω | 37.18 Ω |
| switch to C_d, Q p | 342.87 | 344.10 | 35.32 Ω | 35.44 Ω |
| switch to C_d, Q n | 346.57 | 345.34 | 35.70 Ω | 35.57 Ω |

The figures are from `make layout` at commit 56728ea, drawn layout, not simulated. About 26 Ω of each switch-to-C_d figure is one column track, which the units along it share, and each baseband node reaches its units through four columns in parallel, so a unit sees far less. The RF route adds about 3.6% to R_iso's 266 Ω on its worst path.

The extraction holds no resistance, so no CI run carries these routes. A scratch copy of filter400 at slow_cold put 5 Ω between every switch and its C_d and 4 Ω between every switch and its RF track, an estimate of the effective resistance of the routes, and dev5 moved by −0.03 dB and rej50 by +0.2 dB (commit f381f51, extracted core). The item stands in signoff/pending.

## Sign-off

signoff/npath_core.toml (kind analog) includes the locked limits of the core and names its layout, its flat schematic, its extracted netlist and the core400 testbench. `signoff run signoff/npath_core.toml --only drc,lvs,pex` at commit 56728ea gives zero errors in the kit's KLayout deck, MIM.gR included, an LVS match and an accepted extraction. The planted fault tests/faults/layout_open_unit.patch leaves one fixed unit of bank B unconnected, and LVS fails on it.

The benches simulate the project's own extraction, build/layout/npath_core_extracted.spice, which layout/extract.tcl writes with Magic (`make layout`). It extracts capacitance only, like signoff's, and merges the parallel fingers of every device into one instance with a multiplier, so the core has 88 MOS instances instead of about 270 fingers. Magic gives a merged device its node's whole diffusion, which the multiplier would count again, so layout/junctions.py then divides each device's junction areas and perimeters by its multiplier (design note on the junction area of the merged extraction).

benches/core400.sp drives the core alone at a 400 MHz centre with the nominal trim code (cd_trim0 and cd_trim1 high, cd_trim2 low). The phases are bench pulses (25%, 30 ps edges and 30 ps gaps, through 20 Ω), and vddgm and the port's common mode come from the IP's own bias_cgm and rail_reg. A floating source of 2 × 25 Ω carries 10 mV tones at the centre and ±50 MHz, ramped on over 30 ns. The bench saves only the four RF nodes, and `measure.tones core` reads rej50_db from single-bin DFTs of rfa − rfb over whole 100 ns periods.

## Results

The core's row asks for rej50 of at least 35 dB at every corner. The runs below are `signoff sim signoff/npath_core.toml core400 --corner tt,slow_cold,fast_hot` at commit f381f51 on 2026-12-21, extracted layout, with the 800 ns deck. The centre is the bank difference at 400 MHz re the available input.

| Corner | rej50 | Centre |
|---|---|---|
| tt | 39.3 dB | −0.8 dB |
| slow_cold | 38.9 dB | −3.2 dB |
| fast_hot | 36.4 dB | −0.3 dB |

The core meets its row at every corner. No mismatch was run on the core alone. The figures of the CI run are in the README.
