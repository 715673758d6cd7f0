# bias_cgm

bias_cgm is a beta multiplier on rsil. Its unit device Mn1 is four fingers of the transconductor nmos at the transconductors' own current per finger, and Mn2 is eight times Mn1 with Rcgm (rsil, 1 µm by 206 µm) in its source. The gm of Mn1 is then set by Rcgm, and the replica in rail_reg carries it on to every gm_nauta cell. Half the core current leaves on icgm into rail_reg.

| Port | Direction | Description |
|---|---|---|
| en_bias | in | enable, high to run |
| icgm | out | 31 µA at tt, sourced into rail_reg |
| vdd | supply | 1.14 to 1.26 V |
| vss | supply | ground |

## Start-up and power-down

While en_bias is high and the core is off, Mnsense is off and the weak Mpst pulls st high. Mnkick then pulls the pmos gates (pb) down, and the core comes up. Once nb carries current, Mnsense pulls st low and the start-up draws nothing. Mpkeep holds pb at vdd while st is high, so the core never starts from leakage alone. You will therefore see a start-up fault as a core that stays off, at every corner.

When en_bias is low, Mpoff and Mnoff force the zero-current state, and Mnstoff keeps the start-up quiet.

## Results

The startup testbench runs bias_cgm and rail_reg with four gm_nauta cells through supply ramps of 1 ns, 10 µs and 1 ms and an enable step. Each case is compared with a copy held on by an initial condition on the bias loop, and that copy must lie within 20% of the design point of the corner (icgm 31.1, 24.7 and 39.1 µA, vddgm 0.753, 0.874 and 0.616 V at tt, slow_cold and fast_hot).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| worst_error_pct | 9.5e-6 | 2.0e-8 | 1.3e-3 |

The figures are from the CI run of commit 9a41ad6 on 2026-12-20 (`signoff run signoff/pocnpath.toml`, schematic). With the kick gate tied to vss, a block run of the same testbench on the schematic printed about 100% at every corner, and the planted fault of the kick's polarity gives 10⁶ % in the CI run.
