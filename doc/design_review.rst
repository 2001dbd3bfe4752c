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
     - DAC switches open at step 1, before the strobe, and the Cs bottom
       plates float until the pair leaves.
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
     - CPU time of each bench, listed in the README; `make accuracy` runs
       conv_fast and settle with a 1 ns step and gear integration, not yet
       run

3 Changes after the first whole-circuit runs
============================================

The first runs of the whole circuit showed the cases below, which changed the
plan. They are recorded here with the run that covers each. They have not yet
been read by reviewers who had no part in them.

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
