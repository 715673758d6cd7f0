# Control logic testbench: centre phasor moved with the window start

## Cause

The testbench first drove the centre tone and sampled the model output at 32 points per LO period. Read on the model at its typical parameters, the settled centre gain was 2.928 dB in windows that started on a clock edge and 3.005 dB in windows that started 6 ns later. The model steps its output every 1/200 of an LO period and the 4-path output has strong odd harmonics, so the 31st and 33rd harmonics fell onto the centre bin at that sampling rate. The tone itself, held for 1/32 of a period, also carried images at those harmonics into the filter.

## Fix

The tone is driven and the output is sampled at 200 points per LO period, the model's own step. The settled gain then reads 2.877 dB from every window start, from 500 ns after en_lo to 5 µs.
