# Low gain from the buffer input load

## Seen
The first cut gave S21 of 10.5 dB at tt against about 17 dB planned. The AC bench showed 22 percent of the stage 2 output lost across C_C3 and 10 percent across C_C2.

## Cause
The follower M4 (100 fingers at L = 0.26 um) presented about 0.55 pF at its gate, and 2 pF coupling capacitors divided against it and against M3's Miller capacitance. The same capacitance also loaded o2 against R_L2.

## Fix
C_C2 went to 3 pF and C_C3 to 4 pF. M4 moved to L = 0.13 um with 90 fingers, which keeps gm/I_D near 10 at 9 mA with half the gate area, so stage 2 gained about 1.3 dB. M4 now sits about 60 mV lower than at L = 0.26 um, and the sink still keeps 0.39 V of drain voltage at ss_cold.
