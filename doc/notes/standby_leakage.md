# Standby leakage

In standby en_bias and en_lo are low, the clock is parked with clk_p low and clk_n high, and ibias is zero. The first standby testbench runs of the whole IP drew 1.60 µA at tt and 21.7 µA at fast_hot, against the rows' 1 µA and 5 µA. A scratch deck with each block on its own supply (fast_hot, schematics, 2 µs transient, last 0.5 µs averaged) split the 21.7 µA as follows.

| Block | Before (µA) | After the bias fix (µA) | After the gm_out fixes (µA) |
|---|---|---|---|
| bias_cgm | 15.18 | 0.06 | 0.06 |
| lo_gen | 2.59 | 2.59 | 2.59 |
| gm_out | 2.80 | 2.79 | 0.49 |
| rail_reg | 1.14 | 1.13 | 1.13 |

## bias_cgm

The current was not the pmos mirror's own leakage. The switch replica Msw had its gate at vdd, so in standby the R_th replica chain stayed closed from Mn2's source to the diode Mz. Mpoff held pb near vdd but not at it (23 mV below), and Mn2 (1984 µm) conducted about 14 µA from pb through the chain and Mz at a slightly negative gate voltage. The fix drives Msw's gate from en_bias, which is at vdd while the bias runs, so the replica is unchanged in operation and the chain is open in standby.

## gm_out

With nbias at zero, pb was set only by the leakage balance of MR1 against the diode MPD, and settled 134 mV below vdd. The two tail pmos (210 µm each) mirror MPD by 105, so they multiplied MR1's leakage. MPOFF now holds pb at vdd while en_bias is low, which brought gm_out from 2.80 to 1.27 µA. What remained ran through the nmos input pairs, whose bias vbn floated at about 70 mV. MNOFF, gated by the inverted en_bias, now holds vbn at vss, and a scratch run with vbn forced to vss gave 0.49 µA.

## What remains

lo_gen's share is the off-state leakage of its last driver stages at a gate voltage of zero (four 130 µm pmos and the 58 µm and 18 µm stages before them), and rail_reg's is the 320 µm pass device, which leaks into the transconductor cells. Both are plain subthreshold leakage of devices that must stay as wide as they are, and they fit inside the 5 µA at fast_hot once bias_cgm and gm_out are cut.

## Testbench time step

The standby testbench first ramped its supply and the parked clk_n in 10 ns. In the CI run of commit 7f85ecb, with every block drawn and the divider's latches doubled, ngspice stopped at fast_hot 7.5 ns into that ramp with a time step too small at the parked clk_p pin, although the same deck had run before the gm_out tails were widened. Both ramps now take 50 ns. The standby current at tt moved from 0.249 to 0.254 µA, and fast_hot ran through with 4.55 µA (copies of that CI run's decks, run by hand).
