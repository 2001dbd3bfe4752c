.. ----------------------------------------------------------------------------
.. ota.rst : residue amplifier and CMFB design notes
.. ----------------------------------------------------------------------------

===================================
Residue amplifier and CMFB
===================================

1 Design
========

The residue amplifier is a fully differential folded cascode with an NMOS
input pair. It is biased from IBIAS alone (10 uA fast, 1 uA slow), so every
current and every pole scales with the mode. The output common mode is held
by a switched-capacitor CMFB that drives the gates of the NMOS sinks (CMC).
The OTA also makes VBCM, the CMC level of a quarter-scale replica branch,
which the CMFB uses as its refresh reference.

The branch currents in fast mode are listed in the following table. The slow
mode has a tenth of each.

========================  ============  =====================================
Branch                    Current (uA)  Set by
========================  ============  =====================================
tail                      20            MT, 2 x IBIAS
each folding source       20            MP1, MP2, 16 x the VBP diode
each cascode branch       10            difference of the two
VBP, VBNC, VBPC branches  1.25 each     IBIAS / 8
replica                   4.6           MR1, less 1.9 uA in MR2
total from VDDA           48            IBIAS itself is the bias block's
========================  ============  =====================================

The total is above the 40 uA of the plan's budget, because the tail was
raised from 14 uA to 20 uA to hold the closed-loop bandwidth at ff_hot. The
slow mode draws 4.8 uA. Both stay far inside the converter's limits of
170 uA and 20 uA.

2 Sizing
========

2.1 Offset
----------

The kit's mismatch constants are 3.36 mV.um for nfet_01v8, 5.46 mV.um for
nfet_01v8_lvt and 5.86 mV.um for pfet_01v8. The input pair is therefore a
standard-threshold device, because the low-threshold device needs 2.6 times
the area for the same sigma. Each side is W/L = 96/1.25 (120 um2) in weak
inversion, which also keeps its gate-source voltage low for the tail.

The folding sources are 192/10 (1920 um2) and the sinks 44/9 (396 um2). Their
gm is about equal to and 0.7 of the input gm, so their input-referred share
stays below that of the input pair. The estimate is 0.43 mV from the pair,
0.19 mV from the sources and 0.17 mV from the sinks, 0.5 mV in total.

2.2 Swing and headroom
----------------------

Each output must stay linear from 0.40 V to 1.20 V at 1.62 V. The cascode
gates come from wide-swing bias branches (a triode device under a diode of
cascode density), which leave the folding sources and the sinks about
0.1 V above their saturation voltage at ss_cold. The cascodes have L = 0.5 um
to keep the folding-node poles high. The tail keeps 0.18 V at tt.

2.3 Load and bandwidth
----------------------

The input capacitance is about 0.52 pF per side, against 250 fF in the plan,
so the feedback factor in amplify is about 0.2 and the loop gain is
near 61 dB. A 100 fF MIM capacitor on each output slows the hold of
cycle 0, whose load is otherwise the lightest.

2.4 Replica and VBCM
--------------------

The replica is a quarter-scale copy of one side, and its devices have the
same finger width as the main ones. VBCM then matches the CMC level that
the CMFB settles to within about 2 mV, so the output common mode sits within
2 mV of VCM.

2.5 CMFB
--------

The CMFB keeps its first cut. The sense capacitors (CS1, CS2) join the
outputs to CMC. The refresh capacitors (CR1, CR2) are charged to VCM - VBCM
while CM1 is high (CLK low) and are placed in parallel with the sense
capacitors while CM2 is high (step 5 to the falling CLK edge), so the
amplify window runs with the refresh capacitors on the outputs.

3 Testbenches
=============

3.1 ota_loop
------------

The bench holds the OTA, the CMFB, the capacitor array and both pairsw cells,
with the wire estimates of the core and 10 fF per output for the two
comparator inputs. Every phasegen step is held high, so each pairsw latch
follows its role input, and the operating point of each configuration checks
every latch against its role. The bench prints no figure when a latch
disagrees.

The configurations are listed in the following table.

=============  ==================  ===============================
Configuration  Pair A              Pair B
=============  ==================  ===============================
cycle 0        hold                idle at VCM
cycle 1        amplify, d = 0      sample
cycle 6        track VIN (10 k)    amplify, d = 0
=============  ==================  ===============================

The summing nodes and CMC hold only charge. Inductors of 1 TH close the
differential loop from each output to the opposite input at DC, and a
bench source sets CMC to VBCM + (Vocm - VCM), the level that the refresh
capacitors leave. Both are open above 1 Hz.

The differential loop is broken at the OTA inputs and the common-mode loop
at CMC, each with a series voltage source and a shunt current source. The
two AC runs combine as in Middlebrook's double injection, which keeps the
input capacitance on the network side.

The figures are defined as follows.

==================  =========================================================
Figure              Definition
==================  =========================================================
gain_*_db           OTA differential gain at 10 Hz, with the CMFB loop closed
pm_*_deg            lowest phase margin of the three configurations
cm_pm_*_deg         lowest common-mode phase margin of the three
loop_gain_fast_db   gain_fast_db times the feedback factor, amplify, lower
                    of cycles 1 and 6
fcl_fast_mhz        unity-gain frequency of the loop gain (beta x GBW),
                    amplify, lower of cycles 1 and 6
gain_swing_fast_db  gain with the output held at +0.7 V and -0.7 V, lower
==================  =========================================================

The feedback factor is taken at 100 kHz as the ratio of loop gain to OTA
gain. At 10 Hz the leakage of the open low-threshold switches to VCM is
comparable to the capacitor impedances and halves the apparent loop gain.

3.2 ota_offset
--------------

The OTA alone is placed in unity feedback, with CMC set as in ota_loop, so
the differential output is the input offset. The bench also prints
replica_error_mv (CMC - VBCM), which mismatch moves as well.

4 Results
=========

The results of the schematic at the three corners are listed in the
following table.

==================  =======  =======  =======  ========
Figure              tt       ss_cold  ff_hot   Limit
==================  =======  =======  =======  ========
gain_fast_db        76.6     76.5     75.6     >= 66
gain_slow_db        68.6     68.5     68.1     >= 66
pm_fast_deg         69.2     58.0     72.6     >= 60
pm_slow_deg         66.0     54.9     72.1     >= 60
cm_pm_fast_deg      91.6     82.2     91.8     >= 60
cm_pm_slow_deg      91.1     88.4     92.0     >= 60
loop_gain_fast_db   60.9     61.5     59.3     >= 58
fcl_fast_mhz        6.20     8.00     5.46     >= 5.3
gain_swing_fast_db  74.7     74.1     73.3     >= 59
==================  =======  =======  =======  ========

The offset at tt over ten mismatch samples has a sigma of 0.38 mV, and
3 sigma is 1.28 mV against the limit of 1.8 mV.

The phase margin in the hold of cycle 0 at ss_cold is below 60 degrees in
both modes. The hold crossover is 25 MHz fast there, and the margin falls
further in slow mode although the crossover scales with the current, so
the loss comes from a pole that scales with the bias (the folding nodes)
rather than from the switches. The slow-mode gain is 8 dB below the fast
mode and is the next row to watch.

5 Design failures
=================

The failures met on the way are listed in the following table.

===  ===========================================  ===========================================
No.  Failure and cause                            Fix
===  ===========================================  ===========================================
1    Offset sigma 1.25 mV. The low-threshold      Standard nfet_01v8 input pair of 120 um2,
     input pair has 5.46 mV.um, not 3.36.         larger sources and sinks.
2    Output common mode 50 mV low. The replica    Replica sink and source with 4 um fingers
     sink had 1 um fingers against 4 um in the    like the main devices.
     main sink, so its threshold was higher.
3    Phase margin 54 to 61 degrees. The 0.75 um   Cascodes 16/0.5.
     cascodes loaded the folding nodes.
4    Closed-loop bandwidth 5.1 MHz at ff_hot.     Tail raised to 20 uA.
     The input capacitance is twice the plan's.
5    Loop gain read 6 dB low at 10 Hz. The open   Feedback factor taken at 100 kHz.
     switches leak into the summing nodes.
===  ===========================================  ===========================================

6 Phase margin in the hold of cycle 0
=====================================

6.1 Cause
---------

The hold of cycle 0 at ss_cold had the lowest phase margin, 58.0 degrees in
fast mode and 54.9 degrees in slow mode. The operating point of the folding
source MP1 shows why. Its drain sits only just above saturation, and a
device of 1920 um2 there has a large intrinsic drain capacitance, which
loads the folding node.

The folding node at ss_cold before the fix is described in the following
table.

===========================  ==========  ==========
Quantity                     Fast        Slow
===========================  ==========  ==========
VDS of MP1 (V)               0.24        0.12
vdsat of MP1 (V)             0.14        0.06
cdd of MP1 (pF)              0.44        0.81
folding node, total (pF)     0.56        0.92
gm + gmbs of MPC1 (uS)       209         26
folding-node pole (MHz)      59          4.4
hold crossover (MHz)         24.7        2.9
===========================  ==========  ==========

The cascode gate VBPC is one composite PMOS diode (MB12 under MB13) away
from VDDA, so the VDS of MP1 is the difference between the VSG of MB12 and
that of the cascode. MB12 runs in strong inversion in both modes while the
cascode is in weak inversion in slow mode, so the difference shrinks with
the current faster than vdsat does. With VBPC forced 0.1 V lower in slow
mode the margin rose from 55 to 72.5 degrees, which confirmed the folding
node as the pole to move. The PMOS threshold of about 1.15 V at ss_cold
also puts VBPC near 0.18 V in fast mode, and the cascode MB11 of the VBPC
sink was left with a few millivolts across it.

6.2 Fix
-------

MB12 is made longer (W/L = 1/6 from 1/4), so the folding sources get
0.30 V in fast mode and 0.15 V in slow mode at ss_cold. The cascode MB11 of
the VBPC branch is removed and MB10 sinks the branch current directly, so
the branch stays in saturation with VBPC near 0.1 V. MB9 of the NMOS side
gets the same length, which lifts the sink drains from 0.08 V to 0.09 V in
slow mode and from 0.18 V to 0.23 V in fast mode and raises the slow gain
by about 3 dB. No current was added, and no device of the signal path changed.

The cdd of MP1 falls to 0.18 pF in fast mode and 0.45 pF in slow mode.
The cost is headroom at the top of the swing. The folding node sits at
1.32 V in fast mode at ss_cold, so the PMOS cascode keeps 0.12 V (vdsat
0.10 V) at an output of 1.20 V. The gain with each output at 0.40 V and
1.20 V is 68.6 dB at ss_cold, against 71.7 dB before.

6.3 Attempts
------------

The attempts are listed in the following table with their figures at
ss_cold.

===  ==========================================  =======  =======  ==========================
No.  Change                                      pm fast  pm slow  Result
===  ==========================================  =======  =======  ==========================
0    none                                        58.0     54.9     both rows missed
1    MB13 2/0.75 (denser VBPC diode)             60.3     56.8     folding node moved 13 mV
2    MB12 0.5/8                                  69.8     70.2     VBPC 30 mV in fast mode,
                                                                   gain at +-0.7 V 66.9 dB
3    MB12 1/8                                    68.7     69.1     VBPC 60 mV in fast mode,
                                                                   gain at +-0.7 V 71.0 dB
4    MB12 1/6                                    66.2     64.0     met, MB11 crushed
5    MB12 1/6, MB11 removed, MB9 0.5/6           66.2     64.9     met, adopted
===  ==========================================  =======  =======  ==========================

Attempts 2 and 3 were set aside because the fast-mode bias collapsed at
ss_cold and left the PMOS cascode in triode at the top of the swing. A
narrow MB12 (0.5/4) also raised the slow-mode folding node, because the
narrow device has a lower threshold.

6.4 Results
-----------

The results of the schematic with the fix are listed in the following
table. They replace those of section 4.

==================  =======  =======  =======  ========
Figure              tt       ss_cold  ff_hot   Limit
==================  =======  =======  =======  ========
gain_fast_db        81.3     80.7     81.8     >= 66
gain_slow_db        71.2     72.1     70.4     >= 66
pm_fast_deg         75.1     66.2     77.1     >= 60
pm_slow_deg         72.3     64.9     76.2     >= 60
cm_pm_fast_deg      90.6     80.6     90.5     >= 60
cm_pm_slow_deg      89.8     86.7     90.5     >= 60
loop_gain_fast_db   65.7     65.7     65.5     >= 58
fcl_fast_mhz        6.22     8.07     5.47     >= 5.3
gain_swing_fast_db  78.6     75.7     78.1     >= 59
==================  =======  =======  =======  ========

The offset at tt over ten mismatch samples has a sigma of 0.38 mV, and
3 sigma is 1.27 mV. The OTA draws 49.8 uA from VDDA in fast mode and
5.3 uA in slow mode at tt, besides IBIAS itself.

The hold of cycle 0 still sets both margins at ss_cold. The lowest
closed-loop bandwidth is at ff_hot, 0.17 MHz above its limit, and is the
next figure to watch.

7 Common-mode loop in transient
===============================

7.1 Cause
---------

In the whole converter the output common mode sat near the lower rail for
the first 2 to 4 us after power-up and fell back after each disturbance.
The sinks MN1 and MN2 (44/9) were driven from CMC alone, so CMC carried
about 6 pF of gate capacitance against sense and refresh capacitors of
47 fF. The sense capacitors divided the output common mode by about 60
onto CMC, and each refresh moved CMC by less than 1 % of its error. The
loop bench did not show it, because it set CMC from a bench source at DC
and its common-mode margin stays near 90 degrees whatever the divider.

7.2 Design
----------

Each sink is split into a main device on VBCM and a control device on CMC.
The control device carries 27 % of the sink current, so CMC sees only its
gate. The replica sink MR6 is a full-size copy of the control device at
the same current and the same drain level, so VBCM is the CMC level at
which the output common mode equals VCM. Both parts of a sink sit at the
same gate voltage there, so the split adds no offset.

The replica was also made a consistent scaled copy of one side. Before,
its source, input and sink currents were 0.23, 0.19 and 0.27 of the main
branch, so VBCM drifted away from the balance level while VBP was still
settling, and the output common mode stayed at the upper rail for 1.5 us
beyond the supply ramp. All three scales are now between 0.266 and 0.273.
MR2 has 2.125 um fingers against 2 um in the tail, which sets the replica
error (CMC - VBCM in ota_offset) to 0.4 mV at tt.

The VBP node holds the gates of both folding sources and of the replica
source, about 26 pF. With IBIAS / 8 in its diode, VBP settled with a time
constant near 1.5 us in fast mode, and the output common mode followed it.
The VBP branch now carries IBIAS / 4, which halves that time constant for
1.25 uA more from VDDA in fast mode.

The CMFB capacitors are sized against the CMC node, which now carries
about 1.6 pF of gate. Sense and refresh capacitors are equal (100 fF,
7 x 7 um MIM), so each refresh halves the charge error on the sense
capacitors while the loop holds CMC. The 100 fF output loads CC1 and CC2
of the OTA were removed, so the load on each output in CM2 is unchanged
(200 fF against 194 fF) and the closed-loop bandwidth is kept.

The changed devices are listed in the following table.

=========  ===============  ===============  ================================
Device     Before           After            Reason
=========  ===============  ===============  ================================
MN1, MN2   44/9 on CMC      32/9 on VBCM     main sinks on the replica level
MN3, MN4   none             12/9 on CMC      control sinks, 27 % of current
MR1        44/10            52/10            replica source at 0.27 scale
MR2        12/3             17/3             replica input at 0.27 scale
MB3        8/3              16/3             VBP branch at IBIAS / 4
MB5        12/10            24/10            VBP diode at twice the current
MB6        8/0.75           16/0.75          VBP cascode at twice the current
CC1, CC2   7 x 7 um         removed          load moved into the CMFB
CS, CR     4.85 x 4.85 um   7 x 7 um         sized against the CMC node
=========  ===============  ===============  ================================

7.3 Testbenches
---------------

ota_loop now takes the common-mode margin with the CMFB switches frozen in
CM2 (refresh capacitors on the outputs) and in CM1 (refresh capacitors on
VCM and VBCM), and reports the worse. The loop is broken at the OTA's CMC
gate, so the sense capacitors and the control gates form the divider of
the measured loop. The 1 TH inductor still holds the CMFB side of CMC at
VBCM + (Vocm - VCM) at DC, the level that the refresh leaves. The log gives
the common-mode loop gain at 1 kHz for each phase (14 to 30 dB).

cm_settle holds the OTA, the CMFB and the phase generator. The supply ramps
in 1 us and CLK starts at 1 us through 50 ohm with 1 ns edges. IBIAS comes
from a bench current (10 uA fast, 1 uA slow) that falls off within 50 mV
of VDDA, as a mirror output does. The inputs sit at VCM through 10 kohm and
each output carries 0.6 pF. The run is 32 clock cycles in each mode.

The figures are defined as follows.

==================  =========================================================
Figure              Definition
==================  =========================================================
cm_error_*_mv       mean output common mode over the last cycle, minus VCM
cm_settle_*_us      last time after power-up that the output common mode
                    leaves a 10 mV band round that mean
==================  =========================================================

7.4 Results
-----------

The results of the schematic are listed in the following table.

==================  =======  =======  =======  ========
Figure              tt       ss_cold  ff_hot   Limit
==================  =======  =======  =======  ========
gain_fast_db        81.3     80.6     81.8     >= 66
gain_slow_db        71.1     71.9     70.4     >= 66
pm_fast_deg         76.4     64.2     77.6     >= 60
pm_slow_deg         72.5     64.3     76.3     >= 60
cm_pm_fast_deg      84.5     77.0     84.4     >= 60
cm_pm_slow_deg      80.8     76.5     81.0     >= 60
loop_gain_fast_db   65.7     65.6     65.5     >= 58
fcl_fast_mhz        6.21     8.57     5.45     >= 5.3
gain_swing_fast_db  78.6     75.7     78.1     >= 59
==================  =======  =======  =======  ========

The offset at tt over ten mismatch samples has a 3-sigma spread of
1.35 mV (sigma 0.41 mV), and the replica error has a sigma of 0.89 mV.
The bias start-up bench gives 10.0 uA and 1.00 uA into IBIAS at tt.

The results of cm_settle are listed in the following table. The plan holds
the CMFB to two conversions, 8 us fast and 80 us slow.

==================  =======  =======  =======  ========
Figure              tt       ss_cold  ff_hot   Target
==================  =======  =======  =======  ========
cm_error_fast_mv    1.3      1.7      0.7
cm_settle_fast_us   6.0      5.6      6.4      <= 8
cm_error_slow_mv    -8.0     -7.5     -7.1
cm_settle_slow_us   36.7     41.3     36.4     <= 80
==================  =======  =======  =======  ========

The settling after power-up is set by the OTA's own bias nodes (VBP and
VBNC) rather than by the refresh. The slow-mode error of -8 mV is the
replica error in weak inversion, which shifts the output common mode by
the same amount. The supply current grows by about 2 uA in fast mode
(VBP branch and replica), which was estimated from the branch currents
and not measured.

7.5 Design failures
-------------------

The failures met on the way are listed in the following table.

===  ===========================================  ===========================================
No.  Failure and cause                            Fix
===  ===========================================  ===========================================
6    Output common mode at the rail for 2 to      Sinks split into a main part on VBCM and a
     4 us in the converter. CMC carried 6 pF      control part on CMC, CMFB capacitors of
     against 47 fF of CMFB capacitors.            100 fF.
7    cm_settle stalled after the supply ramp.     IBIAS fed from a bench current that falls
     An ideal IBIAS source drove the node to      off near VDDA, as the bias block does.
     614 V while the IBIAS diode cascode was
     still off.
8    Output common mode 7 mV high with the        Replica source and input currents scaled
     split sinks. The control part multiplies     with the sink copy, MR2 17/3.
     the replica error by 3.7.
9    Output common mode settled in 9.4 us         VBP branch at IBIAS / 4.
     fast. It followed VBP, whose 26 pF was
     charged by IBIAS / 8.
===  ===========================================  ===========================================

8 Reset of cycle 7
==================

8.1 Configuration
-----------------

In cycle 7 the OTA is closed in unity feedback by the reset leaf, whose
switches join each output to the opposite summing node. Pair B has left the
loop and samples the output as a load, and pair A tracks VIN. The feedback
factor is 1 and the load on each output is pair B (400 fF to VCM), the CMFB,
the wires and the input capacitance through the reset switch, so this
configuration has the highest crossover of the four.

ota_loop holds the reset leaf in every configuration, open in cycles 0, 1
and 6 and closed in cycle 7, with 3 fF of wire on each summing node for the
crossing to the opposite output. The leaf is included by the deck until it
joins the library cells. Its latch outputs are checked at the operating
point against the role, as the pairsw latches are. The switches sit on the
network side of the break, so the Middlebrook injection at the OTA inputs
opens the reset path like the pair paths.

The configurations of the bench are now the following.

=============  ==================  ===============================  =========
Configuration  Pair A              Pair B                           Reset
=============  ==================  ===============================  =========
cycle 0        hold                idle at VCM                      open
cycle 1        amplify, d = 0      sample                           open
cycle 6        track VIN (10 k)    amplify, d = 0                   open
cycle 7        track VIN (10 k)    sample (TC, FO, SO)              closed
=============  ==================  ===============================  =========

pm_*_deg and cm_pm_*_deg take the lowest of the four configurations. The
gain with the output held at +-0.7 V is still taken in cycle 6, and the
reset is released before it, because the closed switches would short the
held offset.

8.2 Margins
-----------

The differential loop in the reset and in the hold of cycle 0 is compared
in the following table (crossover in MHz, phase margin in degrees).

=======  ========  ===========  ===========  ===========  ===========
Corner   Mode      Hold, fu     Hold, PM     Reset, fu    Reset, PM
=======  ========  ===========  ===========  ===========  ===========
tt       fast      18.7         76.7         23.3         72.2
tt       slow      2.40         72.9         2.84         69.4
ss_cold  fast      27.9         64.9         28.2         65.8
ss_cold  slow      3.50         65.1         3.44         62.9
ff_hot   fast      16.1         77.9         21.7         73.1
ff_hot   slow      2.07         76.7         2.65         72.6
=======  ========  ===========  ===========  ===========  ===========

The reset sets both margins at tt and ff_hot and the slow margin at
ss_cold, where it is 2.9 degrees above the limit. The slow margin is the
lower one, as in the hold, where section 6 traced it to the folding-node
pole. The margin was met at every corner, so the OTA and the CMFB were left
unchanged.

The common-mode margin in the reset is 85 to 93 degrees in fast mode and
86 to 89 degrees in slow mode, above that of the other configurations. Its
loop gain at 1 kHz is about 5 dB below the hold and 11 dB below amplify,
with the input common mode following the output common mode through the
closed switches.

8.3 Results
-----------

The results of the schematic with the reset configuration are listed in
the following table. They replace those of section 7.4.

==================  =======  =======  =======  ========
Figure              tt       ss_cold  ff_hot   Limit
==================  =======  =======  =======  ========
gain_fast_db        81.3     80.6     81.8     >= 66
gain_slow_db        71.1     71.9     70.4     >= 66
pm_fast_deg         72.2     64.9     73.1     >= 60
pm_slow_deg         69.4     62.9     72.6     >= 60
cm_pm_fast_deg      84.5     76.9     84.4     >= 60
cm_pm_slow_deg      80.9     76.6     81.1     >= 60
loop_gain_fast_db   65.6     65.6     65.5     >= 58
fcl_fast_mhz        6.09     8.39     5.35     >= 5.3
gain_swing_fast_db  78.6     75.7     78.0     >= 59
==================  =======  =======  =======  ========

The open reset switches add their junction and overlap capacitance to the
summing nodes, which lowers the feedback factor in amplify. At ff_hot the
closed-loop bandwidth falls from 5.45 MHz to 5.35 MHz with the leaf in
place, so it is now 0.05 MHz above its limit and is the figure to watch.

9 Bandwidth and swing at 85 C
=============================

9.1 Cause
---------

With the OTA, the CMFB and the capacitor array all simulated from their
layouts, the closed-loop bandwidth in the amplify of cycle 1 fell to
4.48 MHz at ff_hot and to 4.44 to 4.50 MHz at the 85 C crossings. The top
plates of the array carry about 27 fF each to the substrate and the bottom
plates about 20 fF, which lower the feedback factor and add load on the
outputs. The input pair runs near weak inversion from a fixed IBIAS, so
its transconductance falls with temperature, and every -40 C corner keeps
more than 7 MHz.

The gain with the outputs held at +-0.7 V differential was 56.9 dB at
ss_hot and 58.8 dB at ff_hot_low, both at 1.62 V. At the upper output
(1.15 V) the PMOS cascode MPC1 was left with 0.10 V against a saturation
voltage of 0.13 V, while the folding source MP1 kept 0.37 V. The
wide-swing bias makes the VSD of MP1 grow by about 80 mV from -40 C to
85 C, because MB12 runs in strong inversion and the cascode does not.

9.2 Design
----------

Every branch of the OTA is raised by 4/3 with IBIAS unchanged, so the
replica keeps its scale and VBCM its level. The IBIAS diode MB1 gives up
four of its sixteen units in the tail array, and the freed fingers are
drawn as two extra dummies on VSSA at each end of a tail row. The tail is then
26.7 uA, each folding source 26.7 uA and each cascode branch 13.3 uA in
fast mode.

The folding sources and the devices that mirror VBP (MB5, MB7, MR1) are
shortened from L = 10 um to 6 um at the same width. The drain capacitance
of MP1 falls with its area, which raises the folding-node pole, and the
lower saturation voltage leaves headroom for the cascode. The area of
each source is 1152 um2, so its offset share rises from about 0.19 mV to
0.24 mV.

MB12 is widened from 1 um to 1.75 um, which raises VBPC and the folding
nodes by about 60 mV. The phase margin at ss_cold that this costs is
recovered by the shorter sources.

The changed devices are listed in the following table.

================  =============  =============  ==================================
Device            Before         After          Reason
================  =============  =============  ==================================
MB1               64/3           48/3           every branch 4/3 x IBIAS
MP1, MP2          192/10         192/6          folding-node pole, saturation voltage
MB5, MB7, MR1     L = 10         L = 6          mirrors of VBP keep the length of MP1
MB12              1/6            1.75/6         VBPC higher for the swing at 85 C
================  =============  =============  ==================================

The supply current of the OTA rises with its branches, from 50 uA to about
67 uA in fast mode and from 5.3 uA to about 7 uA in slow mode (estimated
from the branch currents).

9.3 Attempts
------------

The attempts are listed in the following table. They were simulated with
the OTA from its schematic, the other drawn blocks extracted and the
common-mode loop left out, so the figures differ slightly from those of
ota_loop.

===  ====================================  ========  ========  =======  =========
No.  Change                                fcl       swing     pm fast  pm slow
                                           ss_hot    ss_hot    ss_cold  ss_cold
                                           (MHz)     (dB)      (deg)    (deg)
===  ====================================  ========  ========  =======  =========
0    none                                  4.64      56.4      67.5     63.1
1    tail 3 x IBIAS, sources 4/3 x,        6.85      50.9      63.3     59.3
     input pair 120/1
2    input pair 120/1                      4.77      56.4      ..       ..
3    all branches 4/3 x                    6.02      51.2      66.4     62.7
4    no. 3, sources L = 8                  6.02      51.3      68.8     67.0
5    no. 4, MB12 2/6                       ..        62.4      61.1     63.0
6    no. 4, MB12 1.75/6, MB9 0.75/6        6.04      61.8      63.6     64.3
7    no. 3, sources L = 6, MB12 2/6        6.02      63.0      66.2     68.2
===  ====================================  ========  ========  =======  =========

Attempt 7 was drawn and gave a fast margin of 60.6 degrees at the crossing
ss_cold_rc_low with the extracted OTA, so MB12 was narrowed to 1.75/6 with
the rest of attempt 7 kept, which gave 61.9 degrees there. A wider MB9 (attempt 6) also lowered VBNC and gave
1.2 dB more swing, but the sinks came close to triode in slow mode and the
slow gain at ss_cold fell to 67.3 dB. The width of MB13 moved the folding
nodes by less than 3 mV.

9.4 Results
-----------

The figures of ota_loop with the OTA, the CMFB and the capacitor array all
taken from their layouts are listed in the following table. They replace
those of section 8.3.

==================  =======  =======  =======  ========
Figure              tt       ss_cold  ff_hot   Limit
==================  =======  =======  =======  ========
gain_fast_db        80.97    79.86    81.96    >= 66
gain_slow_db        71.75    72.39    70.90    >= 66
pm_fast_deg         71.50    65.04    72.11    >= 60
pm_slow_deg         72.39    68.10    74.08    >= 60
cm_pm_fast_deg      85.83    77.47    85.80    >= 60
cm_pm_slow_deg      82.02    76.70    82.09    >= 60
loop_gain_fast_db   65.15    64.61    65.48    >= 58
fcl_fast_mhz        6.61     8.99     5.76     >= 5.3
gain_swing_fast_db  77.55    75.82    75.68    >= 59
==================  =======  =======  =======  ========

The figures at the crossings that missed or nearly missed are listed in the
following table, before and after the change. The figures before are those
of the crossing runs with the OTA and the array from their schematics,
except at ff_hot, which is the locked corner with all three blocks
extracted.

==================  ================  ======  ======  ========
Figure              Crossing          Before  After   Limit
==================  ================  ======  ======  ========
fcl_fast_mhz        ff_hot            4.48    5.76    >= 5.3
fcl_fast_mhz        ss_hot            5.28    5.83    >= 5.3
fcl_fast_mhz        ff_hot_low        5.28    5.71    >= 5.3
fcl_fast_mhz        ff_hot_rc_high    5.26    5.81    >= 5.3
gain_swing_fast_db  ss_hot            57.15   60.81   >= 59
gain_swing_fast_db  ff_hot_low        58.54   62.83   >= 59
gain_swing_fast_db  ss_cold_vcm_high  69.35   72.23   >= 59
pm_fast_deg         ss_cold_rc_low    62.55   61.86   >= 60
pm_slow_deg         ss_cold_rc_low    60.01   65.70   >= 60
pm_slow_deg         ss_cold_vcm_high  61.89   67.43   >= 60
gain_slow_db        ff_cold           67.02   68.10   >= 66
==================  ================  ======  ======  ========

With the array extracted, the bandwidth at the 85 C crossings before the
change was 4.44 MHz (ff_hot_low) and 4.50 MHz (ss_hot). The offset at tt
over ten mismatch samples has a 3-sigma spread of 1.24 mV (sigma 0.36 mV).
The replica error (CMC - VBCM) has a sigma of 3.7 mV against 0.89 mV
before, because MR1 is shorter and carries more current.

The results of cm_settle are listed in the following table.

==================  =======  =======  =======  ========
Figure              tt       ss_cold  ff_hot   Target
==================  =======  =======  =======  ========
cm_error_fast_mv    0.5      1.7      -0.1     
cm_settle_fast_us   5.1      7.1      5.0      <= 8
cm_error_slow_mv    -9.4     -9.0     -10.0    
cm_settle_slow_us   41.3     45.0     41.3     <= 80
==================  =======  =======  =======  ========

The settling in fast mode at ss_cold is the figure to watch, 0.9 us inside
its target.

9.5 Design failures
-------------------

The failures met on the way are listed in the following table.

===  ===========================================  ===========================================
No.  Failure and cause                            Fix
===  ===========================================  ===========================================
10   Bandwidth 4.48 MHz at ff_hot with the        Every branch 4/3 x IBIAS, so gm rises
     array extracted. Its plate capacitance       by about 30 %.
     lowers beta and adds load.
11   Gain 56.9 dB at +-0.7 V at ss_hot. MPC1      MB12 2/6, then 1.75/6, which lifts VBPC
     in triode at the upper output, because       and the folding nodes at every corner.
     the VSD of MP1 grows with temperature.
12   Phase margin 61.1 degrees at ss_cold with    Folding sources and VBP mirrors at
     MB12 2/6 and sources at L = 8. The lower     L = 6, whose smaller drain capacitance
     VSD of MP1 raised its drain capacitance.     raised the margin to 66 degrees.
13   Slow gain 67.3 dB at ss_cold with MB9        MB9 kept at 0.5/6.
     0.75/6. The sinks came close to triode
     in slow mode.
14   Wrong figures in a scratch run of the        The supply parameter is taken from the
     bench at the 85 C crossings. A copied        corner's own header only.
     deck kept the supply of another corner.
===  ===========================================  ===========================================

10 Load and bias of the core
============================

10.1 Testbenches
----------------

Every block bench of the OTA (ota_loop, ota_alone, ota_offset, cm_loop,
cm_settle and the stage deck of the model) now places on the OTA outputs
what the core places there. benches/stage_load.spice holds the ladder, both
comparators connected as xcmphi and xcmplo of the core, the bias cell with a
0 V ammeter in series with IOTA, and the wire estimates of the core (12 fF on
each output, 3 fF on CHI and CLO, 8 fF on STB). The 10 fF stand-ins and the
ideal or behavioural IBIAS sources are gone. Each comparator input is about
22 kohm into 100 fF, so each output carries two such branches.

SLOWQ drives the bias cell through 1 kohm, from a DC level in the AC
benches and from a source that rises with the supply in cm_settle. Every
operating point checks the ammeter and the bench prints no figure when the
bias is more than 50 % away from 10 uA or 1 uA, because the bias cell has a
zero-current state that an operating point can reach.

The differential loop of ota_loop and of the stage deck is measured with the
CMFB frozen in CM2 and in CM1, as the common-mode loop already was, and each
figure takes the worse phase. STB is held high with CM2 and low with CM1,
the levels it has while CLK is high and low. CM2 gives the lower crossover
(the refresh capacitors are on the outputs) and CM1 the lower loop gain, by
less than 0.1 dB. ota_alone takes the lower gain of the two phases.

Two figures were added to ota_loop, with own rows in the converter
configuration, as listed in the following table.

==================  ===================================================  ========
Figure              Definition                                           Limit
==================  ===================================================  ========
loop_gain_slow_db   gain_slow_db times the feedback factor, amplify,     >= 58
                    lower of cycles 1 and 6 (6N + 10 dB)
fcl_slow_mhz        unity-gain frequency of the loop gain in slow mode,  >= 0.53
                    amplify, lower of cycles 1 and 6 (N fc / 3 at
                    200 kHz)
==================  ===================================================  ========

10.2 Slow-mode loop gain
------------------------

With the bias cell in place, the slow-mode loop gain read 57.0 dB at tt,
57.8 dB at ss_cold and 55.9 dB at ff_hot, against 58 dB, while the fast
mode read 65 to 66 dB. The OTA gain was 71.7 dB in slow mode and 80.9 dB in
fast mode at tt.

The operating point of one side in ota_alone at tt (OTA from its schematic)
is listed in the following table.

================================  ==========  ==========
Quantity                          Fast        Slow
================================  ==========  ==========
sink current, MN1 (uA)            10.1        1.16
VDS of MN1 (V)                    0.30        0.11
gds of MN1 (uS)                   0.72        0.75
gm / gds of the cascode MNC1      113         133
output resistance, NMOS side      113         136
(Mohm)
output resistance, PMOS side      44          277
(Mohm)
================================  ==========  ==========

Every current falls tenfold in slow mode, but the output resistance of the
NMOS side does not rise. The sinks run in weak inversion, where a device
leaves saturation unless VDS exceeds about 4 kT/q, and its conductance
carries a term of about (ID / UT) exp(-VDS / UT). The wide-swing bias of
VBNC sets the sink VDS from the triode device MB9, whose drop falls with the
current, so the sinks sit at 0.11 V (4.4 UT) in slow mode and their
conductance stays near its fast-mode value. The PMOS side scales as
expected. The device conductances alone give 70 dB against the 71.7 dB
measured, so the switches, the leakage and the CMFB add nothing that
matters.

The NMOS cascodes MNC1 and MNC2 are made 32/1 from 16/0.5, and the replica
cascodes MR3 and MR5 8/1 from 4/0.5 to keep the replica a quarter-scale
copy. The longer cascode has about twice the intrinsic gain, and at the same
current density per unit width its lower gate-source voltage raises the sink
VDS by about 30 mV in slow mode. The fast-mode sink VDS rises by about
35 mV too, which costs 3.8 dB of gain at +-0.7 V at ff_hot, and the drain
capacitance of the wider cascode costs about 1 % of bandwidth. No current
was added.

The attempts are listed in the following table. They were simulated at tt
with the OTA from its schematic in the ota_alone setup (gain at 10 Hz with
the outputs at VCM and at +-0.7 V differential).

===  ====================================  =========  =========  =========
No.  Change                                slow gain  fast gain  fast gain
                                           (dB)       (dB)       +-0.7 V
                                                                 (dB)
===  ====================================  =========  =========  =========
0    none                                  71.72      80.94      77.59
1    MB8 32/0.75 or 64/0.75                71.47      80.84      77.59
2    MB9 two 0.5/6 in series               77.28      81.77      63.34
3    MNC1, MNC2 16/1                       72.79      81.04      76.56
4    MNC1, MNC2 32/1                       75.63      81.57      76.93
5    no. 4, MR3 and MR5 8/1                75.65      81.57      77.03
6    no. 5, MB9 0.5/7                      76.37      81.79      74.68
7    no. 5, MB9 0.5/8                      76.90      81.89      70.80
8    MNC 48/1.5, MR3 and MR5 12/1.5        76.43      82.03      77.37
===  ====================================  =========  =========  =========

A wider MB8 leaves VBNC where it was, because MB9 alone sets it. A longer
MB9 raises the sink drains in both modes and takes the fast-mode swing
first. Attempt 5 was adopted. At ff_hot it gives 75.82 dB slow and 68.67 dB
at +-0.7 V (71.39 dB and 72.47 dB before).

10.3 Results
------------

The figures of ota_loop with the OTA, the CMFB and the array from their
layouts (`signoff sim signoff/aticyc.toml ota_loop --corner X --samples 0`),
after the cascode change and with the 6 x 6 um sense capacitors of section
10.4, are listed in the following table. They replace those of section 9.4.

==================  =======  =======  =======  ========
Figure              tt       ss_cold  ff_hot   Limit
==================  =======  =======  =======  ========
gain_fast_db        81.57    80.05    83.28    >= 66
gain_slow_db        75.65    75.11    75.81    >= 66
pm_fast_deg         73.82    70.44    74.45    >= 60
pm_slow_deg         73.54    69.94    74.86    >= 60
cm_pm_fast_deg      87.35    73.47    87.55    >= 60
cm_pm_slow_deg      84.24    79.28    84.06    >= 60
loop_gain_fast_db   65.87    65.07    66.83    >= 58
loop_gain_slow_db   60.90    61.02    60.35    >= 58
fcl_fast_mhz        5.62     6.56     5.70     >= 5.3
fcl_slow_mhz        0.726    0.811    0.735    >= 0.53
gain_swing_fast_db  77.06    76.81    68.75    >= 59
==================  =======  =======  =======  ========

With the comparators, the ladder and the bias cell in place but before the
cascode change, the same runs gave fcl_fast_mhz 5.56, 6.47 and 5.65 MHz and
pm_fast_deg 75.6, 70.5 and 74.5 degrees. The lowest bandwidth has moved from
ff_hot to tt, because the bias cell gives 9.87 uA at tt and 11.65 uA at
ff_hot. The resistor in each comparator branch isolates its capacitor above
a few MHz, so the margins rose by 2 to 5 degrees against the 10 fF
stand-ins. The smaller sense capacitors raise fcl_fast_mhz by about 2 %.

ota_alone in the OTA configuration (`signoff run signoff/ota.toml`, extracted
OTA) gives the gains in the following table.

=======  ========  ========
Corner   Fast      Slow
=======  ========  ========
tt       81.56 dB  75.62 dB
ss_cold  79.98 dB  74.84 dB
ff_hot   83.32 dB  76.01 dB
=======  ========  ========

cm_settle (`signoff sim signoff/aticyc.toml cm_settle --corner X --samples
0`, drawn blocks extracted, bias cell from the schematic, 6 x 6 um sense
capacitors) gives the figures in the following table. With the 7 x 7 um
sense capacitors the settling read 5.54, 7.57 and 5.53 us in fast mode and
46.1, 46.2 and 46.0 us in slow mode.

==================  =======  =======  =======  ========
Figure              tt       ss_cold  ff_hot   Target
==================  =======  =======  =======  ========
cm_error_fast_mv    1.7      1.0      2.0
cm_settle_fast_us   4.58     6.55     4.57     <= 8
cm_error_slow_mv    -7.4     -6.9     -7.1
cm_settle_slow_us   41.1     41.1     36.3     <= 80
==================  =======  =======  =======  ========

10.4 Crossings
--------------

Two figures missed at the crossings, both run with the drawn blocks
extracted through crossings/crossings.toml. cm_settle_fast_us was 8.56 us at
ss_cold_vcm_high (8.05 us with the ideal bias before). There the bias cell
gives 8.49 uA. In the run the bias nodes settle by 4 us, the output common
mode stays at the upper rail until about 3.5 us, and its error then halves
about every two clock cycles (47 mV at 6 us, 4 mV at 10 us). Each refresh
leaves the share CS / (CS + CR) of the charge error on the sense
capacitors, and less when the common-mode loop does not settle within the
CM2 window.

The sense capacitors CS1 and CS2 are made 6 x 6 um (about 72 fF) from
7 x 7 um, with the refresh capacitors kept at 100 fF, so each refresh leaves
0.42 of the error in place of 0.5. The sense units keep the outer edge and
the bottom of their old slot in the layout, and the cell keeps its outline.
cm_settle_fast_us at ss_cold_vcm_high is now 7.52 us. With 5 x 5 um sense
capacitors it was 6.04 us, but the common-mode loop gain of the reset
configuration in CM1 fell below 0 dB at 1 kHz at ss_cold_rc_low, where
ota_loop then found no common-mode crossover. With 6 x 6 um it is 2.0 dB
there, and ota_loop at ss_cold_rc_low gives cm_pm_fast_deg 74.3 and
pm_fast_deg 65.6 degrees.

fcl_fast_mhz is 4.50 MHz at ff_hot_rc_high (4.34 MHz with the 7 x 7 um
sense capacitors), where the bias cell gives 8.74 uA at 85 C. With the
10 fF stand-ins in place of the comparators (bias cell kept, 7 x 7 um sense
capacitors) it is 5.11 MHz there, so the comparator inputs cost 15 % and
the low current the rest. This figure is not met.

The attempts on these two figures are listed in the following table. In
attempts 0 to 2 every block was simulated from its schematic, in attempts 3
to 7 the changed block from its schematic and the other drawn blocks from
their layouts, and in attempt 8 every drawn block from its layout. Attempt
8 was adopted.

===  ===================================  ==================  ==================
No.  Change                               cm_settle_fast_us   fcl_fast_mhz
                                          ss_cold_vcm_high    ff_hot_rc_high
===  ===================================  ==================  ==================
0    none, all schematic                  7.63                5.01
1    MB1 40/3, every branch 1.6 x IBIAS   8.05                5.89
2    MB1 32/3, every branch 2 x IBIAS     8.53                7.15
3    none, OTA schematic                  8.55                ..
4    MN3, MN4 and MR6 6/4.5               8.02, CM error      ..
                                          -84 mV
5    MN3, MN4 and MR6 4/3                 6.01, CM error      ..
                                          -692 mV
6    CMFB schematic, CR 10 x 10 um        7.56 (7.67 with     ..
                                          no change)
7    CMFB schematic, CS 5 x 5 um          5.18                ..
8    CS 6 x 6 um, drawn                   7.52                4.50
===  ===================================  ==================  ==================

More current slows the common mode, and attempt 2 also lowers the gain at
+-0.7 V to 65.7 dB at ff_hot_rc_high. Shorter control sinks shrink the CMC
capacitance, but the replica then no longer holds the output common mode at
VCM.

10.5 Offset
-----------

ota_offset with the comparators and the bias cell gives a 3-sigma spread of
2.14 mV over the ten samples of the row at tt (sigma 0.70 mV, drawn OTA),
against 1.8 mV. The cascode change does not move the offset: with the OTA
from its schematic, the old and the new cascodes give the same offset in
every sample of three seeds (`signoff sim ... --samples 10 --seed N`). The
draw of the drawn OTA changed because its extracted devices are numbered
anew. Over four seeds the ten-sample sigma is 0.38 mV to 0.70 mV on the
drawn OTA and 0.42 mV to 0.65 mV on the schematic. The estimate of section
2.1 with the folding sources at L = 6 gives 0.52 mV (0.43 mV from the pair,
0.25 mV from the sources, 0.14 mV from the sinks), so 3 sigma is about
1.6 mV and a ten-sample estimate exceeds 1.8 mV for many draws. The row is
not met.

10.6 Design failures
--------------------

The failures met on the way are listed in the following table.

===  ===========================================  ===========================================
No.  Failure and cause                            Fix
===  ===========================================  ===========================================
15   Slow loop gain 55.9 to 57.8 dB. The sinks    NMOS cascodes 32/1, replica cascodes 8/1.
     sit at 4.4 UT in slow mode, out of
     saturation in weak inversion.
16   cm_settle_fast 8.56 us at ss_cold_vcm_high   Sense capacitors 6 x 6 um, 7.52 us.
     with the bias cell. Each refresh leaves
     half the error in place.
17   No common-mode crossover at ss_cold_rc_low   Sense capacitors 6 x 6 um, not 5 x 5 um.
     with 5 x 5 um sense capacitors.
18   fcl_fast 4.50 MHz at ff_hot_rc_high with     Not fixed. Tail 10/3 x IBIAS and pair 144/1
     the comparators and the bias cell.           (section 11).
19   ota_offset 3 sigma 2.14 mV at tt. The        Not fixed. Pair of 144 um2 (section 11).
     sigma of about 0.52 mV leaves no room for
     the spread of a ten-sample estimate.
===  ===========================================  ===========================================

11 Offset and bandwidth at 85 C
===============================

The design of this section is the one built. It met every row of the
OTA benches, but in the CI run of commit a2eeb2a (fresh clone, 48 min) conv_slow
converted -93 LSB, the first level after the warm-ups, to code 32 in place of
35 at ff_hot, against the locked limit of 2 LSB, while every other row of the
converter was met. The schematic and the layout were then returned to the
sizes of section 10. Section 12 traces the slow-mode error to the step
latches of the pair switches. With the step latch mended (section 12.5) the
sizes of this section are used again.

11.1 Cause
----------

Two rows were open with the core's load and bias on the drawn OTA. The
offset row at tt read 2.14 mV over its ten samples, from a sigma of about
0.52 mV, and fcl_fast_mhz read 4.77 MHz at ff_hot_rc_high, where the bias
cell gives 8.74 uA. Both come back to the input pair. Its area sets the
largest share of the offset, and its gate capacitance sets the feedback
factor, so a larger pair lowers the offset and the bandwidth together.

The input-referred share of each matched pair is its threshold spread
times its gm over the gm of the input pair. An operating point of the
ota_offset circuit with a 1 mV source in series with one gate (schematic of
attempt 1 of section 11.3, tt) gave 1.00 mV for M1, 0.94 mV for MP1,
0.36 mV for MN1 and 0.14 mV for MN3, which agrees with the gm ratios.

The phase margin in the reset of cycle 7 at ss_cold_rc_low bounds the
current. The bias cell gives 11.5 uA there against 8.7 uA at 85 C, and the
input pair runs near weak inversion, so its gm at -40 C is about 1.7 times
that at 85 C for the same geometry. Every gain in fcl at 85 C therefore
raises the reset crossover at -40 C, which was 45 MHz after the change. A
scratch copy of the ota_loop deck at ss_cold_rc_low with attempt 5
extracted, run in ngspice outside signoff, was used to find the pole that
sets the margin. Taking 50 fF off
each folding node raised the reset margin by 1.6 degrees, taking 50 fF off
each sink node (SP, SN) changed nothing, and taking 100 fF off each input
lowered it by 0.9 degrees through the higher crossover. The folding node
is therefore the one to unload.

11.2 Design
-----------

The input pair is made 144/1 (144 um2) from 96/1.25 (120 um2). At the same
area a wide, short device runs deeper in weak inversion and has less gate
capacitance. At ff_hot, with the tail of this design, 144/1 gives 290 uS
and 0.59 pF against 275 uS and 0.64 pF for 96/1.5.

The tail is raised to 10/3 of IBIAS (MT 160/3 from 128/3) and the folding
sources to 28/3 of the VBP branch (224 from 192), so each cascode branch
keeps about 14 uA. The replica source MR1 and input MR2
follow, to keep the replica a scaled copy and VBCM at the balance level.
The PMOS cascodes are made 32/0.5 from 16/0.5, which raises their gm and
the source-drain voltage of MP1, and so lowers its drain capacitance.
MR4 follows at a quarter of their size. The sources and the devices that
mirror VBP are shortened from L = 6 um to 5 um, which takes a sixth of the
intrinsic capacitance of MP1 off the folding node. The wider cascodes
need less gate-source voltage, and at ff_hot_low the folding nodes sat
35 mV lower than before the change, which left the PMOS cascode with 90 mV
at the upper output. MB12 is widened from 1.75/6 to 2/6 to lift VBPC and
the folding nodes back.

The changed devices are listed in the following table.

=============  ============  ============  =====================================
Device         Before        After         Reason
=============  ============  ============  =====================================
M1, M2         96/1.25       144/1         area for offset, gm over Cgg
MT             128/3         160/3         tail 10/3 x IBIAS, fcl at 85 C
MP1, MP2       192/6         224/5         sources 28/3 x VBP branch, FP pole
MB5, MB7       L = 6         L = 5         mirrors of VBP keep the length of MP1
MR1            52/6          60/5          replica source at the new scale
MR2            17/3          20.8/3        replica input at the new scale
MPC1, MPC2     16/0.5        32/0.5        FP pole, VDS of MP1
MR4            4/0.5         8/0.5         replica cascode, 1/4 of MPC1
MB12           1.75/6        2/6           folding nodes up for the swing
=============  ============  ============  =====================================

The branch currents in fast mode, estimated from the ratios, are listed in
the following table. The slow mode has a tenth of each.

===================  =============  =============
Branch               Before (uA)    After (uA)
===================  =============  =============
tail                 26.7           33.3
each folding source  26.7           31.1
each cascode branch  13.3           14.4
replica source       7.2            8.3
total from VDDA      68             77
===================  =============  =============

With the same sizes the offset estimate is 0.40 mV from the pair, 0.25 mV
from the sources and 0.12 mV from the sinks, 0.49 mV in total, against
0.52 mV before. Two hundred mismatch samples of the drawn OTA give a sigma of
0.47 mV, so 3 sigma is about 1.4 mV.

11.3 Attempts
-------------

The attempts are listed in the following table. Every figure comes from the
drawn OTA, extracted with the CMFB and the array, with the core's load and
bias (`signoff sim crossings/crossings.toml ota_loop --corner C` and
`signoff sim signoff/aticyc.toml ota_offset --corner tt --samples N`, branch
ota). The offset column gives the sigma of 200 samples and then 3 sigma of
the ten samples of the row, whose draw changes with each new extraction.

===  =================================  ========  ========  ============  ====================
No.  Change                             fcl fast  pm fast   offset (mV)   Result
                                        ff_hot    ss_cold   sigma,
                                        rc_high   rc_low    3 sigma of
                                        (MHz)     (deg)     ten
===  =================================  ========  ========  ============  ====================
0    none                               4.77      65.6      0.53, 2.14    both rows missed
1    M1, M2 144/1.25, MT 160/3,         4.79      56.7      0.49, 1.06    margin, and slow
     MP1, MP2 224/6, MR1 60/6,                                            loop gain 57.9 dB
     MR2 20.8/3                                                           at ss_cold_rc_low
2    no. 1, MPC1, MPC2 32/0.5,          4.81      59.9      ..            margin
     MR4 8/0.5
3    no. 2, M1, M2 96/1.5               5.22      61.4      0.47, 1.52    bandwidth
4    no. 2, M1, M2 144/1                5.50      60.2      0.46, 1.42    margin 0.2 degrees
5    no. 4, MPC1, MPC2 48/0.5,          ..        60.6      ..            gain at +-0.7 V
     MR4 12/0.5                                                           59.5 dB at ss_hot
6    no. 4, sources and VBP mirrors     5.50      61.4      0.47, 1.59    gain at +-0.7 V
     at L = 5                                                             57.7 dB at
                                                                          ff_hot_low
7    no. 6, MB12 2/6                    ..        60.9      .., 1.59      adopted
===  =================================  ========  ========  ============  ====================

The margin of attempt 0 is the figure of section 10.4. The sigma of
attempt 0 is taken from 60 samples. A second seed of 200 samples gave
0.43 mV for attempt 1, so the sigma of 200 samples is good to about 10 %.
In attempt 1 the larger gate capacitance took the gain in gm from the
bandwidth, and the higher crossover of the reset took 9 degrees of margin.
The wider cascodes of attempt 2 recovered 3 degrees and 1.7 dB of slow-mode
gain. Attempt 4 gives more bandwidth than attempt 3 at the same area,
because of the higher gm and lower gate capacitance of the wider pair.
Wider cascodes again (attempt 5) gave only 0.4 degrees and lowered the
folding nodes too far for the swing at 85 C, while the shorter sources gave
1.2 degrees.
The gain at +-0.7 V of attempt 6 was 57.7 dB at ff_hot_low against 59.5 dB
before the change. There the folding node sat 90 mV above the upper output
against 128 mV before, so the PMOS cascode left saturation. Attempt 7 gives
60.3 dB there and costs 0.5 degrees of margin at ss_cold_rc_low.

11.4 Results
------------

The figures of ota_loop with the OTA, the CMFB and the array from their
layouts (`signoff sim signoff/aticyc.toml ota_loop --corner C --samples 0`,
branch ota, attempt 7) are listed in the following table. They replace
those of section 10.3.

==================  =======  =======  =======  ========
Figure              tt       ss_cold  ff_hot   Limit
==================  =======  =======  =======  ========
gain_fast_db        82.84    81.69    84.42    >= 66
gain_slow_db        77.01    77.01    76.74    >= 66
pm_fast_deg         69.50    65.56    70.10    >= 60
pm_slow_deg         70.66    67.55    71.92    >= 60
cm_pm_fast_deg      86.35    72.93    86.73    >= 60
cm_pm_slow_deg      83.46    77.42    83.29    >= 60
loop_gain_fast_db   65.92    65.48    66.74    >= 58
loop_gain_slow_db   61.28    61.93    60.27    >= 58
fcl_fast_mhz        6.93     8.15     6.99     >= 5.3
fcl_slow_mhz        0.896    1.023    0.903    >= 0.53
gain_swing_fast_db  78.71    78.71    70.52    >= 59
==================  =======  =======  =======  ========

The figures of ota_loop at the crossings that bound a row
(`signoff sim crossings/crossings.toml ota_loop --corner C`, same branch)
are listed in the following table. Every other figure of the bench is met
at every crossing.

==================  =======  =======  ==========  ==============  ==============  ========
Figure              ss_hot   ff_cold  ff_hot_low  ss_cold_rc_low  ff_hot_rc_high  Limit
==================  =======  =======  ==========  ==============  ==============  ========
pm_fast_deg         70.43    68.40    69.14       60.91           72.70           >= 60
loop_gain_slow_db   62.31    59.12    59.90       60.69           61.35           >= 58
fcl_fast_mhz        5.55     8.97     6.55        10.42           5.50            >= 5.3
gain_swing_fast_db  64.52    82.65    60.29       76.73           77.37           >= 59
==================  =======  =======  ==========  ==============  ==============  ========

The offset row at tt (`signoff sim signoff/aticyc.toml ota_offset --corner
tt --samples 10`) gives 3 sigma of 1.59 mV over its ten samples, against
1.8 mV. The estimate from 200 samples is about 1.4 mV, so the ten-sample
figure of a later extraction can still come out near the limit.

cm_settle (`signoff sim signoff/aticyc.toml cm_settle --corner C --samples
0`) gives the figures in the following table.

==================  =======  =======  =======  ========
Figure              tt       ss_cold  ff_hot   Target
==================  =======  =======  =======  ========
cm_error_fast_mv    7.2      8.0      5.9
cm_settle_fast_us   5.02     7.02     5.01     <= 8
cm_error_slow_mv    -5.7     -5.3     -6.2
cm_settle_slow_us   41.1     41.1     36.3     <= 80
==================  =======  =======  =======  ========

At the crossings, cm_settle_fast_us is at most 7.56 us (ss_cold_vcm_high,
7.52 us before) and cm_settle_slow_us at most 41.3 us. The settling row
(settle.error_mv) is at most 0.019 mV at the three corners and 0.030 mV at
the crossings (ss_cold_vcm_high), against 1.5 mV. bias_start meets every
row at the three corners, with the bias settled within 2.0 us of the
supply ramp at ss_cold. conv_fast at tt (`signoff sim signoff/aticyc.toml
conv_fast --corner tt --samples 0`) converts its levels with no code error
and draws 93.3 uA against 170 uA, 10 uA more than before, as the branch
currents of section 11.2 lead one to expect.

11.5 Design failures
--------------------

Failures 18 and 19 of section 10.6 are fixed by the design of section 11.2.
The failures met on the way are listed in the following table.

===  ===========================================  ===========================================
No.  Failure and cause                            Fix
===  ===========================================  ===========================================
20   Reset margin 56.7 degrees at                 PMOS cascodes 32/0.5, input pair 144/1,
     ss_cold_rc_low with a 144/1.25 pair and      sources and VBP mirrors at L = 5.
     5/4 of the tail. The gm at -40 C is 1.7
     times that at 85 C, and the reset
     crossover follows it.
21   Slow loop gain 57.9 dB at ss_cold_rc_low.    PMOS cascodes 32/0.5, 1.7 dB more gain.
     The larger pair lowers the feedback
     factor.
22   Gain at +-0.7 V 57.7 dB at ff_hot_low. The   MB12 2/6, 60.3 dB.
     wider cascodes lowered the folding nodes,
     and the PMOS cascode left saturation at
     the upper output.
23   conv_slow 3 LSB at ff_hot in CI (-93 LSB     Not fixed. Sizes of section 10 kept.
     gave code 32, not 35). Not traced.
===  ===========================================  ===========================================

With this design the reset margin at ss_cold_rc_low (60.9 degrees) and the
gain at +-0.7 V at ff_hot_low (60.3 dB) were the figures to watch. The output common
mode in cm_settle sits 6 to 8 mV above VCM in fast mode, against 1 to 2 mV
before, inside the 10 mV band of the bench.

12 Slow-mode conversion with the larger input pair
==================================================

12.1 Failure
------------

With the sizes of section 11, conv_slow at ff_hot converts -93 LSB, its first
level after the three warm-ups at 0 LSB, to code 32 in place of 35. The
other three levels (61, -37 and 45 LSB) are right. The run
(`signoff sim signoff/aticyc.toml conv_slow --corner ff_hot --samples 0`,
OTA, CMFB and array extracted, sizes of commit 2a22d27 on branch ota2)
repeats the CI result exactly. The OTA of section 10 converts the level to
35 in the same run.

The held residues of the level (mV, 1 ns before each strobe) are listed in
the following table. The reference is the same run of the larger OTA on
the gear rule at reltol 1e-4 (`--at gear=1 --at reltol=1e-4`).

=========  ===========  ===========  ===========
Cycle      Section 10   Section 11   Section 11,
           OTA          OTA          gear 1e-4
=========  ===========  ===========  ===========
r0         -580.51      -580.41      -580.35
r1         -361.76      -361.65      -361.52
r2         76.74        -54.02       77.97
r3         154.32       -20.34       156.30
r4         307.00       -40.52       311.96
r5         -187.72      -80.80       -175.83
r6         -374.97      -159.96      -351.34
code       35           32           35
=========  ===========  ===========  ===========

12.2 Trace
----------

The error enters in the amplify of cycle 2 (r1 to r2, d = -1), in which
pair B amplifies and pair A samples. The held input and r1 agree with the
OTA of section 10 within 0.11 mV, so nothing is left from the warm-ups. The
digit d2 is taken from r1, 162 mV beyond the threshold. The output common
mode is 0.793 V through cycle 2, the reset is open, and the gear run slews
the output by 0.5 V in about 0.8 us of the 5 us cycle, so neither the common
mode, the reset of cycle 7 nor slewing at the slow-mode current is the
cause.

The cycle was traced in a scratch copy of the deck with the same
integration settings (trapezoidal rule, reltol 1e-3, 10 ns largest step),
which gives the same residues, with every node saved around the boundary.
S5 ends 12.5 ns after the rising CLK edge. The trapezoidal rule crosses its
falling edge in one step of 1.24 ns and takes the next in 1.28 ns. In that
step Q and QB of the VI latches of both pairs cross over, although their
role WVI is low and no step acts on them (S3 is low, and the middle node of
the set stack stays within 7 mV of ground). In the next step the middle
node of each reset stack reaches 3.5 V, above the supply, which no circuit
path can give. The gear rule crosses the same edge in steps of 0.02 ns and
both latches stay clear.

With both VI latches set, pair A joins VIN while it samples the output, and
the Cs bottom plates of pair B join VCM (the VIN pins of pair B) while the
DAC drives them. The OTA outputs are then tied to VCM through the FO and VI
switches of pair B and to the input sources through those of pair A. The
Cs bottom plates of pair B sit at 0.519 V and 1.043 V, between the DAC
levels and VCM, the output at -54 mV and the OTA inputs at -24 mV, for the
whole cycle, until S3 clears the latches at the next boundary. The symptom
is that of the pair-switch notes (section 4), where the VI latch of pair B
was set at the end of S5 across a 2 ns step at ss_cold. The clamp added
then holds here, and the latch flips as a whole.

With the OTA of section 10 the rule crosses the same edge in steps of
1.20 ns and 0.88 ns, and the latches stay clear. The error therefore comes
from the step sequence at the S5 edge, which the OTA only moves, and not
from a property of the OTA. A capacitance of 1 fF more on the summing nodes
or on the outputs, in the scratch deck, is enough to remove it (section
12.3).

12.3 Attempts
-------------

The attempts are listed in the following table. Each is conv_slow at
ff_hot, all four levels, on the CI integration settings unless noted. Nos.
0, 5 and 6 are signoff runs, the last two with `--at`. Nos. 1 to 4 are
scratch copies of the deck of no. 0, run in ngspice alone, and the
capacitances changed there are the core's wire estimates, not files of this
block. CPU is the user time of the run.

===  =======================================  ======  =========  =======  =====================
No.  Change                                   Code    r2 (mV)    CPU (s)  Result
===  =======================================  ======  =========  =======  =====================
0    sizes of section 11                      32      -54.02     383      3 LSB, VI latches set
1    no. 0, 5 fF in place of 4 fF on each     35      81.60      339      every level right
     summing node
2    no. 0, 13 fF in place of 12 fF on each   35      81.65      356      every level right
     output
3    OTA of section 10, as no. 1              35      76.73      343      every level right
4    OTA of section 10, as no. 2              35      76.63      353      every level right
5    no. 0, trapezoidal rule, reltol 1e-4     35      77.93      616      every level right
6    no. 0, gear, reltol 1e-4                 35      77.97      702      every level right
===  =======================================  ======  =========  =======  =====================

The OTA of section 10 on the CI settings takes 389 s for the same run. The
trapezoidal rule at reltol 1e-4 converts every level with the larger OTA at
1.6 times the CPU time of no. 0, and its r2 lies within 0.05 mV of gear.
Attempts 1 and 2 convert every level, but their r2 still lies 3.6 mV above
the gear reference of the same OTA. A femtofarad on a node of about 0.6 pF
changes the step sequence, not the circuit, so these runs show how close
the latch flip is rather than a fix. A change of the OTA sizes could only
move the step sequence in the same way, because the cause lies in the step
latch across a long step, which is not part of this block. The schematic
and the layout were therefore kept at the sizes of section 10 until the step
latch was mended (section 12.5).

12.4 Design failures
--------------------

The failure is listed in the following table.

===  ===========================================  ===========================================
No.  Failure and cause                            Fix
===  ===========================================  ===========================================
20   conv_slow at ff_hot converts -93 LSB to 32   Weak pull-ups on the pMOS stack nodes of
     with the sizes of section 11. The            the step latch (step latch notes, section
     trapezoidal rule crosses the end of S5 in    5) convert the level to 35, but failed
     a 1.28 ns step and the VI latches of both    a mismatch sample in CI (section 12.6).
     pairs flip, although their role is low.      Not fixed; the signed-off OTA is kept.
21   conv_fast in mismatch sample 2 at tt         Not traced. The OTA and the step latch
     converts -69 LSB to 139 with the sizes of    are returned to the signed-off design.
     section 11 and the latch pull-ups. The
     input is not sampled in that conversion.
===  ===========================================  ===========================================

12.5 Step latch with pull-ups
-----------------------------

Weak pull-ups were placed on the pMOS stack nodes of the step latch, so that
the end of a step no longer moves them (step latch notes, section 5). With
that cell the sizes of section 11 were built again. The converter figures with the
larger OTA and the new latch are listed in the following table. Each comes
from `signoff sim signoff/aticyc.toml BENCH --corner C --samples 0` on
branch latch, with the OTA, the CMFB and the array extracted and the other
blocks from their schematics. CPU is the user time of the whole command,
taken beside one other simulation of this branch while other work shared
the machine, so it is not the time of the bench alone.

==================  =======  =======  =======  ==================
Figure              tt       ss_cold  ff_hot   Limit
==================  =======  =======  =======  ==================
conv_fast, code     0        0        1        <= 1 at tt,
error (LSB)                                    <= 2
conv_fast,          93.3     78.6     114.9    <= 170
idd_ua
conv_fast,          0.60     0.70     0.91
hold_err_mv
conv_fast, CPU (s)  360      403      478
conv_slow, code     0        0        0        <= 2
error (LSB)
conv_slow,          11.26    9.34     16.61    <= 20
idd_ua
conv_slow,          0.47     0.36     0.73
hold_err_mv
conv_slow, CPU (s)  357      364      361
settle, error_mv    0.0039   0.0143   0.0026   <= 1.5
==================  =======  =======  =======  ==================

conv_slow at ff_hot converts -93 LSB to 35, with r2 at 82.15 mV against
77.97 mV on the gear rule at reltol 1e-4, and its other levels (61, -37 and
45 LSB) to 189, 91 and 173. conv_fast at ff_hot converts -120 LSB to 9 and
127 LSB to 254, one code off each. ota_loop gives the figures of section
11.4 at the three corners to the last digit shown there, and the offset row
gives 3 sigma of 1.59 mV over its ten samples (sigma 0.44 mV).

At the crossing ff_hot_rc_high (`signoff sim crossings/crossings.toml
ota_loop --corner ff_hot_rc_high`, same branch) fcl_fast_mhz is 5.50 MHz
against 5.3 MHz, pm_fast_deg 72.7 degrees and loop_gain_fast_db 67.9 dB,
as in section 11.4. `signoff run signoff/ota.toml` passes, with DRC and LVS
of the drawn OTA (31 devices) clean and a least ota_alone gain of 76.7 dB
(ss_cold, slow mode). cmp_threshold at ss_cold gives an error of 33.3 mV
against 50 mV, and conv_edges at ff_hot 1 LSB in part 0 (1095 s of CPU) and
1 LSB in part 1 (962 s), against 1 LSB.
Besides these, conv_edges at tt and ss_cold gave at most 1 LSB in both
parts, and cmp_threshold 6.0 mV at tt and 6.2 mV at ff_hot (same command,
same branch). No mismatch sample of a conversion bench was run.

12.6 Mismatch sample in CI
--------------------------

The CI run of commit 1204e4c, which held the pull-ups and the sizes of
section 11, converted -69 LSB to 139 in place of 59 in conv_fast in mismatch
sample 2 at tt. The held input of that conversion was +67.7 mV in place of
about -431 mV, so pair A did not take the input. That is 80 LSB against the
locked row conv_typ (at most 1 LSB), and the run was stopped. It was not
traced. Every other conv_fast run of that CI run gave at most 1 LSB, and
conv_slow 0 LSB at the three corners. The OTA and the step latch were
returned to the signed-off design, and ota_offset and fcl_fast at
ff_hot_rc_high stay missed.

