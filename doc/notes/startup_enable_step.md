# Start-up testbench: time step at the enable step

## Cause

At ss with bcs passives, −20 °C and 1.26 V the start-up testbench stopped with "Timestep too small" at 20.03 µs, 30 ns into the 100 ns enable step, with the trouble on the supply node of the enable case. That supply was an ideal source behind 1 Ω and nothing else. Tighter step control (reltol 1e-4, trtol 1) stopped at the same moment. 100 pF of supply decoupling did not help either. The step itself is gentle: with the supply decoupled, the enable case drew at most 2.6 mA and its supply moved by 2.6 mV.

## Fix

The enable case's supply now has 1 nF of decoupling behind its 1 Ω, as the IP's supply has on a chip. The supply-ramp cases are unchanged. The whole testbench then ran at that crossing with a worst error of 1.8e-8 % (scratch ngspice run of the crossing's deck, commit 4a7bab8 with the change). The cause of the convergence failure was not found.
