Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases by hand and reported the faults below, each with its failing case. A second reading
of the plan added cases R1 to R4. A second review, held once every row was met on the schematic,
read the circuit as built and added cases S1 to S6 and the minor ones after them. A third review,
held once every row was met on the extracted core, added cases T1 to T5 and the minor ones after
them (T-m1 to T-m6). This table keeps
each case that held, its fix and the test or run that covers it. A run named "sign-off run" is
``signoff run signoff/lna.toml`` on the schematic with the package, at commit 0c05a39 (run R4),
unless another run is named. Run E1 is the same command on commit de5474f with the drawn leaves
extracted, and run C1 is ``signoff run signoff/lna_core.toml`` on commit ce52238. Run R3, on commit 30a9cb2, had no package and trimmed by M1's gm/I_D.
Run E3 is ``signoff run signoff/lna.toml`` on commit e053ae2, with six drawn leaves extracted and
the package ground, pads and re-tuned coils; it gave SIGNOFF PASS. Run E4 is the same command on
commit d6fd82c, with the enable and low-gain circuits drawn into the leaves and their rows in
``signoff/lna.toml``; it gave SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At tt the smaller replica M_B sits in moderate inversion, so V_od = 1.7 I_T R_OD, and its
       n U_T ln 4 term moves V_od1 by +10 and -12 percent over -40 to 85 C at fixed I_T R_OD.
     - serious
     - R_OD is 4.69 kohm of rppd in series with 1.90 kohm of rsil (29 percent, about
       +1000 ppm/K), sized with the simulated replica factor so that the typical die sits at
       code 4.
     - The vod bench of the sign-off run holds the trimmed code and takes M1's overdrive at -40,
       27 and 85 C at every corner. Its row vod_drift (at most 3 percent) was met with 1.26
       percent at worst (ss_hot). At codes far from the trimmed one the drift is larger: a sweep
       run while sizing the bias found up to 8 percent at codes 0 and 1 on the bcs corners.
   * - 2
     - The NMOS trim legs sink current where the loop needs I_T sourced into node R, so the loop
       has no balance point.
     - serious
     - A PMOS mirror (M_TD, M_TO) turns the summed leg current round into node R.
     - Loop bench in the sign-off run: V_A - V_R at codes 0, 7 and the trimmed code is below
       0.12 mV at every corner.
   * - 3
     - A search deck with only part of the circuit draws a different mismatch die from the
       two-tone, so the trim adds error instead of removing it.
     - serious
     - The search and the measurement run the same bench circuit with the same seed, in two
       ngspice runs; the code is set with ``alterparam`` and ``reset``, which keep the draw.
     - Every command bench repeats the search's operating point for the chosen code at 27 C and
       1.2 V and stops unless V_A agrees within 0.1 mV and M1's current within 0.1 percent
       (``same_die_*`` figures, 0 in every run). ``tests/test_same_die.py`` shows the agreement
       for seed 3 and that a die of seed 4 is refused.
   * - 4
     - sparam and noise measured at code 4 while the part trims to about code 2 at ss_hot, which
       reads S21 about 1.5 dB high where it is lowest.
     - serious
     - sparam, noise, tran and twotone are command benches that run the trim search first and
       print the code. K and \|delta\| are the worst over all eight codes.
     - Sign-off run: the six command benches print the same code at every corner (tt 4,
       ss_hot 2, ss_cold 2, ss_hot_bcs 7, ff_cold 6, ff_hot_wcs 2, ff_cold_wcs 2).
   * - 5
     - Slow transistors with fast passives (rsil 14 percent low, gm 26 percent low) give S21 of
       9.5 to 10.4 dB.
     - serious
     - The crossing is the locked corner ss_hot_bcs, and the gain budget is sized for it.
     - s21 row at ss_hot_bcs in the sign-off run (12.70 dB). The cold crossing ss_cold_bcs is in
       ``make crossings``, recorded in ``doc/runs/crossings.txt``.
   * - 6
     - At ss_hot the noise figure reaches 4.6 to 4.8 dB, and a source resistor at 85 C reads
       0.6 dB low.
     - serious
     - The noise bench holds its 50 ohm source at 290 K (by ``dtemp``, see S4) and its load is
       noiseless. M1 and M3 carry about 7.5 mA each at tt.
     - nf row at ss_hot and ss_hot_bcs in the sign-off run (3.19 and 2.94 dB).
       ``tests/test_noise.py`` checks the method on matched 3 dB and 6 dB pads in ngspice.
   * - 7
     - At ss_cold, code 7, a five-transistor OTA cannot pull the loop PMOS gates to 0.30 V, so
       the loop stops regulating while its phase margin still looks fine.
     - serious
     - A two-stage OTA with Miller compensation. The second stage is a PMOS common-source stage
       at the load mirror's current density instead of the planned NMOS one, because an NMOS
       stage's gate level is unrelated to its own V_GS and leaves a systematic offset of a few
       millivolts. Its output reaches the sink's V_dsat of about 0.1 V.
     - Loop bench in the sign-off run at ss_cold: balance error below 0.06 mV at codes 0, 7 and
       the trimmed code, phase margin 83.3 degrees or more by double injection.
   * - 8
     - The gain split of the Soorapanth and Lee paper, section IV, gives G1 near 2 dB and NF
       near 5.5 dB, over the noise row.
     - serious
     - The split is taken at the model's optimum of IIP3 minus NF, within the noise row at the
       worst corner.
     - ``make gain-split`` (``doc/runs/gain_split.txt``, commit ffdeffd) moves gain between
       stage 1 and stage 2 on the model at constant total gain, each stage's output IIP3 and
       input noise held. On the extracted leaves at tt IIP3 minus NF peaks 0.22 dB below the
       built stage 1 gain and only 0.001 dB above the design, a flat optimum. NF reaches the
       4.5 dB row 7.5 dB below the built split (ss_hot_bcs) and IIP3 the -10 dBm row 7.8 dB
       above it (ss_cold). S21 does not bound the split, because the total gain is held.
       Transistor runs on the schematic at tt with R_P and R_L2 rescaled: at the optimum the
       merit moved -0.015 dB (model -0.001 dB). At +2.3 dB it rose 0.19 dB where the model gave
       -0.06 dB, because a smaller R_L2 also gives o2 more DC room, which the model holds fixed.
       At -2.5 dB the total gain fell 1.2 dB, the trim took code 6, and IIP3 fell 3.9 dB.
   * - 9
     - ff_cold and the bcs corners need 1.21 to 1.24 I_REF and replica mismatch adds 5.7 percent
       of V_od per sigma, beyond a 0.825 to 1.175 range.
     - serious
     - I_T = I_REF (0.70 + 0.0857 code), M_A two fingers and M_B eight, ties to the lower code,
       the end codes flagged.
     - The command benches print the code, its gain residual and an end flag at every corner
       and mismatch sample (20 samples at tt picked codes 3 to 5, at ff_hot_wcs codes 1 to 3).
       ``tests/test_trim.py`` covers a tie in both orders and a best code at either end. Since
       the trim holds the gain (S6), the range is used from code 1 to 7, and ss_hot_bcs sits at
       code 7, flagged.
   * - 10
     - At ss_cold the two-tone envelope takes 95 mV of the follower's 0.13 V of room.
     - serious
     - M4 is 104 fingers at L = 0.13 um and M5 104 fingers at L = 0.26 um (about 12 mA at tt),
       which leaves the sink close to 0.4 V at ss_cold.
     - ``make follower-room``, recorded in ``doc/runs/follower_room.txt`` on commit bda6c13 with
       the package: at ss_cold (code 2) the lower IM3 product rose from -79.08 to -61.03 dBm
       between -36 and -30 dBm per tone, 3.01 dB per dB.
   * - FFT
     - One sample too many puts 2.43 GHz 0.024 bin off and reads IIP3 5 dB low.
     - minor
     - The record is resampled to exactly 100 ns, every tone and product must fall on a 10 MHz
       bin, and the bins beside each must be 20 dB below it.
     - ``tests/test_twotone.py``: a record with one extra sample gives the right IIP3, and read
       without resampling it is 3 to 7 dB low.
   * - R1
     - The locked corners pair fast transistors only with fast passives. With the loads 14
       percent high the gain rises and IIP3 falls, so the IIP3 spread is never judged there.
     - serious
     - Corners ff_hot_wcs (1.08 V, 85 C) and ff_cold_wcs (1.32 V, -40 C) were added to the
       project's configuration, so every row, IIP3 and its spread included, runs there.
     - The case held: the first cut gave -12.25 dBm at ff_hot_wcs and a spread of 7.4 dB over
       the seven corners. With R_L2 in rppd, M3 at M1's density, a larger follower and R_P split
       into rsil and rppd halves, run R3 gave -8.47 dBm at the lowest corner and a spread of
       1.97 dB. Both corners are now locked. In the sign-off run IIP3 is -8.32 dBm at
       ff_hot_wcs, the lowest corner, and the spread 1.40 dB.
   * - R2
     - The binding rows apply after extraction, but no configuration of kind analog holds them to
       the extracted core.
     - serious
     - A configuration of kind analog for lna_core with DRC and LVS, whose benches run every
       binding row on lna_top with the extracted core, the schematic buffer and the frozen coils.
     - Not built yet; the layout row of signoff/pending carries this rule.
   * - R3
     - Predicted IIP3 is not monotonic in overdrive, so a search for the code nearest a frozen
       IIP3 target can pick a code far below the wanted overdrive.
     - serious
     - The search picked the code whose M1 c1/I_D (gm/I_D, monotonic in overdrive) is nearest
       the typical die's value at code 4. Since S6 it picks by the amplifier's gain instead,
       and predicted IIP3 and gm/I_D are printed beside it as checks.
     - The case held: on the typical die (``make trim-target``) predicted stage 1 IIP3 over codes
       0 to 7 was -0.5, 5.3, 11.9, 6.6, 5.3, 4.8, 4.5 and 4.2 dBm, while gm/I_D fell steadily
       from 9.84 to 5.22 per volt.
   * - R4
     - ``reset`` would draw a new mismatch die for every code, so the chosen code belongs to no
       die.
     - none
     - None needed. With ngspice 45 and the kit's mismatch libraries the draw survives
       ``alterparam`` and ``reset``.
     - ``tests/test_same_die.py::test_reset_keeps_the_mismatch_draw`` runs
       ``tests/cases/reset_mismatch.sp``. The same-die check of finding 3 guards every run.

   * - S1
     - With the package's bond wire on VDD and no on-chip decoupling, the three stages feed back
       through the supply: K = -1.4 at tt and S21 4 dB high.
     - serious
     - The buffer has its own supply pin vddb. lna_core and the buffer's pin each hold lna_decap
       (49 pF of cap_cmim units behind about 2 ohm of rsil, sized on K and on S21 at
       ss_hot_bcs). Every bench places lna_top in spice/package.spice (1 nH with 0.3 ohm on each
       supply pin, ground ideal).
     - The case held: ``make package-cases`` (``doc/runs/package_no_decoupling.txt``, extracted
       leaves, commit e01ad1e) gives K = -1.80 with one pin and no decoupling at tt, and
       K = 2.82 with two pins and none, against 180 as built. The sign-off run, with the
       package at every corner and over all eight codes: K 159 or more, \|delta\| 0.985 or
       less, S21 12.70 dB or more.
   * - S2
     - A flat extracted core loses the net and device names the benches probe.
     - serious
     - Each leaf drawn as its own cell and listed with its layout, V_od read without a device's
       vth.
     - Fixed. Stage 1, stage 2, the bias, the start-up and the decoupling are drawn as leaves
       and listed with their layouts in ``signoff/lna.toml``, and the assembled core is judged
       whole in ``signoff/lna_core.toml`` (DRC, LVS, extraction and the locked start-up row,
       run C1 on commit ce52238). In run E1 (commit de5474f) every command bench ran its trim
       search, same-die check and loop opening on the extracted leaves, and every binding row
       was met. V_od is now 2 I_D / g_m from a sweep of I_REF, which drifts more over
       temperature than V_GS - V_th did, so the own row stands open (doc/notes/core-layout.md).
   * - S3
     - One extracted device per finger makes the benches about 14 times slower.
     - serious
     - Fewer, wider fingers in the bias and start-up, or a finger-merged extracted netlist.
     - Fixed with both. The bias and start-up units went from 0.3 to 0.6 um and the loop PMOS
       fingers from 4 to 8 um (706 fingers to 419, dummies not counted), and the benches simulate the
       extraction with each device's fingers merged (``layout/merge_fingers.py``), which keeps
       all of Magic's capacitance. ``make finger-split`` (``doc/runs/finger_split_twotone.txt``)
       times one twotone run at tt (commit b0d8fcb): 42 s on the schematic (38 MOS), 353 s on
       the schematic split finger by finger (419 MOS), and 69 s on the merged extraction (46
       MOS with the dummies, 329 wiring capacitors). Run E1, every row at every corner with 40
       mismatch samples, took 7.5 minutes on 8 cores.
   * - S4
     - The noise bench's source line ``temp=16.85`` makes noise at 317 K, so NF read 0.2 dB
       high, and the pad test never ran that line.
     - serious
     - The source line is written by ``lna.search.source_line`` with ``dtemp`` from the
       corner's temperature.
     - ``tests/test_noise.py`` runs its pads through that function at -40, 27 and 85 C (NF equal
       to the loss within 0.002 dB), fails the old line kept in
       ``tests/cases/source_instance_temp.sp``, and agrees with ngspice's own S-parameter noise
       figure within 1e-4 dB. NF at tt is now 2.31 dB (it read 2.53 dB in R3).
   * - S5
     - The leaf schematics are typed out by scripts as grids of symbols with net labels and no
       wires.
     - serious
     - The leaves drawn by hand in xschem with wires, and the generators retired.
     - Done. The six leaf schematics are drawn with wires, and their netlists equal the
       generated ones device by device (``doc/runs/schematic_redraw.txt``). LVS of the core
       against them matches (``signoff run signoff/lna_core.toml``).
   * - S6
     - At ff_hot_wcs, 2 of 20 mismatch dice fell below -10 dBm, because each code up costs 2 dB
       of IIP3 there and the dice with more gain took the higher code.
     - serious
     - The trim picks the code whose gain at 2.44 GHz, 27 C and 1.2 V is nearest the typical
       die's at code 4, among codes up to the gain's peak (doc/notes/rf-iip3-mismatch-hot-wcs.md).
     - The case held with the package and the old trim: -10.21 dBm worst. Row iip3_mismatch in the
       sign-off run: -8.35 dBm worst at ff_hot_wcs (codes 1 to 3) and -8.00 dBm at tt.
       ``make model-codes`` records the two-tone and model IIP3 at every code and corner
       (``doc/runs/model_iip3_by_code.txt``).
   * - S-m1
     - ss_hot_bcs trims near the top of the range, so mismatch dice can run out of codes.
     - minor
     - With the gain trim ss_hot_bcs takes code 7 and is 0.65 dB short of the target, so the code
       of margin is not kept. S21 is what the margin was for, and the gain trim gives more of it.
     - ``make s21-mismatch`` (``doc/runs/s21_mismatch_ss_hot_bcs.txt``): over 20 dice S21 is
       11.47 to 13.47 dB, all at code 7. The gm/I_D trim gave 10.75 to 12.10 dB on the same dice
       (commit a08745a), below the row on some.
   * - S-m2
     - Voltage injection at the OTA output overstates the loop's phase margin by 6 to 8 degrees.
     - minor
     - Middlebrook's double injection at codes 0, 7 and the trimmed code.
     - bias_loop_pm in the sign-off run: 79.0 degrees worst (ff_cold). ``tests/test_loop.py``
       checks the combination on a loop of known Z_o and Z_L.
   * - S-m3
     - The package costs S21 at ss_hot_bcs, and the tank and match sit above the band.
     - minor
     - R_D was set where K peaks, which also costs the least S21 (0.15 dB better than 4 ohm).
       Lg, Ls and Ld are re-tuned once after extraction.
     - Lg 7 to 7.8 nH and Ld 2 to 1.95 nH at tt on the extracted leaves, frozen before the rows
       were judged (``doc/notes/coil-retune.md``, ``doc/runs/coil_retune.txt``): S21 peaks at
       2.43 GHz and S11 is lowest at 2.44 GHz. Run E1: S21 13.09 dB at ss_hot_bcs.
   * - S-m4
     - Magic's cap_cmim generator clamps w and l at 30 um.
     - minor
     - Capacitors over 30 um a side become unit arrays.
     - Fixed. Every capacitor over 30 um a side is an array of equal square units in the
       schematic (C_IN 3, C_F 2, C_C2 3, C_T 2, C_C3 4, C_OUT 6 units, written by the
       generator), and LVS of the core matches (run C1).
   * - S-m5
     - Once the leaves carry layouts, a fault in a schematic alone reaches LVS and no row.
     - minor
     - Circuit faults patch the schematic and the layout script together, or sit in the buffer or
       the coils.
     - ``signoff/lna_core.toml`` plants the start-up pull-up M_ZP at L = 1 um in the schematic
       and the layout script together, so LVS matches and the core start-up row fails, and a
       via left out of stage 2's layout, which LVS refuses. Both are caught in run C1.
       ``signoff/lna.toml`` plants the follower's sink M5 at L = 0.13 um in the buffer, a
       schematic-only cell, which moves the model's IIP3 by about 5 dB and fails the iip3 row
       (``doc/runs/model_fault.txt``).
   * - S-m6
     - R_P2 and R_L2 are mostly rppd head resistance, and R_L2 carries 7 mA.
     - minor
     - The kit's current density is checked when the leaves are drawn.
     - Partly done. The kit's technology LEF gives 1 mA/um on Metal1 and 2 mA/um on Metal2 to
       Metal5 (no temperature stated), and the lines were drawn to at most 1 mA/um. No file of
       the kit on this machine gives a current limit for rppd (the r3_cmc model card leaves
       jmax at its default), and the process specification could not be read here, so R_L2
       (0.70 mA per um of width) and R_P2 (0.77 mA/um) are not checked against one.
   * - S-m7
     - S22 is -2.45 dB and no row covers it.
     - minor
     - The datasheet states it.
     - Done. The datasheet's Output match section gives S22 = -2.49 dB at tt, code 4, on the
       extracted leaves (7.4 - j10.3 ohm, ``make datasheet-plots``, commit a9aeae7).
   * - T1
     - Every return of the amplifier meets at one die ground, so a shared ground bond feeds the
       output current back into the input loop: K -0.43 at code 7 with 0.2 nH of common ground at
       tt, 0.78 with 0.05 nH.
     - serious
     - Ls returns to the paddle through lna_top's port gls. The buffer's decoupling is
       lna_decap_buffer, whose MIM bottom plates return on their own pin (vssd) and down-bond,
       so the output current no longer crosses the die's ground bonds. The die ground goes
       through four down-bonds of 0.2 nH and 0.05 ohm. Every bench places the amplifier in this
       package (``doc/notes/package-ground.md``).
     - Run E3: K at least 2.65 over every code and corner (ss_hot_bcs). ``make package-cases``
       (commit bf52a89, ``doc/runs/package_ground.txt``): every return through one 0.2 nH bond
       gives K -0.67 to -0.005 at tt, ss_hot_bcs, ff_cold and ff_cold_wcs, and the largest common
       inductance with K above 1 is 0.02 nH. The die ground alone holds K above 1 up to 0.1 nH
       (0.05 nH with the decoupling returned to the die ground). Run D1
       (``signoff run signoff/lna_die.toml --release``, commit 99d6be1): the AC deck on the die
       drawn as one cell and extracted whole, with its coils, pads and ground bonds, gives K at
       least 2.61 over every code at tt, ss_cold and ff_hot (row die_k, at least 2).
   * - T2
     - A buffer ground split from the core's cannot be drawn or extracted apart, because the
       substrate joins them.
     - serious
     - One ground, vss, with several down-bonds. The decoupling return vssd carries no
       substrate tie and no device body: R_D's body and the tie of lna_decap_buffer stay on vss.
     - ``signoff run signoff/lna_buffer.toml``: LVS of lna_decap_buffer matches with ret and vss
       apart, and the amplifier is judged with one die ground in run E3. Run D1: the die drawn
       as one cell has one vss net joined in metal with three pins, LVS matches it with vssd
       apart, and its AC deck runs on the grounds joined as drawn (K at least 2.61).
   * - T3
     - An enable that forces only the loop, the gates and vbn leaves the bias mirrors running,
       50 to 74 uA against a 2 uA aim.
     - serious
     - en low returns the iref line to vss through M_OFF (2 by 0.13 um, driven by a minimum
       inverter in lna_startup), so every mirror stops and the start-up holds the loop off as
       without I_REF; the trim pins keep their code.
     - Run E4, enable bench: off current 0.34 uA at tt (row at most 2 uA), printed at every
       corner up to 15.3 uA at ff_hot_wcs (leakage, ``doc/notes/enable-off-leakage.md``); the
       iref line sits at 5 to 9 mV; wake-up from en rising 1.08 us at worst (ff_hot_wcs, row at
       most 2 us). The planted fault with M_OFF driven from en instead of enb is caught by
       off_current (47 mA with en low).
   * - T4
     - A low-gain step at o2 cannot pass M3's limit near -3 dBm at tt, and an NMOS switch from
       vdd to o2 never conducts.
     - serious
     - A switched leg across the tank from d1 to vdd: R_LG (rppd, 20 by 0.6 um) in series with
       M_LG (PMOS, 72 fingers of 5 um, source at vdd). C_T shrank to 19.3 um units for its off
       capacitance; the coils kept their values.
     - Run E4, lowgain and model benches at every corner, code from the normal mode: step 9.66
       (ss_hot_bcs) to 11.19 dB (ff_hot_wcs), IIP3 at least -1.92 dBm (ss_cold), S11 at most
       -11.59 dB, K at least 2.91 with \|delta\| at most 0.985, NF at most 7.32 dB. The normal
       mode's S21 lost at most 0.16 dB against run E3 (0.015 dB at ss_hot_bcs).
   * - T5
     - A wake-up bench at 2 ps steps costs about 15 minutes a corner.
     - serious
     - Wake-up in CI from a bias-only transient with 1 ns steps, against current bounds
       calibrated on the AC bench (``make wakeup-calibration``); one RF wake-up at tt with 2 ps
       steps as a record (``make rf-wakeup``). The two-tone and model transients went from 2 ps
       to 4 ps steps, which moved IIP3 by at most 0.005 dB at tt, ss_cold and ff_hot_wcs
       (``make twotone-step``, commit 64f4ada). The low-gain two-tone of the model bench moved
       to 4 ps on commit fca7d0c, which moved low-gain IIP3 by 0.005 dB at tt and 0.006 dB at
       ss_cold against run E4 (``signoff sim signoff/lna.toml model --corner tt,ss_cold``). The
       trim search reads its operating point off its I_REF sweep.
     - Run E4 took 97.5 core-minutes of benches against 111 in the CI run of commit 960d085, and
       15.2 minutes on 8 cores (``make ci-budget``, ``doc/runs/ci_budget.txt``). CI (``.ci/run`` in a clean clone of commit
       5547fee, empty HOME, 8 cores) exited 0 in 13 min 51 s, under the 20-minute aim, with
       79.1 core-minutes of benches.
   * - T-m1
     - The own layout-rule rows of lna_core.toml can never pass, because signoff judges a command
       bench by the netlist it simulates.
     - minor
     - The rows left lna_core.toml; the rules stay in ``make test``.
     - ``tests/test_rules.py`` fails CI on a violation, on the core and on the drawn buffer (worst
       N+ to tie distance 6.2 um on the core, 2.94 um on the buffer). ``signoff run
       signoff/lna_core.toml`` now ends SIGNOFF PASS.
   * - T-m2
     - No document gives the input 1 dB compression point.
     - minor
     - A command bench of the project's own (``benches/rfbench.py p1db``, in
       ``benches/records.toml``) with its measurement code in ``lna/compression.py``.
     - ``make p1db`` (``doc/runs/p1db.txt``) at the seven corners, in the datasheet;
       ``tests/test_compression.py`` holds a cubic of known compression, both orders of the
       points, a missing point and a sweep that never compresses.
   * - T-m3
     - Pads and their ESD were nowhere: 150 fF at g1 and rfout took S21 at ss_hot_bcs from 13.09 to
       11.95 dB.
     - minor
     - A 150 fF allowance at g1, s1, d1 and rfout in the package, in place before the coil
       re-tune; the coils re-tuned at tt for centring (Lg 6.25 nH, Ls 0.6 nH, Ld 1.88 nH).
     - Run E3: S21 12.55 dB at ss_hot_bcs, S11 at most -11.85 dB (ss_hot). ``make coil-retune``
       (``doc/runs/coil_retune.txt``, ``doc/notes/coil-retune.md``).
   * - T-m4
     - When en falls at ff_cold, o2 jumps about 0.4 V and C_C3 lifts M4's gate above vddb.
     - minor
     - Device voltages over the mode changes are measured against the kit's safe-operating
       bounds for sg13_lv devices (1.6 V for each terminal pair, in the kit's MOS model cards).
     - ``make device-voltages`` (commit c61a9ce) at ff_cold, ff_cold_wcs, ss_hot and ss_cold, lg
       high for 1 us then en low for 1 us: largest 1.50 V (M4's gate to the substrate at
       ff_cold), largest V_GS and V_DS 1.41 V; no device over 1.6 V.
   * - T-m5
     - In low gain, S21 and NF fall outside the specification's rows, which hold in the normal
       mode.
     - minor
     - The datasheet and the rows' descriptions in lna.toml say that the specification's rows
       hold in the normal mode and that the low-gain rows are the project's own.
     - Run E4: low-gain S21 2.87 dB at ss_hot_bcs, NF up to 7.32 dB; datasheet, section Modes.
   * - T-m6
     - Stage 1's own IIP3 from the block benches is lower than the memoryless prediction, so low
       gain must be budgeted on the block figures.
     - minor
     - The model bench runs in low gain too, with stage 1's block taken from the low-gain
       two-tone, and its IIP3 is held to the two-tone by the row lg_model_iip3.
     - Run E4: stage 1's own IIP3 in low gain +0.38 (ss_hot_bcs) to +5.67 dBm (ff_cold_wcs); the
       low-gain model within 1.28 dB of the two-tone (ff_cold_wcs).

The power-down pull-up is switched on only without I_REF (start-up cell, M_ZN to M_PU). The
startup bench ramps the supply a second time with no reference current and prints M1's current and
the supply current at 20 us (``i1_off_ua``, ``supply_off_ua``), with no row of its own. In the
sign-off run they were 0.02 and 1.5 uA at tt and at most 3.5 and 16 uA, leakage at ff_hot_wcs.
Minor findings without a test of their own: the bias draws about 1.9 mA, and supply power at tt is
in the power row; the stage 1 predictor's match gain is measured in the search as the voltage from
the matched input to M1's gate-source; the two stretch rows pull the gain split apart and are not
both met.

The crossings of the specification's ranges (slow and cold, fast and hot at low supply, passives
against transistors) were run again on the final circuit, with the package, the gain trim and the
mode circuits on the extracted leaves, outside CI, with ``make crossings`` on commit db779b2: the
sparam, noise, twotone, startup, loop, vod and model benches at ss_cold, ss_cold_bcs, ss_hot_bcs,
ss_hot_hv, ff_hot_bcs and ff_hot_wcs. Every binding row held there (``doc/runs/crossings.txt``).
The worst figures were S21 12.54 dB and K 2.66 (ss_hot_bcs), S11 -12.21 dB (ff_hot_wcs), NF
3.05 dB (ss_hot_bcs), IIP3 -8.16 dBm (ss_cold), start-up 4.58 mA and phase margin 78.6 degrees
(ss_cold_bcs), V_od drift 1.69 % (ss_cold_bcs and ss_hot_bcs), and the model was within 0.48 dB
of the two-tone (ss_cold). The stretch rows hold only at tt, so their misses printed at other
corners judge nothing.
