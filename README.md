# louver-front: 2.44 GHz LNA on IHP SG13G2

louver-front is a two-stage CMOS low-noise amplifier for a 2.4 GHz receiver on IHP SG13G2, built from sg13_lv MOS on one 1.2 V supply. A cascode first stage with inductive source degeneration is matched to 50 ohm, a resistively loaded common-source stage adds gain, and a source follower drives a 50 ohm load. Both gain stages are biased at constant overdrive by a replica loop, and a 3-bit trim on pins, chosen once per die at 27 C and 1.2 V, corrects the resistor and replica spread, so that the input IP3 holds at every corner. Its sign-off is the `signoff` command installed on the machine, and only its verdict SIGNOFF PASS is signed off.

```
   package: 1 nH + 0.3 ohm on each supply pin; die ground vss behind four down-bonds of 0.2 nH;
            Ls and the buffer's decoupling return to the paddle on their own bonds; 150 fF per RF pad
 board 1.2 V ---bond--- vdd (core)                        board 1.2 V ---bond--- vddb (buffer)
             Lg                                                      rfout
 rfin ---/\/\/\--- g1 --+-- lna_stage1 --- d1 --- lna_stage2 --- o2 --- lna_buffer ---> 50 ohm
                        |    M1 / M2        |      M3, R_L2             M4 / M5
                        |  lg -> R_LG, M_LG |                             |
                       Ls                  Ld                             |
                        |                   |                             | vbn
                  gls (paddle)             vdd                            |
                 va ---------------- lna_bias ----------------------------+
                         vg2 -------  replica loop, OTA, trim DAC  <--- iref, t2 t1 t0
                                          |
                          en ---> lna_startup, M_OFF    lna_decap on vdd, lna_decap_buffer on vddb (return vssd)
```

## Results

Only the sign-off command's last line counts: **only SIGNOFF PASS is signed off**. The rows below are the specification's, judged in the normal mode (en high, lg low), and their figures are worst over the seven corners. The extracted column is run E4, in which all six drawn leaves (stage 1, stage 2, the buffer, the bias, the start-up and both decoupling cells) are simulated from Magic's extraction of their layouts (capacitance only, fingers merged), with the mode circuits drawn, in the package with its ground bonds and pad allowances. The schematic column is run S1, every leaf from its schematic with estimated wire loads, in the package as it was then (ideal die ground, no pads, the coils of the first re-tune, no mode circuits). The model column is the cascade model of the same die, corner and code (the model bench of run E4). The modes have rows of the project's own, in the section Modes below. The datasheet is `doc/datasheet.md`.

| row | limit | schematic, worst (S1) | extracted, worst (E4) | at (E4) | extracted, tt (E4) | model, worst (E4) |
|---|---|---|---|---|---|---|
| S21, 2.40 to 2.48 GHz | at least 11 dB | 12.43 dB | 12.54 dB | ss_hot_bcs | 15.04 dB | 12.50 dB |
| S11, 2.40 to 2.48 GHz | at most -7 dB | -12.49 dB | -11.84 dB | ss_hot | -15.58 dB | |
| Rollett K, 0.1 to 20 GHz, all eight codes | above 1 | 161 | 2.66 | ss_hot_bcs | 2.91 | |
| \|delta\|, 0.1 to 20 GHz, all eight codes | below 1 | 0.985 | 0.986 | ff_cold_wcs | 0.984 | |
| noise figure, .noise, source at 290 K | at most 4.5 dB (stretch 3 dB at tt) | 3.10 dB | 3.16 dB | ss_hot | 2.40 dB | 3.21 dB |
| IIP3 per tone after trim | at least -10 dBm (stretch -7 dBm at tt) | -8.36 dBm (tt) | -8.16 dBm | ss_cold | -7.48 dBm, stretch missed | -7.67 dBm |
| IIP3 spread across corners | at most 3 dB | 1.66 dB | 1.28 dB | | | |
| IIP3 over 20 mismatch samples, each trimmed, at tt and ff_hot_wcs | at least -10 dBm | -8.54 dBm | -8.21 dBm | ff_hot_wcs sample 1 | | |
| supply power, idle, both pins | at most 36 mW at tt | 33.64 mW | | | 35.13 mW | |
| gain of a 2.44 GHz tone, transient, own bias | at least 11 dB | 12.45 dB | 12.54 dB | ss_hot_bcs | 15.01 dB | |
| M1 current 20 us after a supply ramp from 0 | at least 1 mA | 4.63 mA | 4.89 mA | ss_hot_bcs | 7.77 mA | |
| bias loop phase margin, double injection, codes 0, 7 and trimmed | at least 45 deg | 78.3 deg | 78.4 deg | ff_cold | 80.7 deg | |
| M1 overdrive V_GS - V_th at -40 and 85 C against 27 C (own row) | within 3 % | 1.27 % | 1.69 % | ss_hot_bcs | 0.98 % | |
| model IIP3 against the two-tone, same die and code | within 2 dB | 0.51 dB | 0.48 dB | ss_cold | 0.30 dB | |

Run E4 is `signoff run signoff/lna.toml` on commit d6fd82c, with the leaves built by `make extracted`. Its verdict was SIGNOFF PASS, with the stretch row iip3_typical printed as missed (-7.48 dBm at tt) and nf_typical met (2.40 dB); every mode row was met. It took 15.2 minutes on 8 cores, while the RF wake-up record ran beside it on one core. Both planted faults were caught: the follower's sink M5 drawn at L = 0.13 um in the buffer's schematic and layout alike failed the iip3 row, and the enable switch driven from en instead of enb failed the off_current row (47 mA with en low). The trim picked codes 4, 3, 3, 7, 6, 2 and 2 at tt, ss_hot, ss_cold, ss_hot_bcs, ff_cold, ff_hot_wcs and ff_cold_wcs, as in run E3 before the mode circuits, and the model's own trim search picked the same codes from the block figures. The mode circuits cost high-gain S21 0.015 dB at ss_hot_bcs and at most 0.16 dB at any corner (ff_hot_wcs) against run E3 (`signoff run signoff/lna.toml` on commit e053ae2, which gave 12.55 dB at ss_hot_bcs and 15.15 dB at tt). Run S1 is `signoff sim signoff/lna.toml sparam noise tran twotone power startup loop vod model --schematic` on commit a9aeae7, before the package ground; it has not been run again on the schematic. K is set by the package ground, not by the circuit alone: it was 163 with an ideal die ground, and `doc/notes/package-ground.md` explains the fall and the fix. The input 1 dB compression point is given in the datasheet from `make p1db`.

The drawn core alone (`signoff run signoff/lna_core.toml`) passes the kit's DRC, LVS against the leaves' schematics, and extraction, with both mode pins on its edge. Its start-up row holds at its three corners with the core's coils, bond wire and ground bonds, and both planted faults are caught: a via left out of stage 2 fails LVS, and the start-up pull-up drawn at L = 1 um in the schematic and the layout alike leaves the core unbiased. The drawn buffer and its decoupling (`signoff run signoff/lna_buffer.toml`) pass DRC, LVS and extraction too. The project's own row on the buffer alone, its voltage gain from o2 (driven through 58 ohm) into 50 ohm at 2.44 GHz, is at least -6 dB, and both planted buffer faults are caught (the sink's drain vias left out fail LVS, the sink at L = 0.13 um fails the gain row). The figures of both configurations are in the CI run below.

CI (`.ci/run`) was run in a clean clone of commit 5547fee with an empty HOME, on 8 cores, with a copy of the shared lock beside it: it exited 0 in 13 min 51 s (831 s). `make test` passed 255 tests, and the three configurations gave SIGNOFF PASS. `signoff/lna.toml` took 613 s of benches (79.1 core-minutes) and 145 s of faults. It gave exactly the figures of run E4 but for the low-gain IIP3 rows, because the model bench's low-gain two-tone now steps at 4 ps: lg_iip3 came out 0.004 to 0.007 dB higher (-1.91 dBm worst, at ss_cold) and lg_model_iip3 0.001 to 0.007 dB lower (1.27 dB worst, at ff_cold_wcs). The stretch row iip3_typical printed missed at -7.48 dBm and both planted faults were caught. `signoff/lna_core.toml` gave core start-up currents of 7.76 mA at tt, 7.42 mA at ss_cold and 6.11 mA at ff_hot, and `signoff/lna_buffer.toml` buffer gains of -5.50, -5.31 and -5.79 dB at the same corners, each with both planted faults caught. The drawn cells' configurations run beside the amplifier's. An earlier CI run on commit 903b9b4, before the review mends, passed the same way in 15 min 25 s with exactly the figures of run E4. The commit after 5547fee changes only this README and the design review, to name this run.

Runs outside CI, each recorded in `doc/runs/` with its command and commit:

| make target | record | what it shows |
|---|---|---|
| package-cases | package_no_decoupling.txt, package_ground.txt | the package without on-chip decoupling at tt (commit bf52a89): K = -0.90 with both decoupling cells left out, -2.19 with them left out and the buffer on the core's supply pin; every return through one common ground bond of 0.2 nH gives K -0.67 at ff_cold_wcs to -0.005 at ss_hot_bcs, and the largest common inductance with K above 1 at tt, ss_hot_bcs, ff_cold and ff_cold_wcs is 0.02 nH; the die ground alone keeps K above 1 up to 0.1 nH (0.05 nH with the buffer's decoupling returned to the die ground) |
| crossings | crossings.txt | the sparam, noise, twotone, startup, loop, vod and model benches at the specification's corner crossings ss_cold, ss_cold_bcs, ss_hot_bcs, ss_hot_hv, ff_hot_bcs and ff_hot_wcs on the six extracted leaves with the package ground (commit bf52a89): every binding row met; worst S21 12.55 dB and K 2.65 (ss_hot_bcs), S11 -12.22 dB (ff_hot_wcs), NF 3.04 dB (ss_hot_bcs), IIP3 -8.28 dBm (ss_cold), start-up 4.58 mA and phase margin 78.6 deg (ss_cold_bcs), model within 0.49 dB (ss_cold); only the stretch rows, which hold at tt, print as missed elsewhere |
| p1db | p1db.txt | the input 1 dB compression point of one 2.44 GHz tone at the seven corners on the six extracted leaves with the package ground and the mode circuits, in the normal mode (commit 7d451e0): -16.52 dBm (ss_hot_bcs) to -17.88 dBm (ss_cold), -17.21 dBm at tt, 9.6 to 10.0 dB below the IIP3 of run E4 |
| coil-retune | coil_retune.txt | Lg, Ls and Ld swept around the frozen values at tt on the six extracted leaves with the package ground (commit 58aaa8b): with the frozen Lg 6.25 nH, Ls 0.6 nH and Ld 1.88 nH, S21 peaks and S11 is lowest at 2.44 GHz (15.16 dB, -15.8 dB) |
| model-codes | model_iip3_by_code.txt | two-tone and model IIP3 at every code of the die trimmed at each corner (commit 7505fd4, before the package ground); the model is within 0.44 dB at the trimmed codes and up to 3.2 dB off at codes far from them |
| model-temperature | model_iip3_by_temperature.txt | IIP3 at tt from -40 to 85 C with the code held: -8.04 to -7.57 dBm on transistors, the model within 0.44 dB (commit ffdeffd, before the package ground) |
| gain-split | gain_split.txt | the split of gain between stage 1 and stage 2 on the model, and transistor runs at its optimum and 2.5 dB either side (commit ffdeffd, see the Model section) |
| model-fault | model_fault.txt | the model and the two-tone with and without the planted buffer fault (commit ffdeffd, the fault then in the schematic alone) |
| datasheet-plots | datasheet_plots.txt | the datasheet's S-parameter and noise plots and S22 at tt on the six extracted leaves (commit d6b3c41): S21 15.14 dB, S11 -15.58 dB, NF 2.38 dB worst in the band, S22 -2.15 dB at 2.44 GHz; the IIP3 plot still comes from model-codes on commit 7505fd4 |
| finger-split | finger_split_twotone.txt | twotone run time on schematic, finger-split and merged netlists (commit b0d8fcb) |
| s21-mismatch | s21_mismatch_ss_hot_bcs.txt | S21 over 20 mismatch samples at ss_hot_bcs on the extracted leaves (commit e01ad1e, before the package ground): 12.45 to 13.84 dB, sigma 0.35 dB, against at least 11 dB |
| wakeup-calibration | wakeup_calibration.txt | the current error of M1, M3 and M5 worth 0.5 dB of gain at the seven corners, from I_REF stepped by 10 percent on the AC bench with the code held (commit ca34e47): 5.96, 5.49 and 6.01 percent at the tightest corners, the bounds of the enable bench |
| rf-wakeup | rf_wakeup.txt | one 2.44 GHz tone at -30 dBm, en rising at 0.1 us, falling at 2.1 us and rising again at 2.4 us, at tt with 2 ps steps (commit d6fd82c, 45 minutes on one core): the gain is within 0.5 dB of its final 15.01 dB 0.54 us after the first rise and 0.41 us after the second, and -49 dB with en low; the datasheet's wake-up plot comes from it. A first run on commit b8ce8a8 stopped at the decks' 25-minute limit |
| device-voltages | device_voltages.txt | the largest voltage between any two terminals of every MOS device over lg high and en low, at ff_cold, ff_cold_wcs, ss_hot and ss_cold (commit c61a9ce): 1.50 V at most (M4's gate to the substrate at ff_cold), under the kit's 1.6 V for sg13_lv devices |
| twotone-step | twotone_step.txt | the two-tone at tt, ss_cold and ff_hot_wcs with the benches' 4 ps step, and the same decks rerun at 2 ps: IIP3 moved by at most 0.005 dB and the gain by 0.006 dB (commit 64f4ada); the model bench's low-gain two-tone, moved to 4 ps on commit fca7d0c, gave low-gain IIP3 0.005 dB (tt) and 0.006 dB (ss_cold) above run E4's 2 ps (`signoff sim signoff/lna.toml model --corner tt,ss_cold`) |
| ci-budget | ci_budget.txt | core-minutes of each bench of run E4: 97.5 in all, 45.3 of them two-tones (47 runs with the mismatch samples) and 31.0 the model bench, whose longest run, 291 s, is the longest of the sign-off |
| follower-room | follower_room.txt | IM3 against input power at ss_cold on the extracted leaves (commit 16c493f, before the package ground): IM3 rises from -75.97 to -57.77 dBm as the input rises 6 dB (3.03 dB/dB), so IIP3 holds at -8.49 and -8.65 dBm and the follower is not clipping |

Record targets each rebuild the extraction first, so run them one at a time. The schematic redraw was checked once against the generated netlists it replaced (`doc/runs/schematic_redraw.txt`, every device identical).

## Getting started

The project needs ngspice 45, xschem, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the sign-off command installed on the machine. signoff is not part of this project. Its last line is its verdict, and only SIGNOFF PASS is signed off.

```
make typical    # Python packages, netlists, layout, extraction, every bench once at tt (signoff sim)
make test       # Python packages, netlists from xschem, the layout, then the pytest tests
```

`doc/design.md` explains the circuit leaf by leaf, with pictures of the schematics that `make schematic-png` exports from xschem.

`make typical` runs the sparam, noise, tran, twotone, power, startup, loop, vod, model, lowgain and enable benches once at tt. `make layout` draws the leaves and the core with Magic into `build/gds/`, and `make extracted` extracts each drawn leaf (`signoff extract layout/leaves.toml CELL`) and merges its fingers into `build/merged/`, the netlists that `signoff/lna.toml` simulates. `make signoff` runs the three configurations: `signoff/lna.toml`, every row at every corner with the 20 mismatch samples at tt and ff_hot_wcs, the model bench, the mode benches and the two planted faults, in about 15 minutes on 8 cores (run E4); `signoff/lna_core.toml`, the drawn core's DRC, LVS, extraction, start-up and planted faults, in about a minute; and `signoff/lna_buffer.toml`, the drawn buffer's and its decoupling's DRC, LVS, extraction, gain row and planted faults, in under a minute. `.ci/run` installs what it needs, builds the netlists, the layout and the extractions, runs `make test` and the sign-off of every configuration in `signoff/`, and prints `signoff/pending`, the list of what is still open.

## Blocks

| cell | view | function |
|---|---|---|
| lna_stage1 | xschem, drawn | M1 (30 fingers of 5 um, L = 0.13 um) with Ls degeneration, M2 cascode, tank C_T (two 19.3 um MIM units) and R_P (27.5 ohm rsil in series with 27.5 ohm rppd) with Ld, input DC block, gate feed and bias filter, Cex; the low-gain leg R_LG (rppd, 20 by 0.6 um) and M_LG (PMOS, 72 fingers of 5 um, source at vdd) across the tank, with a minimum inverter from lg |
| lna_stage2 | xschem, drawn | M3 (24 fingers of M1's finger, at M1's overdrive), load R_L2 (58 ohm rppd), coupling and gate feed |
| lna_buffer | xschem, drawn | M4 follower (104 fingers, L = 0.13 um), M5 sink (104 fingers, L = 0.26 um, 52 times the bias diode), 4 pF input and 6 pF output coupling, R_B4 gate feed |
| lna_bias | xschem, drawn | replicas M_A (2 fingers) and M_B (8 fingers), R_OD of rppd and rsil, two-stage OTA, trim DAC turned round by a PMOS mirror, VG2 replica M_C, VBN diode |
| lna_startup | xschem, drawn | pulls the OTA output down while V_A is low, with a current copied from I_REF; holds the loop off without I_REF; the enable switch M_OFF, which returns the iref line to vss while en is low, with a minimum inverter from en |
| lna_decap | xschem, drawn | supply decoupling: 36 cap_cmim units of 30 by 30 um (49 pF) behind R_D, about 2 ohm of rsil |
| lna_decap_buffer | xschem, drawn | the buffer's decoupling: lna_decap's array and R_D with the bottom plates on their own return pin (ret), R_D's body and the substrate tie on vss |
| lna_core | SPICE, drawn | stage 1, stage 2, bias, start-up and one lna_decap on vdd |
| lna_top | SPICE | core, buffer on its own pin vddb with lna_decap_buffer (return pin vssd), and the three coils (Lg 6.25 nH, Ls 0.6 nH returned at gls, Ld 1.88 nH, re-tuned after the buffer's extraction) |
| coil | SPICE | L in series with 2 pi 2.44 GHz L / 10, so Q = 10 at 2.44 GHz |
| package | SPICE | lna_top behind a bond wire of 1 nH and 0.3 ohm on vdd and on vddb, the die ground behind four down-bonds of 0.2 nH and 0.05 ohm, gls to the paddle, vssd to the paddle through its own down-bond, and 150 fF at g1, s1, d1 and rfout for each pad and its ESD; every bench places the amplifier in it |

The loads are where the design departs most from a textbook LNA. IIP3 is set at the output, so it follows the gain ahead of o2, and an all-rsil load (+3100 ppm/K, 14 percent process spread) made the gain, and with it IIP3, swing by 7 dB over the corners. R_L2 is rppd, which hardly moves with temperature, and R_P is half rsil and half rppd, so its rise with temperature roughly offsets the fall of gm at constant overdrive instead of overshooting it. The notes in `doc/notes/` keep each design failure met on the way, with its cause and fix.

Every leaf schematic is drawn by hand in xschem with wires, in the order the circuit reads, and every device carries a short text with the reason for its size. They replaced schematics that scripts had typed out as labelled grids, and their netlists are the same device by device (`doc/runs/schematic_redraw.txt`). The drawn leaves carry no wire-load estimates; their wiring comes from the extraction.

## Layout

The core is drawn by Magic scripts in `layout/`: one file a leaf, each placing the kit's device generators and drawing its own wires, and `layout/lna_core_straps.tcl`, which places the leaves and draws the straps between them. `layout/lna_core.tcl` runs both steps. The leaves are read back from their own GDS when the core is assembled, because Magic drops layers from poly resistors when it writes them again lower in a hierarchy.

![lna_core](doc/lna_core_layout.png)

The core is 226 by 419 um (94,717 um2 of bounding box, `signoff run signoff/lna_core.toml` on commit 338b96b), and the MIM capacitors take most of it: the decoupling array on top, stage 1 (left) and stage 2 (right) above the bias, and the start-up turned upright along the left edge. Stage 1's low-gain leg and its inverter sit at its right end, above stage 2, and the enable switch and its inverter at the lower end of the start-up. Two Metal5 buses on the right carry vdd and vss. o2, vbn and lg leave on the right edge towards the buffer, g1 and s1 on the left, and iref, the trim pins and en on the lower edge. The picture is written from the GDS by `make layout-png`.

| port of lna_core | layer | edge |
|---|---|---|
| g1 | TopMetal1 | left, stage 1 |
| s1 | Metal5 | left, stage 1 |
| d1 | Metal5 | between stage 1 and stage 2 |
| o2 | Metal4 | right |
| vbn | Metal3 | right |
| iref, t0, t1, t2, en | Metal5 | lower |
| lg | Metal4 | right |
| vdd, vss | Metal5 | lower end of the buses |

Matching follows the leaves: the replicas M_A and M_B are one common-centroid row of single fingers of M1's size and orientation, with a dummy at each end, at the top left of the bias, below M1's left end and about 12 um from it, with the bias's vss rail and the va and vg2 straps in between; the DAC legs, M_REF, M_T and M_K are one array of the 0.6 by 8 um unit with dummy units at every row end; the loop PMOS are one interdigitated row; and the OTA pair sits side by side. The project's own layout rules (LU.b, and the specification's wide-metal spacing) are measured by `layout/rules.py`: on the core the farthest N+ from a substrate tie is 6.2 um and no wide line has a neighbour too close (`tests/test_rules.py`, which also plants one fault for each rule in a copy of the core). Current-carrying lines were drawn to at most 1 mA per um of Metal1 to Metal5, under the 1 mA/um (Metal1) and 2 mA/um (Metal2 to Metal5) that the kit's technology LEF gives; the kit files on this machine give no current limit for rppd, so R_L2 and R_P2 (0.7 and 0.77 mA per um of width) are not checked against one.

The buffer is a leaf of its own (`layout/lna_buffer.tcl`), drawn in the same Magic run as the core's leaves but not placed in the core; the die that joins them is not drawn yet. It is 130.5 by 91.5 um (11,946 um2 of bounding box, run B1). M5 and M4 are stacked in the lower left so that the follower's current flows straight down from M4 into M5, with the vdd plate (Metal3 and Metal4) on top and a 70 um vss plate below, and the eight MIM units of C_C3 and C_OUT fill a 4 by 2 array above them with R_B4 in between. o2 (Metal5), vbn (Metal3) and vdd (Metal3 and Metal4) are on the left edge, facing the core's o2 and vbn, out (Metal5) is on the right edge, and vss runs along the lower edge. Its farthest N+ from a substrate tie is 2.9 um. lna_decap_buffer is lna_decap's layout with the bottom plates' strap ending in its own pin, ret, and the substrate tie on a pin of its own, vss (40,093 um2). `doc/notes/buffer-layout.md` has the details.

![lna_buffer](doc/lna_buffer_layout.png)

## Supply and package

Every bench feeds the amplifier from a board supply through `spice/package.spice`. Each supply pin is behind a bond wire of 1 nH in series with 0.3 ohm, and the buffer has its own pin, vddb, so its drain current does not flow through the core's bond wire. The die ground, vss, reaches the package's paddle through four down-bonds of 0.2 nH and 0.05 ohm each. Ls is off the die, and its far end (gls) returns to the paddle on its own, so the input loop does not share the die's ground bonds. The buffer's decoupling (lna_decap_buffer on vddb) returns through its own pin, vssd, and its own down-bond, so the output current does not cross the die's ground bonds either. g1, s1, d1 and rfout each carry 150 fF to the die ground for the pad and its ESD. Board-side sources and loads return to the paddle.

The ground is where the stability margin lives. With every return through one common bond, K falls below 1 at 0.03 nH, and the design as drawn keeps K above 1 up to 0.1 nH of die ground (two down-bonds), with K at least 2.65 at its four (`make package-cases`, commit bf52a89, `doc/runs/package_ground.txt`, and `doc/notes/package-ground.md`). Each supply pin holds a damped decoupling cell of 49 pF behind R_D, about 2 ohm of rsil, which sits where K peaks against the bond wire's resonance; with both cells left out K is -0.90 at tt (`doc/runs/package_no_decoupling.txt`).

## Ports of lna_top

| port | direction | level | meaning |
|---|---|---|---|
| rfin | in | AC, 0 V DC | 50 ohm input, through Lg |
| rfout | out | AC, 0 V DC | 50 ohm output, AC coupled |
| iref | in | 20 uA into the pin, which sits near 0.41 V (7 mV with en low) | reference current; 0 A also powers the amplifier down |
| t0, t1, t2 | in | 0 or VDD | trim code, t2 the MSB; I_T = I_REF (0.70 + 0.0857 code) |
| en | in | 0 or VDD, through 1 kohm | high: on; low: off with I_REF still flowing, the trim code kept |
| lg | in | 0 or VDD, through 1 kohm | high: low gain, about 10 dB less; low: normal gain |
| vdd | supply | 1.08 to 1.32 V | core: stage 1 tank, stage 2 load, bias |
| vddb | supply | the same supply as vdd, on its own bond wire | buffer drain and gate feed |
| vss | ground | | die ground, to the paddle through four down-bonds |
| vssd | ground | | return of the buffer's decoupling, to the paddle through its own down-bond |
| gls | ground | | far end of Ls, to the paddle on its own |
| g1, s1, d1 | pad | | M1's gate, M1's source and the tank, where Lg, Ls and Ld meet the die; the package puts each pad's allowance here |

## Modes

Two pins set the mode, each driven to 0 or VDD through 1 kohm like the trim pins. The normal mode is en high and lg low, and the specification's rows are judged there. The modes have rows of the project's own in `signoff/lna.toml`, judged in run E4 at every corner with the code that the trim search picks in the normal mode.

### Enable

en low turns the amplifier off while I_REF keeps flowing into iref. In lna_startup a minimum inverter drives the switch M_OFF (2 by 0.13 um), which returns the iref line to vss at 5 to 9 mV. Every mirror of the bias then stops, the start-up's pull-up holds the loop PMOS off as it does without I_REF, and the trim pins keep their code. An enable that only forced the loop, the gates and vbn would leave the trim DAC and its mirrors running, 50 to 74 uA depending on the code. en rising is a start-up from a reference step, with no new trim search.

The enable bench (`benches/rfbench.py enable`) runs one bias-only transient whose largest step is 1 ns, en low from the start, high at 1 us, low at 4 us and high again at 4.3 us. The off current is the current of both supply pins before en rises, and each wake-up lasts until M1's, M3's and M5's currents stay within the error worth 0.5 dB of gain (5.96, 5.49 and 6.01 percent, calibrated on the AC bench by `make wakeup-calibration`). A 2 ps transient of a 2 us wake-up would cost about 15 minutes a corner, so the RF wake-up is a recorded run at tt (`make rf-wakeup`).

| figure | limit (own) | worst (E4) | at | tt (E4) |
|---|---|---|---|---|
| supply current with en low, both pins, iref apart | at most 2 uA at tt | 15.3 uA, printed only | ff_hot_wcs | 0.34 uA |
| iref pin with en low | | 20.01 uA at 9.3 mV | ss_hot | 20.01 uA at 6.6 mV |
| wake-up from en rising, later of two | at most 2 us | 1.08 us | ff_hot_wcs | 0.62 us |
| wake-up after 300 ns off | | 0.63 us | ff_cold_wcs | 0.51 us |

The off current at the hot corners is subthreshold leakage of M5, M1 and M3, whose gates rest near 0.1 V once the mirrors stop (`doc/notes/enable-off-leakage.md`). The RF wake-up at tt, one 2.44 GHz tone at -30 dBm through the same two toggles with 2 ps steps, brings the gain within 0.5 dB of its final 15.01 dB 0.54 us after en rises and 0.41 us after 300 ns off, and with en low the tone comes through at -49 dB (`make rf-wakeup`, commit d6fd82c, 45 minutes on one core).

### Low gain

lg high lowers the gain by about 10 dB ahead of M3. M3 runs at M1's overdrive and would limit IIP3 near -3 dBm at tt whatever follows it, so a step at o2 could not reach the aim. The step is a switched leg across the tank from d1 to vdd: R_LG (rppd, 20 by 0.6 um, about 11 ohm) in series with the PMOS M_LG (72 fingers of 5 um, about 6 ohm at tt), whose source is at vdd and whose gate comes from a minimum inverter. R_LG is rppd, because an rsil leg with a narrower switch spread the step over 3.2 dB across the corners (`doc/notes/lowgain-step-spread.md`). C_T shrank from 21.6 to 19.3 um units to make room for the leg's off capacitance, and the coils kept their values.

| figure, low gain | limit (own) | worst (E4) | at | tt (E4) |
|---|---|---|---|---|
| S21 step below the normal mode, 2.40 to 2.48 GHz | 9 to 12 dB | 9.66 and 11.19 dB | ss_hot_bcs, ff_hot_wcs | 10.44 dB |
| S21 | | 2.87 dB | ss_hot_bcs | 4.60 dB |
| S11 | at most -7 dB | -11.59 dB | ss_hot | -15.06 dB |
| K, 0.1 to 20 GHz | above 1 | 2.91 | ff_cold | 3.02 |
| \|delta\|, 0.1 to 20 GHz | below 1 | 0.985 | ff_cold | 0.982 |
| noise figure | at most 10 dB | 7.32 dB | ff_hot_wcs | 5.77 dB |
| IIP3 per tone, two-tone at -20 dBm per tone | at least -3 dBm | -1.92 dBm | ss_cold | -0.33 dBm |
| model IIP3 against the two-tone | within 2 dB | 1.28 dB | ff_cold_wcs | 0.96 dB |

The low-gain IIP3 comes from the model bench, which runs the amplifier's two-tone in low gain and takes stage 1's block from it, with stage 2 and the buffer from the normal mode's block benches. In low gain S21 and NF fall outside the specification's rows, which hold in the normal mode.

### Device voltages

Switching either mode moves DC levels through the coupling capacitors, and the supply bond rings when 29 mA stops. `make device-voltages` runs lg high for 1 us and then en low for 1 us at ff_cold, ff_cold_wcs, ss_hot and ss_cold, and takes the largest voltage between every pair of terminals of every MOS device. The largest is 1.50 V, from M4's gate to the substrate at ff_cold, when C_C3 lifts the gate as en falls, and the largest gate-source and drain-source voltages are 1.41 V (start-up devices, on the die's vdd as it overshoots). The kit's safe-operating bounds for sg13_lv devices are 1.6 V for each pair, and no device exceeds them (`doc/runs/device_voltages.txt`, commit c61a9ce).

## Trim

The code is chosen on the die that is then measured. The command benches (`benches/rfbench.py`) first run the search of `lna/search.py` at 27 C and 1.2 V. For each code it takes the amplifier's gain from the 50 ohm source to the 50 ohm load at 2.44 GHz, and it also sweeps the bench's reference current by 30 percent around 20 uA, which moves V_A and M1's gate, so that a polynomial fit of M1's current against V_A gives c1, c3 and gm/I_D. The code whose gain is nearest the frozen target (15.16 dB, the typical die at code 4 on the six extracted leaves in the package, from `make trim-target`) is taken, the lower one on a tie, among the codes up to the gain's peak. The bench prints it with its residual in dB and a flag at either end of the range.

We trim by gain because IIP3 is set at the output. At one corner, IIP3 plus gain changes little from die to die (0.7 dB over the ff_hot_wcs samples), so a die with more gain has less IIP3, and the gain moves with the load resistors and with the copies of the bias in stage 2 and the follower, which M1's gm/I_D never sees (`doc/notes/rf-iip3-mismatch-hot-wcs.md`). The replica loop still holds M1's overdrive over supply and temperature with the code held. Codes past the gain's peak are left out because there o2 runs out of room and the gain falls back. M1's gm/I_D and the predicted stage 1 IIP3 (from c1, c3 and the measured match gain) are printed as checks. At ss_hot_bcs the target is out of reach, so that corner takes code 7 and is flagged. The measurement then repeats the search's operating point for the chosen code and stops unless V_A and M1's current agree to 0.1 mV and 0.1 percent, and only then moves to the corner's own supply and temperature.

## Model

`lna/model.py` cascades stage 1 (from the source EMF to d1), stage 2 (d1 to o2) and the buffer (o2 to rfout). Each stage has its voltage gain, its IIP3 as a tone amplitude at its own input, and its own noise referred to its input, all taken by the model bench (`benches/rfbench.py model`) from block benches at the same corner and code on the extracted leaves, in the package. Stage 1 is driven from 50 ohm through Lg, and stage 2 and the buffer by tone currents into d1 and o2, so each sees the impedance that feeds it in the amplifier and is loaded by the next stage. IIP3 follows the Soorapanth and Lee paper, section III, equation (12), noise follows Friis with available gains, and S21 is twice the product of the gains. The bench prints the model beside the two-tone, `.noise` and AC figures of the same die, and the row model_iip3 holds the IIP3 difference to 2 dB. The model also runs its own trim search from the block gains. `doc/notes/model-bench.md` has the details.

The gain split was checked on the model (`make gain-split`). Moving gain between stage 1 and stage 2 at constant total gain, with each stage's output IIP3 and input noise held, IIP3 minus NF at tt peaks 0.22 dB below the built stage 1 gain, only 0.001 dB better than the design. The noise row at ss_hot_bcs bounds the split 7.5 dB below the built one, and the IIP3 row at ss_cold 7.8 dB above it. A transistor run on the schematic at the optimum moved IIP3 minus NF by -0.015 dB (model -0.001 dB). Runs 2.5 dB either side show where the model's assumption ends: a smaller R_L2 also gives o2 more DC room, so at +2.3 dB the transistors gained 0.19 dB, and at -2.5 dB the lost gain pushed the trim to code 6 and IIP3 fell 3.9 dB.

## Files

| folder | holds |
|---|---|
| xschem/ | leaf schematics, drawn by hand, and the symbol of lna_top for a receiver schematic |
| layout/ | Magic scripts of the six leaves and the core, the EXTBlock fix, the finger merge, the own layout rules, the layout pictures and the leaves' extraction configuration |
| spice/ | lna_core, lna_top, coil, package |
| benches/ | ngspice decks (power, startup, the core's start-up, the buffer's gain), the command benches (sparam, noise, tran, twotone, vod, loop, model, lowgain, enable, and p1db, device voltages, the wake-up calibration and the RF wake-up in records.toml), the loop bench's open core and the enable bench's probe core, the scripts and patches of the recorded runs (package and ground cases, coil re-tune, gain split, model records, datasheet plots, netlist comparison) |
| lna/ | measurement code: readers, two-tone IIP3 of the amplifier and of a block, 1 dB compression, Taylor coefficients, trim choice and search, S-parameters, noise figure, loop gain by double injection, the ground tolerance, wake-up timing and its current bounds, device voltages against the kit's rating, and the cascade model |
| tests/ | pytest tests, the inputs they read (tests/cases) and the planted faults (tests/faults) |
| signoff/ | the configurations (the amplifier, the drawn core, the drawn buffer), the locked limits (those three and the die's) and the pending list |
| doc/ | datasheet and its plots, design review table, design notes and recorded runs |
