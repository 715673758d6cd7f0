# Divider with a stopped clock

## Cause

The power-up testbench first stopped its LO source with both clock inputs at 0 V through the rail wait, and the run took about 13 time points a nanosecond with nothing else moving. lo_div2 was oscillating. Its clock inverters put ckp and ckn both high, which turns on the pull-down half of both latches at once, and the loop of the two latches then runs free. In a scratch run of lo_gen alone at tt (schematic, commit c5a8312, 2026-12-21) with clk_p and clk_n both at 0 V and en_lo low, I and Q swung from rail to rail and lo_gen drew 0.42 mA. The phases stayed low (ph1 below 2 µV), because en_lo gates them. With clk_p at 0 V and clk_n at 1.2 V the divider held its state and drew 60 nA.

## Fix

None in the circuit, which is unchanged. The datasheet tells you to park a stopped clock with clk_p low and clk_n high, and the power-up testbench rests its LO source there. A divider that holds a stopped clock on both levels would need a clock gate or a reset on en_lo.
