# Shape factor drifted with supply and inversion level

## Cause

The first R_th replica bias used Mn1 and Mn2 of the transconductor's own finger (8 µm / 0.5 µm), K = 8, and a chain lifted to vcm by a diode of the same finger. Over the corners and crossings δ spread from 1.27 to 1.81 (gm_nauta testbench, schematic, runs by hand at each crossing). Two causes added up:
- The drain of Mn2 follows vdd through the pmos diode, while Mn1's drain is its own gate. With 0.5 µm devices the threshold of Mn2 moved with that drain voltage, and δ rose by 5 to 8% from 1.14 to 1.26 V at every process and temperature.
- The multiplier runs in moderate inversion, where gm·R lies between its strong-inversion value 2(1 − 1/√K) and its weak-inversion value ln K. A larger R_th, a faster process or a higher temperature moves the devices towards weak inversion, so δ rises with R_th. The chain itself tracked R_th within 3%.

A larger K or a wider pmos mirror changed the spread only by a few percent.

## Fix

Mn1 and Mn2 keep the unit's W/L but are eight times longer (4 µm), and K is 7.75 (31 fingers of Mn2 against 4 of Mn1). Mz is 8 µm long and holds the chain at about 0.17 V instead of vcm, so the switch replica sees more overdrive than a bank switch and falls below R_th where the bank switch is weakest (R_bias/4 is 6% under R_th at tt and 19% under at slow_cold). That error runs against the multiplier's own drift. δ now spans 1.601 to 1.790 at every corner and crossing (see the design note on the crossings of the bias and rail).

| Multiplier | δ low | δ high |
|---|---|---|
| 0.5 µm devices, z at vcm, K = 8 | 1.27 | 1.81 |
| 4 µm Mn1 and Mn2, 0.5 µm Mz (z at vcm), K = 7.75 | 1.34 | 1.73 |
| 2 µm devices, K = 8.75 | 1.61 | 1.84 |
| 3 µm devices, K = 8.4 | 1.60 | 1.81 |
| 4 µm Mn1 and Mn2, 8 µm Mz, K = 7.75 | 1.601 | 1.790 |

All lines are from the gm_nauta testbench at the three sign-off corners and the crossings, on the schematic, with gm_nauta, rail_reg and the 76 µm R_iso replica of commit 8115a34 and the multiplier changed as listed, on 2026-12-21. The last line is commit 8115a34 itself. The δ window has almost no margin left at its low end, and a bias that follows R_th more closely needs either multiplier devices in deep weak inversion or a gm-over-R tuning loop around a replica transconductor.
