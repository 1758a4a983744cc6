# Coil re-tune after extraction

The coils are re-tuned at tt, code 4, 27 C and 1.2 V, on the extracted leaves in the package, and frozen before any row is judged. The trim target is frozen again right after them (`make trim-target`), because it is the gain of the typical die at code 4. This has been done twice.

## First re-tune, the core extracted

On the schematic the tank peaked near 2.7 GHz and the match near 2.54 GHz at tt. With the core's leaves extracted (Magic's capacitance, fingers merged) the S21 peak fell to 2.47 GHz with the old coils, and S11 was lowest at 2.58 GHz, because the wiring and the MIM bottom plates add capacitance on d1 and little on the gate. Lg went from 7 to 7.8 nH and Ld from 2 to 1.95 nH, with Ls at 0.6 nH. S21 then peaked at 2.430 GHz (15.58 dB) and S11 was lowest at 2.440 GHz (-29 dB), and the trim target was 15.5779 dB.

## Second re-tune, with the buffer drawn, the pads and the package ground

The buffer was then drawn and extracted, a 150 fF allowance for each pad and its ESD went onto g1, s1, d1 and rfout, and the package got its ground bonds (see `package-ground.md`). The g1 pad sits in parallel with M1's gate, so the match moved down to about 2.2 GHz and its real part fell, and the d1 pad moved the tank down by about 80 MHz. With the old coils S11 at 2.44 GHz was only -10 to -11 dB at tt.

We swept Lg, Ls and Ld once more at tt on the six extracted leaves with the final package (`make coil-retune`, commit 58aaa8b, doc/runs/coil_retune.txt). A larger Ls deepens the match but costs S21 everywhere, about 0.24 dB for each 0.05 nH, and S21 at ss_hot_bcs is the tightest binding row. We kept Ls and centred both resonances:

| coil | schematic | first re-tune | second re-tune, frozen |
|---|---|---|---|
| Lg | 7 nH | 7.8 nH | 6.25 nH |
| Ls | 0.6 nH | 0.6 nH | 0.6 nH |
| Ld | 2 nH | 1.95 nH | 1.88 nH |

With the frozen values S21 peaks at 2.44 GHz (15.16 dB) and S11 is lowest at 2.44 GHz (-15.8 dB) at tt. The trim target is now 15.1580 dB. The values live once, in spice/coil.spice, and lna_top and the core's own bench take them from there.
