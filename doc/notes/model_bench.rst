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
codes. Each bench runs once per corner and simulates on its own, so every
block deck also runs inside the agreement bench.

The files are listed in the following table.

============================= ================================================
File                          Contents
============================= ================================================
benches/model/stage.sp        stage in hold and amplify, both modes
benches/model/caps.sp         capacitances of the array, top plate to each
                              bottom plate
benches/model/model_tb.sv     model on a list of levels, one per conversion
benches/model/blocks.py       runs of the block decks and of the model
benches/model/sndr.py         SNDR and the reading of code files
benches/model/model_bench.py  command of the model bench
benches/agree/agree_bench.py  command of the agreement bench
tests/test_model_bench.py     tests of the SNDR and of the code files
============================= ================================================

Every deck is assembled in the run folder behind the corner's header and the
bench's netlist, so the drawn blocks are simulated from their extracted
netlists. The ngspice logs, the model's level and code files and its log
stay in the run folder. A bench exits with 1 when ngspice prints an error or
a deck does not reach its end, when a figure is missing, or when a code file
is short, garbled or holds an invalid conversion.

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
run.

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

