# Settling check of the filter benches

## Cause

The tone measurement compared each tone's size over the last grid period with its size over a window a quarter period earlier and refused a change above 2%. The in-band tones ring with the pole pair of the two banks, whose beat period (about 230 ns at tt) is close to the 200 ns grid period. A window that ends on a turning point of that ring hardly moves over a quarter period, so a run stopped at such a point passed with a wrong figure. filter400 at slow_cold read over a window ending at 540 ns passed the check with dev5 0.14 dB low (commit dc462bb).

The ±50 MHz tones were read with a plain DFT. At slow_cold the in-band ring leaks into their bins, which are 40 dB below the centre, and the +50 MHz tone moved by 4.2% and 2.4% between quarter-shifted windows ending at 600 and 620 ns and by 0.8% at 640 ns. The slow_cold runs therefore passed only from 640 ns on, although every in-band figure had settled at 600 ns.

## Fix

Every tone is now also compared with a window half a grid period earlier, which spans about half a beat of the in-band ring, so a window on a turning point fails against one of the two. The ±50 MHz tones are read with a Hann window, as in mismatch400, because their neighbouring bins (±45 and ±55 MHz) are empty and the taper keeps the dying in-band ring out of their bins. The measurement refuses to taper a tone whose neighbouring bin holds another tone. filter400 and filter1g now fit their in-band tones instead (design note on the filter bench CPU time), and these windows still read their far tones and every tone of the trim rows and core400.

The test suite holds a synthetic run of the 540 ns kind (a slow ring at −4.35 MHz, 150 ns decay, dev5 0.14 dB low) that the quarter-shifted window alone passes and the half-shifted one refuses.

## Effect on the existing runs

The waveforms below are runs of the 640 ns filter400 and filter1g decks on the extracted core, made on 2026-12-21 before the CI run of commit c2f0463. Their filter figures agree with that CI run's to the README's three digits, and their single-bank reference is the one from before c2f0463. A run stopped earlier is the same run up to its stop, so reading the 640 ns waveform up to a time gives the figures of a deck that ends there.

| Bench, corner | 580 ns | 600 ns | 620 ns | 640 ns |
|---|---|---|---|---|
| filter400, slow_cold | refused (+10 MHz, 2.1%) | passes | passes | passes |
| filter1g, slow_cold | refused (+10 MHz, 2.2%) | passes | passes | passes |
| filter400 and filter1g, tt and fast_hot | passes | passes | passes | passes |

The old check refused the slow_cold runs at 600 and 620 ns (the +50 MHz tone moved by 4.2 to 4.3% and 2.4 to 2.5%). At 640 ns the tapered far tones move rej50_db by +0.056 dB (filter400) and +0.086 dB (filter1g) at slow_cold and by 0.001 to 0.021 dB at tt and fast_hot. The in-band figures are read as before and do not change.
