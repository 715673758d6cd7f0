# npath_bank

npath_bank is one differential 4-path bank. An rsil isolation resistor of about 49 Ω (4 µm by 27.5 µm) leads from each port side to the bank's RF node, and eight sg13_lv_nmos switches (64 µm, 0.13 µm, 16 fingers) commutate the RF nodes onto two floating capacitors, one for I and one for Q. The RF node is on the inner drain of every switch to keep C_rf small.

| Phase | Switches |
|---|---|
| ph1 | rfx_p to bi_p, rfx_n to bi_n |
| ph2 | rfx_p to bq_p, rfx_n to bq_n |
| ph3 | rfx_p to bi_n, rfx_n to bi_p |
| ph4 | rfx_p to bq_n, rfx_n to bq_p |

Each C_d is two arrays of ten cap_cmim units of 75 µm by 75 µm in parallel, one of them flipped so that the bottom-plate capacitance is the same on both nodes, about 169 pF in all. With R_th of about 91 Ω per side this sets f_p = 1/(2π·4·R_th·C_d) at 2.6 MHz.

| Port | Direction | Description |
|---|---|---|
| rf_p, rf_n | in | port side of the isolation resistors |
| rfx_p, rfx_n | out | RF node of the bank, to gm_out |
| bi_p, bi_n, bq_p, bq_n | inout | baseband nodes, to the gm_nauta cells |
| ph1 to ph4 | in | switch gates |
| vss | supply | switch body and resistor substrate |

In the CI run of commit 9a41ad6 on 2026-12-20 (`signoff run signoff/pocnpath.toml`, schematic) the switch testbench gives R_sw of 20.7 Ω at tt, 32.2 Ω at slow_cold and 16.8 Ω at fast_hot, an overdrive of 0.26 V at slow_cold, and 226 fF from the four switches on one RF node at tt.
