# Power-up testbench in ngspice with d_cosim

## Causes

- pocnpath_ctrl compiled with Icarus's default time unit of 1 s passed no events to ngspice: en_bias never rose. The wrapper benches/powerup_ctrl.sv now comes first in the compile and sets `timescale 1ns / 1ps` for both files.
- ngspice lowers trtol to 1 whenever XSPICE devices are present, which made the run several times longer. The deck sets `xtrtol` to the filter benches' 10.
- With both clock inputs held low through the rail wait, lo_gen's divider oscillated (design note on the divider with a stopped clock). The stopped LO source now rests at clk_p low and clk_n high.
- The first decks stopped with a time step too small shortly after en_lo: at fast_hot on the ibias pin with reltol 2e-3 (CI run of commit 8ca5d82), then at tt on the inner node of a buffer cell with reltol 1e-3 (CI run of commit f092324), and on ibias again in a scratch run. The LO swing was switched on by a comparison of en_lo, a step that Newton could not follow, and the bridges drove the buffer cells with no wire between them.

## Fixes

The deck keeps the configuration's reltol of 1e-3, each bridge reaches its sg13g2_buf_2 through 1 kΩ and 5 fF, and the LO swing comes up with the RC envelope of en_lo (tone_env, about 15 ns) instead of a comparison. With these the testbench ran through at tt, slow_cold and fast_hot (signoff sim on the extracted core, 2026-12-21, and the CI run of commit 30985ae). The testbench stays sensitive to ngspice's step control, so rerun it at every corner after any change to it.

## The LO with no breakpoints

The CI run of commit a02e792, on another machine, stopped the testbench at tt with a time step too small; it had run through at every corner here. The deck was the same, so the run depends on the last bits of the machine's arithmetic. Scratch runs of that deck at tt on this machine, each with the tone's amplitude changed by a few parts in a million, stopped in 7 of 22 (2 of 8 as it was, 3 of 8 with a smooth step of en_lo in place of the LO's clamp, 2 of 6 with the controller replaced by PWL sources and no XSPICE device at all), each 25 to 300 ns after en_lo at an LO edge, with the time step cut down to 2.5e-21 s. The same deck always stops at the same time. itl4 = 40 in place of 10 stopped at the same time points, so Newton was not short of iterations; the XSPICE devices and the clamp were not the cause either.

Cause, as far as these runs show: the LO. It was a tanh of a sine, smooth but with edges of about 30 ps and no breakpoints, so ngspice found each edge only through its truncation error, with the filter benches' trtol of 10. Every variant with that LO stopped in some runs and none with a pulse source did; the filter benches, whose LO is a pulse source, have never stopped. The exact element whose Newton iteration failed was not found: the node that ngspice names is the first one in its order that failed the test (ibias, en_lo_l or cd_trim2_l), not the cause.

Fix: the LO is a pulse source (62.5 ps edges, as in the filter benches) multiplied by the RC envelope of en_lo, and it runs from 2.6 us, 240 ns before en_lo, so that its breakpoints cost nothing through the rail wait; measure/powerup.py refuses a run whose en_lo comes less than 10 ns after that start. 14 of 14 scratch runs at tt ran through (6 with the pulse source from the start, 8 with the start at 2.6 us), and the analysis time at tt fell from 420 to 440 s to 320 to 355 s.

## Where the run's CPU goes

A power-up run took 2.5 to 2.6 CPU-minutes in the CI run of commit 3032037, above the plan's cap of 2 for a run it does not name. Plain ngspice copies of that run's tt deck, four at once on the eight cores (2026-12-22), took 170 s to the end at 3.23 µs, 15.8 s to 2.6 µs (the supply ramp and the rail wait, phases off) and 26.6 s to 2.84 µs (with the LO's breakpoints from 2.6 µs). So 84% of the run is the 390 ns in which the phases switch: the controller's filter wait of 320 ns and the two windows after ready. Starting the LO at 2.78 µs instead of 2.6 µs saved 5% (161.5 s) at tt; it was not kept, because 5% of three runs is well inside the spread that the host's load puts on the CI's CPU time, and it was not run at the other corners. The run can't be much shorter while ready waits the filter count.
