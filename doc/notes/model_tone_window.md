# Model runs and the tapered window

## Cause

When the filter measurement began to read far tones through a Hann window, the model runs used it too, and `make model-sweeps` stopped: the tone at 2·f_lo + 5 MHz "changed in size by 57.9%" between windows. The model's output also holds the LO harmonics of its centre tone (here 800 MHz), one 5 MHz bin away, and a Hann window lets a neighbouring bin into a tone's bin.

## Fix

measure/model.py reads every tone with a plain window over whole grid periods, which keeps the harmonics apart, and still compares windows a quarter and half a period earlier. The sweeps of commit 7c5f895 and the model bench in the CI run of commit 30985ae use it.
