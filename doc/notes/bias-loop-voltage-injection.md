# Loop margin read high by voltage injection

## Seen
The loop bench broke the replica loop with a series voltage source between the OTA's output and the loop PMOS gates and read 87.5 to 89.3 degrees at tt. The same break read by double injection gives 81.2 to 81.7 degrees.

## Cause
A voltage injection reads the true loop gain only where the driving impedance is small against the load. Here the OTA's output is about 3.4 kohm and the PMOS gates about 35 kohm at crossover, so T_v = A + Z_o/Z_L overstates the loop by several degrees.

## Fix
The loop bench injects a voltage and then a current at the same break and combines them as Middlebrook's double injection, T = (T_v T_i - 1)/(T_v + T_i + 2), at codes 0, 7 and the trimmed code (lna/loop.py, benches/lna_core_open.spice). T_v alone, read from the same runs, is 5 to 8 degrees higher than T at tt, ss_cold and ss_hot_bcs.
