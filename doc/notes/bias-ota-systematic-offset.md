# Bias OTA systematic offset from the output stage density

## What was seen

After the loads of the first stage were widened, the balance error V_A - V_R rose to 1 to 2 mV at every corner, and at code 7 on the slow corners the loop settled at V_A = 0.99 V with an error of 7 to 11 mV.

## Cause

The output PMOS M_O must run at the current density of the load M_L1, so that its V_SG equals the mirror's and the first stage sits balanced. After the change M_L1 carried 1 uA in 8 um and M_O 20 uA in 80 um, twice the density. The first stage had to unbalance to supply the extra V_SG, which appears at the input as an offset, and at the slow corners the stage ran out of swing.

## Fix

M_O was made 160 um (40 fingers of 4 um at l=1u), exactly 20 times M_L1 for 20 times the current. The error fell to below 0.13 mV everywhere. When the sink current or M_L1 is changed, M_O has to follow.
