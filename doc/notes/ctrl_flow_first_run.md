# Control logic flow: CPU time and hold buffers of the first run

## Cause

The first run of the stock flow on pocnpath_ctrl took 5.4 CPU-minutes and 3.6 minutes of wall time for a block of 82 cells. OpenROAD used all eight threads, and the timing- and routability-driven global placement alone took 70 s of wall time and about 170 CPU-seconds in its two steps.

The same run found hold misses at 22 endpoints at the fast corner and inserted 36 hold buffers, one of them a delay cell between the cd_trim[1] register and its output buffer. The clock uncertainty of 0.2 ns applied to hold as well as setup, and with the flow's hold margin of 0.1 ns every register-to-register path of the synchronisers and the counter needed 0.3 ns more than a fast clock-to-Q gives.

## Fix

The flow now runs OpenROAD on one thread (NUM_CORES = 1) with plain global placement (GPL_TIMING_DRIVEN = 0, GPL_ROUTABILITY_DRIVEN = 0), which is enough for a block of this size. The hold uncertainty is 0.05 ns and the setup uncertainty stays at 0.2 ns. The next run took 146 CPU-seconds and 192 s of wall time, found 2 hold endpoints, inserted 2 hold buffers, and kept a positive slack at both corners with no routing violation.
