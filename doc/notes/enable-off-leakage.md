# Off current at the hot corners

## Seen
With en low the supply current of both pins is 0.36 uA at tt, but 1.18 uA at ss_hot and ss_hot_bcs and 15.4 uA at ff_hot_wcs, against the project's own 2 uA, which holds at tt (schematic leaves, commit 42fe733). An operating point at ff_hot_wcs with en low shows where it goes: M5 carries 8.4 uA, M1 3.3 uA and M3 3.2 uA, with vbn at 21 mV and va and vg2 near 0.10 V.

## Cause
The switch works as meant: the iref line sits at 8 mV and every mirror is off. What remains is subthreshold leakage of the three wide devices, 520 um of M5 and 150 and 120 um of M1 and M3 at minimum or near-minimum length. Their gates are not driven to vss when off: nothing in the bias pulls va and vg2 down once the mirrors stop, so they rest near 0.10 V, and vbn rests at 21 mV. The leakage is about forty times larger at ff_hot_wcs than at tt.

## Fix
None is needed for the row, which the architecture sets at tt and which holds there with a factor of five in hand. The figure is printed at every corner. If the limit were ever to hold at the hot corners, pull-downs on va, vg2 and vbn gated by enb would remove most of it, at the cost of three more switches whose off leakage and capacitance load the bias nodes in the normal mode.
