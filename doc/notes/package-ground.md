# Feedback through the die ground

## Seen
The benches took the die ground as ideal until the ground bonds went into the package. With every return of the amplifier (Ls's far end, both decoupling cells and the 50 ohm load's return through the paddle) meeting at one die ground behind one bond of 0.2 nH and 0.05 ohm, K falls well below 1 at every corner: -0.52 at tt, -0.005 at ss_hot_bcs, -0.50 at ff_cold and -0.67 at ff_cold_wcs on the six extracted leaves. Even 0.03 nH of common ground leaves K at 0.59 at ff_cold_wcs, and the largest common inductance that keeps K above 1 at all four corners is 0.02 nH (`make package-cases`, common_ground in doc/runs/package_ground.txt, commit bf52a89).

Returning Ls to the paddle on its own bond (lna_top's port gls) and putting the die ground behind two down-bonds of 0.2 nH and 0.05 ohm brought K above 1 before the pads were added. With the 150 fF pad allowances on g1, s1, d1 and rfout it fell back to 1.14 at code 7 near 2.19 GHz at tt and ff_cold, in AC runs on the extracted core with the buffer still a schematic. These and the pad runs below were exploratory runs of the sparam deck with the package file edited, before the buffer was drawn, and were not kept as records; the sweeps in the table are.

## Cause
The output current into the 50 ohm load comes back to the die through the paddle. On the die it closes through the buffer's decoupling (vddb to the die ground), so it crosses the die's ground bonds and lifts the die ground by the bonds' impedance (about 1.5 ohm at 2.44 GHz for two down-bonds in parallel). The input loop (the source, Lg, M1's gate and source, Ls) is referred to the paddle, but the g1 pad and its ESD hang on the die ground, so the ground bounce reaches M1's gate through the pad's 150 fF. In AC runs with each pad taken out in turn, only the g1 pad moved K, and tying that pad to the paddle instead gave K 2.8 with the other pads in place. The follower's output is nearly a short (S22 about -1.5 dB), so K has almost no numerator and a small reverse gain is enough to take it below 1.

## Fix
Two changes, one at the cause and one in the package.

1. The buffer's decoupling returns on its own pin. lna_decap_buffer is the lna_decap array and R_D with the MIM bottom plates on a pin of their own, ret, while R_D's body and the substrate tie stay on vss. The pin (vssd on lna_top) goes to the paddle through its own down-bond, so the output current loop (load, paddle, vssd bond, decoupling, follower) no longer crosses the die's ground bonds. The bottom plates do not tap the substrate, so this is not a split ground: LVS of lna_decap_buffer matches with ret and vss apart (signoff/lna_buffer.toml). In band S12 fell from about -38 to -52 dB at tt.
2. The die ground goes through four down-bonds (0.05 nH and 0.0125 ohm in parallel). With the in-band path removed, K still dipped near 10 GHz at ff_cold_wcs, code 7, where both ports reflect almost fully (|S11| about -0.1 dB and |S22| about -1 dB), and with two down-bonds it was 1.07 there after the coil re-tune.

With both, K is at least 2.65 over every code and corner (run E3). The ground sweeps of the same record give the tolerance:

| die ground inductance | K at the worst of tt, ss_hot_bcs, ff_cold, ff_cold_wcs, own return (die_ground) | the same, decoupling returned to the die ground (shared_return) |
|---|---|---|
| 0.03 nH | 3.78 (ss_hot_bcs) | 2.55 (ff_cold_wcs) |
| 0.05 nH, four down-bonds | 2.65 (ss_hot_bcs) | 1.35 (ff_cold_wcs) |
| 0.1 nH, two down-bonds | 1.07 (ff_cold_wcs) | 0.38 (ff_cold_wcs) |
| 0.2 nH, one down-bond | 0.95 (ff_cold_wcs) | -0.14 (ff_cold_wcs) |

K stays above 1 up to 0.1 nH of die ground with the design as built, against 0.05 nH with the decoupling returned to the die ground. The sweeps hold the die ground's resistance at 0.025 ohm. The shared-return figures stand for the design before the fix, with the coils of the final design.

We kept the die as one ground. The decoupling return carries no substrate tie, and every device's body and every tie stay on vss.
