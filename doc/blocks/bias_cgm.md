# bias_cgm

bias_cgm is a beta multiplier whose resistor is a replica of the bank's Thevenin resistance R_th, scaled by four. The replica is a chain of rppd for the port share, four rsil units drawn like R_iso, and one finger of a bank switch. The gm of the unit device Mn1 is then set by the replica, and rail_reg carries it on to every gm_nauta cell, so g follows 1/R_th and the shape factor δ = 2·g·R_th holds over process, supply and temperature. Half the core current leaves on icgm into rail_reg.

| Port | Direction | Description |
|---|---|---|
| en_bias | in | enable, high to run |
| icgm | out | 30 µA at tt (22 µA at slow_cold, 40 µA at fast_hot), sourced into rail_reg |
| vdd | supply | 1.14 to 1.26 V |
| vss | supply | ground |

| Part of the replica | Device | R_th part |
|---|---|---|
| Rport | rppd, 4 µm by 1.2 µm, about 95 Ω | port share, about 23 Ω |
| Riso1 to Riso4 | rsil, 2 µm by 76 µm each, as R_iso | R_iso, about 266 Ω |
| Msw | sg13_lv_nmos, 4 µm / 0.13 µm, one finger, gate on en_bias | R_sw, about 80 Ω in the bank and 53 Ω here at tt (see below) |

The whole multiplier stands on Mz, a diode that carries both legs. Mz has the W/L of the unit nmos but is 8 µm long, and it holds the bottom of the chain at about 0.17 V at tt, where vcm is about 0.30 V. The switch replica has its gate at vdd and its channel at that level, so it sees more overdrive than a bank switch, and R_bias/4 is 345 Ω against an R_th of 368 Ω at tt and 19% below R_th at slow_cold. This error is intended. It offsets the lower gm·R of the multiplier where its devices move towards strong inversion, and δ then stays within 1.60 to 1.80 at every corner and crossing. With Mz drawn like the unit nmos (0.5 µm long), z sits at vcm and the chain tracks R_th within 3%, but δ spreads from 1.34 to 1.73 (see the design note on δ tracking).

Mn1 has four fingers with the W/L and current per finger of the transconductor nmos, but is 4 µm long, and Mn2 is 7.75 times Mn1 (31 fingers). The long devices keep the drain voltage of Mn2, which follows vdd, from moving its threshold, which moved δ by 5 to 8% over the supply range when they were 0.5 µm long. K is chosen to centre δ on 1.7 over the corners and crossings. Note that Mz and Mn2 are large (about 8,200 µm² and 7,900 µm² of gate), which the layout must allow for.

## Start-up and power-down

While en_bias is high and the core is off, Mnsense is off and the weak Mpst pulls st high. Mnkick then pulls the pmos gates (pb) down, and the core comes up. Once nb carries current, Mnsense pulls st low and the start-up draws nothing. Mpkeep holds pb at vdd while st is high, so the core never starts from leakage alone.

When en_bias is low, Mpoff and Mnoff force the zero-current state, and Mnstoff keeps the start-up quiet. Msw takes its gate from en_bias, which is at vdd while the bias runs, so in standby the R_th replica chain is open and Mn2 can't draw current through it (design note on the standby leakage).

The capacitor on pb is a pmos of 10 µm by 10 µm with source, drain and body at vdd (Mcpb, about 1.1 pF at the operating point), so that no MIM is used outside the core and gm_out.

## Results

The startup testbench runs bias_cgm and rail_reg with four gm_nauta cells through supply ramps of 1 ns, 10 µs and 1 ms, an enable step at 20 µs, and a case whose ibias arrives 20 µs after en_bias. Each case is compared at 1.1 ms with a copy in the same deck that is held on by an initial condition on the bias loop, so the check is the same at every corner. A run is voided (worst_error_pct = 10⁶) when that copy is itself off (icgm under 2 µA, vddgm under 0.3 V or vcm under 0.1 V), or when the enable case still sources more than 1% of the reference current at 19 µs, while en_bias is low.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| worst_error_pct | 0.043 | 0.070 | 0.030 |
| off_icgm_na | 0.07 | 0.004 | 3.5 |

The figures are from the CI run of commit c4df412, on the schematic. The worst error is the enable case, which settles to within 0.07% by 1.1 ms now that the switch replica's gate follows en_bias. With the planted fault of the kick's polarity applied to a copy, the same testbench printed 10⁶ % at tt, slow_cold and fast_hot, because the inverted kick holds the mirror on while en_bias is low (about 115 µA on icgm).
