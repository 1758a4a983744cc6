# Runs

Every figure in the README and the datasheet names the run that made it. A sign-off run is one `signoff run` of a configuration on one commit, and a record is a make target run outside CI, whose output is kept in this folder headed by its command and commit. Record targets each rebuild the extraction first, so they are run one at a time.

## Sign-off runs

| run | command | commit | netlists | verdict |
|---|---|---|---|---|
| E5 | `signoff run signoff/lna.toml --release` | 26294fe | as E4, with lna_top placing the drawn die's netlist level (spice/lna_die.spice) | SIGNOFF PASS, release, in 13.7 min on 8 cores |
| E4 | `signoff run signoff/lna.toml` | d6fd82c | the six drawn leaves extracted (capacitance, fingers merged by `make extracted`), with the mode circuits, in the package with its ground bonds and pad allowances | SIGNOFF PASS in 15.2 min on 8 cores |
| E3 | `signoff run signoff/lna.toml` | e053ae2 | as E4, before the mode circuits | SIGNOFF PASS |
| S1 | `signoff sim signoff/lna.toml sparam noise tran twotone power startup loop vod model --schematic` | a9aeae7 | every leaf from its schematic with estimated wire loads, ideal die ground, no pads, the coils of the first re-tune, no mode circuits | every binding row met |
| C1 | `signoff run signoff/lna_core.toml` | 338b96b | the drawn core, Magic's extraction | SIGNOFF PASS |
| B1 | `signoff run signoff/lna_buffer.toml` | bf52a89 | the drawn buffer and its decoupling, Magic's extraction | SIGNOFF PASS |
| D1 | `signoff run signoff/lna_die.toml --release` | 99d6be1 | the die drawn as one cell (core, buffer and the buffer's decoupling), Magic's extraction of the whole die, with its coils in the package | SIGNOFF PASS, release |

Run E5 gave exactly the figures of run E4 but for the low-gain IIP3 rows, whose two-tone in the model bench now steps at 4 ps like the others: lg_iip3 -1.91 dBm at worst (ss_cold) and lg_model_iip3 1.27 dB at worst (ff_cold_wcs). Both planted faults were caught (off_current read 47 mA with the enable switch's gate on en, and iip3 read -13.13 dBm at ss_cold with the follower's sink at L = 0.13 um), and the stretch row iip3_typical printed as missed at -7.48 dBm.

Run E4 gave SIGNOFF PASS with the stretch row iip3_typical printed as missed (-7.48 dBm at tt) and nf_typical met (2.40 dB), and every mode row met. It ran while the RF wake-up record took one more core. Both planted faults were caught: the follower's sink M5 drawn at L = 0.13 um in the buffer's schematic and layout alike failed the iip3 row, and the enable switch driven from en instead of enb failed the off_current row (47 mA with en low). The trim picked codes 4, 3, 3, 7, 6, 2 and 2 at tt, ss_hot, ss_cold, ss_hot_bcs, ff_cold, ff_hot_wcs and ff_cold_wcs, as in run E3, and the model's own trim search picked the same codes from the block figures. The mode circuits cost high-gain S21 0.015 dB at ss_hot_bcs and at most 0.16 dB at any corner (ff_hot_wcs) against run E3, which gave 12.55 dB at ss_hot_bcs and 15.15 dB at tt.

Run D1 judged the die drawn as one cell: the kit's DRC found no violation, LVS matched 151 devices and 14 ports, extraction gave 5089 fF of wiring, and the LEF of `make lef` passed signoff's lef check (size 438.2 by 419.1 um, 14 pins, no metal outside a pin or an obstruction). The die's start-up row gave M1 currents of 7.77, 7.42 and 6.12 mA at tt, ss_cold and ff_hot, and its AC deck at every code gave K of 2.74, 2.76 and 2.61 with |delta| at most 0.985. The planted slip, the o2 strap between the core and the buffer left out, failed LVS. The die's area is 183,650 um2.

Run S1 has not been repeated on the schematic since the package ground. There K was 161, because the die ground was ideal; `doc/notes/package-ground.md` explains the fall to 2.66 and the fix.

## CI

CI (`.ci/run`) was run in a clean clone of commit ec994a1 with an empty HOME, on 8 cores, with a copy of the shared lock beside it, and exited 0 in 15 min 55 s (955 s). `make test` passed 286 tests. Every configuration was signed off with `--release` and gave SIGNOFF PASS:

| configuration | time of its checks | figures |
|---|---|---|
| `signoff/lna.toml` | 729 s of benches, 143 s of faults | exactly those of run E5, both planted faults caught |
| `signoff/lna_die.toml` | 200 s of benches, 20 s of faults, 64 s of DRC, LVS, extraction and lef | start-up 7.77, 7.42 and 6.12 mA, K 2.74, 2.76 and 2.61 at tt, ss_cold and ff_hot, as in run D1; the o2 slip failed LVS |
| `signoff/lna_core.toml` | 38 s of benches, 70 s of faults | core start-up 7.76, 7.42 and 6.11 mA; area 94,717 um2 |
| `signoff/lna_buffer.toml` | 4 s of benches, 52 s of faults | buffer gain -5.50, -5.31 and -5.79 dB; areas 11,946 and 40,093 um2 |

The drawn cells' configurations run beside the amplifier's. An earlier CI run on commit f14fbd6, before the review mends, passed the same way in 16 min 30 s, with the die's AC deck still running the band sweeps it did not read (312 s of die benches). The commit after ec994a1 changes only the README and this file, to name this run.

## Records

| make target | record | what it shows |
|---|---|---|
| package-cases | package_no_decoupling.txt, package_ground.txt | the package without on-chip decoupling at tt (commit bf52a89): K = -0.90 with both decoupling cells left out, -2.19 with them left out and the buffer on the core's supply pin; every return through one common ground bond of 0.2 nH gives K -0.67 at ff_cold_wcs to -0.005 at ss_hot_bcs, and the largest common inductance with K above 1 at tt, ss_hot_bcs, ff_cold and ff_cold_wcs is 0.02 nH; the die ground alone keeps K above 1 up to 0.1 nH (0.05 nH with the buffer's decoupling returned to the die ground) |
| crossings | crossings.txt | the sparam, noise, twotone, startup, loop, vod and model benches at the specification's corner crossings ss_cold, ss_cold_bcs, ss_hot_bcs, ss_hot_hv, ff_hot_bcs and ff_hot_wcs on the six extracted leaves with the package ground and the mode circuits (commit db779b2): every binding row met; worst S21 12.54 dB and K 2.66 (ss_hot_bcs), S11 -12.21 dB (ff_hot_wcs), NF 3.05 dB (ss_hot_bcs), IIP3 -8.16 dBm (ss_cold), start-up 4.58 mA and phase margin 78.6 deg (ss_cold_bcs), V_od drift 1.69 % (ss_cold_bcs and ss_hot_bcs), model within 0.48 dB (ss_cold); in low gain, from the model bench, IIP3 -2.27 dBm (ss_cold_bcs) and the model within 0.89 dB (ff_hot_wcs); the lowgain and enable benches were not run there; only the stretch rows, which hold at tt, print as missed elsewhere |
| p1db | p1db.txt | the input 1 dB compression point of one 2.44 GHz tone at the seven corners on the six extracted leaves with the package ground and the mode circuits, in the normal mode (commit 7d451e0): -16.52 dBm (ss_hot_bcs) to -17.88 dBm (ss_cold), -17.21 dBm at tt, 9.6 to 10.0 dB below the IIP3 of run E4 |
| coil-retune | coil_retune.txt | Lg, Ls and Ld swept around the frozen values at tt on the six extracted leaves with the package ground (commit 58aaa8b): with the frozen Lg 6.25 nH, Ls 0.6 nH and Ld 1.88 nH, S21 peaks and S11 is lowest at 2.44 GHz (15.16 dB, -15.8 dB) |
| model-codes | model_iip3_by_code.txt | two-tone and model IIP3 at every code of the die trimmed at each corner on the six extracted leaves in the package (commit 13916c5, two runs at once, 84 minutes beside other work): 54 of 56 runs measured; the model within 0.48 dB at the trimmed codes (ss_cold) and up to 1.76 dB off at codes far from them (ff_cold_wcs, code 7); ff_cold at code 0 and ff_hot_wcs at code 7 failed the two-tone's spectral check (a neighbouring bin less than 20 dB below an IM3 product) |
| model-temperature | model_iip3_by_temperature.txt | IIP3 at tt from -40 to 85 C with the code held: -8.04 to -7.57 dBm on transistors, the model within 0.44 dB (commit ffdeffd, before the package ground) |
| gain-split | gain_split.txt | the split of gain between stage 1 and stage 2 on the model, and transistor runs at its optimum and 2.5 dB either side (commit ffdeffd) |
| model-fault | model_fault.txt | the model and the two-tone with and without the planted buffer fault (commit ffdeffd, the fault then in the schematic alone) |
| datasheet-plots | datasheet_plots.txt | the datasheet's S-parameter and noise plots and S22 at tt on the six extracted leaves (commit fd410b8): S21 15.05 dB at 2.44 GHz and 15.04 dB lowest in the band, S11 -15.58 dB, NF 2.40 dB worst in the band, S22 -2.15 dB at 2.44 GHz; the IIP3 plot from the model-codes record, with its two failed runs left out and listed |
| touchstone | touchstone.txt | Touchstone files of lna_top, 0.1 to 20 GHz, in both modes at the seven corners, each at its trimmed code, from the sparam and lowgain benches' own AC runs on the six extracted leaves in the package (commit 1dc7850, 254 s with two runs at once): S21 at 2.44 GHz read back from the files is 12.56 dB (ss_hot_bcs) to 16.52 dB (ff_cold_wcs) in normal gain and 2.96 to 6.04 dB in low gain, 15.03 and 4.71 dB at tt; the files are built in build/touchstone and not kept, and the datasheet's plot of both modes comes from them |
| finger-split | finger_split_twotone.txt | twotone run time on schematic, finger-split and merged netlists (commit b0d8fcb) |
| s21-mismatch | s21_mismatch_ss_hot_bcs.txt | S21 over 20 mismatch samples at ss_hot_bcs on the extracted leaves (commit e01ad1e, before the package ground): 12.45 to 13.84 dB, sigma 0.35 dB, against at least 11 dB |
| wakeup-calibration | wakeup_calibration.txt | the current error of M1, M3 and M5 worth 0.5 dB of gain at the seven corners, from I_REF stepped by 10 percent on the AC bench with the code held (commit ca34e47): 5.96, 5.49 and 6.01 percent at the tightest corners, the bounds of the enable bench |
| rf-wakeup | rf_wakeup.txt | one 2.44 GHz tone at -30 dBm, en rising at 0.1 us, falling at 2.1 us and rising again at 2.4 us, at tt with 2 ps steps (commit d6fd82c, 45 minutes on one core): the gain is within 0.5 dB of its final 15.01 dB 0.54 us after the first rise and 0.41 us after the second, and -49 dB with en low. A first run on commit b8ce8a8 stopped at the decks' 25-minute limit |
| device-voltages | device_voltages.txt | the largest voltage between any two terminals of every MOS device over lg high and en low, at ff_cold, ff_cold_wcs, ss_hot and ss_cold (commit c61a9ce): 1.50 V at most (M4's gate to the substrate at ff_cold), under the kit's 1.6 V for sg13_lv devices |
| twotone-step | twotone_step.txt | the two-tone at tt, ss_cold and ff_hot_wcs with the benches' 4 ps step, and the same decks rerun at 2 ps: IIP3 moved by at most 0.005 dB and the gain by 0.006 dB (commit 64f4ada); the model bench's low-gain two-tone, moved to 4 ps on commit fca7d0c, gave low-gain IIP3 0.005 dB (tt) and 0.006 dB (ss_cold) above run E4's 2 ps (`signoff sim signoff/lna.toml model --corner tt,ss_cold`) |
| ci-budget | ci_budget.txt | core-minutes of each bench of run E4: 97.5 in all, 45.3 of them two-tones (47 runs with the mismatch samples) and 31.0 the model bench, whose longest run, 291 s, is the longest of the sign-off |
| follower-room | follower_room.txt | IM3 against input power at ss_cold on the extracted leaves (commit 16c493f, before the package ground): IM3 rises from -75.97 to -57.77 dBm as the input rises 6 dB (3.03 dB/dB), so IIP3 holds at -8.49 and -8.65 dBm and the follower is not clipping |
| (benches/compare_netlists.py, once) | schematic_redraw.txt | the hand-drawn leaf schematics against the generated netlists they replaced, device by device (commit 16b52a3): every device identical |
