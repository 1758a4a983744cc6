# louver-front LNA datasheet

louver-front is a 2.44 GHz low-noise amplifier for an IHP SG13G2 receiver, built from sg13_lv MOS on one 1.2 V supply. A cascode first stage with inductive source degeneration is matched to 50 ohm, a resistively loaded common-source stage adds gain, and a source follower drives a 50 ohm load. Both gain stages are biased at a constant overdrive by a replica loop, and a 3-bit trim, chosen once per die at 27 C and 1.2 V, corrects the resistor and replica spread, so that the input IP3 holds at every corner. The two gain stages, the bias, its start-up and the core's decoupling are drawn as one core of 224 by 418 um. The buffer and the three coils are outside it.

| main figure | typical (tt) | worst over the corners | limit |
|---|---|---|---|
| IIP3 per tone, after trim | -8.00 dBm | -8.65 dBm (ss_cold) | at least -10 dBm |
| S21, 2.40 to 2.48 GHz | 15.56 dB | 13.09 dB (ss_hot_bcs) | at least 11 dB |
| noise figure, 2.40 to 2.48 GHz | 2.34 dB | 3.02 dB (ss_hot) | at most 4.5 dB |
| supply power, both pins | 35.11 mW | | at most 36 mW at tt |

These are transistor figures on the extracted leaves, with the buffer from its schematic, from run E2 below.

## Ports

| port | direction | level | function |
|---|---|---|---|
| rfin | in | AC, 0 V DC | 50 ohm input, through Lg |
| rfout | out | AC, 0 V DC | 50 ohm output, AC coupled |
| iref | in | 20 uA into the pin, which sits near 0.41 V | reference current; 0 A powers the amplifier down |
| t0, t1, t2 | in | 0 or VDD, through 1 kohm | trim code, t2 the MSB |
| vdd | supply | 1.08 to 1.32 V | core: stage 1 tank, stage 2 load, bias |
| vddb | supply | the same supply as vdd, on its own bond wire | buffer drain and gate feed |
| vss | ground | | |

## Operating conditions

| condition | value |
|---|---|
| supply, vdd and vddb | 1.08 to 1.32 V, each pin behind a bond wire of 1 nH and 0.3 ohm; ground ideal (several down-bonds and an exposed paddle) |
| temperature | -40 to 85 C |
| reference current | 20 uA |
| source and load | 50 ohm; the source at 290 K for noise |
| coils, off the core | Lg 7.8 nH, Ls 0.6 nH, Ld 1.95 nH, each with Q = 10 at 2.44 GHz |
| trim | chosen at 27 C and 1.2 V, then held over supply and temperature |

The corners are the specification's: tt (1.2 V, 27 C), ss_hot and ss_cold (slow transistors and passives, 1.08 V, 85 and -40 C), ss_hot_bcs (slow transistors with fast passives, 1.08 V, 85 C), ff_cold (fast, 1.32 V, -40 C), and ff_hot_wcs and ff_cold_wcs (fast transistors with slow passives, at 1.08 V and 85 C, and at 1.32 V and -40 C).

## Results

The limit column is the specification's. Every figure is the worst over the seven corners unless a corner is named, and every row is judged on transistors. The schematic column is run S1 and the extracted column run E2; the model column comes from the model bench of run E2, at the same die, corner and code as the transistors beside it.

| row | limit | schematic (S1) | extracted (E2) | at (E2) | model (E2) |
|---|---|---|---|---|---|
| S21, 2.40 to 2.48 GHz | at least 11 dB | 12.43 dB | 13.09 dB | ss_hot_bcs | 13.08 dB |
| S11, 2.40 to 2.48 GHz | at most -7 dB | -12.49 dB | -14.32 dB | ff_cold | |
| Rollett K, 0.1 to 20 GHz, all codes | above 1 | 161 | 162.9 | ff_cold | |
| \|delta\|, 0.1 to 20 GHz, all codes | below 1 | 0.985 | 0.986 | ff_cold_wcs | |
| noise figure, source at 290 K | at most 4.5 dB | 3.10 dB | 3.02 dB | ss_hot | 3.03 dB |
| noise figure at tt (stretch) | at most 3 dB | 2.28 dB | 2.34 dB, met | tt | 2.35 dB |
| IIP3 per tone, after trim | at least -10 dBm | -8.36 dBm (tt) | -8.65 dBm | ss_cold | -8.22 dBm |
| IIP3 spread over the corners | at most 3 dB | 1.66 dB | 1.36 dB | | |
| IIP3 over 20 mismatch samples at tt and ff_hot_wcs | at least -10 dBm | -8.54 dBm | -8.67 dBm | ff_hot_wcs, sample 3 | |
| IIP3 at tt (stretch) | at least -7 dBm | -8.36 dBm | -8.00 dBm, missed | tt | -7.74 dBm |
| supply power, idle | at most 36 mW at tt | 33.64 mW | 35.11 mW | tt | |
| gain of a 2.44 GHz tone, transient | at least 11 dB | 12.45 dB | 13.10 dB | ss_hot_bcs | |
| M1 current 20 us after a supply ramp | at least 1 mA | 4.63 mA | 4.89 mA | ss_hot_bcs | |
| bias loop phase margin | at least 45 deg | 78.3 deg | 78.4 deg | ff_cold | |
| M1 overdrive drift, -40 and 85 C against 27 C (own row) | within 3 % | 1.27 % | 1.69 % | ss_hot_bcs | |
| model IIP3 against the two-tone | within 2 dB | 0.51 dB | 0.44 dB | ss_cold | |

The model's IIP3 is within 0.44 dB of the two-tone at every corner, and it reads high everywhere, by 0.09 dB at ff_cold to 0.44 dB at ss_cold.

Run E2 is `signoff run signoff/lna.toml` on commit 31c51e4, with the five drawn leaves simulated from their extraction (capacitance, fingers merged, `make extracted`), the buffer from its schematic, the package and the frozen coils. Its verdict was SIGNOFF PASS, and it took 14 minutes on 8 cores. Run S1 is `signoff sim signoff/lna.toml sparam noise tran twotone power startup loop vod model --schematic` on commit a9aeae7, every leaf from its schematic with its estimated wire loads. The drawn core passes the kit's DRC and LVS on its own (`signoff run signoff/lna_core.toml`).

## Power-down

With no current into iref the start-up cell holds the loop's PMOS off, and the amplifier stays off after a supply ramp. The startup bench of run E2 ramps the supply a second time with iref at 0 A and reads the currents 20 us later.

| corner | M1 current | supply current, both pins |
|---|---|---|
| tt | 0.02 uA | 1.5 uA |
| ss_cold | 0.0001 uA | 0.8 uA |
| ss_hot | 0.04 uA | 1.9 uA |
| ff_cold | 0.007 uA | 1.3 uA |
| ff_hot_wcs | 3.4 uA | 15.7 uA |

The largest figure, at ff_hot_wcs, is leakage. No row of the specification covers the power-down state.

## Trim

The trim current is I_T = I_REF (0.70 + 0.0857 code), set by the pins t2 t1 t0. It runs once per die at 27 C and 1.2 V. For each code it measures the gain at 2.44 GHz from the 50 ohm source into the 50 ohm load, and takes the code whose gain is nearest 15.58 dB (the typical die at code 4), the lower code on a tie, among the codes up to the gain's peak. Past the peak, o2 runs out of room and the gain falls back, so those codes are never used. The code is then held over supply and temperature.

| corner | code (E2) | the model's own pick | S21 at that code |
|---|---|---|---|
| tt | 4 | 4 | 15.56 dB |
| ss_hot | 3 | 3 | 14.42 dB |
| ss_cold | 3 | 3 | 14.99 dB |
| ss_hot_bcs | 7, at the end of the range | 7 | 13.09 dB |
| ff_cold | 6 | 6 | 16.60 dB |
| ff_hot_wcs | 2 | 2 | 14.67 dB |
| ff_cold_wcs | 2 | 2 | 16.91 dB |

The model's own trim search, run on the block figures alone, picks the same code at every corner. At ss_hot_bcs the target is out of reach and that corner takes code 7.

IIP3 against code is plotted below from `make model-codes` (commit 7505fd4, extracted leaves). One code above the trimmed one, IIP3 falls 1.0 to 2.0 dB while S21 rises 0.9 to 1.6 dB, so the trim holds IIP3 by holding the gain. Over temperature at tt, with the code held, the two-tone IIP3 stays between -8.04 and -7.57 dBm from -40 to 85 C, and the model follows it within 0.44 dB (`make model-temperature`, commit ffdeffd, doc/runs/model_iip3_by_temperature.txt).

## Output match

No row of the specification covers S22. At tt, code 4, S22 is -2.49 dB at 2.44 GHz on the extracted leaves (`make datasheet-plots`, commit a9aeae7). In impedance that is 7.4 - j10.3 ohm: the follower's low output resistance in series with the 6 pF output coupling. The gain into 50 ohm does not depend on it, but a filter or mixer behind this stage that expects a 50 ohm source will see that impedance instead.

## Plots

S-parameters and noise figure at tt, code 4, on the extracted leaves (`make datasheet-plots`, commit a9aeae7):

![S-parameters](datasheet/sparameters.png)

![noise figure](datasheet/noise_figure.png)

Two-tone IIP3 at every code of the die trimmed at each corner, with the model dashed, on the extracted leaves (`make model-codes`, commit 7505fd4):

![IIP3 against code](datasheet/iip3_codes.png)

The drawn core (`make layout-png`, the layout of run C1):

![lna_core](lna_core_layout.png)

## Model

`lna/model.py` cascades the three stages from block benches run at the same corner and code on the extracted leaves: stage 1 driven from 50 ohm through Lg, stage 2 from the tank and the buffer from o2, each loaded by the next stage. IIP3 follows the Soorapanth and Lee paper, section III, equation (12), and noise follows Friis with available gains. Its IIP3 is held to within 2 dB of the two-tone by the row model_iip3, and it is used for the runs that are too long for CI: IIP3 against code at every corner, IIP3 against temperature, and the gain split (doc/runs/gain_split.txt). The split sits at the model's optimum of IIP3 minus NF, 0.22 dB from the best.
