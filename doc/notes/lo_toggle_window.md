# Divider toggle window

The lo_toggle testbench times eight periods of the divider's I output at a 2.5 GHz clock, from the first rising edge after 3.5 ns. Once the wire estimate of lo_gen was removed (the drawn block replaces it), the row divider_toggle read 1.9964 at slow_cold against its 1.999 to 2.001, on the schematic.

The divider had not failed. A longer run of the same deck printed every period of I from 4.6 ns on as exactly 800 ps, but the first edge after 3.5 ns (3.817 ns) closed a period of 788 ps, because at ss, 1.14 V and −20 °C the divider starts toggling only about 2.7 ns after the supply ramp and locks on its second edge. The window started on a locking edge.

The testbench now skips that edge and times the eight periods from the second rising edge after 3.5 ns, in a run of 12 ns instead of 11 ns. divider_toggle reads 2.0000 at slow_cold again.
