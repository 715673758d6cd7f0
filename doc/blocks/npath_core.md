# npath_core

npath_core is the drawn core of the filter: both switch banks (A and B) with their isolation resistors, their baseband capacitors and C_d trim units, and the four gm_nauta cells that shift the banks apart. One Magic script, layout/npath_core.tcl, places the kit's device generators and wires them. `make layout` runs it and writes build/layout/npath_core.gds and the flat schematic build/npath_core.spice, which joins the netlisted npath_bank and gm_nauta with spice/npath_core.spice. The script reads the sizes of the gm_nauta devices and of R_iso from the netlisted cells, so the layout follows the schematic when those are resized.

![npath_core layout](../layout.png)

| Port | Direction | Description |
|---|---|---|
| rf_p, rf_n | in | port side of the four isolation resistors |
| rfa_p, rfa_n, rfb_p, rfb_n | out | RF nodes of banks A and B, to gm_out |
| ph1 to ph4 | in | switch gates of both banks |
| cd_trim0 to cd_trim2 | in | static C_d trim code |
| vddgm | supply | gm_nauta rail |
| vss | supply | gm_nauta ground, switch bodies and substrate |

## Floorplan

The core is 600 µm wide and 842 µm high. From the bottom up:

| Band | Contents |
|---|---|
| Isolation resistors and gm_nauta | four rsil R_iso (2 µm by 76 µm) at the centre, gma_iq and gma_qi on the left, gmb_qi and gmb_iq on the right |
| RF and phase tracks | nine Metal4 tracks of one length: rfa_p, rfb_p, rfa_n, rfb_n, a grounded shield, then ph1 to ph4 |
| Bank switches | sixteen sg13_lv_nmos switches (16 µm, 0.13 µm, 4 fingers) in one row at a 7 µm pitch |
| Baseband bus | eight Metal4 tracks, 3 µm wide: ai_p, bi_p, ai_n, bi_n, aq_p, bq_p, aq_n, bq_n |
| C_d array | 8 columns of 19 cap_cmim units (30 µm by 30 µm), each with a channel of Metal3 tracks |
| Trim switches and code lines | 24 trim switches above the array, cd_trim0 to cd_trim2 on Metal4 |

Every port is labelled on metal in the top cell: rf_p and rf_n on Metal4 below the resistors, rfa_p to rfb_n and ph1 to ph4 at the right end of their tracks, cd_trim0 to cd_trim2 at the left end of their lines, vddgm and vss on the Metal3 rails of the left gm_nauta pair. The gm_nauta rails of the two sides are joined on Metal5 across the centre.

## Matching

The switches are grouped by phase in the order ph1, ph2, ph4, ph3, and each group holds A+, B+, B−, A− (the RF node of bank A or B, p or n side). The RF node is on the inner drains of every switch. With this order the two switches of every baseband node sit symmetric about the centre line, and each R_iso is in the gap that puts it the same distance (6.5 switch pitches) from the farthest switch of its node. Every gate riser runs on Metal2 down to the lowest phase track and every drain riser on Metal3 down to the lowest RF track, whichever track it lands on, so all sixteen switches see the same gate and drain wires and each phase track carries four identical taps.

The C_d units are common-centroid across A and B and across I and Q. I takes columns 0, 3, 4 and 7 and Q columns 1, 2, 5 and 6, and within every column A and B alternate row by row. Columns 4 to 7 are the mirror images of columns 3 to 0 about the centre line, with their rows in reverse order, so each pair's fixed units of either orientation have their centroid at the array centre. The four main tracks of a channel run A+, B+, B−, A− in the outer columns (0, 1, 6 and 7) and B+, A+, A−, B− in the inner ones, so over its four columns each pair has its p and n tracks side by side twice and apart twice, in both banks. A column holds 10 units of one bank (6 fixed, 4 of the largest trim bit) and 9 of the other (6 fixed, the 1- and 2-unit trim bits), and the bank with 10 alternates so that each pair gets 19 units in the outer and 19 in the inner columns. Trim units sit in the middle rows of their column.

The four gm_nauta cells are mirror images about the centre line, bank A on the left and bank B on the right.

## Areas

| Item | Value |
|---|---|
| Core outline | 600 µm × 842 µm, 505,070 µm² |
| cap_cmim units | 152 (38 per I or Q pair) |
| MIM area | 136,800 µm² |
| Trim switches | 24 |

The MIM area is the same at every trim code, because the trim units are switched in and out, not removed. It is 78% of the kit's MIM.gR limit of 174,800 µm² per chip, and with gm_out's coupling capacitors (about 8,000 µm²) the IP stays under its MIM budget of 160,000 µm². The outline and the MIM area come from the layout script and signoff's area figure after the shield track was added (`signoff run signoff/npath_core.toml --only drc,lvs`, 2026-12-21).

The extracted wiring capacitance (the project's extraction at commit cc6c524, summed per net, 2026-12-21) is 53.9 fF on rfa_p, 52.5 fF on rfb_p, 57.1 fF on rfa_n and 55.7 fF on rfb_n, and 38.7 to 40.3 fF on each phase. The baseband p nodes carry 0.99 pF (ai_p), 1.03 pF (bi_p, aq_p) and 1.02 pF (bq_p), and the n nodes 1.13 to 1.14 pF. Bank A and bank B differ by at most 41 fF on a baseband node, 0.1% of C_d. The p and n nodes differ by about 0.11 pF in both banks alike, so that part cancels in the bank difference.

## Wire resistance

Only capacitance is extracted, so the script prints the squares of the worst series path of each route and its resistance at the typical sheet resistance (Metal1 0.135 Ω, Metal2 to Metal5 0.103 Ω, TopMetal1 0.021 Ω per square). An RF route runs from the top of R_iso along its RF track to the switch farthest from it, and down that switch's drain riser. A switch-to-C_d route runs from a switch up its Metal5 riser, along the bus to the column track farthest from its nearer switch, and up the whole of that column track. tests/test_layout_routes.py holds bank A against bank B within 1%.

| Route | Squares A | Squares B | Resistance A | Resistance B |
|---|---|---|---|---|
| RF node, p side | 66.62 | 66.62 | 6.86 Ω | 6.86 Ω |
| RF node, n side | 65.92 | 65.92 | 6.79 Ω | 6.79 Ω |
| switch to C_d, I p | 358.54 | 359.77 | 36.93 Ω | 37.06 Ω |
| switch to C_d, I n | 362.24 | 361.00 | 37.31 Ω | 37.18 Ω |
| switch to C_d, Q p | 342.87 | 344.10 | 35.32 Ω | 35.44 Ω |
| switch to C_d, Q n | 346.57 | 345.34 | 35.70 Ω | 35.57 Ω |

The figures are from `make layout` at commit cc6c524, drawn layout, not simulated. About 26 Ω of each switch-to-C_d figure is one column track, which the units along it share, so a unit in the middle of the array sees far less. The RF route adds about 2.6% to R_iso's 266 Ω.

## Sign-off

signoff/npath_core.toml (kind analog) includes the locked limits of the core and names its layout, its flat schematic, its extracted netlist and the core400 testbench. At commit cc6c524 (2026-12-21), `signoff run signoff/npath_core.toml --only drc,lvs,pex,faults,lock` gives zero errors in the kit's KLayout deck, MIM.gR included, an LVS match against the re-levelled npath_bank and the scaled gm_nauta, and a caught planted fault: tests/faults/layout_open_unit.patch leaves one fixed unit of bank B unconnected, and LVS fails on it.

The benches simulate the project's own extraction, build/layout/npath_core_extracted.spice, which layout/extract.tcl writes with Magic (`make layout`). It extracts capacitance only, like signoff's, and merges the parallel fingers of every device into one instance with a multiplier, so the core has 88 MOS instances instead of 272 fingers. signoff's pex check accepts it (it matches the schematic and holds Magic's capacitance). With the first-circuit gm_nauta (656 fingers) core400 at tt took 141 s of analysis time on this netlist and 1,103 s on signoff's finger-by-finger one, and the two gave 15.2 and 15.1 dB (2026-12-21).

benches/core400.sp drives the core alone at a 400 MHz centre with the nominal trim code (cd_trim0 and cd_trim1 high, cd_trim2 low). The phases are bench pulses (25%, 30 ps edges and 30 ps gaps, through 20 Ω), vddgm is 0.8 V, and the port's common mode comes from a 0.33 V source through two rppd resistors of about 20 kΩ. A floating source of 2 × 25 Ω carries 10 mV tones at the centre and ±50 MHz, ramped on over 30 ns. The bench saves only the four RF nodes, and `measure.tones core` reads rej50_db from single-bin DFTs of rfa − rfb over whole 100 ns periods.

## Results

The core's row asks for rej50 of at least 35 dB at every corner. All runs below are `signoff sim signoff/npath_core.toml core400 --corner NAME` at commit cc6c524 on 2026-12-21, with the re-levelled npath_bank and the gm_nauta scaled to a quarter of its main fingers. The centre is the bank difference at 400 MHz re the available input.

| Netlist | Corner | rej50 | Centre | Analysis time |
|---|---|---|---|---|
| extracted layout | tt | 36.2 dB | −2.8 dB | 158 s |
| extracted layout | slow_cold | 52.7 dB | −1.5 dB | 155 s |
| extracted layout | fast_hot | 26.0 dB | −5.4 dB | 151 s |
| schematic (`--schematic`) | tt | 35.8 dB | −3.0 dB | 153 s |

The core meets its row at tt and slow_cold and misses it at fast_hot, where the testbench holds vddgm at 0.8 V. In the IP the regulator lowers the rail at fast_hot to keep g·R_th constant (rail_v of 0.752 V at tt, 0.868 V at slow_cold and 0.619 V at fast_hot, regulator testbench at commit 8115a34, schematic). A copy of core400 with vddgm at 0.619 V gave 37.0 dB with the centre at −0.6 dB at fast_hot (extracted layout, commit cc6c524). The fixed 0.8 V rail of the testbench, not the layout, is therefore what misses at fast_hot. The extracted layout and the schematic agree within 0.4 dB at tt. No mismatch was run on the core, and the crossings were not run.

With the first-circuit gm_nauta the core missed by 20 dB (see the design note on the core's gm level).
