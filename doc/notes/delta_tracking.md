# Shape factor drifted with supply and inversion level

## Cause

The first R_th replica bias used Mn1 and Mn2 of the transconductor's own finger (8 µm / 0.5 µm), K = 8, and a chain lifted to vcm by a diode of the same finger. Over the corners and crossings δ spread from 1.25 to 1.77 (gm_nauta testbench, schematic, runs by hand at each crossing). Two causes added up:
- The drain of Mn2 follows vdd through the pmos diode, while Mn1's drain is its own gate. With 0.5 µm devices the threshold of Mn2 moved with that drain voltage, and δ rose by 5 to 8% from 1.14 to 1.26 V at every process and temperature.
- The multiplier runs in moderate inversion, where gm·R lies between its strong-inversion value 2(1 − 1/√K) and its weak-inversion value ln K. A larger R_th, a faster process or a higher temperature moves the devices towards weak inversion, so δ rises with R_th. The chain itself tracked R_th within 3%.

A larger K or a wider pmos mirror changed the spread only by a few percent.

## Fix

Mn1, Mn2 and Mz keep the unit's W/L but are six times longer (3 µm), and K is 8.6 (35 fingers of Mn2, 1.4% narrower than Mn1's). The long Mz holds the chain at about 0.21 V instead of vcm, so the switch replica sees more overdrive than a bank switch and falls below R_th where the bank switch is weakest (17% at slow_cold). That error runs against the multiplier's own drift. δ now spans 1.600 to 1.799 at every corner and crossing (see the design note on the crossings of the bias and rail).

| Multiplier | δ low | δ high |
|---|---|---|
| 0.5 µm devices, z at vcm, K = 8 | 1.25 | 1.77 |
| 3 µm Mn1 and Mn2, 0.5 µm Mz (z at vcm), K = 8.6 | 1.35 | 1.75 |
| 2 µm devices, K = 8.75 | 1.60 | 1.81 |
| 3 µm devices, K = 8.6 | 1.600 | 1.799 |

All lines are from the gm_nauta testbench at the three sign-off corners and the crossings, on the schematic, with gm_nauta and rail_reg of commit cca0d98 and the bias changed as listed, on 2026-12-21. The last line is commit cca0d98 itself. The δ window has no margin left at the ends, and a bias that follows R_th more closely needs either multiplier devices in deep weak inversion or a gm-over-R tuning loop around a replica transconductor.
