# IIP3 at the hot corners with slow passives

## Design
Stage 2 is M3 (24 fingers of 5 um by 0.13 um) into R_L2, a 58 ohm rppd resistor (10 um wide). M_PC sources 36/72 of I_L into the single-finger replica M_C, so M_C runs at M_A's current density and V_od2 equals V_od1 (VG2 and V_A both sit at 0.694 V at tt, code 4). M3 then carries 7.2 mA. The follower M4 and its sink M5 have 104 fingers each and carry 12.2 mA at tt. The operating points come from an op run at tt on the deck of the tt twotone run below.

Two things give o2 more room than before. First, rppd hardly moves with temperature (60.0 ohm at 27 C, 60.2 ohm at 85 C) and spreads 10 percent with process instead of 14, so R_L2 no longer grows by a third at ss_hot. Second, at a lower V_od2, M3 has a higher gm/I_D, so the same stage 2 gain needs less drop across R_L2. At ss_hot, o2 now sits at about 0.69 V instead of 0.51 V (attempt 3 below).

## Results
Schematic, after trim. Each figure was made by `signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0 --out build/iip3_fix_BENCH_CORNER`, except the twotone runs at ss_hot, ff_hot_wcs and ss_hot_bcs, whose folders are build/iip3_a3_tt_CORNER.

| corner | code | S21 (dB) | S11 (dB) | NF (dB) | IIP3 (dBm) | k_min | delta_max |
|---|---|---|---|---|---|---|---|
| tt | 4 | 15.40 | -18.0 | 2.53 | -7.77 | 3909 | 0.984 |
| ss_hot | 3 | 15.18 | -24.4 | 3.00 | -8.96 | 3178 | 0.983 |
| ss_cold | 3 | 14.28 | -28.6 | 2.39 | -7.85 | 5055 | 0.984 |
| ss_hot_bcs | 6 | 12.39 | -14.0 | 3.20 | -6.76 | 6322 | 0.983 |
| ff_cold | 5 | 13.85 | -13.3 | 2.26 | -5.54 | 6624 | 0.985 |
| ff_hot_wcs | 2 | 15.41 | -24.9 | 2.91 | -9.03 | 2525 | 0.985 |
| ff_cold_wcs | 2 | 16.05 | -24.0 | 2.16 | -7.60 | 3600 | 0.985 |

Power at tt is 34.7 mW (power bench). The bias loop keeps a phase margin of 87.5, 88.3, 89.5 and 86.5 degrees at tt, ss_hot, ss_cold and ff_cold (loop bench), and start-up gives 7.67 mA in M1 at tt (startup bench). Across the seven corners, IIP3 spreads 3.5 dB (it was 7.4 dB). That is still above the 3 dB the specification allows, and ff_cold is now the high end.

## How we got here
Before the change, IIP3 was -11.67 dBm at ss_hot and -12.25 dBm at ff_hot_wcs (twotone, --out build/iip3_base_ss_hot and build/iip3_base_ff_hot_wcs). We read the tones and IM3 at every node on a copy of the ss_hot twotone deck. Stage 1 was at +2.5 dBm referred to the input, o2 at -10.9 dBm, and the follower took it to -11.7 dBm. With R_L2 tied to a separate 1.5 V rail as a test, o2 improved to -6.6 dBm and the output to -9.3 dBm. So o2's room was the main limit, and the follower came next.

The runs in the attempts below were made on copies of the twotone decks of build/iip3_base_CORNER. Only the cell netlist was edited, and each corner kept its own trim code. The gain in that table is the two-tone output gain, which reads about 0.1 to 0.3 dB below S21.

| attempt | change from the starting design | ss_hot IIP3 / gain | ff_hot_wcs IIP3 / gain | ss_hot_bcs gain |
|---|---|---|---|---|
| start | R_L2 60 ohm rsil, M3 19 fingers, M_PC 56, buffer 90 fingers | -11.67 / 15.68 | -12.26 / 16.03 | 12.82 |
| 1 | R_L2 60 ohm rppd | -9.82 / 14.91 | -10.51 / 15.34 | 12.23 |
| 2 | R_L2 45 ohm rppd, M3 30 fingers, M_PC 35 (V_od2 near V_od1) | -8.99 / 14.77 | -9.02 / 15.02 | 12.06 |
| 3 | R_L2 58 ohm rppd, M3 24 fingers, M_PC 35, buffer 105 fingers | -8.86 / 14.97 | -8.87 / 15.19 | 12.25 |

A rsil and rppd series pair of 30 ohm each (a TC halfway between the two) reached only -10.65 dBm at ss_hot. Two side trials on top of attempt 1 did less than the V_od2 change. Raising the buffer to 115 fingers gave 0.4 dB for 2.5 mA, and moving gain into stage 1 (R_P at 66 ohm, R_L2 at 50 ohm) gave about 0.2 dB at equal gain. After attempt 2, the follower set the limit (o2 alone at -7.2 dBm), so attempt 3 took current from M3 and gave it to the buffer. M3 keeps V_od2, and R_L2 rises as M3's current falls, so stage 2's gain and o2's DC drop stay the same. The kept design is attempt 3 with M_PC at 36 fingers, so M_C matches M_A's density exactly, and the buffer at 104 fingers, so M5 stays an even multiple of M_N.

## Caveats
The cold corners gain the most from the flat R_L2, so S21 at ff_cold rose from 12.4 to 13.9 dB and ss_hot_bcs is now the lowest S21 at 12.39 dB. V_od2 is now V_od1 (about 0.2 V) rather than 1.25 V_od1, because the lower drop on R_L2 was worth more at o2 than M3's own linearity at the higher overdrive. The follower runs at 12.2 mA rather than 9 mA.
