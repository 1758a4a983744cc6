# Input 1 dB compression point

The input 1 dB compression point (P1dB) is the available power of a single 2.44 GHz tone at which the amplifier's gain has fallen 1 dB below its small-signal gain. It is measured by the command bench `python3 benches/rfbench.py p1db`, on the die trimmed by the search of `lna/search.py`, like every other command bench. The bench sits in `benches/records.toml`, which includes `signoff/lna.toml` and adds only this bench, so it never runs in CI. `make p1db` runs it at the seven corners of `signoff/lna.toml`, P1DB_JOBS at a time (two unless set), and writes `doc/runs/p1db.txt`.

## Sweep

Each point is one transient at 2 ps steps with the twotone bench's 20 ns settle and a 50 ns record, which holds 122 periods of 2.44 GHz, so the tone sits exactly on a bin. The gain is read by `tone_gain_db` of `lna/twotone.py`, with its checks on the record and on the bins beside the tone. We run two decks on the same die:

1. a coarse pass from -30 to -12 dBm in 3 dB steps (7 transients),
2. a fine pass at the coarse estimate and 0.5 dB either side of it, on a 0.05 dB grid, leaving out any power already measured (2 or 3 transients).

The points of both passes are measured together. The two points that bracket 1 dB of compression must be at most 1 dB apart, or the bench fails. Over 0.5 dB, straight-line interpolation in dBm misplaces the point of a third-order curve by less than 0.01 dB. The bench also prints `settle_drift_db`, the largest change of the gain between the two 25 ns halves of a record, as a check on the settle.

## Small-signal gain

The small-signal gain is extrapolated to zero input power from the two lowest points (-30 and -27 dBm). The voltage gain is taken as a straight line against the available power in watts, which is exact for a third-order curve, because the tone's gain is then c1 + (3/4) c3 A^2. The gain at -30 dBm would not do as the reference. At tt the amplifier is already 0.05 dB compressed there, and near the 1 dB point the compression grows by about 0.25 dB per dB of input, so P1dB would come out about 0.2 dB high (-17.50 instead of -17.69 dBm at tt, on commit 1c76f92 before the package ground). The extrapolated gain at tt, 15.158 dB on commit 580f7f1, is the search's AC gain at 2.44 GHz of the same die and code (the trim target, 15.158 dB).

The lowest point must lie within 0.15 dB of the extrapolated gain, which holds for a sweep that starts 12 dB or more below a third-order curve's P1dB (0.06 dB compressed there). A sweep that starts nearer the knee, or with gain rising by more than that, is refused as starting compressed.

## Checks

`lna/compression.py` raises MeasurementError on:

- a missing or NaN power or gain, or lists of different lengths,
- a power given twice (the points are otherwise sorted, so they may come in any order),
- fewer than three points,
- a sweep that starts compressed,
- a sweep that never reaches 1 dB of compression,
- a bracket wider than the bench allows,
- a record file that is missing or garbled, through the readers and `tone_gain_db`.

`tests/test_compression.py` checks the point against the closed form of y = c1 x + c3 x^3, where |1 + (3/4)(c3/c1) A^2| = 10^(-1/20), 9.64 dB below the curve's IIP3, to 0.02 dB from the gains and from synthesized records, and to 0.05 dB from ngspice records of a cubic transconductor.

## Results

P1dB on the six extracted leaves with the package ground, from `make p1db` on commit 580f7f1 (four jobs, 832 s of wall time). IIP3 is the two-tone at the trimmed code of the same corners from run E3 (commit e053ae2, the same circuit).

| corner | code | small-signal gain | P1dB | IIP3 | IIP3 - P1dB |
|---|---|---|---|---|---|
| tt | 4 | 15.16 dB | -17.31 dBm | -7.57 dBm | 9.74 dB |
| ss_hot | 3 | 13.97 dB | -17.57 dBm | -7.93 dBm | 9.64 dB |
| ss_cold | 3 | 14.66 dB | -18.00 dBm | -8.28 dBm | 9.72 dB |
| ss_hot_bcs | 7 | 12.61 dB | -16.54 dBm | -6.89 dBm | 9.65 dB |
| ff_cold | 6 | 16.32 dB | -17.23 dBm | -7.19 dBm | 10.04 dB |
| ff_hot_wcs | 2 | 14.31 dB | -17.79 dBm | -8.01 dBm | 9.78 dB |
| ff_cold_wcs | 2 | 16.70 dB | -17.91 dBm | -8.14 dBm | 9.77 dB |

P1dB lies 9.6 to 10.0 dB below IIP3, close to the 9.64 dB of a third-order curve, so the amplifier compresses as its third-order term predicts up to the 1 dB point. The gain halves of the records differ by at most 0.05 dB (ss_cold), so the 20 ns settle holds. The bench was run on the typical die of each corner only, not over mismatch samples. An earlier run on commit 1c76f92, before the package ground and the pads, gave -16.95 to -18.35 dBm.
