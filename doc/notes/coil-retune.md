# Coil re-tune after extraction

On the schematic the tank peaked near 2.7 GHz and the match near 2.54 GHz at tt. With the leaves extracted (Magic's capacitance, fingers merged) the S21 peak fell to 2.47 GHz with the old coils, and S11 was lowest at 2.58 GHz, because the wiring and the MIM bottom plates add capacitance on d1 and little on the gate.

We re-tuned Lg and Ld once, at tt, code 4, 27 C and 1.2 V, on the extracted leaves with the package, and froze them before any row was judged. Ls stayed at 0.6 nH, because S11 at 2.44 GHz was already -18 dB and only its centre was off. C_T was left as drawn.

| coil | schematic | extracted, frozen |
|---|---|---|
| Lg | 7 nH | 7.8 nH |
| Ls | 0.6 nH | 0.6 nH |
| Ld | 2 nH | 1.95 nH |

With the frozen values S21 peaks at 2.430 GHz (15.58 dB) and S11 is lowest at 2.440 GHz (-29 dB). The sweep is doc/runs/coil_retune.txt (`make coil-retune`). The values live once, in spice/coil.spice, and lna_top and the core's own bench take them from there. The trim target was frozen again afterwards (`make trim-target`: 15.5779 dB at code 4 on the typical die).
