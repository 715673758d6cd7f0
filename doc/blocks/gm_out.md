# gm_out

gm_out is the subtracting output stage. Pair 1 senses ina_p against inb_p and pair 2 senses ina_n against inb_n. Each pair is a tailed inverter pair with an NMOS tail mirrored from nbias and a PMOS tail, so the floor, which is the same on bank A and bank B on each side, is common mode at the pair's input and only the pair's own mismatch passes it. The pair outputs are tied so that out_p − out_n follows (ina_p − inb_p) − (ina_n − inb_n), and each side reaches the LNTA through 5 pF of cap_cmim.

Every input is AC-coupled onto separate NMOS and PMOS gates through cap_cmim, biased from replica diodes through rhigh, because one shared gate leaves the tails no voltage in 1.2 V. Cross-coupled dummy devices at 0.99 of the input width cancel most of the Miller capacitance, so gm_out adds 49.1 fF to each RF node at tt (gm_out testbench, `signoff sim` at tt, schematic, 2026-12-21). The bias filter capacitors on pb, nbias, vbn and vbp are MOS capacitors, so only the input and output coupling capacitors use MIM. A PMOS trim device driven from two rppd resistors across the outputs sets each pair's output common mode.

| Port | Direction | Description |
|---|---|---|
| ina_p, ina_n | in | RF nodes of bank A |
| inb_p, inb_n | in | RF nodes of bank B |
| out_p, out_n | out | AC-coupled output to the LNTA |
| nbias | in | gate of the 10 µA reference diode in rail_reg |
| en_bias | in | low holds the tails and the nmos input bias off |
| vdd, vss | supply | |

On the gm_out testbench (`signoff sim signoff/pocnpath.toml gm_out` at each corner, schematic, 2026-12-21) the difference gain into the LNTA at 400 MHz is 2.96 dB at tt, 6.75 dB at slow_cold and 0.49 dB at fast_hot, gm_out draws 2.85 mW at tt, and its floor leak is −50.7 dB at mean plus three sigma of 20 mismatch samples at tt.

While en_bias is low, MPOFF holds pb at vdd and MNOFF holds vbn at vss, so the tail mirrors can't multiply the leakage of their reference and the input pairs stay off (design note on the standby leakage). Both tails are 10% wider than in the first cut (MNT 272.8 µm, MPT 231 µm), so the drawn stage keeps 0 dB of gain at fast_hot.

## Layout

layout/gm_out.tcl draws the block in 329.9 µm × 468.7 µm, with 9,251 µm² of MIM. Each side is drawn as two halves about its own axis: bank A's input capacitors, gate resistors and device halves above it, and the same drawing mirrored below it with every net swapped for its twin, so that each gate node of bank A has its B twin at the mirrored place. Each input and neutralizing device is split into halves that form a cross quad about the axis. The RF pins ina_p, inb_p, ina_n and inb_n leave on Metal4 at the west edge in the core's order and 3.5 µm pitch, with the input capacitors right behind them and equal A and B routes. The outputs leave at the east edge beside the output capacitors, and nbias and en_bias at the south edge. tests/test_gm_out_nodes.py holds every A and B gate node and input net of the extraction within 1 fF of its twin.

| Figure, extracted | tt | slow_cold | fast_hot | Row |
|---|---|---|---|---|
| c_in_ff | 112 | 87.3 | 130 | gm_out_input_drawn, at most 50 fF |
| gain_db at 400 MHz | 2.71 | 5.75 | 0.346 | |
| gain_1g_db | 3.72 | 5.98 | 0.595 | |
| power_mw | 3.14 | 2.87 | 3.41 | |
| floor_leak_db, mean + 3σ of 20 samples | -42.9 |  |  | gm_out_floor_leak_drawn, at most −50 dB |

The figures are from the CI run of commit c4df412. The input capacitance through the coupling misses its 50 fF at every corner, because each gate node carries about 30 fF of wiring that the 0.49 pF coupling capacitor passes on almost whole, and the schematic alone gives 67.9 fF at fast_hot. The floor leak misses −50 dB at mean plus three sigma taken in dB, though every sample lies below −51 dB. Both rows stand in signoff/pending, and the whole filter's rows are met with the drawn gm_out. The attempts are recorded in the design note on the gm_out layout.

![gm_out layout](../gm_out_layout.png)
