# IIP3 over mismatch at ff_hot_wcs

## Seen
With the package in place and the trim still picking the code whose M1 gm/I_D is nearest the typical die's, 2 of 20 mismatch dice at ff_hot_wcs fell below -10 dBm: -10.21 dBm (sample 18) and -10.04 dBm (sample 17), both at code 3. The nominal die read -8.32 dBm at code 2. The run was `signoff sim signoff/lna.toml twotone --corner ff_hot_wcs` on commit 01a9ee7.

## Cause
IIP3 at this corner is set at the output, not in stage 1. We read the tones and IM3 at d1, o2, the follower's source and rfout on a copy of the nominal die's two-tone deck, with the code forced to 2 and then 3:

| node | code 2 IIP3 (dBm) | code 3 IIP3 (dBm) |
|---|---|---|
| d1 (stage 1) | +5.0 | +3.9 |
| o2 (stage 2) | -6.9 | -9.3 |
| follower source | -8.3 | -10.2 |
| rfout | -8.3 | -10.2 |

One code up raised M3 from 6.1 to 7.5 mA, so o2 fell from 0.69 to 0.60 V while M3's saturation voltage rose from 0.25 to 0.27 V, and the follower's sink lost 0.04 V of room. Over the dice, IIP3 plus gain (the output intercept) stayed within 5.5 to 6.2 dBm, so a die's IIP3 followed its gain: the two worst dice had 15.6 to 15.7 dB of gain at 85 C, the best 14.3 dB. The gm/I_D target holds M1's overdrive, but the gain also moves with the load resistors (R_P and R_L2 are 10 to 14 percent high at wcs) and with the stage 2 and follower copies, which the trim never saw. The nominal die sat near a tie of codes 2 and 3, so most dice with a little more gain also took the higher code.

A sweep of every code of the nominal die at each corner showed the same trend everywhere. On the schematic, one code above the trimmed one, IIP3 fell 0.5 to 1.8 dB while the gain rose 1.1 to 1.7 dB. On the extracted leaves (`make model-codes`, doc/runs/model_iip3_by_code.txt, which also gives the model at each code) IIP3 falls 1.0 to 2.0 dB while S21 rises 0.9 to 1.6 dB, the most at ff_hot_wcs.

## Attempts
| attempt | trim figure | ff_hot_wcs, 20 dice | tt, 20 dice | lowest S21 |
|---|---|---|---|---|
| 1 | M1 gm/I_D nearest the typical die's at code 4 | -10.21 to -8.14 dBm, codes 2 to 3 | not rerun | 11.84 dB (ss_hot_bcs, code 6) |
| 2 | gain at 2.44 GHz nearest the typical die's at code 4, codes up to the gain's peak | -8.35 to -6.67 dBm, codes 1 to 3 | -8.00 to -7.43 dBm, codes 3 to 5 | 12.70 dB (ss_hot_bcs, code 7) |

Attempt 1 is the run above, with its lowest S21 from `signoff sim signoff/lna.toml sparam --corner ss_hot_bcs --samples 20` on commit a08745a. Attempt 2 is sign-off run R4 (`signoff run signoff/lna.toml` on commit 0c05a39). A lower gain target, the typical die's gain at code 3, was weighed from the code sweep and not taken: it would centre the corners better, but a die with a little more gain at ff_hot_wcs would then drop to code 0, where the gain at 85 C is 9.9 dB.

## Fix
The search now picks the code whose small-signal gain from the 50 ohm source to the load at 2.44 GHz, 27 C and 1.2 V is nearest 15.24 dB (the typical die at code 4, from `make trim-target`). This takes in the load resistors, the replica and the stage 2 and follower copies at once, so a die with more gain takes a lower code and keeps its output room. Codes past the gain's peak are never taken, because there the gain falls back as M3 runs out of room at o2 and a code can read close to the target while IIP3 collapses. One die of the ff_hot_wcs draw has its peak at code 4 and would otherwise have taken code 7. M1's gm/I_D and the predicted stage 1 IIP3 are still printed beside the code.

## Caveats
The loop still holds M1's overdrive over supply and temperature with the code held. What changed is only which overdrive the trim asks for. At ss_hot_bcs the target is out of reach (0.65 dB short at code 7), so that corner sits at the top of the range and is flagged. The code of margin kept there before did not protect S21 in any case. Over 20 dice at ss_hot_bcs S21 spread 11.47 to 13.47 dB with the gain trim, all at code 7, (`make s21-mismatch`, doc/runs/s21_mismatch_ss_hot_bcs.txt), and 10.75 to 12.10 dB with the gm/I_D trim at codes 5 to 7 (the same command on commit a08745a), because a die's gm/I_D does not see its low gain.
