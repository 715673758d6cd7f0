# CPU time of the model step

The first model solved a 10 by 10 system (port nodes, RF nodes and C_d voltages) at every step by a general LU factorization, with the factors of the four flat phases kept between steps. A rej50 run at 400 MHz took 36 CPU-seconds, above its 30-second budget, and the sweeps would have taken about 40 CPU-minutes. Icarus spends about 3 µs on each multiply-add in a loop over an array, so even the substitutions cost 0.4 ms a step.

The step is now solved by elimination in the order of the circuit (each bank's 2 by 2 C_d system, then the RF nodes, then the port) with scalar variables. The output agreed with the general solve to 12 digits, and the same run takes 6 CPU-seconds.
