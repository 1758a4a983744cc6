# The cascade model and its block benches

The model (`lna/model.py`) treats the amplifier as three stages in cascade: stage 1 from the source EMF to d1, stage 2 from d1 to o2, and the buffer from o2 to rfout. Each stage is described at one frequency by its voltage gain, its IIP3 as a peak tone amplitude at its own input, and its own noise referred to its input. IIP3 follows the Soorapanth and Lee paper, section III, equation (12), in voltages, and noise follows Friis with available gains. Every interface is referred to the 50 ohm source resistance there. The true interface resistances cancel in Friis's sum, because a stage's noise factor and the available gain ahead of it carry the same one, so the cascade comes out exact.

## Block benches

The model bench (`python3 benches/rfbench.py model`) runs the trim search first, like every command bench, and then two decks on the same die.

- The small-signal deck takes the gain of each block at 2.44 GHz for every code at 27 C and 1.2 V, which is the model's own trim search, and then the band from 2.40 to 2.48 GHz at the corner. Stage 1 is driven from the 50 ohm source through Lg. Stage 2 and the buffer are driven by a current source into d1 and into o2, so each sees exactly the impedance that feeds it in the amplifier (the tank, and stage 2's output), and each is loaded by the next stage. It also runs `.noise` at d1, o2 and rfout. A stage's own noise, referred to its input, is the noise at its output divided by its gain squared, less the noise already at its input.
- The transient deck runs three two-tone records of 20 ns settle and 100 ns (2.43 and 2.45 GHz). The first is the amplifier itself, driven at -30 dBm a tone, which gives the two-tone IIP3 that the model is compared with and stage 1's record from the EMF to d1. The other two drive stage 2 and the buffer with tone currents sized so that d1 and o2 swing exactly as much as in the amplifier. Each block's IIP3 is A = a_in sqrt(a_out / a_im3) per side, with the same record checks as the amplifier's.

The bench prints the model's IIP3, NF and S21 beside the two-tone IIP3, the `.noise` NF and the AC S21 of the same die, code and corner, and `iip3_error_db`, which the row model_iip3 holds to 2 dB. It writes every block figure to `blocks.json` in its run folder, which the gain split reads. A bench parameter `code` measures another code on the same trimmed die, for `make model-codes`.

Stage 1's block record and the amplifier's two-tone come from the same transient, because stage 1's bench (50 ohm through Lg, loaded by stage 2) is the amplifier itself. The model's IIP3 still rests on the two other blocks' own runs, and it is compared at rfout, a node that no block figure is read from.

In a linear cascade Friis is exact, so the model's NF equals the transistor NF to within the small differences between the block gains and the amplifier's own. The model's use is in changing one stage at a time, as the gain split does.

## Failures met

- The first deck read the noise spectra with `setplot noise1`, `noise3` and `noise5`, and ngspice found no such plots, because it numbers noise plots after the AC runs that came before them. The bench now takes `setplot previous` after each `.noise`, since `.noise` leaves its integrated plot current and the spectrum is the one before it.
- Equation (12) keeps only each stage's own third-order term, added in phase. Products that one stage's second-order term makes with the next stage's are left out, and those can put the model above the two-tone. On the extracted leaves at tt the model reads 0.26 dB above it (model -7.74 dBm, two-tone -8.00 dBm, `signoff sim signoff/lna.toml model --corner tt` on commit db2617c), well inside the 2 dB of the row.
