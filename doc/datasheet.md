# louver-front LNA datasheet

louver-front is a 2.44 GHz low-noise amplifier for an IHP SG13G2 receiver, built from sg13_lv MOS on one 1.2 V supply. A cascode first stage with inductive source degeneration is matched to 50 ohm, a resistively loaded common-source stage adds gain, and a source follower drives a 50 ohm load. Both gain stages are biased at a constant overdrive by a replica loop, and a 3-bit trim, chosen once per die at 27 C and 1.2 V, corrects the resistor and replica spread, so that the input IP3 holds at every corner. Two pins give two modes beside the normal one: en switches the amplifier off while the reference keeps flowing, and lg lowers the gain by about 10 dB for strong signals. It is delivered as one drawn cell of 438.2 by 419.1 um, which holds the two gain stages, the bias, its start-up, the output buffer and the decoupling. The three coils are off the die.

| main figure | typical (tt) | worst over the corners | limit |
|---|---|---|---|
| IIP3 per tone, after trim | -7.48 dBm | -8.16 dBm (ss_cold) | at least -10 dBm |
| S21, 2.40 to 2.48 GHz | 15.04 dB | 12.54 dB (ss_hot_bcs) | at least 11 dB |
| noise figure, 2.40 to 2.48 GHz | 2.40 dB | 3.16 dB (ss_hot) | at most 4.5 dB |
| input 1 dB compression | -17.21 dBm | -17.88 dBm (ss_cold) | no limit |
| supply power, both pins | 35.13 mW | | at most 36 mW at tt |
| supply current with en low | 0.34 uA | 15.3 uA (ff_hot_wcs) | at most 2 uA at tt (own) |
| wake-up from en rising | 0.62 us | 1.08 us (ff_hot_wcs) | at most 2 us (own) |
| low-gain step | 10.44 dB | 9.66 to 11.19 dB | 9 to 12 dB (own) |
| IIP3 per tone in low gain | -0.32 dBm | -1.91 dBm (ss_cold) | at least -3 dBm (own) |

These are transistor figures on the six extracted leaves in the package below, from run E5 (P1dB from `make p1db`). The rows marked own are the project's, for the modes; the others are the specification's, in the normal mode.

## Ports

| port | direction | level | function |
|---|---|---|---|
| rfin | in | AC, 0 V DC | 50 ohm input, through Lg |
| rfout | out | AC, 0 V DC | 50 ohm output, AC coupled |
| iref | in | 20 uA into the pin, which sits near 0.41 V (5 to 9 mV with en low) | reference current; 0 A also powers the amplifier down |
| t0, t1, t2 | in | 0 or VDD, through 1 kohm | trim code, t2 the MSB |
| en | in | 0 or VDD, through 1 kohm | high: on; low: off, I_REF still flowing, the code kept |
| lg | in | 0 or VDD, through 1 kohm | high: low gain; low: normal gain |
| vdd | supply | 1.08 to 1.32 V | core: stage 1 tank, stage 2 load, bias |
| vddb | supply | the same supply as vdd, on its own bond wire | buffer drain and gate feed |
| vss | ground | | die ground |
| vssd | ground | | return of the buffer's decoupling, on its own down-bond |
| gls | ground | | far end of Ls, to the paddle |
| g1, s1, d1 | pads | | where Lg, Ls and Ld meet the die |

## Package and ground

The figures assume the package of `spice/package.spice`, which every bench uses:

| element | value |
|---|---|
| supply bonds, vdd and vddb | 1 nH in series with 0.3 ohm each, from the board supply |
| die ground, vss | four down-bonds to the exposed paddle, 0.2 nH and 0.05 ohm each |
| return of the buffer's decoupling, vssd | one down-bond of its own, 0.2 nH and 0.05 ohm |
| far end of Ls | to the paddle, not through the die's ground |
| each RF pad with its ESD (g1, s1, d1, rfout) | 150 fF to the die ground |
| source and load | 50 ohm, returned to the paddle |

Stability depends on the ground more than on anything else in the package. Every return of the amplifier must not share one bond: with the die ground, Ls and the decoupling return all through one common bond, K stays above 1 only up to 0.02 nH of common inductance and is -0.67 to -0.005 at 0.2 nH. With the returns apart as above, K stays above 1 at tt, ss_hot_bcs, ff_cold and ff_cold_wcs up to 0.1 nH of die-ground inductance (two down-bonds), and the four down-bonds give K of at least 2.65 (`make package-cases`, commit bf52a89, doc/runs/package_ground.txt). The vssd return matters as much: with the buffer's decoupling returned to the die ground, the tolerance halves to 0.05 nH.

## Operating conditions

| condition | value |
|---|---|
| supply, vdd and vddb | 1.08 to 1.32 V, in the package above |
| temperature | -40 to 85 C |
| reference current | 20 uA |
| source and load | 50 ohm; the source at 290 K for noise |
| coils, off the die | Lg 6.25 nH, Ls 0.6 nH, Ld 1.88 nH, each with Q = 10 at 2.44 GHz |
| trim | chosen at 27 C and 1.2 V, then held over supply and temperature |

The corners are the specification's: tt (1.2 V, 27 C), ss_hot and ss_cold (slow transistors and passives, 1.08 V, 85 and -40 C), ss_hot_bcs (slow transistors with fast passives, 1.08 V, 85 C), ff_cold (fast, 1.32 V, -40 C), and ff_hot_wcs and ff_cold_wcs (fast transistors with slow passives, at 1.08 V and 85 C, and at 1.32 V and -40 C).

## Results

The limit column is the specification's, and its rows are judged in the normal mode (en high, lg low). Every figure is the worst over the seven corners unless a corner is named, and every row is judged on transistors. The extracted column is run E5; the model column comes from the model bench of run E5, at the same die, corner and code as the transistors beside it.

| row | limit | extracted (E5) | at (E5) | model (E5) |
|---|---|---|---|---|
| S21, 2.40 to 2.48 GHz | at least 11 dB | 12.54 dB | ss_hot_bcs | 12.50 dB |
| S11, 2.40 to 2.48 GHz | at most -7 dB | -11.84 dB | ss_hot | |
| Rollett K, 0.1 to 20 GHz, all codes | above 1 | 2.66 | ss_hot_bcs | |
| \|delta\|, 0.1 to 20 GHz, all codes | below 1 | 0.986 | ff_cold_wcs | |
| noise figure, source at 290 K | at most 4.5 dB | 3.16 dB | ss_hot | 3.21 dB |
| noise figure at tt (stretch) | at most 3 dB | 2.40 dB, met | tt | 2.43 dB |
| IIP3 per tone, after trim | at least -10 dBm | -8.16 dBm | ss_cold | -7.67 dBm |
| IIP3 spread over the corners | at most 3 dB | 1.28 dB | | |
| IIP3 over 20 mismatch samples at tt and ff_hot_wcs | at least -10 dBm | -8.21 dBm | ff_hot_wcs, sample 1 | |
| IIP3 at tt (stretch) | at least -7 dBm | -7.48 dBm, missed | tt | -7.18 dBm |
| supply power, idle | at most 36 mW at tt | 35.13 mW | tt | |
| gain of a 2.44 GHz tone, transient | at least 11 dB | 12.54 dB | ss_hot_bcs | |
| M1 current 20 us after a supply ramp | at least 1 mA | 4.89 mA | ss_hot_bcs | |
| bias loop phase margin | at least 45 deg | 78.4 deg | ff_cold | |
| M1 overdrive drift, -40 and 85 C against 27 C (own row) | within 3 % | 1.69 % | ss_hot_bcs | |
| model IIP3 against the two-tone | within 2 dB | 0.48 dB | ss_cold | |

The model's IIP3 reads high at every corner, by 0.18 dB at ff_cold to 0.48 dB at ss_cold.

Run E5 is `signoff run signoff/lna.toml --release` on commit 26294fe, with the six drawn leaves simulated from their extraction (capacitance, fingers merged, `make extracted`), the mode circuits drawn, the package and the frozen coils. Its verdict was SIGNOFF PASS with the release bars, and it took 13.7 minutes on 8 cores. Its figures are those of run E4 (commit d6fd82c) except low-gain IIP3, whose two-tone now steps at 4 ps, 0.004 to 0.007 dB higher. The die drawn as one cell passes the kit's DRC, LVS, extraction and the LEF check on its own, with its start-up and stability rows (run D1). The specification's corner crossings (ss_cold_bcs, ss_hot_hv, ff_hot_bcs and the others) met every binding row on commit db779b2 (`make crossings`).

## Compression

The input 1 dB compression point of a single 2.44 GHz tone, on the die trimmed at each corner, in the normal mode (`make p1db`, commit 7d451e0, doc/runs/p1db.txt):

| corner | code | small-signal gain | P1dB | IIP3 (E5) | IIP3 - P1dB |
|---|---|---|---|---|---|
| tt | 4 | 15.05 dB | -17.21 dBm | -7.48 dBm | 9.73 dB |
| ss_hot | 3 | 13.81 dB | -17.43 dBm | -7.79 dBm | 9.63 dB |
| ss_cold | 3 | 14.52 dB | -17.88 dBm | -8.16 dBm | 9.72 dB |
| ss_hot_bcs | 7 | 12.58 dB | -16.52 dBm | -6.88 dBm | 9.64 dB |
| ff_cold | 6 | 16.26 dB | -17.17 dBm | -7.14 dBm | 10.03 dB |
| ff_hot_wcs | 2 | 14.13 dB | -17.64 dBm | -7.86 dBm | 9.78 dB |
| ff_cold_wcs | 2 | 16.54 dB | -17.76 dBm | -7.98 dBm | 9.78 dB |

P1dB sits 9.6 to 10.0 dB below IIP3, close to the 9.64 dB of a pure third-order curve. It was not run over mismatch samples.

## Modes

| mode | en | lg | what it does |
|---|---|---|---|
| normal | high | low | every row of the specification |
| low gain | high | high | about 10 dB less gain ahead of M3, for strong signals |
| off | low | either | bias stopped, I_REF still flowing, the trim code kept |

Each figure below is from run E5 at the code that the trim search picks in the normal mode, on transistors. The normal mode's S21 is the sparam bench's, and the low-gain figures are the lowgain bench's (S-parameters, noise) and the model bench's (two-tone IIP3 in low gain, tones at 2.43 and 2.45 GHz, -20 dBm each). The off current is both supply pins with en low, the iref pin's 20 uA apart, and the wake-up is the enable bench's, the later of the two wake-ups from en rising.

| corner | code | S21, normal | S21, low gain | step | NF, low gain | IIP3, low gain | S11, low gain | K, low gain | off current | wake-up |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 15.04 dB | 4.60 dB | 10.44 dB | 5.77 dB | -0.32 dBm | -15.06 dB | 3.02 | 0.34 uA | 0.62 us |
| ss_hot | 3 | 13.77 dB | 3.36 dB | 10.42 dB | 7.19 dB | -1.20 dBm | -11.59 dB | 3.10 | 1.17 uA | 1.02 us |
| ss_cold | 3 | 14.46 dB | 4.62 dB | 9.84 dB | 5.31 dB | -1.91 dBm | -12.74 dB | 3.08 | 0.004 uA | 0.69 us |
| ss_hot_bcs | 7 | 12.54 dB | 2.87 dB | 9.66 dB | 6.90 dB | -1.54 dBm | -12.98 dB | 3.10 | 1.18 uA | 0.69 us |
| ff_cold | 6 | 16.24 dB | 5.95 dB | 10.29 dB | 4.31 dB | 0.24 dBm | -15.84 dB | 2.91 | 0.19 uA | 0.55 us |
| ff_hot_wcs | 2 | 14.09 dB | 2.90 dB | 11.19 dB | 7.32 dB | -0.19 dBm | -11.97 dB | 3.08 | 15.3 uA | 1.08 us |
| ff_cold_wcs | 2 | 16.48 dB | 5.64 dB | 10.84 dB | 4.87 dB | 0.08 dBm | -15.03 dB | 3.00 | 0.19 uA | 0.73 us |
| limit (own) | | at least 11 dB (specification's) | | 9 to 12 dB | at most 10 dB | at least -3 dBm | at most -7 dB | above 1 | at most 2 uA at tt | at most 2 us |

In low gain S21 and NF fall outside the specification's rows, which hold in the normal mode only. |delta| in low gain is at most 0.985 (ff_cold). The model's IIP3 in low gain reads 0.29 to 1.27 dB above the two-tone, more than in the normal mode, because stage 1's block is taken from the same two-tone while stage 2 and the buffer keep their normal-mode blocks. Stage 1's own IIP3 in low gain is +0.38 dBm (ss_hot_bcs) to +5.67 dBm (ff_cold_wcs), referred to the source, and bounds what low gain can reach. The supply current with en low at the hot corners is leakage of M5, M1 and M3.

The switch costs the normal mode's S21 at most 0.16 dB against run E3 at any corner, and 0.015 dB at ss_hot_bcs, where S21 is lowest. The wake-up needs no new trim search, because the trim pins keep their code while en is low, and after 300 ns off it is 0.44 to 0.63 us. It is timed on M1's, M3's and M5's currents against the current error worth 0.5 dB of gain (5.96, 5.49 and 6.01 percent, from `make wakeup-calibration`, commit ca34e47). The RF wake-up at tt, a 2.44 GHz tone at -30 dBm with 2 ps steps, agrees: the gain is within 0.5 dB of its final 15.01 dB 0.54 us after en rises and 0.41 us after 300 ns off, and with en low the tone comes through at -49 dB (`make rf-wakeup`, commit d6fd82c, plotted below).

![wake-up](datasheet/wakeup.png)

Switching a mode moves DC levels through the coupling capacitors. Over lg high for 1 us and then en low for 1 us, the largest voltage between any two terminals of any MOS device is 1.50 V (M4's gate to the substrate at ff_cold, as C_C3 lifts the gate when en falls), under the kit's safe-operating bound of 1.6 V for sg13_lv devices (`make device-voltages`, commit c61a9ce, at ff_cold, ff_cold_wcs, ss_hot and ss_cold).

## S-parameter files

`make touchstone` writes one Touchstone file for each corner and mode, `build/touchstone/lna_top_<corner>_<mode>.s2p`, with mode high (normal gain) or low (low gain). Each file holds the bench's own AC sweep from 0.1 to 20 GHz at 100 points a decade, in real and imaginary parts referred to 50 ohm at both ports, at the code that the trim search picked at that corner, on the six extracted leaves in the package. The normal mode comes from the sparam bench and the low-gain mode from the lowgain bench, so the files carry exactly the networks that the S11, K and |delta| rows judge. The comment lines at the top give the corner (process, supply, temperature and the resistor and capacitor sections), the code, the mode, the reference impedance, the commit and the command. The files are built and not kept in the repository.

| corner | code | S21 at 2.44 GHz, normal gain | S21 at 2.44 GHz, low gain |
|---|---|---|---|
| tt | 4 | 15.03 dB | 4.71 dB |
| ss_hot | 3 | 13.79 dB | 3.49 dB |
| ss_cold | 3 | 14.51 dB | 4.76 dB |
| ss_hot_bcs | 7 | 12.56 dB | 2.96 dB |
| ff_cold | 6 | 16.24 dB | 6.04 dB |
| ff_hot_wcs | 2 | 14.11 dB | 3.04 dB |
| ff_cold_wcs | 2 | 16.52 dB | 5.78 dB |

These figures are read back from the files of `make touchstone` on commit 1dc7850. 2.44 GHz falls between two points of the sweep (2.399 and 2.455 GHz), and S21 there is interpolated linearly in its real and imaginary parts, which reads 0.01 to 0.03 dB below the benches' own 2.40 to 2.48 GHz sweep at 2.44 GHz. S21 and S11 of both modes are plotted below.

![S-parameters in both modes](datasheet/sparameters_modes.png)

## Power-down

With no current into iref the start-up cell holds the loop's PMOS off, and the amplifier stays off after a supply ramp, as it does with en low. The startup bench of run E5 ramps the supply a second time with iref at 0 A and reads the currents 20 us later.

| corner | M1 current | supply current, both pins |
|---|---|---|
| tt | 0.02 uA | 1.5 uA |
| ss_cold | 0.0001 uA | 0.8 uA |
| ss_hot | 0.05 uA | 1.9 uA |
| ss_hot_bcs | 0.06 uA | 1.8 uA |
| ff_cold | 0.007 uA | 1.3 uA |
| ff_hot_wcs | 3.4 uA | 15.7 uA |
| ff_cold_wcs | 0.005 uA | 1.4 uA |

The largest figure, at ff_hot_wcs, is leakage. No row of the specification covers the power-down state; the enable's off current is a row of the project's own.

## Trim

The trim current is I_T = I_REF (0.70 + 0.0857 code), set by the pins t2 t1 t0. It runs once per die at 27 C and 1.2 V. For each code it measures the gain at 2.44 GHz from the 50 ohm source into the 50 ohm load, and takes the code whose gain is nearest 15.16 dB (the typical die at code 4), the lower code on a tie, among the codes up to the gain's peak. Past the peak, o2 runs out of room and the gain falls back, so those codes are never used. The code is then held over supply and temperature.

| corner | code (E5) | the model's own pick | S21 at that code |
|---|---|---|---|
| tt | 4 | 4 | 15.04 dB |
| ss_hot | 3 | 3 | 13.77 dB |
| ss_cold | 3 | 3 | 14.46 dB |
| ss_hot_bcs | 7, at the end of the range | 7 | 12.54 dB |
| ff_cold | 6 | 6 | 16.24 dB |
| ff_hot_wcs | 2 | 2 | 14.09 dB |
| ff_cold_wcs | 2 | 2 | 16.48 dB |

The model's own trim search, run on the block figures alone, picks the same code at every corner. At ss_hot_bcs the target is out of reach and that corner takes code 7.

IIP3 against code is plotted below from `make model-codes` on commit 13916c5, the final circuit on the six extracted leaves in the package, 56 runs of the model bench (every code of the die trimmed at each corner). One code above the trimmed one, IIP3 fell 0.94 to 1.94 dB while S21 rose 0.95 to 1.65 dB, so the trim holds IIP3 by holding the gain. The model is within 0.48 dB of the two-tone at the trimmed codes and up to 1.76 dB off at codes far from them (ff_cold_wcs, code 7). Two runs failed the two-tone's own spectral check, which refuses a neighbouring bin less than 20 dB below an IM3 product (ff_cold at code 0 and ff_hot_wcs at code 7), and are left out of the plot. Over temperature at tt, with the code held, the two-tone IIP3 stayed between -8.04 and -7.57 dBm from -40 to 85 C on commit ffdeffd, before the package ground (`make model-temperature`, doc/runs/model_iip3_by_temperature.txt).

## Output match

No row of the specification covers S22. At tt, code 4, S22 is -2.15 dB at 2.44 GHz on the six extracted leaves (`make datasheet-plots`, commit fd410b8): the follower's low output resistance in series with the 6 pF output coupling. The gain into 50 ohm does not depend on it, but a filter or mixer behind this stage that expects a 50 ohm source will see that impedance instead.

## Die

The amplifier is delivered as one drawn cell, lna_die: the core, the output buffer and the buffer's decoupling, 438.2 by 419.1 um (183,650 um2 of bounding box). The coils and the pads are outside it. Run D1 (`signoff run signoff/lna_die.toml --release`, commit 99d6be1) passed the kit's DRC, LVS (151 devices, 14 ports), extraction and signoff's check of the LEF abstract, and on the extracted die with its coils in the package the start-up row gave at least 6.12 mA (ff_hot) and K at least 2.61 over every code (ff_hot).

| cell | size | area of bounding box | run |
|---|---|---|---|
| lna_die | 438.2 by 419.1 um | 183,650 um2 | D1 |
| lna_core, inside the die | 226 by 419 um | 94,717 um2 | `signoff run signoff/lna_core.toml`, commit 338b96b |
| lna_buffer, inside the die | 130.5 by 91.5 um | 11,946 um2 | B1 (`signoff run signoff/lna_buffer.toml`, commit bf52a89) |
| lna_decap_buffer, inside the die | 6 by 6 MIM units with R_D | 40,093 um2 | B1 |

Every pin is a 1 um deep piece of metal on the die's edge, labelled as a port. Coordinates are the pin's centre in the die's frame, whose lower left corner is at (-26, -6) um.

| pin | edge | layer | x, y (um) |
|---|---|---|---|
| g1 | left | TopMetal1 | -25.5, 145 |
| s1 | left | Metal5 | -25.5, 119.5 |
| en | lower | Metal5 | -5.7, -5.5 |
| d1 | lower | TopMetal2 | 89, -5.5 |
| iref | lower | Metal5 | 105.6, -5.5 |
| t2 | lower | Metal5 | 116.235, -5.5 |
| t1 | lower | Metal5 | 120.745, -5.5 |
| t0 | lower | Metal5 | 124.5, -5.5 |
| vss | lower | Metal5 | 184.5, -5.5 |
| vdd | lower | Metal5 | 192.5, -5.5 |
| vddb | lower | TopMetal1 | 210, -5.5 |
| vss | lower | Metal3 | 265, -5.5 |
| vss | lower | Metal3 | 360, -5.5 |
| rfout | right | Metal5 | 411.7, 164.5 |
| vssd | right | Metal3 | 411.7, 188 |
| lg | top | Metal4 | 201.75, 412.6 |

vss is one net inside the die, joined in metal, with three pins. vssd is the buffer decoupling's return, which taps no substrate and meets vss only in the package. The LEF abstract (`make lef`) gives each pin on its own metal and covers the rest of every layer with an obstruction, so nothing may be routed over the die.

![lna_die](lna_die_layout.png)

## Plots

S-parameters and noise figure at tt, code 4, on the six extracted leaves (`make datasheet-plots`, commit fd410b8):

![S-parameters](datasheet/sparameters.png)

![noise figure](datasheet/noise_figure.png)

Two-tone IIP3 at every code of the die trimmed at each corner, with the model dashed, on the extracted leaves of commit 13916c5 (`make model-codes`):

![IIP3 against code](datasheet/iip3_codes.png)

S21 and S11 in both modes at every corner, from the Touchstone files, are plotted in the section S-parameter files above.

The die's layout is drawn in the section Die above, from the GDS by `make layout-png`.

## Model

`lna/model.py` cascades the three stages from block benches run at the same corner and code on the extracted leaves: stage 1 driven from 50 ohm through Lg, stage 2 from the tank and the buffer from o2, each loaded by the next stage. IIP3 follows the Soorapanth and Lee paper, section III, equation (12), and noise follows Friis with available gains. Its IIP3 is held to within 2 dB of the two-tone by the row model_iip3, and it is used for the runs that are too long for CI: IIP3 against code at every corner, IIP3 against temperature, and the gain split (doc/runs/gain_split.txt). The split sits at the model's optimum of IIP3 minus NF, 0.22 dB from the best.
