# IIP3 spread over the corners

## Seen
After R_L2 moved to rppd, IIP3 held at every corner, but it spread 3.49 dB over the seven corners against the 3 dB allowed: -5.54 dBm at ff_cold and -9.03 dBm at ff_hot_wcs (sign-off run on commit d417883).

## Cause
IIP3 is set at the output, so it follows the gain ahead of o2. Stage 1's load R_P was all rsil (+3100 ppm/K), 37.7 ohm at ff_cold (bcs, -40 C) and 73.5 ohm at the hot wcs corners, and that swing went straight into the gain.

## Attempts
Both were run on copies of the sign-off decks with only R_P changed and each corner's trim code held (the trim search, rerun on the new cells, picked the same codes).

| attempt | R_P | spread | lowest IIP3 | lowest S21 |
|---|---|---|---|---|
| before | 55 ohm rsil | 3.49 dB | -9.03 dBm (ff_hot_wcs) | 12.39 dB (ss_hot_bcs) |
| 1 | 22 ohm rsil in series with 33 ohm rppd | 2.15 dB | -8.59 dBm (ss_cold) | 12.01 dB (ss_hot_bcs) |
| 2 | 27.5 ohm rsil in series with 27.5 ohm rppd | 1.97 dB | -8.47 dBm (ss_cold) | 12.09 dB (ss_hot_bcs) |

## Fix
Attempt 2 is kept. The pair measures 54.9 ohm at tt and stays between 44.7 ohm (bcs, -40 C) and 66.0 ohm (wcs, 85 C). With R_P wholly rppd the temperature trend would reverse and ss_cold would become the low end. What is left of the spread is mostly the bcs against wcs spread of the resistors (ss_hot_bcs against ss_cold). The README's results table gives the sign-off figures of this circuit.
