# gm_out

gm_out is the subtracting output stage. Pair 1 senses ina_p against inb_p and pair 2 senses ina_n against inb_n. Each pair is a tailed inverter pair with an NMOS tail mirrored from nbias and a PMOS tail, so the floor, which is the same on bank A and bank B on each side, is common mode at the pair's input and only the pair's own mismatch passes it. The pair outputs are tied so that out_p − out_n follows (ina_p − inb_p) − (ina_n − inb_n), and each side reaches the LNTA through 5 pF of cap_cmim.

Every input is AC-coupled onto separate NMOS and PMOS gates through cap_cmim, biased from replica diodes through rhigh, because one shared gate leaves the tails no voltage in 1.2 V. Cross-coupled dummy devices at 0.99 of the input width cancel most of the Miller capacitance, so gm_out adds 49.1 fF to each RF node at tt (gm_out testbench, `signoff sim` at tt, schematic, 2026-12-21). The bias filter capacitors on pb, nbias, vbn and vbp are MOS capacitors, so only the input and output coupling capacitors use MIM. A PMOS trim device driven from two rppd resistors across the outputs sets each pair's output common mode.

| Port | Direction | Description |
|---|---|---|
| ina_p, ina_n | in | RF nodes of bank A |
| inb_p, inb_n | in | RF nodes of bank B |
| out_p, out_n | out | AC-coupled output to the LNTA |
| nbias | in | gate of the 10 µA reference diode in rail_reg |
| vdd, vss | supply | |

On the gm_out testbench (`signoff sim signoff/pocnpath.toml gm_out` at each corner, schematic, 2026-12-21) the difference gain into the LNTA at 400 MHz is 2.96 dB at tt, 6.75 dB at slow_cold and 0.49 dB at fast_hot, gm_out draws 2.85 mW at tt, and its floor leak is −50.7 dB at mean plus three sigma of 20 mismatch samples at tt.
