# Bias OTA input pair left saturation at 1.08 V

## What was seen

With the first OTA sizing (input pair w=10u l=1u in two fingers, loads w=1u l=1u), the balance error V_A - V_R was below 0.3 mV at tt but reached -1.3 mV at code 7 with slow transistors, wcs passives and 1.08 V at 85 C, and -0.3 mV at -40 C. The error grew with the code.

## Cause

At code 7 on the slow corners V_A sits near 0.83 V. The pair in deep weak inversion has a V_GS of only 0.29 V, so its sources sat at 0.54 V, while the narrow PMOS loads held the drains at 1.08 V minus a V_SG of 0.51 V. That left the pair 30 mV of V_DS, so it ran in triode and the first stage lost most of its gain.

## Fix

The pair was narrowed to w=4u l=1u (moderate to weak inversion, higher V_GS) and the loads widened to w=8u l=1u in two fingers (lower V_SG). The pair now keeps about 0.18 V of V_DS at the same point, and the balance error stays below 0.13 mV at codes 0 to 7 at every corner and at -40, 27 and 85 C.
