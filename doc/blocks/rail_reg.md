# rail_reg

rail_reg regulates vddgm so that a replica of the transconductor inverter, held at its own trip point, draws a copy of icgm. The replica (two fingers of the gm_nauta unit) sits on its own supply node vrep, fed by a pmos copy of icgm. The error amplifier compares vrep with vsense and drives the pmos pass device from vdd. vcm is the replica's self-biased input and output, decoupled by 2.7 pF.

| Port | Direction | Description |
|---|---|---|
| icgm | in | constant-gm current from bias_cgm |
| ibias | in | 10 µA bench current, into a 20 kΩ rppd and the diode Mnbias (2 µm / 1 µm) |
| en_bias | in | low turns the pass device off |
| vsense | in | Kelvin sense of vddgm, tie it to vddgm at the cells |
| nbias | out | gate of Mnbias, for other blocks to mirror |
| vddgm | out | transconductor rail, 29 pF of cap_cmim inside |
| vcm | out | replica trip point, common mode of the port and baseband |
| vdd, vss | supply | supply and ground |

vsense is a port of its own so that the testbench can break the loop for Tian's double injection. At the level above you must connect it to vddgm.

The amplifier is an nmos pair of W/L 0.5 (2 µm / 4 µm) with a pmos mirror load and a 10 µA tail copied from ibias. The narrow pair keeps its tail above 0.2 V and its output side in saturation at slow_cold, where the pass gate must sit near 0.54 V. The pass device is 960 µm / 0.13 µm and needs only 0.27 V of drop at slow_cold. The dominant pole is at the pass gate, and the vddgm pole lies far above the crossover because the four cells load the rail with tens of mS.

## Results

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| phase_margin_deg | 77.1 | 78.2 | 77.8 |
| ugf_mhz | 5.5 | 5.8 | 4.9 |
| loop_gain_dc_db | 31.9 | 24.6 | 33.1 |
| rail_v | 0.754 | 0.875 | 0.616 |

The figures are from the CI run of commit 9a41ad6 on 2026-12-20 (`signoff run signoff/pocnpath.toml`, schematic). In a block run on the schematic at tt, bias and regulator together drew 0.23 mA (0.27 mW), ibias not counted.
