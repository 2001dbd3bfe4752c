.. ----------------------------------------------------------------------------
.. converter.rst : design notes of the whole converter
.. ----------------------------------------------------------------------------

==================
Whole converter
==================

These notes record the failures met when the leaf cells were first run
together in the conversion decks, with the sequencer in d_cosim. Each gives
the case, its cause and its fix. The runs were transients of the whole core
at tt over the first three conversions of conv_fast (13 us), read back from
the raw file cycle by cycle.

1 Comparison operators read as redirects
========================================

The conversion harness printed no code at all. In an ngspice control block
a ``>`` inside ``let`` is taken as an output redirect, so every code
expression failed with "ambiguous output redirect". The harness now uses the
``gt`` operator.

2 Common-mode control node loaded by the offset-sized sinks
===========================================================

The OTA outputs sat near 0.03 V for the first 2 to 4 us and fell back to the
rail after each disturbance. CMC drove the NMOS sinks directly, and those
sinks are sized for offset (W 44 um, L 9 um), so CMC carried about 6 pF
against sense and refresh capacitors of about 47 fF. Each refresh moved CMC
by under 1 % of its error, and the sense capacitors divided the output common
mode by about 60. The loop bench did not show it because it sets the DC level
of CMC from a bench source. A trial with each sink split into a main device on
VBCM and a control device of a fifth of the width on CMC settled the output
common mode at 0.807 V within 4 us. The fix in the OTA and CMFB schematics
follows that split, and a transient bench of the common-mode loop from power-up
was added.

3 A switch latch that flips only with a tight step control
==========================================================

With ngspice's usual truncation tolerance (trtol 7), pair B's SO latch was
reset only partly by a step pulse S6 of about 3 ns and set again at S7, so
the Cs bottom plates sat on the OTA output and on the reference at once. With
trtol 1 the same deck was correct. ngspice lowers trtol to 1 wherever XSPICE
devices are present, which doubles the time of the conversion decks, and a
latch whose state depends on the step control has no margin. The latches and
step pulses of pairsw and phasegen were made to flip with margin, and the
conversion decks keep trtol at 7 (``.option xtrtol=7``).

4 DAC switches opening with the pair still in the loop
======================================================

Every residue that followed a sample-and-transfer was about 15 mV high, while
the residue that followed the hold of cycle 0 was right within 0.5 mV. With
an ideal amplifier in place of the OTA the error fell to 1 mV. The DAC
switches of the amplifying pair opened at step 1 while its top plates were
still on the OTA input. Their charge injection depends on the reference level
that each switch passes (0.4 V or 1.2 V), so it was not equal on the two sides
and left about 5 mV on the OTA input capacitance (about 0.5 pF a side) when
the pair left at step 3. The next pair took that charge in at step 4, and
with Cpi/Cf of about 2.6 it appeared as 13 to 16 mV at the output. A trial
that opened the DAC switches at step 4, after the pair had left, cut the error
to about 4 mV. The fix has three parts. A new leaf, digitlatch, takes the
comparator outputs at step 7 and holds them until the next step 7, so a new
decision still never reaches a pair in the loop. The AMP latch of pairsw now
resets at S4, so the DAC switches open only after the TI switches (S3). The
SO latch now sets at S5 and resets at S4, so the Cs bottom plate is never on
the DAC level or on VIN while it is on the OTA output. With these changes the
residues of a -0.75 V conversion follow r_k = 2 r_(k-1) + 0.8 V within 3 to
4 mV, which is about 0.3 LSB at the input. The rest is not yet traced.

5 Memory of the last residue in the hold
========================================

The held input of cycle 0 was off by about 2.6 % of the last residue r6 of the
conversion before (-5.9 mV after r6 = 0.21 V, -14.7 mV after r6 = 0.58 V),
about 1 % with an ideal amplifier. This is the memory that the unity-feedback
reset of cycle 7 removes, because the OTA then holds a residue of about Vos
when pair A enters hold. The reset was brought forward from the corner work
for this reason. It is a leaf of its own, otareset, with a latch set at S4 and
reset at S3, and the sequencer gives it the role WR in cycle 7, in which pair B
now samples as a load. With the reset the held input of the same conversion
was within 0.5 mV.

6 DAC and sequencer reading different latches
=============================================

With mismatch, two of five conv_fast samples at tt each had one gross error
(84 LSB converted to 255, and 16 LSB to 137), while the other levels were
right within 1 LSB. The DAC took its digit from digitlatch at step 7, and the
sequencer took its digit from the comparator latches at the falling edge. A
decision that is not the same in both places is not corrected by the
redundancy. The sequencer now registers the digitlatch outputs, so the DAC
and the code use the same bit, as the plan requires. The two samples then
gave 1 LSB.

7 Charge kicked onto the OTA inputs while no pair is in the loop
==================================================================

In the CI run after the change of section 6, conv_typ gave 1 LSB in four of
five mismatch samples at tt and 2 LSB in sample 5, where 127 LSB converted to
253. The nominal run gave 254 for the same level. A three-conversion deck
taken from conv_fast at tt (levels -18, 127 and -1 LSB after the two warm-ups)
was traced cycle by cycle. With the default trapezoidal step control every
transfer at the 127 LSB level lost about 6 mV, and the last amplify (cycle 6)
lost 58 mV. The same deck with reltol 1e-4, and with gear integration at the
default reltol, agreed within 0.2 mV on every residue, so the loss is in the
circuit: 4.3 mV in each transfer of cycles 2 to 5 and 36 mV to 38 mV in
cycle 6. At the default trapezoidal control the residues are only good to
about 2 mV per transfer (see section 8).

The OTA gain was not the cause. At a residue of 0.79 V its differential input
was 0.1 mV, so the gain at the swing edge is still about 77 dB. The loss comes
from the interval between S3, when the amplifying pair leaves the OTA inputs,
and S4, when the sampling pair joins them. In that interval the inputs float
on their own capacitance, which is about 2.6 times Cf because the input pair
is sized for offset, and any differential charge left there is amplified by
that ratio when the next pair joins. The TI switches of the leaving pair
opened in about 0.2 ns. On that time scale the charge of their channels splits
by the impedance of each side, and the pair side sees its bottom-plate
switches, whose resistance depends on the output level (one side at 1.19 V,
the other at 0.41 V). About 2 mV differential was left on the inputs at the
top of the range, and about 0.1 mV near mid-scale. In cycle 6 the leaving
pair goes to TRACK, so its FO switches opened at S3 together with TI, and part
of their signal-dependent charge reached the inputs through Cf before TI was
off. That left 19 mV on the inputs.

The fix is in pairsw. The FO latch now resets at S4, after TI is open. The
gate drivers that turn TI off are weak (pull-down W 0.42 L 4, pull-up W 0.42
L 1), so TI opens over about 1.5 ns, and the TI latch now sets at S5, so the
joining pair waits until the leaving pair is off at every corner. The
turn-on edges keep their strong drivers. A trial with still weaker drivers
(L 8 and L 2) was worse (about 30 mV per transfer), because TI of the leaving
pair was still partly on when the other pair joined at S4.

The transfer errors of the 127 LSB conversion in that deck, with gear
integration, are given in the following table in mV. The first two rows use
the schematics of every block, the last three the drawn OTA, CMFB and
capacitor array with the fix. Every code was right in the last three rows.

.. list-table::
   :header-rows: 1

   * - Run
     - cycle 2
     - cycle 3
     - cycle 4
     - cycle 5
     - cycle 6
   * - before, tt
     - -4.3
     - -4.4
     - -4.3
     - -4.3
     - -37.9
   * - FO at S4 only, tt
     - -4.1
     - -4.4
     - -4.4
     - -4.2
     - -4.0
   * - fix, tt
     - 0.0
     - -0.5
     - -0.4
     - -0.3
     - -0.3
   * - fix, ss_cold
     - -0.1
     - -0.3
     - -0.2
     - -0.1
     - -0.3
   * - fix, ff_hot
     - -1.6
     - -2.9
     - -2.9
     - -2.6
     - -7.1

8 Accuracy of the trapezoidal step control
==========================================

The floating summing nodes make the conversion decks sensitive to the
simulator's tolerances. In the three-conversion deck of section 7, the
trapezoidal rule at the default reltol (1e-3) left residues that differed from
the converged ones by up to about 2 mV per transfer, with either sign (a
reltol of 2e-3 happened to give errors of 0.4 mV, a reltol of 1e-3 gave 6 mV,
where the converged value was 4.3 mV). Gear integration at the default reltol
agreed with the trapezoidal rule at reltol 1e-4 within 0.2 mV. It took 1.9
times as long, and reltol 1e-4 took 2.8 times as long. The conversion decks
keep the trapezoidal rule for CPU time, and `make accuracy` runs conv_fast and
settle at tt once with gear and a largest step of 1 ns, outside CI.

`make accuracy` was run on commit 3565ca7 (accuracy/accuracy.toml, drawn OTA,
CMFB and array extracted, the rest as schematics). Its results are compared
with the CI run of the converter configuration at tt in the following table.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Trapezoidal, largest step 10 ns
     - Gear, largest step 1 ns
   * - conv_fast codes of the 16 levels
     - 144, 161, ..., 255, 127 (all ideal)
     - the same 16 codes
   * - code_error_lsb
     - 0
     - 0
   * - settle error_mv (48 LSB input)
     - 0.001 at most over the corners
     - 0.0018
   * - CPU time of the two runs
     - about 20 min
     - 46 min

The codes do not move, and the settling figure stays three orders below its
limit, so the 10 ns step and the trapezoidal rule were kept in the CI decks.
Code centres hide the error, and section 13 supersedes this comparison.

9 Simulation time with the drawn blocks
=======================================

Magic writes every finger of a drawn device as a device of its own, so the
extracted OTA had 371 MOS devices in place of the schematic's 31 and the
conversion decks took more than 30 minutes at one corner, where signoff stops
a run. layout/merge_fingers.py folds the fingers that share model, length,
gate, bulk and channel nets into one device with nf fingers and the summed
width, areas and perimeters, and keeps every capacitor. The converter
configuration simulates that folded netlist (37 devices and 226 capacitors),
while signoff/ota.toml still signs off Magic's own.

10 Digit latch set by the end of S7
===================================

After the fix of section 7, conv_typ at tt gave 0 LSB in mismatch samples 1
and 3 and 4 LSB in sample 2, where 67 LSB converted to 191. In cycle 2 of that
conversion the residue was +40 mV, and both comparators correctly stayed low,
yet the LO output of digitlatch rose at the falling edge of S7, so the DAC of
cycle 3 took digit -1 while the comparators had given 0. digitlatch and
otareset still carried the switch latch of pairsw as it was before its fix in
the pair-switch notes: the middle node of the idle set stack floated, was
pulled below ground by the falling edge of S7, and the input device above it
then pulled qb low. Both copies now have the clamps on the idle stack nodes,
1.26 um stacks, 1 um keepers and 0.84 um feedback devices, as in pairsw.

11 Simulation time of conv_fast
===============================

One conv_fast run at tt took about 11 minutes of CPU with the schematics, and
about 17 minutes with the drawn OTA (fingers folded), CMFB and capacitor array
while eight runs shared the machine. The budget is 5 minutes. The deck
simulates 77 us, and the transient takes about 30,000 time points, of which a
quarter are set by the largest step in the quiet part of each half cycle and
the rest by the edges of the clock, the steps, the comparators and the role
signals. The following attempts were made on a three-conversion deck at tt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Gain
     - Kept
   * - largest step of 10 ns in place of the 1 ns print step
     - 6 %
     - yes
   * - device bypass (``.option bypass=1``)
     - 21 %
     - no, because it loosens the device evaluation where the summing nodes
       are already at the limit of the step control (section 8)
   * - reltol 2e-3
     - 15 %
     - no, for the same reason
   * - conv_slow with a largest step of 100 ns (a fiftieth of its clock)
     - about half of its time
     - no, because the first level after the warm-ups (-93 LSB) converted
       3 LSB high at ff_hot in a CI run (10 LSB with gear integration), and
       0 LSB with the 10 ns step

The remaining time is set by the number of devices that switch in each clock
cycle (two pairsw cells of 176 devices, phasegen, two comparators, the digit
latch and the CMFB switches), and no change that keeps every block at
transistor level was found to halve it.

12 First digit of settle decided by the step control
=====================================================

settle first converted 33 LSB, 1 LSB above +Vref/4, and compares the residue
of a normal conversion with that of a conversion whose cycle 1 is ten times
longer. Both conversions must take digit +1. In CI runs the upper comparator
gave digit 0 on the hold of cycle 0 at ff_hot for 33 LSB, and at ss_cold in
the capacitor-array configuration even for 48 LSB (300 mV, 100 mV beyond the
threshold), while it decided right in its own testbench.

Traces of the comparator nodes in the failing ss_cold run (signoff sim of
settle with the internal nodes of xcore.xcmphi saved) show the held input
steady at 299.8 mV and the taps at 199.9 mV at the strobe, and DL discharging
faster than DR, as it should. Yet within one time step of about 0.5 ns, OR
fell in place of OL, so the latch resolved against a 100 mV imbalance. The
normal conversion four microseconds earlier, with the same inputs, resolved
correctly. The same deck run directly with ngspice, outside signoff's
environment, gave slightly different figures (v_normal -0.19924 V against
-0.19932 V) and took digit +1 in both conversions, and the ff_hot case at
33 LSB resolved correctly with reltol 1e-4. The wrong digits are thus made by
the step control of the default reltol (1e-3) at the strobe, where the latch
regenerates within a fraction of a nanosecond after 250 ns of quiet hold.

settle therefore runs at reltol 1e-4. The following table gives its runs at
33 LSB (signoff sim on commit 3565ca7 with the
deck changed, drawn blocks extracted).

.. list-table::
   :header-rows: 1

   * - Configuration
     - Corner
     - error_mv
     - CPU time
   * - converter
     - tt
     - 0.0005
     - 594 s
   * - converter
     - ss_cold
     - 0.0145
     - 610 s
   * - converter
     - ff_hot
     - 0.0004
     - 651 s
   * - capacitor array
     - tt
     - 0.0114
     - 564 s
   * - capacitor array
     - ss_cold
     - 0.0202
     - 576 s
   * - capacitor array
     - ff_hot
     - 0.0005
     - 671 s

Every run took digit +1 in both conversions. The conversion decks keep the
default reltol, because a wrong digit there is absorbed by the redundancy
and the codes are exact (section 8).

A second, physical effect moves the threshold with the common mode of the
OTA outputs, which the comparator notes describe. The outputs sit within
3 mV of 0.8 V at the strobe of cycle 0, which moves the threshold by up to
about 6 mV at ss_cold, so an input 1 LSB above the threshold is decided near
its edge. settle therefore converts 34 LSB (12.5 mV above the threshold),
whose first residue step is 98 % of the largest.

13 Convergence on levels off the code centres
=============================================

conv_edges converts 20 levels in fast mode, 16 of them distinct and each 0.3
to 0.45 LSB from a code centre, so that r6 lies within 20 to 80 mV of a d7
threshold. 31.6, 32.4, -31.65 and -32.4 LSB lie 2 to 3 mV either side of the
first thresholds, and nine levels bring r4 or r5 within 35 to 70 mV of a
threshold. Four levels are converted twice after different levels. The
harness prints the held differential OTA output 1 ns before each strobe of
cycles 0 to 6 (``conv_residue INDEX CYCLE MV``), and benches/residues.py
compares the codes and these residues of a run with a reference.

The reference is conv_edges with gear integration, reltol 1e-4 and a 1 ns
largest step (converge/converge.toml, whose corner parameters replace those
of the deck). It was run with ``signoff sim converge/converge.toml conv_edges
--corner C`` at tt, ss_cold and ff_hot on commit 9376ccd (drawn OTA, CMFB
and array extracted, the rest as schematics), and the candidates with
``signoff sim signoff/aticyc.toml conv_edges --corner C --samples 0 --at
gear=1 [--at reltol=1e-4]``. ``make converge`` repeats the reference and the
comparison. Every reference code is within 1 LSB. The codes that are not
ideal are given in the following table; every other level converted to its
ideal code at all three corners.

.. list-table::
   :header-rows: 1

   * - Level (LSB)
     - Ideal
     - tt
     - ss_cold
     - ff_hot
   * - 2.4 (both times)
     - 130
     - 130
     - 131
     - 130
   * - 126.6
     - 255
     - 255
     - 255
     - 254
   * - 32.4 (both times)
     - 160
     - 161
     - 161
     - 161
   * - -126.65
     - 1
     - 1
     - 1
     - 2
   * - 18.45
     - 146
     - 146
     - 147
     - 147
   * - -97.6
     - 30
     - 30
     - 31
     - 31
   * - -66.4
     - 62
     - 62
     - 61
     - 62

At 32.4 LSB a transfer error of 1.2 mV in cycle 1 puts r6 at 199.6 mV, on the
d7 threshold. At ff_hot the full-scale levels lose about 2 mV in each
transfer (section 7), which moves 126.6 and -126.65 LSB by 0.3 LSB.

The candidates are compared with the reference in the following table. The
residue difference is the largest over every held residue of the 20
conversions, and the CPU time is that of one run of conv_edges, read from
the ngspice process while three to eight runs shared the machine.

.. list-table::
   :header-rows: 1

   * - Settings
     - Corner
     - Codes differing
     - Largest residue difference
     - CPU time
   * - gear, reltol 1e-4, 1 ns (reference)
     - tt, ss_cold, ff_hot
     - 
     - 
     - 28.3, 30.0, 29.9 min
   * - gear, reltol 1e-3, 10 ns
     - tt
     - 2 (32.4 LSB gives 160 twice)
     - 798 mV (31.6 LSB takes d1 = 0 in place of +1)
     - 10.6 min
   * - gear, reltol 1e-3, 10 ns
     - ss_cold
     - 0
     - 3.6 mV (cycle 6)
     - 10.3 min
   * - gear, reltol 1e-3, 10 ns
     - ff_hot
     - 0
     - 41.2 mV (cycle 6)
     - 10.6 min
   * - gear, reltol 1e-4, 10 ns
     - tt
     - 0
     - 0.136 mV
     - 26.6 min
   * - gear, reltol 1e-4, 10 ns
     - ss_cold
     - 0
     - 0.166 mV
     - 28.3 min
   * - gear, reltol 1e-4, 10 ns
     - ff_hot
     - 0
     - 1.07 mV (-97.6 LSB, cycle 6)
     - 26.6 min

At the default reltol the difference grows in every transfer from cycle 2 on,
by 0.1 mV at tt to 2 mV at ff_hot, and doubles with each later cycle. This
is the charge on the floating summing nodes, whose voltage each time point
solves only to reltol times 0.8 V. 31.6 LSB holds 197.7 mV, within the
comparator's resolution of its in-core threshold, so its first digit follows
the step control, and the redundancy keeps the code. Gear at reltol 1e-4
with the 10 ns step meets the 0.2 mV bound at tt and ss_cold, misses it at
ff_hot by a factor of five at r6 (0.017 mV at the input), and costs nearly as
much as the reference. conv_edges runs on those settings, and gave
code_error_lsb 1 at tt, ss_cold and ff_hot. conv_fast, conv_slow, settle and
agree keep their settings, because the converged ones would take the CI run
past 45 minutes of wall time on 8 cores, and no setting that meets the bound
at ff_hot has been run.

`make accuracy` (section 8) compared the trapezoidal rule with gear at tt on
code centres only, and this section supersedes it. accuracy/accuracy.toml now
runs conv_fast and settle on the reference settings of this section.

The same comparison was made again at ff_hot on the final circuit (the drawn
OTA with its longer cascodes, the 6 x 6 um CMFB sense capacitors, the ladder
tapped from VCM and the comparator with its narrower inputs and halved input
capacitors). The reference (`signoff sim converge/converge.toml conv_edges
--corner ff_hot`) gave the same codes as before, code_error_lsb 1, in 34 min
of wall time with seven runs sharing the machine. The trapezoidal rule at
reltol 1e-4 with the 10 ns step (`--at gear=0`) gave equal codes and a
largest residue difference of 1.71 mV (-126.65 LSB, cycle 6) in 22 min, so it
is no closer than gear. Gear at reltol 1e-4 with a 2 ns largest step
(`--at tmax=2e-9`) had not finished after 30 min and gave no figure. conv_edges
therefore keeps gear at reltol 1e-4 with the 10 ns step, and is given an hour
of run time.

14 Scatter of the reference at ff_hot
=====================================

The residue differences of section 13 were traced on converge/edges_cut.sp,
which converts six conv_edges levels (-97.6, -126.65, 32.4, 31.6, 2.4 and
-66.4 LSB) after the two warm-ups. Each setting was run once at ff_hot with
``signoff sim`` on a scratch copy of converge/converge.toml whose corners
carried no integration settings, so that ``--at`` gave all of them, on the
final circuit before the split of conv_edges. Every run gave the same six
codes. The largest difference from the reference in each cycle is given in
the following table, over the six levels, in mV of the held differential
output.

.. list-table::
   :header-rows: 1

   * - Settings
     - r0
     - r1
     - r2
     - r3
     - r4
     - r5
     - r6
     - Analysis time
   * - gear, reltol 1e-4, 1 ns (reference)
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 971 s
   * - gear, reltol 1e-4, 0.5 ns
     - 0.001
     - 0.002
     - 0.049
     - 0.115
     - 0.218
     - 0.433
     - 0.872
     - 1235 s
   * - gear, reltol 3e-5, 1 ns
     - 0.002
     - 0.004
     - 0.018
     - 0.024
     - 0.045
     - 0.089
     - 0.179
     - 1451 s
   * - gear, reltol 1e-4, 10 ns
     - 0.001
     - 0.001
     - 0.015
     - 0.045
     - 0.095
     - 0.198
     - 0.335
     - 729 s
   * - gear, reltol 1e-4, 10 ns, xtrtol 70
     - 0.033
     - 0.061
     - 0.914
     - 3.51
     - 8.08
     - 16.5
     - 33.2
     - 298 s

Halving the largest step of the reference moves r6 by 0.87 mV, more than
the 10 ns step does. The held residues of cycles 5 and 6 therefore scatter by
0.2 to 0.9 mV with the step sequence of the reference itself, and a bound of
0.2 mV on them cannot tell a converged setting from another. The scatter
starts in cycle 2 and doubles in every later transfer, so it is a step of
10 to 50 uV at the input of each transfer, which is the charge that the
switch edges leave on the floating summing nodes as resolved by the step
control. Referred to the input of the converter it stays below 0.02 mV
(0.003 LSB) in every setting of the table but the last.

The step is set by the truncation error, not by the Newton tolerance.
ngspice uses xtrtol in place of trtol where XSPICE devices are present, so
``.option trtol`` changes nothing in these decks (a run with trtol 70 gave
the same 54618 time points as trtol 7). xtrtol 70 cuts the analysis time by
2.4 times and leaves 33 mV in r6. The conversion decks take xtrtol as a
deck parameter for such studies, and every deck keeps 7.

Gear at reltol 1e-4 with the 10 ns step stays inside the scatter of the
reference in every cycle and gives the same codes, at about 3.6 times the analysis
time of the trapezoidal rule at reltol 1e-3. The conv_fast deck cut to one
level (four conversions) took 338 s at tt on gear, against 94 s scaled from
a whole conv_fast run at the CI settings (445 s for 19 conversions). With
conv_fast, conv_slow, settle and agree on those settings, one CI run is
estimated at about 100 minutes of wall time on 8 cores, so they keep the
trapezoidal rule. This
is listed in signoff/pending as conv_converged.

15 VI latches set at the end of S5 in slow mode
===============================================

With the larger OTA input pair of the residue amplifier notes (section 11),
conv_slow at ff_hot converted -93 LSB to 32 in place of 35. The held residue
r2 read -54 mV where the gear rule at reltol 1e-4 gives +78 mV with the same
OTA. The trace (residue amplifier notes, section 12) found the error at the
cycle 1 to 2 boundary. The trapezoidal rule crossed the falling edge of S5
in steps of 1.24 ns and 1.28 ns, and in the second step the VI latches of
both pairs flipped while their role was low and no step acted on them. The
middle node of each reset stack then reached 3.5 V, above the supply. For
the whole 5 us cycle pair A then sampled the
output while joined to VIN, and the Cs bottom plates of pair B were joined
to VCM while the DAC drove them.

The symptom is the latch flip of the pair-switch notes (section 4), which
the clamps on the idle stack nodes removed at the step sequences seen then.
Here the clamped node stays within 7 mV of ground and the latch flips as a
whole. The signed-off OTA crosses
the same edge in steps of 1.20 ns and 0.88 ns and its latches stay clear.
With the larger OTA, 1 fF more on the summing nodes or on the outputs also
keeps them clear. The conv_slow result on the CI settings therefore depends
on the step sequence at the S5 edge, not only on the circuit, and the step
latch still flips across a step of about 1.3 ns at ff_hot.

Weak pull-ups on the pMOS stack nodes of the step latch (step latch notes,
section 5) were then tried. With them and the larger OTA, conv_slow at ff_hot converts
every level of the bench with no code error, and the scratch copy of the
deck shows no unexpected latch change up to 138 us at the CI settings or at
reltol 2e-3. The held r2 is 82.15 mV against 77.97 mV on the gear rule at
reltol 1e-4, close to the 3.6 mV that the attempts with 1 fF more left. In the CI run
of commit 1204e4c, conv_fast in mismatch sample 2 at tt then converted
-69 LSB to 139 in place of 59, with the input not sampled in that
conversion, so the pull-ups and the larger OTA were not kept.

16 Damped trapezoidal rule
==========================

ngspice damps the trapezoidal rule when its option xmu is set below 0.5,
which would remove the ringing of the latch nodes without the cost of the
gear rule. Two runs were made with xmu 0.3 and the CI settings otherwise
(trapezoidal rule, reltol 1e-3, 10 ns largest step), with the deck
parameter passed by ``--at xmu=0.3`` on a scratch copy of the conversion
decks. The results are listed in the following table.

==========================  =======  =============================  ============
Run                         Corner   Codes                          Analysis
==========================  =======  =============================  ============
conv_fast, xmu 0.5 (CI)     tt       every level exact              about 6 min
conv_fast, xmu 0.3          tt       code_error_lsb 2               about 7 min
edges_cut, xmu 0.3          ff_hot   31.6 LSB to 158 (ideal 160),   about 7 min
                                     -126.65 LSB to 2 (ideal 1)
==========================  =======  =============================  ============

The damping moves the codes by up to 2 LSB, more than the undamped rule
does, because it acts on every node, including the floating summing nodes
whose charge carries the residue. The conversion decks therefore keep
xmu 0.5, and the option is not a deck parameter.
