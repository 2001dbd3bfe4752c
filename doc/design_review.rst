==================
aticyc plan review
==================

1 Findings
==========

The plan was read by reviewers who had only the specification and the plan,
and who worked concrete cases through it by hand. A second reading of the plan
and the specification added the cases of section 2. The table below lists each
finding with its failing case, its severity, the fix that the design carries
and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Input devices sized for 0.5 mV offset give Cpi of 250 fF against the
       20 fF first assumed, so beta, loop gain and f_cl fall below target.
     - high
     - Co of 200 fF, beta 0.31 in amplify, OTA gain of 68 dB at every corner,
       OTA inputs never reset.
     - ota_loop (loop_gain_fast_db, fcl_fast_mhz), conv_fast at tt with five
       mismatch samples
   * - 2
     - The offset of the folding sources and sinks was left out, and the
       total rose to 0.84 mV.
     - high
     - 0.6 mV sigma budgeted over the input pair, sources and sinks.
     - ota_offset (offset_mv, ten mismatch samples), conv_fast
   * - 3
     - The residue spans plus and minus Vref, so an OTA built for 0.55 V to
       1.05 V clips r1 at the +0.75 V level.
     - high
     - Each output is linear from 0.40 V to 1.20 V with wide-swing cascode
       bias.
     - conv_fast at ss_cold, ota_loop (gain_swing_fast_db)
   * - 4
     - Standard switches are off in mid-range at ss_cold and add a pole with
       Cpi inside the loop.
     - high
     - Low-Vt transmission gates below 2 kohm, phase margin measured with
       the switches in place.
     - pairsw_ron (ron_loop_kohm), ota_loop (pm_fast_deg, pm_slow_deg)
   * - 5
     - Roles changing at the rising edge can open the input switches of
       pair A before its top plates.
     - medium
     - Roles are presented at the falling edge and applied by pairsw at
       their own step.
     - phasegen_steps (gap_min_ns), conv_fast at ff_hot, settle
   * - 6
     - A high input common mode starves the OTA tail at ss_cold.
     - medium
     - Input common mode specified as 0.8 V plus or minus 50 mV, tail
       headroom budgeted at 0.75 V.
     - not yet: the crossing runs at 0.75 V and 0.85 V input common mode
   * - 7
     - DVALID could be raised while the bias still moves after a ramp or a
       mode change.
     - medium
     - Bias designed to settle within the two blanked conversions, and a
       SLOW toggle added to the start-up bench.
     - bias_start (fast_us, slow_us, fast_toggle_us, slow_toggle_us),
       cm_settle (cm_settle_fast_us, cm_settle_slow_us)
   * - 8
     - The error allowance at a code centre is 1.375 LSB, and the first
       budget left out terms.
     - medium
     - Budget recounted with every residue, giving 1.16 LSB.
     - conv_fast at tt with five mismatch samples
   * - 9
     - The lightest loads, in the hold of cycle 0 and the amplify of cycle 6,
       set the phase margin.
     - low
     - ota_loop measures hold of cycle 0 and amplify of cycles 1 and 6.
     - ota_loop at ff_hot
   * - 10
     - A new decision reaches the pair still in the loop and kicks the
       summing node.
     - medium
     - The digit is held by the digitlatch leaf from step 7, and the DAC
       switches open at step 4, after the pair has left the loop. This
       replaced the first fix (DAC switches open at step 1) after the case of
       entry 20 in section 3.
     - conv_fast (levels whose digits change sign), settle

2 Cases of the second reading
=============================

The cases 11 to 15 below were found by reading the plan, with no simulation,
and 16 to 18 by running the first blocks. Each is listed with what the design
does about it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 11
     - Levels at odd multiples of Vref/16 end with residues of zero, so
       digits d5 to d7 are never exercised and a core stuck there passes.
     - conv_fast uses levels of 17k - 120 LSB for k = 0 to 14 and 127 LSB,
       after an over-range warm-up of +144 LSB, and conv_slow uses -93, 61,
       -37 and 45 LSB, where d5 to d7 take both signs.
     - conv_fast, conv_slow
   * - 12
     - Rows meant for the extracted layout are judged on schematics.
     - A configuration of kind analog for the OTA, the CMFB and the
       capacitor array, on the extracted netlists.
     - signoff/ota.toml (ota_alone), signoff/cmfb.toml (cm_loop) and
       signoff/caparray.toml (settle), on the extracted netlists; the
       converter configuration also simulates the three drawn blocks
   * - 13
     - A change from slow to fast mode runs one conversion at the new clock
       with the old bias and flags it valid.
     - A boundary at which SLOW differs from SLOW_Q also voids the
       conversion just ended. CLK is changed together with SLOW.
     - sequencer RTL test (tests/rtl), both directions
   * - 14
     - A full-scale input leaves the OTA input off its offset point after
       cycle 7, which shifts the next conversion.
     - In cycle 7 pair B leaves the loop and samples as a load, and the
       otareset leaf closes the OTA in unity feedback until step 3 of the
       next boundary. conv_fast converts 127 LSB followed by -1 LSB.
     - conv_fast (code of the -1 LSB level), ota_loop (reset phase in
       pm_fast_deg and pm_slow_deg), sequencer RTL test (role WR)
   * - 15
     - A bias generator resting at zero current passes a start-up row that
       only looks at settling.
     - bias_start prints the final current, held to a band around 10 uA
       and 1 uA.
     - bias_start (iota_fast_ua, iota_slow_ua)
   * - 16
     - The DAC switches at the common mode reach 3 kohm at ss_cold, above the
       2 kohm of the other in-loop switches.
     - No change. With Cs of 200 fF the time constant is 0.6 ns against an
       amplify window of 480 ns.
     - ota_loop and settle at ss_cold, with pairsw in place
   * - 17
     - The settling bench took an input whose first residue step is not the
       largest.
     - settle converts 48 LSB. At 33 LSB and 37 LSB the upper comparator
       inside the converter took digit 0 at ff_hot, where it switches
       between 250 mV and 275 mV, so the bench now also fails when either
       conversion takes another first digit.
     - settle (error_mv)
   * - 18
     - With a transient step of 1 ns and no largest step, the whole-circuit
       decks would run far beyond their time.
     - The conversion decks give tran a largest step (parameter tmax,
       10 ns in fast mode and 100 ns in slow mode).
     - CPU time of each bench, listed in the README; `make accuracy` ran
       conv_fast and settle with a 1 ns step and gear integration at tt
       (whole-converter notes, section 8), and the convergence runs of
       case 25 cover every corner

3 Changes after the first whole-circuit runs
============================================

The first runs of the whole circuit showed the cases below, which changed the
plan. They are recorded here with the run that covers each. The entries were
then read, apart from the work behind them, against the schematics and their
netlists, the core netlist, the sequencer, the design notes, the testbenches
with their rows, and the plan with its review. Five short runs were made for
that reading, and its result follows the list of cases.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 19
     - CMC drove the offset-sized sinks directly, so the switched-capacitor
       CMFB moved it by under 1 % a clock and the outputs sat at the rail.
     - Each sink is split into a main device on VBCM and a control device on
       CMC that carries 27 % of the current, and the CMFB capacitors are
       100 fF.
     - cm_settle (cm_settle_fast_us, cm_settle_slow_us), ota_loop
       (cm_pm_fast_deg, cm_pm_slow_deg through the CMFB capacitors)
   * - 20
     - DAC switches that open at step 1, with their pair still in the loop,
       leave unequal charge on the OTA input capacitance, and every residue
       after a transfer was 15 mV high.
     - The digit is held from step 7 by the digitlatch leaf, which feeds
       both the DAC and the sequencer, and the DAC switches open at step 4,
       after the pair has left at step 3. SO now closes at step 5 and opens
       at step 4.
     - conv_fast (code_error_lsb, with five mismatch samples at tt),
       pairsw_ron, phasegen_steps
   * - 21
     - A step pulse of about 3 ns reset the SO latch only partly, and the
       result depended on the simulator's step control.
     - Wider, flat-topped step pulses and stronger latch stacks.
     - phasegen_steps (gap_min_ns, latch_sep_min_frac)
   * - 22
     - The TI switches of the pair leaving the loop opened in 0.2 ns and left
       up to 2 mV differential on the floating OTA inputs at the top of the
       range (4.3 mV per transfer at the output), and FO opening with TI in
       cycle 6 left 19 mV. 127 LSB converted to 253 in one mismatch sample.
     - TI opens over about 1.5 ns through weak drivers, the joining pair
       waits for S5, and FO resets at S4.
     - conv_fast and conv_typ (127 LSB level); the traced deck of the
       whole-converter notes, section 7
   * - 23
     - digitlatch still had the latch of pairsw from before its fix, and the
       end of S7 set its LO output with both comparators low (67 LSB
       converted to 191 in one mismatch sample).
     - digitlatch and otareset carry the robust latch of pairsw.
     - conv_typ; reset_ron (otareset latch)
   * - 24
     - With the three drawn blocks extracted, fcl_fast fell to 4.48 MHz at
       ff_hot and gain_swing_fast to 57 dB at ss 85 C 1.62 V.
     - A third more current in every OTA branch, shorter folding sources, a
       higher cascode bias, and a temperature term in the bias cell.
     - ota_loop (fcl_fast_mhz, gain_swing_fast_db), bias_start, and the
       crossing runs of the crossings notes

Each run below used the converter configuration at one corner, with the OTA,
the CMFB and the capacitor array extracted, and gave the figures listed.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Testbench
     - Corner
     - Figures
   * - cm_settle
     - ss_cold
     - cm_settle_fast_us 7.08, cm_settle_slow_us 44.96, cm_error_fast_mv
       1.70, cm_error_slow_mv -8.96
   * - phasegen_steps
     - ss_cold
     - t_s3_ns 3.39, t_s4_ns 6.58, t_s5_ns 9.64, t_s7_ns 28.32,
       gap_min_ns 1.22, width_min_ns 5.12, t_so_off_ns 7.02, t_ti_on_ns
       9.97, latch_sep_min_frac 0.960
   * - phasegen_steps
     - ff_hot
     - t_s3_ns 2.21, t_s4_ns 4.01, t_s5_ns 5.75, t_s7_ns 17.01,
       gap_min_ns 0.90, width_min_ns 2.93, t_so_off_ns 4.18, t_ti_on_ns
       5.87, latch_sep_min_frac 0.909
   * - reset_ron
     - ss_cold
     - ron_reset_kohm 1.654, goff_reset_nsiemens 0.0021, close_delay_ns
       0.30, open_delay_ns 0.55
   * - ota_loop
     - ff_hot
     - fcl_fast_mhz 5.757, gain_swing_fast_db 75.68, loop_gain_fast_db
       65.48, pm_fast_deg 72.11, pm_slow_deg 74.08, cm_pm_fast_deg 85.80,
       crossover in the amplify of cycle 1 of 5.757 MHz at 10 uA and
       0.734 MHz at 1 uA

The result for each entry is given in the following table. A fix is called
verified where its devices, sizes and steps were found in the netlists as the
entry states them. No fix was undone in simulation, so whether a testbench
would fail without its fix was judged by reading, with an estimate where a
figure is given.

.. list-table::
   :header-rows: 1
   :widths: 4 28 36 32

   * - No.
     - Checked
     - Result
     - Open point
   * - 19
     - MN1 and MN2 of 32/9 on VBCM and MN3 and MN4 of 12/9 on CMC in the
       OTA, CS and CR of 7 x 7 um in the CMFB, CC1 and CC2 removed, the OTA
       notes (section 7), the cm_settle and ota_loop decks, cm_settle at
       ss_cold.
     - Fix verified. It removes the stated cause, since CMC now carries
       about 1.6 pF against 200 fF of sense capacitance. cm_settle would
       probably fail with the old sinks, because a refresh that moves CMC by
       under 1 % leaves the common mode still moving at the end of the
       17 us run. ota_loop would not fail, because a bench source sets CMC
       at DC and the margin stays near 90 degrees whatever the divider
       (OTA notes, section 7.1). It shows only that the changed loop is
       stable.
     - cm_settle sets no limit on cm_error_fast_mv or cm_error_slow_mv, so
       an output common mode held at a rail for the whole run can pass with
       a settling time near the end of the ramp. cm_settle feeds IBIAS at
       10 uA at every corner, while the bias cell gives 8.49 uA at ss_cold.
       If the time after the ramp scales with the inverse of the current,
       as where VBP and VBNC set it, cm_settle_fast at ss_cold would be
       about 8.2 us against 8 us (estimate, not run).
   * - 20
     - AMP set at S7 and reset at S4, SO set at S5 and reset at S4 and TI
       reset at S3 in the pairsw netlist, the digitlatch netlist, the core
       netlist (DAC and sequencer both take HI and LO from digitlatch), the
       sequencer, the role changes of all eight boundaries traced by hand
       against those steps, the whole-converter notes (sections 4 and 6),
       phasegen_steps at ss_cold and ff_hot.
     - Fix verified. The opening DAC switches now inject into a pair that
       has left the loop, which removes the stated cause. Every Cs bottom
       plate breaks before it makes (S4 to S5, or S4 to S7), and the DAC
       level of a pair in the loop cannot change between S5 and the S3 of
       the next boundary, because digitlatch changes only at S7. The aim of
       finding 10 therefore still holds, by other means, and steps 1 and 4
       of the plan's boundary table have changed. conv_typ would probably
       fail with the fix undone (15 mV on every transfer is about 1.2 LSB at
       the input). pairsw_ron pulses every step at once and phasegen_steps
       never takes a pair out of amplify, so neither would fail.
     - Finding 10 in section 1 still gives the old fix. AMP is set at S7
       while digitlatch takes the new digit at S7, so the Cs plates may see
       the last digit's level for a fraction of a nanosecond (not measured).
       phasegen_steps loads S3, S4 and S7 with two pairsw cells only, while
       in the core otareset adds two devices to S3 and to S4 and digitlatch
       adds eight to S7, twice the pairsw load there.
   * - 21
     - Set and reset stacks of 1.26 um, keepers of 0.42/1, feedback pMOS of
       0.84 and idle-stack clamps in pairsw, step pulses from a falling tap
       to a later rising tap with two squaring inverters in phasegen, the
       pair-switch notes (sections 1 and 4), phasegen_steps at ss_cold and
       ff_hot.
     - Fix verified. S6 no longer drives any pairsw latch, because SO now
       resets at S4. phasegen_steps does not exercise the case. It runs with
       a 0.2 ns step, where the failure needed steps of about 1 ns at
       trtol 7, and latch_sep_min_frac compares q with qb from 40 ns after
       each edge, which a latch flipped to the wrong state also meets. Only
       the conversion decks, at trtol 7 with a 10 ns largest step, cover
       the case.
     - width_min_ns has no row, and at ff_hot it is 2.93 ns, close to the
       3 ns pulse that failed, although the pulse is now flat. No row checks
       the state of a latch after its step (gate_hold_err_mv is printed
       without a limit). The deck's comments still give SO off at S6 and TI
       on at S4.
   * - 22
     - TI gate drivers in pairsw (pull-down nMOS 0.42/4, pull-up pMOS
       0.42/1, turn-on devices of 1 um and 2 um), TI set at S5, FO set and
       reset at S4, the whole-converter notes (sections 7 and 8), the
       pair-switch notes (section 4).
     - Fix verified. At tt and ss_cold the traced transfer errors fall to
       0.5 mV at most, so the stated cause is removed there. At ff_hot the
       traced deck still loses 1.6 mV to 2.9 mV per transfer and 7.1 mV in
       cycle 6, and that remainder is not traced. conv_typ caught the case
       in one mismatch sample of five, and the trapezoidal step control of
       the conversion decks is good to about 2 mV per transfer, the size of
       the effect (whole-converter notes, section 8). The traced deck is not
       kept in the project. make accuracy had not been run at the time of
       this reading; it ran later on commit 3565ca7 at tt.
     - No figure gives the time at which TI is off against S4. At ff_hot S4
       comes 1.80 ns after S3, against a TI opening of about 1.5 ns at tt,
       so FO and the DAC switches may open while the leaving pair is still
       partly connected. That could explain the remainder at ff_hot.
   * - 23
     - Clamps on both idle stack nodes, stacks of 1.26 um, keepers of 0.42/1
       and feedback pMOS of 0.84 in the digitlatch and otareset netlists, the
       whole-converter notes (section 10), the reset_ron deck, reset_ron at
       ss_cold.
     - Fix verified. reset_ron would not fail with the clamps removed. It
       pulses S4 only while WR is high and S3 only while WR is low, so no
       step ever falls on an idle stack, which is the failing case.
       digitlatch has no testbench of its own, and conv_typ caught the case
       in one mismatch sample of five.
     - No testbench pulses a step while its stack is idle, for otareset or
       for digitlatch. The open delay at ss_cold is 0.55 ns in this run,
       against 0.42 ns in the otareset notes, which predate the latch change.
   * - 24
     - MB1 of 48/3 against MT of 128/3 (tail at 8/3 of IBIAS), MP1 and MP2
       of 192/6, MB5, MB7 and MR1 at L 6, MB12 of 1.75/6 in the OTA, MN7 of
       10/4 (1.25 times MN1) and R2 of 8 x 112 um in the bias cell, the OTA
       notes (section 9), the bias notes (section 5), the crossings notes,
       ota_loop at ff_hot, the supply currents of the last CI run.
     - Fix verified. fcl_fast_mhz and gain_swing_fast_db at ff_hot are as
       recorded. The supply current is 83.1 uA in fast mode and 10.1 uA in
       slow mode at tt, inside the specification's 170 uA and 20 uA, but no
       longer inside the plan's budget of 52 uA and 6.7 uA. The offset
       (3 sigma 1.24 mV) stays inside 1.8 mV.
     - ota_loop feeds IBIAS at 10 uA at every corner, while the bias cell
       now gives 8.82 uA at ss_hot and 8.74 uA at ff_hot_rc_high. With the
       current exponent of 0.89 that ota_loop shows between the two modes,
       fcl_fast would be about 5.2 MHz at both crossings, against 5.3 MHz
       (estimate, not run). The replica error sigma rose to 3.7 mV, which
       moves the output common mode, and the swing figures were taken
       without it.

The reading covers the schematics and netlists of commit 3565ca7. The
following was not checked. No conversion testbench (conv_fast, conv_slow,
agree or settle) was run, and the crossings were not run again. bias_start,
comparator, pairsw_ron and ota_offset were not run, and their figures above
are those of the design notes and the last CI run. The extracted layouts, the
real-number model and the sequencer tests were not read against the new steps.

4 Cases of the review of the signed-off converter
=================================================

A review of the converter after sign-off read the netlists and testbenches
against the core and converted levels that the testbenches never used. Its
cases are listed below with the change that the design carries and the
testbench and figure that cover each. The figures are those of the runs
named in the design notes; the CI figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 33 33

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 25
     - At ff_hot, levels 0.4 LSB from a code centre converted up to 3 LSB
       off with the trapezoidal rule at the default reltol, and one code
       followed its predecessor.
     - conv_edges converts 20 levels 0.3 to 0.45 LSB from code centres on
       gear at reltol 1e-4. The conversions were compared with a gear,
       1 ns, reltol 1e-4 reference at every corner (whole-converter notes,
       section 13). Gear at reltol 1e-4 meets 0.2 mV at tt and ss_cold and
       gives 1.07 mV in r6 at ff_hot. At ff_hot the reference itself moves
       r6 by 0.87 mV when its largest step is halved (section 14), so the
       0.2 mV bound on r5 and r6 is below its own scatter there.
       conv_fast, conv_slow, settle and agree keep their settings, because
       the converged settings cost about 3.6 times the CPU time. This is
       listed as open.
     - conv_edges (code_error_lsb, at most 1 LSB at every corner),
       `make converge` with benches/residues.py, the pending row
       conv_converged
   * - 26
     - Block testbenches put 10 fF in place of the comparators and fed IBIAS
       from an ideal source, and the differential loop was measured in one
       CMFB phase.
     - benches/stage_load.spice places the ladder, both comparators and the
       bias cell on the OTA as in the core, in ota_loop, ota_alone,
       ota_offset, cm_loop, cm_settle and the stage deck. Both CMFB phases
       are measured and each figure takes the worse. The comparator input
       capacitors were halved (5 x 5 um MIM) and the CMFB sense capacitors
       made 6 x 6 um. fcl_fast is 5.62 MHz at tt, its lowest corner.
     - ota_loop, cm_loop, cm_settle, ota_alone, ota_offset and the model
       bench at every corner; the pending rows crossing_fcl_fast and
       aticyc:spec:ota_offset
   * - 27
     - Slow-mode loop gain of 54.4 to 57.1 dB against 58 dB. The NMOS sinks
       sit at 4.4 UT in slow mode and leave saturation in weak inversion.
     - NMOS cascodes 32/1 and replica cascodes 8/1 (residue amplifier notes,
       section 10.2). loop_gain_slow is 60.4 dB at ff_hot, its lowest
       corner.
     - ota_loop (loop_gain_slow_db at least 58 dB, fcl_slow_mhz at least
       0.53 MHz) at every corner
   * - 28
     - The last comparison has no redundancy, and the thresholds in the
       core were not measured.
     - cmp_threshold finds each threshold in the core by a successive
       search on the amplify strobe. The ladder is tapped from VCM and the
       comparator input pairs are W 0.5 L 2 with a W 2 L 0.15 tail, which
       halves the shift with the input common mode. The worst error is
       11.4 mV at ss_cold, and -10.9 to 26.8 mV over five mismatch samples
       at tt.
     - cmp_threshold (threshold_error at every corner, threshold_mismatch
       with five samples, both within 50 mV), conv_edges
   * - 29
     - The model agrees with the transistors only on code centres, and has
       no term for the charge lost while the OTA inputs float.
     - agree compares the held output before each strobe of cycles 0 to 3
       of the 16 conv_fast levels with the model's, up to the transfer where
       the two take different digits. The model takes the floating-input
       loss per transfer from the core deck of the model bench (at most
       0.34 mV on the OTA inputs, model bench notes, section 9). The row is
       missed at every corner (5.61 mV at tt, 3.80 mV at ss_cold, 26.2 mV at
       ff_hot on the runs of the model bench notes, section 10), by a
       per-transfer error of about 1.2 mV at tt that the model does not yet
       hold and by the step control of conv_fast at ff_hot.
     - agree (residue_agree_mv); pending
   * - 30
     - The model's block figures came from a stage deck with an ideal bias
       and 10 fF comparators, without mismatch, and with typed-in delays,
       thresholds and swing.
     - The stage deck carries the core's load and bias in both CMFB phases.
       Every model parameter but the seed comes from a deck that the model
       bench runs at the same corner and mismatch sample: the OTA offset and
       both Cs/Cf ratios, the thresholds in the core, the DAC step and
       comparator delay in the core, and the swing from a DC sweep. SNDR
       with the blocks of five mismatch samples at ss_cold is 48.55 to
       48.76 dB in fast mode, and the code-density DNL and INL stay within
       0.25 and 0.19 LSB.
     - model (sndr_fast_mismatch, sndr_slow_mismatch, dnl_fast, inl_fast,
       missing_codes_fast and their slow-mode stretch rows)
   * - 31
     - Start-up figures read zero because the bias settled before the end
       of a 10 us ramp.
     - bias_start adds a 100 ns supply step in both modes, timed from the
       supply crossing 1.62 V. The start-up is 1.98 us in fast mode and
       3.46 us in slow mode at ss_cold (bias notes, section 6).
     - bias_start (startup_fast, startup_slow, bias_ramp_fast,
       bias_ramp_slow)
   * - 32
     - The documents said that the OTA never leaves feedback, while its
       inputs float from step 3 to step 5 at each boundary.
     - The README and the datasheet state the float, and the datasheet's
       timing section gives its length (4.4 ns at tt, 6.2 ns at ss_cold,
       3.6 ns at ff_hot, phasegen_steps).
     - reading
   * - 33
     - Stale statements on the accuracy run, the model-bench table and the
       CPU times.
     - The accuracy entries of this table say when the run was made, the
       model-bench notes carry the figures of the loaded stage deck, and the
       README gives the CPU times of one fresh-clone CI run.
     - reading
   * - 34
     - The datasheet missed that a change of SLOW after the falling edge in
       cycle 5 is taken one conversion late, and that reset with SLOW high
       blanks three conversions.
     - The datasheet's mode-change section states both.
     - reading of aticyc_seq

The reading of section 3 found testbench gaps that are now closed as well.
reset_ron pulses S3 while WR holds the switches on and S4 while WR holds them
off, and phasegen_steps loads the phase generator with the reset switches,
the digit latch and the comparators, with rows on the step width (at least
2 ns) and on the latch states after each boundary (latch_errors, 0).
