# Common mode at the crossing of slow transistors and fast passives

## Cause

vcm is the trip point of the replica inverter in rail_reg, and every gm_nauta inverter shares it. Slow transistors in the cold raise it most, and the high supply raises the rail with it. At ss with bcs passives, −20 °C and 1.26 V it was 0.385 V, over the 0.38 V of the rows common_mode and cross_common_mode, which keep the switch overdrive at slow_cold. The nmos of the inverters had the 8 µm finger of the multiplier's unit in bias_cgm.

## Fix

The nmos of every gm_nauta inverter (nominal, up and down) and of the replica were widened together, which moves the trip point down and leaves the ratio between the cells and the replica alone. Each trial ran the gm_nauta testbench at the three sign-off corners and at every crossing, on copies of the schematic of commit 8ca5d82 (`signoff sim`, 2026-12-21):

| nmos width | vcm at ss, bcs, −20 °C, 1.26 V | vcm at tt | δ over all corners and crossings | lowest vddgm (ff, wcs, 85 °C, 1.14 V) |
|---|---|---|---|---|
| as before (8 µm fingers) | 0.385 V | 0.312 V | 1.601 to 1.790 | 0.580 V |
| × 1.10 | 0.379 V | 0.305 V | 1.640 to 1.764 (seven corners) | 0.572 V |
| × 1.20 | 0.373 V | 0.298 V | 1.659 to 1.781 (seven corners) | 0.565 V |
| × 1.15 (kept, 9.2 µm fingers) | 0.376 V | 0.301 V | 1.650 to 1.773 (eleven corners) | 0.568 V |

× 1.15 leaves 4 mV under the limit at the crossing and keeps δ 0.027 under its upper limit of 1.8 and vddgm 18 mV over the rail_floor of 0.55 V. The drawn core was rebuilt from the new netlists and passed DRC, LVS and the extraction check (`signoff run signoff/npath_core.toml --only drc,lvs,pex` on the copy). At tt g rose from 2.25 to 2.29 mS and the held resonance of bank A from 4.68 to 4.80 MHz.
