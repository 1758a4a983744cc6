# louver-front: 2.44 GHz LNA on IHP SG13G2

louver-front is a two-stage CMOS low-noise amplifier for a 2.4 GHz receiver on IHP SG13G2, built from sg13_lv MOS on one 1.2 V supply. A cascode first stage with inductive source degeneration is matched to 50 ohm, a resistively loaded common-source stage adds gain, and a source follower drives a 50 ohm load. Both gain stages are biased at constant overdrive by a replica loop, and a 3-bit trim on pins, chosen once per die at 27 C and 1.2 V, corrects the resistor and replica spread, so that the input IP3 holds at every corner. Its sign-off is the `signoff` command installed on the machine, and only its verdict SIGNOFF PASS is signed off.

```
                          package: 1 nH + 0.3 ohm on each supply pin, ground ideal
 board 1.2 V ---bond--- vdd (core)                        board 1.2 V ---bond--- vddb (buffer)
             Lg                                                      rfout
 rfin ---/\/\/\--- g1 --+-- lna_stage1 --- d1 --- lna_stage2 --- o2 --- lna_buffer ---> 50 ohm
                        |    M1 / M2        |      M3, R_L2             M4 / M5
                       Ls                  Ld                             |
                        |                   |                             | vbn
                       vss                 vdd                            |
                 va ---------------- lna_bias ----------------------------+
                         vg2 -------  replica loop, OTA, trim DAC  <--- iref, t2 t1 t0
                                          |
                                     lna_startup        lna_decap on vdd and on vddb
```

## Results

Only the sign-off command's last line counts: **only SIGNOFF PASS is signed off**. The figures below are worst over the seven corners. The extracted column is run E2, in which stage 1, stage 2, the bias, the start-up and the decoupling are simulated from Magic's extraction of their layouts (capacitance only, fingers merged), the buffer from its schematic, with the package and the coils re-tuned after extraction. The schematic column is run S1, every leaf from its schematic with estimated wire loads. The model column is the cascade model of the same die, corner and code (the model bench of run E2). The datasheet is `doc/datasheet.md`.

| row | limit | schematic, worst (S1) | extracted, worst (E2) | at (E2) | extracted, tt (E2) | model, worst (E2) |
|---|---|---|---|---|---|---|
| S21, 2.40 to 2.48 GHz | at least 11 dB | 12.43 dB | 13.09 dB | ss_hot_bcs | 15.56 dB | 13.08 dB |
| S11, 2.40 to 2.48 GHz | at most -7 dB | -12.49 dB | -14.32 dB | ff_cold | -25.36 dB | |
| Rollett K, 0.1 to 20 GHz, all eight codes | above 1 | 161 | 163 | ff_cold | 180 | |
| \|delta\|, 0.1 to 20 GHz, all eight codes | below 1 | 0.985 | 0.986 | ff_cold_wcs | 0.984 | |
| noise figure, .noise, source at 290 K | at most 4.5 dB (stretch 3 dB at tt) | 3.10 dB | 3.02 dB | ss_hot | 2.34 dB | 3.03 dB |
| IIP3 per tone after trim | at least -10 dBm (stretch -7 dBm at tt) | -8.36 dBm (tt) | -8.65 dBm | ss_cold | -8.00 dBm, stretch missed | -8.22 dBm |
| IIP3 spread across corners | at most 3 dB | 1.66 dB | 1.36 dB | | | |
| IIP3 over 20 mismatch samples, each trimmed, at tt and ff_hot_wcs | at least -10 dBm | -8.54 dBm | -8.67 dBm | ff_hot_wcs sample 3 | | |
| supply power, idle, both pins | at most 36 mW at tt | 33.64 mW | | | 35.11 mW | |
| gain of a 2.44 GHz tone, transient, own bias | at least 11 dB | 12.45 dB | 13.10 dB | ss_hot_bcs | 15.53 dB | |
| M1 current 20 us after a supply ramp from 0 | at least 1 mA | 4.63 mA | 4.89 mA | ss_hot_bcs | 7.76 mA | |
| bias loop phase margin, double injection, codes 0, 7 and trimmed | at least 45 deg | 78.3 deg | 78.4 deg | ff_cold | 80.7 deg | |
| M1 overdrive V_GS - V_th at -40 and 85 C against 27 C (own row) | within 3 % | 1.27 % | 1.69 % | ss_hot_bcs | 0.98 % | |
| model IIP3 against the two-tone, same die and code | within 2 dB | 0.51 dB | 0.44 dB | ss_cold | 0.26 dB | |

Run E2 is `signoff run signoff/lna.toml` on commit 31c51e4, with the leaves built by `make extracted`. Its verdict was SIGNOFF PASS, with the stretch row iip3_typical printed as missed, and it took 14 minutes on 8 cores. Its planted fault, the follower's sink M5 drawn at L = 0.13 um, was caught by the iip3 row (-13.26 dBm at ss_cold, 6 of 7 corners below -10 dBm). Run S1 is `signoff sim signoff/lna.toml sparam noise tran twotone power startup loop vod model --schematic` on commit a9aeae7. signoff labels the amplifier's rows "on the schematic" because the buffer is a schematic; its inputs list the merged extractions, and its only note on views says that lna_buffer was simulated from its SPICE netlist. On the schematic the typical die trims to code 5, because the trim target was frozen on the extracted leaves, so the schematic's tt figures are those of code 5. The trim picked codes 4, 3, 3, 7, 6, 2 and 2 at tt, ss_hot, ss_cold, ss_hot_bcs, ff_cold, ff_hot_wcs and ff_cold_wcs on the extracted leaves, and the model's own trim search picked the same codes from the block figures. One twotone run at tt takes 42 s on the schematic, 353 s with every finger a device, as Magic extracts them, and 69 s on the merged extraction (`make finger-split`, commit b0d8fcb). The model bench takes about 3 minutes a corner.

The drawn core alone (`signoff run signoff/lna_core.toml`, run C1 on commit ce52238) passes the kit's DRC, LVS against the leaves' schematics, and extraction. Its start-up row holds at its three corners with the core's coils and bond wire (7.76 mA at tt, 7.41 mA at ss_cold, 6.11 mA at ff_hot), and both planted faults are caught: a via left out of stage 2 fails LVS, and the start-up pull-up drawn at L = 1 um in the schematic and the layout alike leaves the core unbiased. Its verdict is SIGNOFF OPEN, because signoff refuses the figures of the project's own layout-rule bench (listed in `signoff/pending` with the check that stands in).

CI (`.ci/run`) was run in a clean clone of commit 94d0600 with an empty HOME, on 8 cores: it exited 0 in 10 min 41 s. `make test` passed 171 tests, `signoff run signoff/lna.toml` gave SIGNOFF PASS with the same figures as run E2 (the stretch row iip3_typical printed missed at -8.00 dBm, the planted buffer fault caught), and `signoff run signoff/lna_core.toml` gave SIGNOFF OPEN with only the rows in `signoff/pending` failing, the layout-rule rows that signoff refuses. The clone had no ../shared/lock beside it, so signoff printed its lock check as not applicable there. The commit after it changes only this README, to name this run.

Runs outside CI, each recorded in `doc/runs/` with its command and commit:

| make target | record | what it shows |
|---|---|---|
| model-codes | model_iip3_by_code.txt | two-tone and model IIP3 at every code of the die trimmed at each corner (commit 7505fd4); the model is within 0.44 dB at the trimmed codes and up to 3.2 dB off at codes far from them |
| model-temperature | model_iip3_by_temperature.txt | IIP3 at tt from -40 to 85 C with the code held: -8.04 to -7.57 dBm on transistors, the model within 0.44 dB (commit ffdeffd) |
| gain-split | gain_split.txt | the split of gain between stage 1 and stage 2 on the model, and transistor runs at its optimum and 2.5 dB either side (commit ffdeffd, see the Model section) |
| model-fault | model_fault.txt | the model and the two-tone with and without the planted buffer fault (commit ffdeffd) |
| datasheet-plots | datasheet_plots.txt | the datasheet's plots and S22 (commit a9aeae7) |
| coil-retune | coil_retune.txt | Lg and Ld re-tuned once on the extracted leaves |
| finger-split | finger_split_twotone.txt | twotone run time on schematic, finger-split and merged netlists |
| crossings | crossings.txt | the sparam, noise, twotone, startup, loop, vod and model benches at the specification's corner crossings ss_cold, ss_cold_bcs, ss_hot_bcs, ss_hot_hv, ff_hot_bcs and ff_hot_wcs on the extracted leaves (commit 19db63d): every binding row met, the model within 0.44 dB of the two-tone (0.44 dB at ss_cold), the stretch row iip3_typical printed missed at each of them (-8.65 dBm at ss_cold, -7.29 dBm at ss_hot_bcs) |
| s21-mismatch | s21_mismatch_ss_hot_bcs.txt | S21 over 20 mismatch samples at ss_hot_bcs on the extracted leaves (commit e01ad1e): 12.45 to 13.84 dB, sigma 0.35 dB, against at least 11 dB |
| package-cases | package_no_decoupling.txt | the package without on-chip decoupling at tt on the extracted leaves (commit e01ad1e): K = 180 as built, 2.82 with both decoupling cells left out, -1.80 with them left out and the buffer on the core's supply pin |
| follower-room | follower_room.txt | IM3 against input power at ss_cold on the extracted leaves (commit 16c493f): IM3 rises from -75.97 to -57.77 dBm as the input rises 6 dB (3.03 dB/dB), so IIP3 holds at -8.49 and -8.65 dBm and the follower is not clipping |

The schematic redraw was checked once against the generated netlists it replaced (`doc/runs/schematic_redraw.txt`, every device identical).

## Getting started

The project needs ngspice 45, xschem, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the sign-off command installed on the machine. signoff is not part of this project. Its last line is its verdict, and only SIGNOFF PASS is signed off.

```
make typical    # Python packages, netlists, layout, extraction, every bench once at tt (signoff sim)
make test       # Python packages, netlists from xschem, the layout, then the pytest tests
```

`make layout` draws the core with Magic into `build/gds/`, and `make extracted` extracts each drawn leaf (`signoff extract layout/leaves.toml CELL`) and merges its fingers into `build/merged/`, the netlists that `signoff/lna.toml` simulates. `make signoff` runs both configurations: `signoff/lna.toml`, every row at every corner with the 20 mismatch samples at tt and ff_hot_wcs, the model bench and the planted buffer fault, in about 14 minutes on 8 cores (run E2), and `signoff/lna_core.toml`, the drawn core's DRC, LVS, extraction, start-up and planted faults, in under a minute. `.ci/run` installs what it needs, builds the netlists, the layout and the extractions, runs `make test` and the sign-off of every configuration in `signoff/`, and prints `signoff/pending`, the list of what is still open.

## Blocks

| cell | view | function |
|---|---|---|
| lna_stage1 | xschem, drawn | M1 (30 fingers of 5 um, L = 0.13 um) with Ls degeneration, M2 cascode, tank C_T and R_P (27.5 ohm rsil in series with 27.5 ohm rppd) with Ld, input DC block, gate feed and bias filter, Cex |
| lna_stage2 | xschem, drawn | M3 (24 fingers of M1's finger, at M1's overdrive), load R_L2 (58 ohm rppd), coupling and gate feed |
| lna_buffer | xschem, schematic only | M4 follower (104 fingers, L = 0.13 um), M5 sink (104 fingers, L = 0.26 um, 52 times the bias diode), 6 pF output coupling |
| lna_bias | xschem, drawn | replicas M_A (2 fingers) and M_B (8 fingers), R_OD of rppd and rsil, two-stage OTA, trim DAC turned round by a PMOS mirror, VG2 replica M_C, VBN diode |
| lna_startup | xschem, drawn | pulls the OTA output down while V_A is low, with a current copied from I_REF; holds the loop off without I_REF |
| lna_decap | xschem, drawn | supply decoupling: 36 cap_cmim units of 30 by 30 um (49 pF) behind R_D, about 2 ohm of rsil |
| lna_core | SPICE, drawn | stage 1, stage 2, bias, start-up and one lna_decap on vdd |
| lna_top | SPICE | core, buffer on its own pin vddb with its own lna_decap, and the three coils (Lg 7.8 nH, Ls 0.6 nH, Ld 1.95 nH, re-tuned after extraction) |
| coil | SPICE | L in series with 2 pi 2.44 GHz L / 10, so Q = 10 at 2.44 GHz |
| package | SPICE | lna_top behind a bond wire of 1 nH and 0.3 ohm on vdd and on vddb; every bench places the amplifier in it |

The loads are where the design departs most from a textbook LNA. IIP3 is set at the output, so it follows the gain ahead of o2, and an all-rsil load (+3100 ppm/K, 14 percent process spread) made the gain, and with it IIP3, swing by 7 dB over the corners. R_L2 is rppd, which hardly moves with temperature, and R_P is half rsil and half rppd, so its rise with temperature roughly offsets the fall of gm at constant overdrive instead of overshooting it. The notes in `doc/notes/` keep each design failure met on the way, with its cause and fix.

Every leaf schematic is drawn by hand in xschem with wires, in the order the circuit reads, and every device carries a short text with the reason for its size. They replaced schematics that scripts had typed out as labelled grids, and their netlists are the same device by device (`doc/runs/schematic_redraw.txt`). The drawn leaves carry no wire-load estimates; their wiring comes from the extraction. The buffer, which has no layout, keeps a 30 fF estimate on the follower's source.

## Layout

The core is drawn by Magic scripts in `layout/`: one file a leaf, each placing the kit's device generators and drawing its own wires, and `layout/lna_core_straps.tcl`, which places the leaves and draws the straps between them. `layout/lna_core.tcl` runs both steps. The leaves are read back from their own GDS when the core is assembled, because Magic drops layers from poly resistors when it writes them again lower in a hierarchy.

![lna_core](doc/lna_core_layout.png)

The core is 224 by 418 um (93,500 um2 of bounding box, run C1), and the MIM capacitors take most of it: the decoupling array on top, stage 1 (left) and stage 2 (right) above the bias, and the start-up turned upright along the left edge. Two Metal5 buses on the right carry vdd and vss. o2 and vbn leave on the right edge towards the buffer, g1 and s1 on the left, and iref and the trim pins on the lower edge. The picture is written from the GDS by `make layout-png`.

| port of lna_core | layer | edge |
|---|---|---|
| g1 | TopMetal1 | left, stage 1 |
| s1 | Metal5 | left, stage 1 |
| d1 | Metal5 | between stage 1 and stage 2 |
| o2 | Metal4 | right |
| vbn | Metal3 | right |
| iref, t0, t1, t2 | Metal5 | lower |
| vdd, vss | Metal5 | lower end of the buses |

Matching follows the leaves: the replicas M_A and M_B are one common-centroid row of single fingers of M1's size and orientation, with a dummy at each end, at the top left of the bias, below M1's left end and about 12 um from it, with the bias's vss rail and the va and vg2 straps in between; the DAC legs, M_REF, M_T and M_K are one array of the 0.6 by 8 um unit with dummy units at every row end; the loop PMOS are one interdigitated row; and the OTA pair sits side by side. The project's own layout rules (LU.b, and the specification's wide-metal spacing) are measured by `layout/rules.py`: on the core the farthest N+ from a substrate tie is 6.2 um and no wide line has a neighbour too close (`tests/test_rules.py`, which also plants one fault for each rule in a copy of the core). Current-carrying lines were drawn to at most 1 mA per um of Metal1 to Metal5, under the 1 mA/um (Metal1) and 2 mA/um (Metal2 to Metal5) that the kit's technology LEF gives; the kit files on this machine give no current limit for rppd, so R_L2 and R_P2 (0.7 and 0.77 mA per um of width) are not checked against one.

## Supply and package

Every bench feeds the amplifier from a board supply through `spice/package.spice`: a bond wire of 1 nH in series with 0.3 ohm on each of the two supply pins. The ground is taken as ideal, standing for several down-bonds and an exposed paddle. The buffer has its own supply pin, vddb, so its drain current does not flow through the core's bond wire, and each pin holds an lna_decap on the die. R_D damps the resonance of the bond wire with the 49 pF. It sits near 2 ohm, where K peaks, and a larger R_D costs S21 because the RF return current flows through it. With one supply pin and no decoupling the amplifier is unstable (K = -1.80 at tt on the extracted leaves, `make package-cases`, commit e01ad1e, `doc/runs/package_no_decoupling.txt`). The package costs about 0.2 dB of S21 against an ideal supply.

## Ports of lna_top

| port | direction | level | meaning |
|---|---|---|---|
| rfin | in | AC, 0 V DC | 50 ohm input, through Lg |
| rfout | out | AC, 0 V DC | 50 ohm output, AC coupled |
| iref | in | 20 uA into the pin, which sits near 0.41 V | reference current; 0 A powers the amplifier down |
| t0, t1, t2 | in | 0 or VDD | trim code, t2 the MSB; I_T = I_REF (0.70 + 0.0857 code) |
| vdd | supply | 1.08 to 1.32 V | core: stage 1 tank, stage 2 load, bias |
| vddb | supply | the same supply as vdd, on its own bond wire | buffer drain and gate feed |
| vss | ground | | |

## Trim

The code is chosen on the die that is then measured. The command benches (`benches/rfbench.py`) first run the search of `lna/search.py` at 27 C and 1.2 V. For each code it takes the amplifier's gain from the 50 ohm source to the 50 ohm load at 2.44 GHz, and it also sweeps the bench's reference current by 30 percent around 20 uA, which moves V_A and M1's gate, so that a polynomial fit of M1's current against V_A gives c1, c3 and gm/I_D. The code whose gain is nearest the frozen target (15.58 dB, the typical die at code 4 on the extracted leaves, from `make trim-target`) is taken, the lower one on a tie, among the codes up to the gain's peak. The bench prints it with its residual in dB and a flag at either end of the range.

We trim by gain because IIP3 is set at the output. At one corner, IIP3 plus gain changes little from die to die (0.7 dB over the ff_hot_wcs samples), so a die with more gain has less IIP3, and the gain moves with the load resistors and with the copies of the bias in stage 2 and the follower, which M1's gm/I_D never sees (`doc/notes/rf-iip3-mismatch-hot-wcs.md`). The replica loop still holds M1's overdrive over supply and temperature with the code held. Codes past the gain's peak are left out because there o2 runs out of room and the gain falls back. M1's gm/I_D and the predicted stage 1 IIP3 (from c1, c3 and the measured match gain) are printed as checks. At ss_hot_bcs the target is out of reach, so that corner takes code 7 and is flagged. The measurement then repeats the search's operating point for the chosen code and stops unless V_A and M1's current agree to 0.1 mV and 0.1 percent, and only then moves to the corner's own supply and temperature.

## Model

`lna/model.py` cascades stage 1 (from the source EMF to d1), stage 2 (d1 to o2) and the buffer (o2 to rfout). Each stage has its voltage gain, its IIP3 as a tone amplitude at its own input, and its own noise referred to its input, all taken by the model bench (`benches/rfbench.py model`) from block benches at the same corner and code on the extracted leaves, in the package. Stage 1 is driven from 50 ohm through Lg, and stage 2 and the buffer by tone currents into d1 and o2, so each sees the impedance that feeds it in the amplifier and is loaded by the next stage. IIP3 follows the Soorapanth and Lee paper, section III, equation (12), noise follows Friis with available gains, and S21 is twice the product of the gains. The bench prints the model beside the two-tone, `.noise` and AC figures of the same die, and the row model_iip3 holds the IIP3 difference to 2 dB. The model also runs its own trim search from the block gains. `doc/notes/model-bench.md` has the details.

The gain split was checked on the model (`make gain-split`). Moving gain between stage 1 and stage 2 at constant total gain, with each stage's output IIP3 and input noise held, IIP3 minus NF at tt peaks 0.22 dB below the built stage 1 gain, only 0.001 dB better than the design. The noise row at ss_hot_bcs bounds the split 7.5 dB below the built one, and the IIP3 row at ss_cold 7.8 dB above it. A transistor run on the schematic at the optimum moved IIP3 minus NF by -0.015 dB (model -0.001 dB). Runs 2.5 dB either side show where the model's assumption ends: a smaller R_L2 also gives o2 more DC room, so at +2.3 dB the transistors gained 0.19 dB, and at -2.5 dB the lost gain pushed the trim to code 6 and IIP3 fell 3.9 dB.

## Files

| folder | holds |
|---|---|
| xschem/ | leaf schematics, drawn by hand |
| layout/ | Magic scripts of the leaves and the core, the EXTBlock fix, the finger merge, the own layout rules, the core picture and the leaves' extraction configuration |
| spice/ | lna_core, lna_top, coil, package |
| benches/ | ngspice decks (power, startup), the command benches (sparam, noise, tran, twotone, vod, loop, model), the loop bench's open core, the scripts and patches of the recorded runs (gain split, model records, datasheet plots, netlist comparison) |
| lna/ | measurement code: readers, two-tone IIP3 of the amplifier and of a block, Taylor coefficients, trim choice and search, S-parameters, noise figure, loop gain by double injection, and the cascade model |
| tests/ | pytest tests and the inputs they read (tests/cases) |
| signoff/ | the configuration, the locked limits (the amplifier's and the drawn core's) and the pending list |
| doc/ | datasheet and its plots, design review table, design notes and recorded runs |
