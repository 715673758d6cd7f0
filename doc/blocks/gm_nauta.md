# gm_nauta

gm_nauta is the Nauta transconductor that shifts the bank centres. It has six inverters on vddgm, all built from one unit finger (nmos 8 µm / 0.5 µm, pmos 16 µm / 0.2 µm). The long nmos puts the trip point near 0.31 V on a 0.75 V rail at tt, and every inverter, the replica in rail_reg and the bias unit device in bias_cgm run at the same current per finger, so they share the trip point and g follows the rsil of the bias.

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | differential input, biased at vcm |
| outp, outn | out | differential output current, held at the trip point |
| vddgm | supply | regulated rail from rail_reg |
| vss | supply | ground |

| Inverter | Fingers | Role |
|---|---|---|
| Mpa/Mna, Mpb/Mnb | 16 | main inverters, inp to outn and inn to outp |
| Mpdp/Mndp, Mpdn/Mndn | 8 | diode loads, hold the output common mode |
| Mpxp/Mnxp, Mpxn/Mnxn | 9, fingers 3% narrower | cross-coupled loads, cancel the differential conductance |

g is the transconductance (gmn + gmp) of one main inverter. A differential input v drives g·v/2 into each output, and the testbench reports gout on the same footing (current into one output over the differential output voltage). The diode and cross-coupled loads together carry about 1.05 times the main current, so the common-mode gain of the cell stays below 1 and the I/Q loop of two cells is stable in common mode.

## Results

The gm_nauta testbench feeds one cell and three loading cells from the real bias_cgm and rail_reg, with the inputs at vcm and the outputs held at vcm through ammeters.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| g_ms | 9.07 | 8.33 | 9.54 |
| gout_us | 96 | 43 | 164 |
| vcm_v | 0.313 | 0.372 | 0.251 |
| vddgm_v | 0.754 | 0.875 | 0.616 |

The table and the offset sigma of 0.71 mV over 20 mismatch samples at tt are from the CI run of commit 9a41ad6 on 2026-12-20 (`signoff run signoff/pocnpath.toml`, schematic). A block run of 20 samples on the schematic with the bench's own seeds gave a g sigma of 0.19 mS with gout at 72 µS or more, and a block run at tt gave 4.13 mA for the four cells from vddgm, which is 4.96 mW when you count it at vdd.
