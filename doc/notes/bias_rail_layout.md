# bias_rail layout

bias_rail holds bias_cgm and rail_reg in one cell, drawn by layout/bias_rail.tcl as six rows of kit devices. From the south edge the rows are the pass device with the vddgm decoupling, the error amplifier, the replica, the start-up and power-down logic with the pmos mirror, the beta multiplier's nmos pair, and Mz beside the R_th replica. Each row has a channel of metal4 tracks below it, every diffusion column drops to its track or rises to its rail on metal3, and nets that leave a row run on metal5 spines east of the rows. vss is fed from a TopMetal1 spine at the west end of the rows and vdd from one at the east end.

Mpass sits in the south-east corner. Its drain columns join one metal3 plate that runs straight down to the vddgm pin at the south edge, and vsense and gsense enter on the same edge on the two spines beside it. The vdd pin is a TopMetal1 strap at the east edge over the pass device. ibias, en_bias, nbias and vcm leave at the north edge.

The matched groups are drawn from single devices or generator fingers in mirrored order:

| Group | Order |
|---|---|
| Mn1 against Mn2 | Mn2 (8 fingers), Mn1 (2), Mn2 (4, 7 and 4), Mn1 (2), Mn2 (8) |
| Mp1, Mp2, Mp3 | one 10-finger device, drains Mp1 Mp2 Mp3 Mp2 Mp1 |
| Mnfb against Mnref | single fingers, Mnfb Mnref Mnref Mnfb |
| Mpld against Mplo | one 4-finger device, drains Mpld Mplo Mpld |
| Mprep and Mnrep | Mnrep, Mprep (2 fingers), Mnrep |

The script prints a `route` line for each supply route (squares, resistance, current and drop) and a `pair` line for each net of a matched group, with the squares from the outermost column of the west and the east half to the group's centre. tests/test_block_routes.py holds every drop under 1 mV and every pair equal within 1%.

## Device forms

Two forms changed in the schematics, with W and L kept. Mz has 16 fingers of 64 µm instead of 8 of 128 µm, so that the multiplier's nmos share one row height. The layout draws Mz as four devices of four fingers and the middle 15 fingers of Mn2 as three devices of 4, 7 and 4, so that substrate tie strips run between them (section on nmos out of a tie's reach); LVS merges the parallel pieces. Mnfb and Mnref have two fingers of 1 µm each instead of one of 2 µm, so that the pair can be drawn A B B A. The figures below are from `signoff sim signoff/pocnpath.toml startup gm_nauta regulator --corner tt` on the schematics.

| Figure | Before | After |
|---|---|---|
| regulator.phase_margin_deg | 65.93 | 65.92 |
| regulator.ugf_mhz | 14.85 | 14.79 |
| regulator.loop_gain_dc_db | 33.87 | 34.13 |
| regulator.rail_v (V) | 0.7416 | 0.7409 |
| startup.worst_error_pct | 0.041 | 0.043 |
| gm_nauta.g_ms | 2.295 | 2.283 |
| gm_nauta.delta | 1.678 | 1.670 |
| gm_nauta.vcm_v | 0.3014 | 0.3010 |

## Substrate left untied

The first LVS run put the body of every nmos on a node of its own (untied_substrate). The kit's generator draws the nmos guard ring as ptap, which the LVS extraction does not take as the substrate. The devices are now drawn without guard rings, and each row has a psd strip above its nmos and an nsd strip in a drawn nwell above its pmos, tied up to the rails on metal2. Mprep's nwell is on vrep, so its strip is tied through its own source columns.

## Gate bars on narrow fingers

On fingers under 1 µm the kit's Metal2 gate bars come 0.14 µm from the diffusion Metal2 (M2.b), and on the 0.15 µm finger of Mpst the gate contacts come 0.12 µm from the diffusion Metal1 (M1.b). In the same run LVS found bias_cgm's enb joined to vdd. Mpst is the one device with its gate on enb and a column on vdd, and the short went away with the fix below. Every device is now generated with its bars on Metal1 only, and the gate leaves from the west end of the lower bar through a via of its own. Mpst is generated without gate contacts and contacted on a poly stub below the channel.

## Nmos out of a tie's reach

Each row had its substrate tie strip only above the devices. The bottom of Mcvcm's 20 µm finger lay 21 µm below its strip, and the lower 45 to 51 µm of the 64 µm fingers of Mn1, Mn2 and Mz lay more than 20 µm from any tie, against rule LU.b of the layout rules (section 7.2, latch-up): every part of an nmos diffusion within 20 µm of a substrate tie. The kit's KLayout table for the rule flags only diffusion that no tie grown by 20 µm touches at all, and each of these devices has its top edge close to its strip, so that table does not flag them.

Every nmos whose diffusion reaches more than 18.5 µm below its row's strip now has a tie strip down each side, 0.4 µm wide and 0.45 µm off its diffusion, from 0.3 µm above the diffusion's bottom edge (clear of the gate stub) up into the row's strip. A 64 µm finger is then reached from the side, so no such device may be wider than about 36 µm: Mz is drawn as four devices and Mn2's middle as three (section on device forms). The strips sit in the 2 µm gaps that the rows already had, and the block grew by 5 µm in x. A first placement 0.35 µm off the diffusion put the strip's metal1 0.15 µm from the stub of the top gate bar (M1.b, 0.18 µm), hence the 0.45 µm. The strips and the split devices moved the extracted regulator's phase margin by less than 0.05° and its crossover by less than 0.03 MHz at each corner (`signoff run signoff/bias_rail.toml` on commits f563a76 and 94086ca). layout/latchup.py keeps what is left of the nmos diffusion after every tie is grown by 20 µm, and tests/test_latchup.py holds that empty on every drawn block and catches the planted copy without the side strips (tests/faults/bias_rail_side_ties.patch).

## Small fixes

- The lone bar of a single short finger and the diffusion Metal1 of Mpst were under the Metal1 area rule (M1.d). Both get a short stub of Metal1.
- The kit's diffusion Metal2 stops short on narrow fingers (V2.c1, M2.d). Every column now carries its own Metal2 over the finger, at least 0.74 µm long.
- The column risers ended flush with their Via2 (M3.c1). They now run 0.1 µm past it.
- The two metal3 plates of Mpass were 0.4 µm apart (M3.f, wide metal). They are now 0.8 µm apart.
- The rails ended 12 µm past the centre of the last device, which left the east columns of Mz open. The rails now reach past each device's own edge.
- Plain labels on the spines came back from the GDS as ports and shifted the port numbers. The spines carry no labels now, because no testbench probes an inner net of this block.
- Magic writes pin labels layer by layer, so vddgm on Metal3 came after vcm on Metal5 and the extracted port order swapped them. The vddgm pin is now lifted to Metal5 over the drain plate.

## Results

`signoff run signoff/bias_rail.toml` on commit 94086ca (development machine, 2026-12-24) ended SIGNOFF PASS with DRC, LVS and the extraction check passing. The row rail_stability_drawn runs benches/regulator.sp on the capacitance-only extraction:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| phase_margin_deg | 67.37 | 67.26 | 67.05 |
| ugf_mhz | 12.92 | 13.94 | 11.52 |
| loop_gain_dc_db | 34.13 | 30.93 | 35.32 |
| rail_v (V) | 0.741 | 0.858 | 0.606 |

The extracted loop crosses over lower than the schematic (12.9 MHz against 14.8 MHz at tt), which fits the wiring capacitance added to the pass gate pg, where the dominant pole is. The block is 196.4 µm by 328.2 µm and uses no MIM; its extraction holds 3,434 fF of wiring capacitance.
