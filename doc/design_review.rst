Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases by hand and reported the faults below, each with its failing case. A second reading
of the plan added cases R1 to R4. This table keeps each case that held, its fix and the test or run
that covers it. A run named "sign-off run" is ``signoff run signoff/lna.toml`` on the schematic at commit
30a9cb2 (run R3 of the README), unless another commit is named.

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
     - Loop bench in the sign-off run: V_A - V_R at codes 0 and 7 is below 0.12 mV at every
       corner (largest 0.112 mV at ss_hot_bcs, code 0).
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
       print the code. K and |delta| are the worst over all eight codes.
     - Sign-off run: the four benches print the same code at every corner (tt 4, ss_hot 3,
       ss_cold 3, ss_hot_bcs 6, ff_cold 5, ff_hot_wcs 2, ff_cold_wcs 2).
   * - 5
     - Slow transistors with fast passives (rsil 14 percent low, gm 26 percent low) give S21 of
       9.5 to 10.4 dB.
     - serious
     - The crossing is the locked corner ss_hot_bcs, and the gain budget is sized for it.
     - s21 row at ss_hot_bcs in the sign-off run (12.09 dB). The cold crossing ss_cold_bcs is in
       ``make crossings``, recorded in ``doc/runs/crossings.txt`` on commit 1c1b093: 12.91 dB.
   * - 6
     - At ss_hot the noise figure reaches 4.6 to 4.8 dB, and a source resistor at 85 C reads
       0.6 dB low.
     - serious
     - The noise bench holds its 50 ohm source at 290 K (``temp=16.85``) and its load is
       noiseless. M1 and M3 carry about 7.5 mA each.
     - nf row at ss_hot and ss_hot_bcs in the sign-off run. ``tests/test_noise.py`` checks the
       method on matched 3 dB and 6 dB pads in ngspice.
   * - 7
     - At ss_cold, code 7, a five-transistor OTA cannot pull the loop PMOS gates to 0.30 V, so
       the loop stops regulating while its phase margin still looks fine.
     - serious
     - A two-stage OTA with Miller compensation. The second stage is a PMOS common-source stage
       at the load mirror's current density instead of the planned NMOS one, because an NMOS
       stage's gate level is unrelated to its own V_GS and leaves a systematic offset of a few
       millivolts. Its output reaches the sink's V_dsat of about 0.1 V.
     - Loop bench in the sign-off run at ss_cold: balance error 0.05 and -0.04 mV at codes 0 and
       7, phase margin 89 and 91 degrees.
   * - 8
     - The gain split of the Soorapanth and Lee paper, section IV, gives G1 near 2 dB and NF
       near 5.5 dB, over the noise row.
     - serious
     - The split is constrained by the noise row at the worst corner.
     - Planned: the split's calculation from the model's block figures. The model is not built
       yet, so this has not run.
   * - 9
     - ff_cold and the bcs corners need 1.21 to 1.24 I_REF and replica mismatch adds 5.7 percent
       of V_od per sigma, beyond a 0.825 to 1.175 range.
     - serious
     - I_T = I_REF (0.70 + 0.0857 code), M_A two fingers and M_B eight, ties to the lower code,
       the end codes flagged.
     - The command benches print the code, its gm/I_D residual and an end flag at every corner
       and mismatch sample (20 samples at tt picked codes 3 to 5). ``tests/test_trim.py`` covers
       a tie in both orders and a best code at either end.
   * - 10
     - At ss_cold the two-tone envelope takes 95 mV of the follower's 0.13 V of room.
     - serious
     - M4 is 104 fingers at L = 0.13 um and M5 104 fingers at L = 0.26 um (about 12 mA at tt),
       which leaves the sink close to 0.4 V at ss_cold.
     - ``make follower-room``, recorded in ``doc/runs/follower_room.txt`` on commit 1c1b093: at
       ss_cold the lower IM3 product rose from -76.35 to -58.15 dBm between -36 and -30 dBm per
       tone, 3.03 dB per dB.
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
       into rsil and rppd halves, the sign-off run gave -8.33 dBm there, -8.47 dBm at the lowest
       corner (ss_cold) and a spread of 1.97 dB.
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
     - The search picks the code whose M1 c1/I_D (gm/I_D, monotonic in overdrive) is nearest the
       typical die's value at code 4. Predicted IIP3 is printed beside it as a check.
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

The power-down pull-up is switched on only without I_REF (start-up cell, M_ZN to M_PU). The
startup bench ramps the supply a second time with no reference current and prints M1's current and
the supply current at 20 us (``i1_off_ua``, ``supply_off_ua``), with no row of its own. In the CI
run of commit 0860540 they were 0.02 and 1.5 uA at tt and at most 3.5 and 16 uA, leakage at
ff_hot_wcs. Minor findings without a test of their own: the bias draws about 1.9 mA, and supply power
at tt is in the power row; the stage 1 predictor's match gain is measured in the search as the voltage from the
matched input to M1's gate-source; the two stretch rows pull the gain split apart and are not
both met.

The crossings of the specification's ranges (slow and cold, fast and hot at low supply, passives
against transistors) were run once outside CI with ``make crossings`` on commit 1c1b093, every
bench but power at ss_cold, ss_cold_bcs, ss_hot_bcs, ss_hot_hv, ff_hot_bcs and ff_hot_wcs. Every
binding row held there (``doc/runs/crossings.txt``). The stretch rows hold only at tt, so their
misses printed at other corners judge nothing.
