# Shape factor in the noise bench

The noise bench refers the excess noise of both banks to the difference through the averaged gain ratio (1 + δ²)/(4δ²). δ used to be the design value 1.7, and the source noise used 300.15 K whatever the corner.

The source noise now uses the temperature of the source resistor in the run, and δ is read from the circuit in the held state. With the switches held, the I pair, the two Nauta cells and the source form a band-pass at the shift Δ whose Q is g·R = δ/2, so δ = 2·f_0/B with f_0 the geometric centre and B the half-power width of the I-pair response.

| Run (tt, schematic) | δ | nf_db | bank_nf_db |
|---|---|---|---|
| fixed δ = 1.7, 300.15 K (commit 4c49c92) | 1.7 | 10.55 | 12.14 |
| δ from the held band-pass | 2.09 | 10.19 | 12.14 |

The held band-pass reads δ = 2.09 (f_0 = 4.28 MHz, half-power points at 2.70 and 6.79 MHz), which implies R = 115 Ω in the held state. The switched filter behaves as δ = 1.60 and f_p = 2.66 MHz, fitted to the dev5_db and drop10_db of filter400 at tt (R_th = 88 Ω), so the held state overstates δ by about 30% and the estimate reads 0.36 dB lower than with the design value. The noise bench is a held-state estimate in any case (see its row), but this figure should not be read as an improvement of the circuit.
