# rail_reg

rail_reg regulates vddgm so that a replica of the transconductor inverter, held at its own trip point, draws a copy of icgm. The replica (two fingers of the gm_nauta unit, half a main inverter) sits on its own supply node vrep, fed by a pmos copy of icgm. The error amplifier compares vrep with vsense and drives the pmos pass device from vdd. vcm is the replica's self-biased input and output.

| Port | Direction | Description |
|---|---|---|
| icgm | in | constant-gm current from bias_cgm |
| ibias | in | 10 µA bench current, into a 20 kΩ rppd and the diode Mnbias (2 µm / 1 µm) |
| en_bias | in | low turns the pass device off |
| vsense | in | Kelvin sense of vddgm, from the core's vsense pin at the cells |
| gsense | in | Kelvin sense of the cells' ground, from the core's gsense pin; the replica's source |
| nbias | out | gate of Mnbias, for other blocks to mirror |
| vddgm | out | transconductor rail |
| vcm | out | replica trip point, common mode of the port and baseband |
| vdd, vss | supply | supply and ground |

vsense and gsense are a Kelvin pair from the transconductor cells in the core. The error amplifier compares vrep with vsense, and the replica inverter stands on gsense, so the loop regulates vddgm as the cells see it, against their own ground, and the drop of the supply routes between rail_reg and the core leaves g and δ alone. The regulator testbench puts 0.25 Ω in each rail between rail_reg and the cells, the drop that the route budget of 1 mV allows at 1.8 mA, and repeats the operating point with no route and with four times the route. The testbench also breaks the loop at vsense for Tian's double injection.

While en_bias is low, Mclamp (2 µm nmos, gated by the inverted en_bias) holds the ibias pin at vss, so a reference that stays on can't lift the pin into a junction.

The amplifier is an nmos pair of W/L 0.5 (2 µm / 4 µm) with a pmos mirror load and a 10 µA tail copied from ibias. The pass device is 320 µm / 0.13 µm for the 1.0 mA of the four cells at tt. The dominant pole is at the pass gate. The four cells load the rail with about 10 mS at tt, so Mcgm alone would put the vddgm pole near 170 MHz, far above the crossover (a block run with vddgm forced, schematic).

Every capacitor is a MOS device with source, drain and body tied, so that the IP keeps its MIM for the core and gm_out.

| Capacitor | Device | Value at tt | Node |
|---|---|---|---|
| Mcgm | nmos 40 µm / 10 µm, 4 fingers, m = 2 | 9.6 pF | vddgm |
| Mcvcm | nmos 20 µm / 20 µm | 4.1 pF | vcm |
| Mcrep | nmos 10 µm / 10 µm | 1.2 pF | vrep |
| Mcnb | nmos 10 µm / 10 µm | 1.1 pF | nbias, pole near 7 MHz with Rnb |

The values are gate capacitances at the operating point from a block run on the schematic at tt, and they move by less than 2% at slow_cold and fast_hot.

## Results

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| phase_margin_deg | 65.7 | 65.9 | 65.4 |
| ugf_mhz | 15.0 | 16.1 | 13.4 |
| loop_gain_dc_db | 32.8 | 29.2 | 33.8 |
| rail_v | 0.752 | 0.868 | 0.619 |

The figures are from `signoff sim signoff/pocnpath.toml regulator --corner NAME` at commit 8115a34 on 2026-12-21, on the schematic, before the Kelvin sense. The regulator testbench now runs on the drawn bias_rail, whose figures are in its block description. Over the crossings the phase margin stays between 63.7° and 68.0° (see the design note on the crossings of the bias and rail). In a block run on the schematic at tt, the bias, the regulator and the four cells together drew 1.24 mA (1.49 mW), ibias not counted.

Note that vddgm sits under the budgeted 0.7 V at fast_hot (0.619 V) and down to 0.580 V at the ff, wcs, 85 °C, 1.14 V crossing. The rows rail_headroom and rail_floor are met everywhere.
