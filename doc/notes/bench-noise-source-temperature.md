# Noise bench source at 317 K

## Seen
The noise bench wrote its 50 ohm source as `Rsource tone2 rfin 50 temp=16.85`, meant to make its noise at 290 K. A bare resistor with that line makes noise at 317 K at any circuit temperature in ngspice 45, so the noise figure read about 0.22 dB high at tt (2.53 against 2.31 dB).

## Cause
The pad test set the whole circuit to 16.85 C and wrote its own source resistor, so it never ran the bench's line.

## Fix
The source line comes from one function, `lna.search.source_line`, which sets `dtemp` from the corner's temperature (290 K whatever the circuit's temperature, after `reset` and `option temp`). The pad test builds its deck with that function at -40, 27 and 85 C with the pad itself at 290 K, and holds NF to the pad's loss within 0.002 dB. The old line is kept in tests/cases/source_instance_temp.sp, and a test shows the pad check fails on it by the 0.10 and 0.20 dB that a 317 K source predicts on the 6 and 3 dB pads. ngspice's own S-parameter noise figure of the pad, referred to 290 K, agrees with the bench's method to better than 1e-4 dB.
