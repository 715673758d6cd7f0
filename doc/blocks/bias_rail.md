# bias_rail

bias_rail holds bias_cgm and rail_reg in one drawn cell (spice/bias_rail.spice). rail_reg's sense inputs are the Kelvin pair from the core, so the block regulates the transconductor rail as the cells see it.

| Port | Direction | Description |
|---|---|---|
| ibias | in | 10 µA bias current into the pin, clamped to vss while en_bias is low |
| en_bias | in | bias enable |
| vsense, gsense | in | Kelvin sense of vddgm and of the cells' ground, from the core |
| nbias | out | nmos bias for gm_out |
| vddgm | out | transconductor rail |
| vcm | out | common mode of the port and the baseband nodes |
| vdd, vss | supply | |

## Layout

layout/bias_rail.tcl draws the block in 196.4 µm × 328.2 µm as six rows of kit devices: the pass device with the vddgm decoupling at the south edge, then the error amplifier, the replica inverter, the start-up and power-down logic with the pmos mirror, the beta multiplier's nmos pair, and Mz beside the R_th replica. The matched groups are drawn from split devices in mirrored order (Mn1 against Mn2, the pmos mirror, the amplifier's pair and load, the replica), and the four rsil pieces of the R_th replica have the bank's R_iso size. The tall nmos of the multiplier, Mz and Mcvcm have substrate tie strips down both sides, so that every part of their diffusion lies within 20 µm of a tie (rule LU.b). vddgm leaves the pass device on a Metal3 plate to the south edge, with vsense and gsense entering beside it. The route report and the failures met on the way are in the design note on the bias_rail layout.

| Figure, extracted | tt | slow_cold | fast_hot | Row |
|---|---|---|---|---|
| phase_margin_deg | 67.3 | 67.2 | 67 | rail_stability_drawn, at least 45° |
| ugf_mhz | 12.9 | 14 | 11.5 | |
| rail_v | 0.741 | 0.858 | 0.606 | |
| rail_move_mv | 0.107 | 0.0561 | 0.164 | |

The figures are from the CI run of commit c4df412 (signoff/bias_rail.toml, and the regulator testbench of signoff/pocnpath.toml, which also runs on the extracted block).

![bias_rail layout](../bias_rail_layout.png)
