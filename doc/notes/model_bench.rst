.. ----------------------------------------------------------------------------
.. model_bench.rst : model SNDR and model agreement benches
.. ----------------------------------------------------------------------------

======================================
Model SNDR and model agreement benches
======================================

1 Design
========

Two command benches join the real-number model to the transistor blocks.
The model bench simulates the stage and the capacitor array at one corner,
passes what it measures to the model as plusargs, and converts a coherent
sine in fast and in slow mode with the model in Icarus. The agreement bench
measures the same blocks, converts the levels of the conv_fast deck with the
model, runs conv_fast on the whole circuit, and compares the two sets of
codes and the held residues of cycles 0 to 3. Each bench runs once per corner and simulates on its own, so every
block deck also runs inside the agreement bench.

The files are listed in the following table.

============================= ================================================
File                          Contents
============================= ================================================
benches/model/stage.sp        stage in hold and amplify, both modes
benches/model/caps.sp         capacitances of the array, top plate to each
                              bottom plate
benches/model/model_tb.sv     model on a list of levels, one per conversion,
                              and its held output per cycle
benches/model/blocks.py       runs of the block decks and of the model
benches/model/sndr.py         SNDR and the reading of code files
benches/model/model_bench.py  command of the model bench
benches/agree/agree_bench.py  command of the agreement bench
tests/test_model_bench.py     tests of the SNDR and of the code files
tests/test_agree.py           tests of the residue files and their comparison
============================= ================================================

Every deck is assembled in the run folder behind the corner's header and the
bench's netlist, so the drawn blocks are simulated from their extracted
netlists. The ngspice logs, the model's level and code files and its log
stay in the run folder, with the model's residue file of the agreement
bench. A bench exits with 1 and prints no figure when ngspice prints an error
or a deck does not reach its end, when a figure is missing, when a code file
is short, garbled or holds an invalid conversion, or when the residues of the
conv_fast log or of the model's file are missing, short or garbled.

2 Block measurements
====================

2.1 Stage
---------

stage.sp holds the OTA, CMFB, array, both pair switches and the reset switch
with the same wiring, bias and loop breaks as the OTA loop bench. The OTA
outputs carry both comparators and the ladder as in the core, and IBIAS
comes from the bias cell, whose SLOWQ input sets the mode (the shared part
is benches/stage_load.spice, so the model bench lists comparator, refladder
and bias among its cells). It runs the hold of cycle 0 and the amplify of
cycle 1 in each mode, each with the CMFB frozen in CM2 (strobe high) and in
CM1 (strobe low), and prints the worse phase: the lower gain, feedback
factor and bandwidth, the larger offset and the larger noise. The model
parameters are taken as listed in the following table.

============= ======================================================== ============
Parameter     Taken from                                               Printed as
============= ======================================================== ============
GAIN_FAST_DB  OTA gain at 10 Hz, amplify, fast mode                    a_fast_db
GAIN_SLOW_DB  OTA gain at 10 Hz, amplify, slow mode                    a_slow_db
BETA          loop gain over OTA gain at 100 kHz, amplify, fast mode   beta
BETA_HOLD     the same in hold                                         beta_hold
FCL_FAST_MHZ  unity-gain frequency of the loop gain, amplify, fast     fcl_fast_mhz
FCL_SLOW_MHZ  the same in slow mode                                    fcl_slow_mhz
VOS_MV        output differential at the operating point, amplify      vos_mv
CAP_ERROR_A/B Cs/Cf - 1 of each pair, both sides averaged              c_ratio_a/b
NOISE_RMS_MV  OTA noise and kT/C, per mode                             noise_*_uv
============= ======================================================== ============

The inductors that close the loop at DC place the stage in unity feedback at
its operating point, so the output differential there is the offset that
the reset of cycle 7 leaves. A nominal run has no mismatch and gives 0 mV.
A run with a mismatch seed gives that sample's offset. The comparator
offsets, DAC_DELAY_NS, CMP_DELAY_NS and SWING_V keep their nominal values.

The model widens the hold bandwidth from FCL by BETA_HOLD / BETA. With the
measured factors this gives about 8 MHz at tt, where the hold loop itself
crosses over near 16 MHz, so the model's hold settles more slowly than the
circuit.

2.2 Capacitor array
-------------------

caps.sp holds every port of the array on a source and drives one bottom
plate at a time with 1 V at 1 MHz. The current of the top-plate source is
the capacitance between the two plates, MIM and wiring alike. The ratio of
each side is Cs/Cf, and the ratio of a pair is the mean of its two sides, as
the differential residue sees it.

2.3 Noise
---------

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so the noise is an estimate. A ``.noise`` run of the stage in
amplify integrates the differential output noise from 100 Hz to 10 GHz.
This is the noise on the residue when the next pair samples it, which is
where the model adds its draw. The differential kT/C of the smallest Cs + Cf
of the array, at the corner's temperature, is added in power. The model
bench runs each mode with its own figure. The agreement bench runs the
model without noise, because the transistor transient has none.

3 SNDR
======

The model converts 4096 samples of a sine of 409 cycles, 0.713 V peak
(-1 dBFS of the 0.8 V differential full scale), with the noise seed fixed at
1. Four conversions of 0 V come first, because DVALID stays low for three
conversions after reset and after the change to slow mode. The clock is
2 MHz in fast mode and 200 kHz in slow mode.

The codes are taken as they come, without a window. The mean is removed,
the signal is the power of bins 409 and 4096 - 409 of the two-sided
spectrum, and every other bin but DC counts as noise and distortion. An
ideal 8-bit quantiser gives 49.1 dB on this record.

4 Agreement
===========

agree_bench.py reads conv_fast.sp with its includes, takes the level of every
conversion from the steps of its vdiff source, and converts them all with the
model, warm-up included, so that the over-range and full-scale conversions
leave the same history in both. The deck then runs in ngspice as it is,
with the sequencer image linked into the run folder, and its conv_sample
lines are read by the conversion bench's own reader. Each sample's level must
equal the deck's step. code_diff_lsb is the largest difference between the
model code and the transistor code over the nlev levels. The bench also
prints transistor_error_lsb, the conversion bench's code error of the same
run, and residue_agree_mv (section 9).

5 Results
=========

The runs were made with ``signoff sim`` on a configuration that holds these
two benches and their rows, with a stage deck that still had an ideal bias
and 10 fF in place of the comparators. The figures are listed in the
following table. Section 8 supersedes them, and the fcl_fast_mhz of 4.48 MHz
at ff_hot below came from the OTA before its current was raised.

==================== ======== ======== ======== =========
Figure               tt       ss_cold  ff_hot   Limit
==================== ======== ======== ======== =========
sndr_fast_db         48.72    48.79    48.58    >= 46 (ss_cold)
sndr_slow_db         48.66    48.75    48.54    >= 48 (stretch)
a_fast_db            81.27    80.55    81.92
a_slow_db            71.11    71.42    70.83
beta                 0.172    0.186    0.158
beta_hold            0.280    0.288    0.264
fcl_fast_mhz         5.16     7.05     4.48
fcl_slow_mhz         0.658    0.864    0.567
vos_mv               0        0        0
c_ratio_a, c_ratio_b 1.000    1.000    1.000
c_sampled_ff         419.0    482.1    361.6
ktc_uv               140.6    115.6    165.4
ota_noise_fast_uv    402.8    361.8    482.8
ota_noise_slow_uv    379.2    324.4    451.3
noise_fast_uv        426.6    379.8    510.4
noise_slow_uv        404.4    344.4    480.6
==================== ======== ======== ======== =========

An ideal quantiser gives 49.1 dB, so the blocks cost 0.3 to 0.5 dB at every
corner, mostly through the noise. The model bench takes 65 s to 75 s of CPU
at one corner, almost all of it in the stage deck. The two model runs take
about 2 s each.

The agreement bench was run at tt on the conv_fast levels of -120 to 118 LSB
that follow a full-scale warm-up. Every one of the 16 model codes equals its
transistor code, so code_diff_lsb is 0, and transistor_error_lsb is 0 as
well. The run took 30 min of CPU on a loaded machine, 29 min of it in the
conv_fast transient, so the bench is given 60 minutes.

6 Planted fault
===============

tests/faults/cf_unit_unconnected.patch leaves out the tab between the top
unit of column 0 of the array (a Cf unit of pair A, P side) and its
bottom-plate line. The unit's bottom plate then floats, Cf of that side keeps
three units, and the extracted ratio of pair A is 1.167. The results at
ss_cold are listed in the following table.

================ ======== =========
Figure           Nominal  Fault
================ ======== =========
c_ratio_a        1.000    1.167
beta             0.186    0.167
fcl_fast_mhz     7.05     6.40
sndr_fast_db     48.79    28.44
sndr_slow_db     48.75    28.50
================ ======== =========

7 Notes
=======

7.1 String tests in the control block
-------------------------------------

The first stage deck looped over ``fast slow`` and ``hold amp`` and tested
the words with ``eq``. ngspice took the words as vector names, every test
was false, and all four runs were the slow amplify. The loops now count from
0, and the names of the figures are set from the count.

7.2 Noise run with a save list
------------------------------

``.noise`` wrote no data while the deck had a save list, and onoise_total did
not exist. The save list was removed.

7.3 Floating plate
------------------

With the planted fault, the operating point of both decks was singular at
the floating bottom plate. ngspice fell back to a transient operating point,
which put 52 mV on the output of the stage, and the crossover measure then
failed. The array deck now skips the operating point (``noopac``), since it
is linear, and the stage deck gives every node 1e14 ohm to ground. This moved
no nominal figure by more than about 1 %.

8 Stage deck with the core's load and bias
==========================================

With the comparators, the ladder and the bias cell in the stage deck, the
model bench (`signoff sim signoff/aticyc.toml model --corner X --samples 0`,
drawn blocks extracted, the rest from schematics) gives the figures in the
following table. Its gain and bandwidth equal those of ota_loop at the same
corner. These figures supersede the stage figures given above.

==================  =======  =======  =======
Figure              tt       ss_cold  ff_hot
==================  =======  =======  =======
a_fast_db           81.57    80.05    83.28
a_slow_db           75.65    75.10    75.81
beta                0.170    0.186    0.156
beta_hold           0.284    0.297    0.264
fcl_fast_mhz        5.62     6.56     5.70
fcl_slow_mhz        0.726    0.811    0.735
ota_noise_fast_uv   400      354      478
ota_noise_slow_uv   376      314      454
sndr_fast_db        48.73    48.80    48.59
sndr_slow_db        48.70    48.83    48.59
==================  =======  =======  =======

One run at tt took 17 s of CPU, with other runs sharing the machine.


9 Held residue agreement
========================

9.1 Method
----------

The conversion harness prints the differential OTA output (outp - outn) 1 ns
before the strobe that ends each of cycles 0 to 6, in mV. Cycle 0 holds the
sampled input and its strobe takes the first digit, and cycle n holds the
residue of the n-th amplify. Given ``+residues=FILE``, model_tb writes the
stage model's ``held`` for the same cycles, one line of conversion, cycle and
mV each. The stage model sets ``held`` at the clock edge that ends a cycle,
before its comparators strobe it, and the testbench reads it 2 ns after that
edge. The model holds the differential output in volts, so the only scaling
is to mV. Sample k of conv_fast is conversion nwarm + k of the model, and the
warm-up conversions are not compared.

residue_agree_mv is the largest |transistor - model| over the 16 levels and
cycles 0 to 3. The bench prints both values and their difference for every
level and cycle, and names the level and cycle of the largest. Where a strobe
gives a different digit, the residues that follow differ by about 800 mV
(one reference step), even when the redundancy gives the same code, so the
row fails on a digit decision as well as on an analog error. An error that
enters in one transfer is doubled by every later one, so cycle 3 carries
four times an error made in cycle 1 and eight times one made in the hold of
cycle 0. The 3 mV of the row is thus about 0.4 mV at the input.

9.2 Results
-----------

The bench was run with the bench code of commit 4976307 on branch resagree
(drawn OTA, CMFB and array extracted, the rest as schematics):

.. code-block:: sh

   signoff sim signoff/aticyc.toml agree --corner C --samples 0 --out /tmp/resagree/agree_C

The figures are listed in the following table, together with the largest
difference that was found when the same model files were compared with
conv_fast run on gear integration at reltol 1e-4 with the 10 ns largest step
(``signoff sim signoff/aticyc.toml conv_fast --corner C --samples 0 --at
gear=1 --at reltol=1e-4``). On six conv_edges levels at ff_hot these
settings gave r0 to r3 within 0.045 mV of the converged reference
(whole-converter notes, section 14).

========================== ============= ============= =============
Figure                     tt            ss_cold       ff_hot
========================== ============= ============= =============
residue_agree_mv           4.81          798.97        27.75
largest at (LSB, cycle)    50, 3         16, 2         127, 3
levels over 3 mV           3             1             12
code_diff_lsb              0             0             1
transistor_error_lsb       0             0             1
gear, reltol 1e-4 (mV)     5.33          798.83        9.34
gear, largest at           33, 3         16, 2         -120, 3
========================== ============= ============= =============

The row is missed at every corner. Each agree run took about 7 min of wall
time and each gear run of conv_fast about 26 min, with other runs sharing the
machine.

9.3 Causes
----------

At ss_cold the held output of cycle 1 at 16 LSB (2 x 100 mV) is 200.03 mV
on the transistors and 199.89 mV in the model, astride the +Vref/4 threshold
of 200 mV. The transistor comparator gives +1 and the model gives 0, so r2 is
-399.40 mV against +399.57 mV. The strobe of cycle 2 then gives -1 and +1,
and r3 agrees within 1.5 mV. Both codes are 144. The conv_fast level of
16 LSB is placed on the threshold, and the model's thresholds are typed in at
exactly +-Vref/4. The gear run holds 200.05 mV there and takes the same
digits. Without that level the largest difference at ss_cold is 2.49 mV
(-120 LSB, cycle 3), and 2.60 mV on gear (50 LSB, cycle 3).

At tt the difference does not come from the step control. The gear run
differs from the bench's own transient by at most 1.1 mV (118 LSB, cycle 3)
and gives 5.33 mV against the model. The bench's table shows three terms
that the model does not hold.

- The held input of cycle 0 is -0.02 mV to +0.42 mV off the model's, mostly
  above it (the model's VOS_MV is 0 without mismatch).
- Where the strobe of cycle 0 gives +1 (33 and 50 LSB), r1 - 2 r0 is 0.72
  to 0.84 mV less negative than in the model, and where it gives -1 (-120
  and -103 LSB) it is 0.30 to 0.41 mV less positive. The model subtracts
  exactly Cs/Cf x 0.8 V, with Cs/Cf = 1.000 from the array deck, and the
  same step for either digit.
- With digit 0 (-1 LSB) each transfer multiplies by 1.9962 to 1.9980,
  against 1.9990 to 1.9997 in the model, whose closed-loop gain comes from
  the small-signal OTA gain at the operating point.

33 and 50 LSB, which take +1 in cycle 0, are the worst at tt, with 4.7 mV
and 4.8 mV in cycle 3.

At ff_hot the bench's own transient differs from the gear run by up to
8.4 mV in r2 and 23.9 mV in r3 (127 LSB gives r3 = 719.85 mV, against
743.70 mV on gear and 747.60 mV in the model), which is the step control of
the whole-converter notes (section 13). On gear the difference is 9.34 mV
and is made of the same three terms as at tt. The transfers are off the
model's by up to 1.6 mV, and with digit 0 each multiplies by 1.9907 to
1.9976.

The stage terms are not traced to devices. The model takes no hold offset,
no reference step other than Cs/Cf x 0.8 V, and its thresholds and its
other typed-in parameters as listed in the pending item model_block_figures.
