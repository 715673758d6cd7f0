# npath_bank

npath_bank is one differential 4-path bank. An rsil isolation resistor of about 266 Ω (2 µm by 76 µm) leads from each port side to the bank's RF node, and eight sg13_lv_nmos switches (16 µm, 0.13 µm, 4 fingers) commutate the RF nodes onto two floating capacitors, one for I and one for Q. The RF node is on the inner drain of every switch to keep C_rf small. R_iso is most of the bank's Thevenin resistance R_th, so the constant-gm bias, whose resistor replicates R_th, makes the shift follow the bandwidth.

| Phase | Switches |
|---|---|
| ph1 | rfx_p to bi_p, rfx_n to bi_n |
| ph2 | rfx_p to bq_p, rfx_n to bq_n |
| ph3 | rfx_p to bi_n, rfx_n to bi_p |
| ph4 | rfx_p to bq_n, rfx_n to bq_p |

## Baseband capacitors and trim

Each C_d is built from cap_cmim units of 29.2 µm by 29.2 µm, a little under the 30 µm that the kit's generator draws at most, which centres the passband between slow_cold and fast_hot (design note on the passband window). Half of every group has its top plate on the p node and half on the n node, so the bottom-plate capacitance is the same on both nodes. The fixed part is 12 units per half. A static 3-bit code cd_trim[2:0] (carried as cd_trim0 to cd_trim2) adds 1, 2 and 4 units per half, each group through an sg13_lv_nmos switch on its bottom plate. The switch widths scale with the units (4, 8 and 16 µm), so every group has the same R_on·C, about 0.7 ns at slow_cold.

| Code | Units per pair | C_d relative to nominal |
|---|---|---|
| 0 | 24 | 0.80 |
| 3 (nominal) | 30 | 1.00 |
| 7 | 38 | 1.27 |

The nominal code gives C_d = 38.6 pF per pair (bank_shift testbench, tt, schematic, commit f381f51). With R_th of about 370 Ω per side this sets f_p = 1/(2π·4·R_th·C_d) at 2.8 MHz. The steps are equal at 1/15 of nominal, and the top code falls 1% short of the 1.28 that the architecture asks for, because the units are whole. At the top code the two banks hold 152 units, 129,601 µm² of MIM.

Every bank of the IP and the switches of both banks see the same code, so the trim moves the bandwidth and leaves the A/B matching alone. The code is a production trim. It is chosen once per part at 27 °C and 1.2 V, from the held-phase pole of one bank (benches/trim_search.sp), and the part keeps it at every temperature and supply. At tt the nominal code gives a held-phase pole of 5.49 MHz, which is the search's target, and codes 0 and 7 give 6.88 and 4.33 MHz (trim_search deck at tt, schematic, commit f381f51).

| Port | Direction | Description |
|---|---|---|
| rf_p, rf_n | in | port side of the isolation resistors |
| rfx_p, rfx_n | out | RF node of the bank, to gm_out |
| bi_p, bi_n, bq_p, bq_n | inout | baseband nodes, to the gm_nauta cells |
| ph1 to ph4 | in | switch gates |
| cd_trim0 to cd_trim2 | in | static C_d trim code, logic levels |
| vss | supply | switch body and resistor substrate |

The switch testbench (`signoff sim signoff/pocnpath.toml switch` at each corner, schematic, 2026-12-21) gives R_sw of 82.7 Ω at tt, 128.8 Ω at slow_cold and 67.1 Ω at fast_hot, an overdrive of 0.26 V at slow_cold, and 58.8 fF from the four switches on one RF node at tt.
