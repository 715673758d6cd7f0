# gm_nauta

gm_nauta is the Nauta transconductor that shifts the bank centres. It has six inverters on vddgm, all built from one unit finger (nmos 9.2 µm / 0.5 µm, pmos 16 µm / 0.2 µm) except the cross-coupled loads. The long nmos puts the trip point near 0.30 V on a 0.74 V rail at tt. Every inverter and the replica in rail_reg run at the same current per unit of W/L, so they share the trip point, and g follows the R_th replica of the bias. The nmos finger was 8 µm, the width of the multiplier's unit in bias_cgm, until vcm reached 0.385 V at ss with bcs passives, −20 °C and 1.26 V. The 15% wider nmos of the inverters and the replica lowered it to 0.376 V there, and δ stayed within 1.650 to 1.773 at every corner and crossing (design note on the common mode at the crossings).

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | differential input, biased at vcm |
| outp, outn | out | differential output current, held at the trip point |
| vddgm | supply | regulated rail from rail_reg |
| vss | supply | ground |

| Inverter | Fingers | Role |
|---|---|---|
| Mpa/Mna, Mpb/Mnb | 4 | main inverters, inp to outn and inn to outp |
| Mpdp/Mndp, Mpdn/Mndn | 2 | diode loads, hold the output common mode |
| Mpxp/Mnxp, Mpxn/Mnxn | 3 narrow fingers, 7.5% more width than the diode loads | cross-coupled loads, cancel most of the differential conductance |

g is the transconductance (gmn + gmp) of one main inverter. A differential input v drives g·v/2 into each output, and the testbench reports gout on the same footing (current into one output over the differential output voltage). The cell is sized for g of about 2.3 mS, which gives a shape factor δ = 2·g·R_th of 1.7 at the drawn bank's R_th of about 370 Ω. The bias centres δ on 1.7 over every corner and crossing rather than at tt, so g is 2.25 mS and δ is 1.65 at tt.

The cross-coupled loads are three fingers of 5.73 µm (nmos) and 11.47 µm (pmos). Note that the balance between diode and cross loads depends on the finger width as well as the total width, so you must not redraw them as two wide fingers (see the design note on the cross-coupled load width).

## Bank variants

The core uses two variants of the cell, which differ from it only in the main inverters. gm_nauta_up has fingers 8% wider (nmos 9.94 µm, pmos 17.28 µm) and drives bank B, whose centre moves above f_lo. gm_nauta_down has fingers 8% narrower (nmos 8.46 µm, pmos 14.72 µm) and drives bank A, whose centre moves below f_lo. The mean g of the two banks is that of the nominal cell, so δ is unchanged, while bank B moves 8% further than bank A. The composite centre therefore sits above f_lo by a small fraction of f_p, against the capacitance on the RF nodes (C_rf), which moves both banks down by an amount that grows with f_lo. The block testbenches characterise the nominal cell, which stands for the mean of the two.

The first offset (design note on the transconductor offset), 4% more g on bank A, left asym5 at 1.73 and 1.94 dB at the two wcs, 85 °C crossings (trim1g, extracted core, commit db4b25c). The signed levels of each bank's RF node in filter400 showed that bank A peaks below the centre, so the stronger cells went to bank B and the offset grew to 8%. asym5 there then fell to 0.97 and 1.21 dB (commit 9705cfa), and to 0.47 and 0.78 dB once the junction areas of the extraction were corrected (commit f381f51). At tt asym5 is 0.13 dB at 400 MHz and 0.24 dB at 1 GHz (filter400 and filter1g, commit f381f51), the +5 MHz tone higher at 400 MHz and the −5 MHz tone higher at 1 GHz, so the composite centre crosses f_lo between the two.

## Results

The gm_nauta testbench feeds one cell and three loading cells from the real bias_cgm and rail_reg, with the inputs at vcm and the outputs held at vcm through ammeters. It also builds one side of a bank in the same deck (rsil 2 µm by 76 µm as in the bank, a switch of 16 µm / 0.13 µm in 4 fingers with its gate at vdd and its channel at vcm, and 23 Ω of port share) and prints R_th and δ = 2·g·R_th.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| g_ms | 2.25 | 1.97 | 2.42 |
| r_th_ohm | 368 | 447 | 353 |
| delta | 1.655 | 1.761 | 1.709 |
| gout_us | 27.5 | 13.9 | 42.9 |
| vcm_v | 0.312 | 0.368 | 0.252 |
| vddgm_v | 0.752 | 0.868 | 0.619 |

The table is from `signoff sim signoff/pocnpath.toml gm_nauta --corner NAME` at commit 8115a34 on 2026-12-21, on the schematic. The same runs gave an offset sigma of 1.10 mV over 20 mismatch samples at tt, a g sigma of 0.043 mS, a gout of 19.6 µS or more and a δ sigma of 0.034. At slow_cold the smallest gout of the 20 samples was 2.4 µS. The crossings and tt at both temperature ends are in the design note on the crossings of the bias and rail.

In a block run on the schematic at tt (commit 8115a34), the four cells drew 1.02 mA from vddgm, which is 1.22 mW when you count it at vdd.
