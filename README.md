# louver-front: 2.44 GHz LNA on IHP SG13G2

louver-front is a two-stage CMOS low-noise amplifier for a 2.4 GHz receiver on IHP SG13G2, built from sg13_lv MOS on one 1.2 V supply. A cascode first stage with inductive source degeneration is matched to 50 ohm, a resistively loaded common-source stage adds gain, and a source follower drives a 50 ohm load. Both gain stages are biased at constant overdrive by a replica loop, and a 3-bit trim on pins, chosen once per die at 27 C and 1.2 V, corrects the resistor and replica spread, so that the input IP3 holds at every corner.

```
             Lg                                                      rfout
 rfin ---/\/\/\--- g1 --+-- lna_stage1 --- d1 --- lna_stage2 --- o2 --- lna_buffer ---> 50 ohm
                        |    M1 / M2        |      M3, R_L2             M4 / M5
                       Ls                  Ld                             |
                        |                   |                             | vbn
                       vss                 vdd                            |
                 va ---------------- lna_bias ----------------------------+
                         vg2 -------  replica loop, OTA, trim DAC  <--- iref, t2 t1 t0
                                          |
                                     lna_startup
```

## Results

Only the sign-off command's last line counts: **only SIGNOFF PASS is signed off**. The figures below are worst over the corners, from the schematic (no layout is drawn yet), made by the sign-off run named in the last column.

| row | limit | worst, schematic | at | typical (tt) | run |
|---|---|---|---|---|---|
| S21, 2.40 to 2.48 GHz | at least 11 dB | 12.09 dB | ss_hot_bcs | 15.40 dB | R3 |
| S11, 2.40 to 2.48 GHz | at most -7 dB | -13.35 dB | ff_cold | -18.02 dB | R3 |
| Rollett K, 0.1 to 20 GHz, all eight codes | above 1 | 2951 | ff_hot_wcs | 3897 | R3 |
| \|delta\|, 0.1 to 20 GHz, all eight codes | below 1 | 0.985 | ff_cold_wcs | 0.984 | R3 |
| noise figure, .noise, source at 290 K | at most 4.5 dB (stretch 3 dB at tt) | 3.26 dB | ss_hot_bcs | 2.53 dB | R3 |
| IIP3 per tone after trim | at least -10 dBm (stretch -7 dBm at tt) | -8.47 dBm | ss_cold | -7.78 dBm, stretch missed | R3 |
| IIP3 spread across corners | at most 3 dB | 1.97 dB | ss_hot_bcs against ss_cold | | R3 |
| IIP3 over 20 mismatch samples, each trimmed | at least -10 dBm | -8.42 dBm | tt sample 19 | | R3 |
| supply power, idle | at most 36 mW at tt | | | 34.71 mW | R3 |
| gain of a 2.44 GHz tone, transient, own bias | at least 11 dB | 12.11 dB | ss_hot_bcs | 15.39 dB | R3 |
| M1 current 20 us after a supply ramp from 0 | at least 1 mA | 4.82 mA | ss_hot_bcs | 7.67 mA | R3 |
| bias loop phase margin, codes 0 and 7 | at least 45 deg | 85.9 deg | ss_hot_bcs | 87.5 deg | R3 |
| M1 overdrive at -40 and 85 C against 27 C (own row) | within 3 % | 1.26 % | ss_hot | 0.76 % | R3 |
| model IIP3 against the transistors | within 2 dB | not built | | | |

Run R3 is `signoff run signoff/lna.toml` on commit 30a9cb2, on the schematic with estimated wire loads, at the seven corners of `signoff/lna.toml`: the five locked ones, and ff_hot_wcs (ff, 1.08 V, 85 C) and ff_cold_wcs (ff, 1.32 V, -40 C), which pair fast transistors with slow passives. The CI runs of commits 0860540 and d0e72b6 (`.ci/run` in a clean clone with an empty HOME, 4 minutes on 8 cores) gave the same table and the verdict SIGNOFF OPEN: every binding row is met on the schematic, and the model row, which has no bench yet, is the open item in `signoff/pending`. The trim picked codes 4, 3, 3, 6, 5, 2 and 2 at tt, ss_hot, ss_cold, ss_hot_bcs, ff_cold, ff_hot_wcs and ff_cold_wcs, the same in every bench, and codes 3 to 5 over the mismatch samples. In R3 each of the 55 command-bench runs found its die equal to the search's (V_A and M1's current differed by 0). The bias loop's balance error V_A - V_R stayed below 0.12 mV at codes 0 and 7 at every corner, and M1 ran at 229 to 255 mV of overdrive (against the model's threshold) at 27 C over the corners.

## Getting started

The project needs ngspice 45, xschem, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the sign-off command installed on the machine. signoff is not part of this project. Its last line is its verdict, and only SIGNOFF PASS is signed off.

```
make typical    # every bench once at the typical corner (signoff sim, schematic)
make test       # netlists from xschem, then the pytest tests
```

`make signoff` runs `signoff run signoff/lna.toml`, every row at every corner with the 20 mismatch samples, in about four minutes on 8 cores. `.ci/run` installs what it needs, runs `make test` and the sign-off of every configuration in `signoff/`, and prints `signoff/pending`, the list of what is still open.

## Blocks

| cell | view | function |
|---|---|---|
| lna_stage1 | xschem | M1 (30 fingers of 5 um, L = 0.13 um) with Ls degeneration, M2 cascode, tank C_T and R_P (27.5 ohm rsil in series with 27.5 ohm rppd) with Ld, input DC block, gate feed and bias filter, Cex |
| lna_stage2 | xschem | M3 (24 fingers of M1's finger, at M1's overdrive), load R_L2 (58 ohm rppd), coupling and gate feed |
| lna_buffer | xschem | M4 follower (104 fingers, L = 0.13 um), M5 sink (104 fingers, L = 0.26 um, 52 times the bias diode), 6 pF output coupling |
| lna_bias | xschem | replicas M_A (2 fingers) and M_B (8 fingers), R_OD of rppd and rsil, two-stage OTA, trim DAC turned round by a PMOS mirror, VG2 replica M_C, VBN diode |
| lna_startup | xschem | pulls the OTA output down while V_A is low, with a current copied from I_REF; holds the loop off without I_REF |
| lna_core | SPICE | stage 1, stage 2, bias and start-up |
| lna_top | SPICE | core, buffer and the three coils (Lg 7 nH, Ls 0.6 nH, Ld 2 nH) |
| coil | SPICE | L in series with 2 pi 2.44 GHz L / 10, so Q = 10 at 2.44 GHz |

The loads are where the design departs most from a textbook LNA. IIP3 is set at the output, so it follows the gain ahead of o2, and an all-rsil load (+3100 ppm/K, 14 percent process spread) made the gain, and with it IIP3, swing by 7 dB over the corners. R_L2 is rppd, which hardly moves with temperature, and R_P is half rsil and half rppd, so its rise with temperature roughly offsets the fall of gm at constant overdrive instead of overshooting it. The notes in `doc/notes/` keep each design failure met on the way, with its cause and fix.

The five schematics are typed out by `xschem/generate_rf_cells.py` and `xschem/generate_bias_cells.py` from their size tables, so sizes are changed there. Every device carries a short text with the reason for its size, and the wire loads in the schematics are estimates.

## Ports of lna_top

| port | direction | level | meaning |
|---|---|---|---|
| rfin | in | AC, 0 V DC | 50 ohm input, through Lg |
| rfout | out | AC, 0 V DC | 50 ohm output, AC coupled |
| iref | in | 20 uA into the pin, which sits near 0.41 V | reference current; 0 A powers the amplifier down |
| t0, t1, t2 | in | 0 or VDD | trim code, t2 the MSB; I_T = I_REF (0.70 + 0.0857 code) |
| vdd, vss | supply | 1.08 to 1.32 V | |

## Trim

The code is chosen on the die that is then measured. The command benches (`benches/rfbench.py`) first run the search of `lna/search.py` at 27 C and 1.2 V: for each code the bench's reference current is swept by 30 percent around 20 uA, which moves V_A and M1's gate, and a polynomial fit of M1's current against V_A gives c1, c3 and gm/I_D. The code whose gm/I_D is nearest the frozen target (the typical die at code 4) is taken, the lower one on a tie, and the bench prints it with its residual and a flag at either end of the range. We select by gm/I_D because it falls steadily with overdrive, while the predicted stage 1 IIP3 (from c1, c3 and the measured match gain from the input to M1's gate) has a peak in moderate inversion; it is printed as a check. The measurement then repeats the search's operating point for the chosen code and stops unless V_A and M1's current agree to 0.1 mV and 0.1 percent, and only then moves to the corner's own supply and temperature.

## Files

| folder | holds |
|---|---|
| xschem/ | leaf schematics and their generators |
| spice/ | lna_core, lna_top, coil |
| benches/ | ngspice decks (power, startup, loop) and the command benches |
| lna/ | measurement code: readers, two-tone IIP3, Taylor coefficients, trim choice and search, S-parameters, noise figure |
| tests/ | pytest tests and the inputs they read (tests/cases) |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
