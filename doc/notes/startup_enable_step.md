# Start-up testbench: time step at the enable step

## Cause

At ss with bcs passives, −20 °C and 1.26 V the start-up testbench stopped with "Timestep too small" at 20.03 µs, 30 ns into the 100 ns enable step, with the trouble on the supply node of the enable case. That supply was an ideal source behind 1 Ω and nothing else. Tighter step control (reltol 1e-4, trtol 1) stopped at the same moment. 100 pF of supply decoupling did not help either. The step itself is gentle: with the supply decoupled, the enable case drew at most 2.6 mA and its supply moved by 2.6 mV.

## Fix

The enable case's supply now has 1 nF of decoupling behind its 1 Ω, as the IP's supply has on a chip. The supply-ramp cases are unchanged. The whole testbench then ran at that crossing with a worst error of 1.8e-8 % (scratch ngspice run of the crossing's deck, commit 4a7bab8 with the change). The cause of the convergence failure was not found.

## The 10 µs supply ramp

After the transconductors' nmos were widened (design note on the common mode at the crossings), the same testbench stopped at slow_cold with a time step too small 4.06 µs into its 10 µs supply ramp, with the trouble on that case's supply node (CI run of commit f092324). That case now has 1 nF of decoupling too, which a 10 µs ramp behind 1 Ω does not see. Decoupling the 1 ms ramp as well made the run stop at ss with bcs passives, −20 °C and 1.26 V instead (489 µs into that ramp), so only the 10 µs ramp and the enable case are decoupled. With that, the testbench ran through at tt, slow_cold, fast_hot and that crossing (worst errors 2.8e-6, 1.4e-7, 3.9e-4 and 6.0e-8 %, `signoff sim` on the schematic, 2026-12-21).
