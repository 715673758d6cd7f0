# npath_core

npath_core is the drawn core of the filter: both switch banks (A and B) with their isolation resistors, their baseband capacitors and C_d trim units, and the four gm_nauta cells that shift the banks apart. One Magic script, layout/npath_core.tcl, places the kit's device generators and wires them. `make layout` runs it and writes build/layout/npath_core.gds and the flat schematic build/npath_core.spice, which joins the netlisted npath_bank and gm_nauta with spice/npath_core.spice. The script reads the sizes of the gm_nauta devices and of R_iso from the netlisted cells, so the layout follows the schematic when those are resized.

![npath_core layout](../layout.png)

## Floorplan

The core is 600 µm wide and 838 µm high. From the bottom up:

| Band | Contents |
|---|---|
| Isolation resistors and gm_nauta | four rsil R_iso (2 µm by 76 µm) at the centre, gma_iq and gma_qi on the left, gmb_qi and gmb_iq on the right |
| RF and phase tracks | eight Metal4 tracks of one length: rfa_p, rfb_p, rfa_n, rfb_n, then ph1 to ph4 |
| Bank switches | sixteen sg13_lv_nmos switches (16 µm, 0.13 µm, 4 fingers) in one row at a 7 µm pitch |
| Baseband bus | eight Metal4 tracks, 3 µm wide: ai_p, bi_p, ai_n, bi_n, aq_p, bq_p, aq_n, bq_n |
| C_d array | 8 columns of 19 cap_cmim units (30 µm by 30 µm), each with a channel of Metal3 tracks |
| Trim switches and code lines | 24 trim switches above the array, cd_trim0 to cd_trim2 on Metal4 |

Every port is labelled on metal in the top cell: rf_p and rf_n on Metal4 below the resistors, rfa_p to rfb_n and ph1 to ph4 at the right end of their tracks, cd_trim0 to cd_trim2 at the left end of their lines, vddgm and vss on the Metal3 rails of the left gm_nauta pair. The gm_nauta rails of the two sides are joined on Metal5 across the centre.

## Matching

The switches are grouped by phase in the order ph1, ph2, ph4, ph3, and each group holds A+, B+, B−, A− (the RF node of bank A or B, p or n side). The RF node is on the inner drains of every switch. With this order the two switches of every baseband node sit symmetric about the centre line, and each R_iso is in the gap that puts it the same distance (6.5 switch pitches) from the farthest switch of its node. Every gate riser runs on Metal2 down to the lowest phase track and every drain riser on Metal3 down to the lowest RF track, whichever track it lands on, so all sixteen switches see the same gate and drain wires and each phase track carries four identical taps.

The C_d units are common-centroid across A and B and across I and Q. I takes columns 0, 3, 4 and 7 and Q columns 1, 2, 5 and 6, and within every column A and B alternate row by row. Columns 4 to 7 are the mirror images of columns 3 to 0 about the centre line, with their rows in reverse order, so each pair's fixed units of either orientation have their centroid at the array centre. A column holds 10 units of one bank (6 fixed, 4 of the largest trim bit) and 9 of the other (6 fixed, the 1- and 2-unit trim bits), and the bank with 10 alternates so that each pair gets 19 units in the outer and 19 in the inner columns. Trim units sit in the middle rows of their column.

The four gm_nauta cells are mirror images about the centre line, bank A on the left and bank B on the right.

## Areas

| Item | Value |
|---|---|
| Core outline | 600 µm × 838 µm, 502,970 µm² |
| cap_cmim units | 152 (38 per I or Q pair) |
| MIM area | 136,800 µm² |
| Trim switches | 24 |

The MIM area is the same at every trim code, because the trim units are switched in and out, not removed. It is 78% of the kit's MIM.gR limit of 174,800 µm² per chip, and with gm_out's coupling capacitors (about 8,000 µm²) the IP stays under its MIM budget of 160,000 µm². The outline and the MIM area come from the layout script and `signoff run signoff/npath_core.toml --only drc,lvs` at commit eaad67a (2026-12-21).

The extracted wiring capacitance (signoff's extraction of commit eaad67a, summed per net, 2026-12-21) is 57.1 fF on rfa_p, 58.8 fF on rfb_p, 58.8 fF on rfa_n and 58.6 fF on rfb_n, and 39.2 to 40.9 fF on each phase. The baseband nodes carry 1.24 pF (ai_p), 1.25 pF (aq_p) and 1.31 to 1.32 pF (the other six). The 65 fF that ai_p and aq_p lack against bi_p and bq_p is 0.16% of C_d, and its cause has not been traced.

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

The figures are from `make layout` at commit eaad67a, drawn layout, not simulated. About 26 Ω of each switch-to-C_d figure is one column track, which the units along it share, so a unit in the middle of the array sees far less. The RF route adds about 2.6% to R_iso's 266 Ω.

## Sign-off

signoff/npath_core.toml (kind analog) includes the locked limits of the core and names its layout, its flat schematic and the core400 testbench. At commit eaad67a (2026-12-21), `signoff run signoff/npath_core.toml --only drc,lvs` gives zero errors in the kit's KLayout deck, MIM.gR included, and an LVS match against npath_bank as re-levelled on 2026-12-21 and gm_nauta of the first circuit, which is still the netlisted one. With the gm_nauta scaled to a quarter of its main fingers (schematic of 2026-12-21, netlisted in its place) the script draws the smaller cells, and DRC, LVS and pex pass as well (commit 2d42669). The planted fault tests/faults/layout_open_unit.patch leaves one fixed unit of bank B unconnected, and LVS catches it (`signoff run signoff/npath_core.toml --only faults`).

The benches simulate the project's own extraction, build/layout/npath_core_extracted.spice, which layout/extract.tcl writes with Magic (`make layout`). It extracts capacitance only, like signoff's, and merges the parallel fingers of every device into one instance with a multiplier, so the core has 88 MOS instances instead of 656 fingers. signoff's pex check accepts it (it matches the schematic and holds Magic's capacitance), and a 10 ns run of the core took 3.6 s of analysis time against 25 s for the finger-by-finger netlist (tt, 2026-12-21).

benches/core400.sp drives the core alone at a 400 MHz centre with the nominal trim code (cd_trim0 and cd_trim1 high, cd_trim2 low). The phases are bench pulses (25%, 30 ps edges and 30 ps gaps, through 20 Ω), vddgm is 0.8 V, and the port's common mode comes from a 0.33 V source through two rppd resistors of about 20 kΩ. A floating source of 2 × 25 Ω carries 10 mV tones at the centre and ±50 MHz, ramped on over 30 ns. The bench saves only the four RF nodes, and `measure.tones core` reads rej50_db from single-bin DFTs of rfa − rfb over whole 100 ns periods.

## Results

The core's row asks for rej50 of at least 35 dB at every corner. The runs so far, all `signoff sim signoff/npath_core.toml core400` on 2026-12-21 (commits 2d42669 and b985372, which differ only in documents):

| Netlist | gm_nauta | Corner | rej50 | Centre re available input | Analysis time |
|---|---|---|---|---|---|
| own extraction | first circuit | tt | 15.2 dB | −10.2 dB | 141 s |
| signoff's extraction, finger by finger | first circuit | tt | 15.1 dB | −10.1 dB | 1,103 s |
| schematic | first circuit | tt | 11.4 dB | −13.6 dB | |
| own extraction | quarter-scaled | tt | 36.0 dB | −2.9 dB | 171 s |
| own extraction | quarter-scaled | slow_cold | 52.8 dB | −1.5 dB | 172 s |
| own extraction | quarter-scaled | fast_hot | 25.9 dB | −5.4 dB | 162 s |

The first-circuit gm_nauta is far too strong for the re-levelled bank, so the core misses by 20 dB with it (see the design note on the core's gm level). The two extractions agree within 0.1 dB. With the quarter-scaled gm_nauta the core meets its row at tt and slow_cold but not at fast_hot, where the bench holds vddgm at 0.8 V. In the IP the regulator lowers the rail at fast_hot to keep g·R_th constant (regulator.rail_v of the first circuit was 0.616 V at fast_hot, 0.754 V at tt and 0.875 V at slow_cold, schematic, CI run of commit 9a41ad6), and a copy of core400 with vddgm at 0.616 V gave 37.1 dB at fast_hot (own extraction, quarter-scaled gm_nauta). The bench's fixed rail therefore needs the corner's regulated value before the row can be met at fast_hot. Every figure here is from the extracted layout except the schematic line, and no mismatch was run on the core.
