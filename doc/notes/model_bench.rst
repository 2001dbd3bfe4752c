.. ----------------------------------------------------------------------------
.. model_bench.rst : model SNDR and model agreement benches
.. ----------------------------------------------------------------------------

======================================
Model SNDR and model agreement benches
======================================

1 Design
========

Two command benches join the real-number model to the transistor blocks.
The model bench simulates the stage, the capacitor array, the core and the
comparator pair at one corner and mismatch sample, passes what it measures
to the model as plusargs, and converts a coherent sine in fast and in slow
mode with the model in Icarus. The agreement bench measures the same blocks,
converts the levels of the conv_fast deck with the model, runs conv_fast on
the whole circuit, and compares the two sets of codes and the held
residues of cycles 0 to 3. Each bench runs once
per corner and sample and simulates on its own, so every block deck also
runs inside the agreement bench.

The files are listed in the following table.

============================= ================================================
File                          Contents
============================= ================================================
benches/model/stage.sp        stage in hold and amplify, both modes, and its
                              swing
benches/model/caps.sp         capacitances of the array, top plate to each
                              bottom plate
benches/model/core.sp         thresholds, comparator delay, step times and
                              floating-input loss in the core
benches/model/model_tb.sv     model on a list of levels, one per conversion,
                              and its held output per cycle
benches/model/blocks.py       runs of the block decks and of the model
benches/model/sndr.py         SNDR and the reading of code files
benches/model/model_bench.py  command of the model bench
benches/agree/agree_bench.py  command of the agreement bench
tests/test_model_bench.py     tests of the SNDR and of the code files
tests/test_agree.py           tests of the residue files and their comparison
tests/test_model_blocks.py    tests of the block figures and of the
                              floating-input term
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
SWING_V       output where the loop gain falls to 1, fast mode, CM1    swing_v
============= ======================================================== ============

The inductors that close the loop at DC place the stage in unity feedback at
its operating point, so the output differential there is the offset that
the reset of cycle 7 leaves. A nominal run has no mismatch and gives 0 mV.
A run with a mismatch seed gives that sample's offset.

The swing comes from two DC sweeps of the amplify configuration in fast mode
with the CMFB in CM1, so that the strobe is low and no latch regenerates.
Two voltage-controlled sources in the DC feedback path move the output
differential outwards from 1.0 V to 1.8 V on each side in steps of 50 mV.
The incremental OTA gain is the derivative of the output over that of the
OTA input differential, and the loop gain is that gain times beta of the
same phase. The edge of each side is the output at which the loop gain falls
to 1 (0 dB), and SWING_V is the nearer of the two edges (swing_pos_v and
swing_neg_v in stage.log). This matches the model's clip, which keeps the
whole loop gain inside the swing and none outside it. The slow mode is not
swept, because its tenth of the current leaves more headroom (1.55 V against
1.51 V at tt, signoff sim at tt on branch modelpar before the sweep was
limited to fast mode).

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

2.4 Core
--------

core.sp runs the whole core (aticyc_core.spice, so every leaf and the phase
generator) with the sources and role pattern of the in-core threshold
testbench (comparator notes, section 6). Only the case after digit 0 is
searched. Each comparator takes one warm-up strobe and six search strobes,
which start at the nominal threshold and step against the decision by
32 mV at the output, halving the step at every strobe. They reach 62 mV from
the nominal threshold and resolve it to 2 mV to 4 mV. After the last search
strobe pair A holds an input of 0.63 V, and the pairs then take turns in
amplify and sample as in cycles 1 to 6 of a conversion, with the digits of
the core's own comparators. The residues of this conversion run from
-0.40 V to +0.46 V with all three digits. The run is 38 clock cycles (19 us)
at reltol 3e-4 with a 10 ns largest step, the settings of the threshold
testbench. CMC is held at VBCM for the operating point, so that the output
common mode starts settled (section 7.4).

The threshold of each comparator is the middle of the highest output decided
low and the lowest decided high, with the output read at the crossing of
STB. The deck fails if a hold gives a digit other than 0, if a threshold
never turns, or if its outputs cross by more than 1 mV or lie more than 6 mV
apart (thr_res_mv). CMP_HI_OFFSET_MV is thr_hi_mv - 200 mV and
CMP_LO_OFFSET_MV is thr_lo_mv + 200 mV. The model has one threshold for each
comparator, and the case after digit 0 is taken for it. After digits +1 and
-1 the thresholds at ss_cold sit 13 mV to 17 mV further in (comparator notes,
section 6.2), which moves a code transition by at most 17 / 400 = 0.04 LSB,
because only the last comparison lacks redundancy.

The conversion has seven transfers, in each of which the amplifying pair
leaves the loop and the sampling pair joins it. DAC_DELAY_NS is the mean
over them of the time from the crossing of CLK at half supply to that of
S7, and t_stb_ns the same for STB. The floating-input loss is the change of
the OTA input differential from the crossing of S3 to 0.5 ns before that of
S5. Each transfer is printed with the output differential at S3 and the
digit that the strobe of that edge gave (``core_float:`` lines), and
blocks.py fits the plane FLOAT_MV + FLOAT_MV_PER_V * output +
FLOAT_DIGIT_MV * digit through them by least squares. The digit enters
because the kickback of the deciding comparator is still on the outputs at
S3. float_fit_mv is the largest residual of the fit.

2.5 Comparator delay
--------------------

At every search strobe at which a comparator decides high, core.sp reads the
time from the crossing of STB to that of the comparator's output (CHI or CLO)
at half supply. Both outputs are low before, because the hold before gives
digit 0. The delay_ns of core.sp is the longest of these times, and the
last strobes of each search are within a few millivolts of the threshold.
The model counts its delay from the rising edge, so CMP_DELAY_NS is
t_stb_ns plus delay_ns. The sequencer registers the digit at the falling
edge, so the delay only has to stay below half a period.

2.6 Mismatch
------------

In a mismatch sample signoff sets MC_MM_SWITCH to 1 and the seed in the
header of every deck. Each deck draws its devices in the order of its own
instances, so the OTA of stage.sp and that of core.sp are different draws of
the same sample, and every parameter is a draw of its own block. The VOS_MV
and CAP_ERROR figures move from sample to sample. The kit's MIM capacitor
(sky130_fd_pr__cap_mim_m3_1) carries an area mismatch term, an AGAUSS draw
scaled by sw_mm_cmim = 4.7e-3 over the root of the area in square microns,
and the extracted caparray netlist instantiates that subcircuit for every
4.85 um x 4.85 um unit. The array therefore carries mismatch: one unit of
25 um2 (with the model's 0.15 um edge) has a sigma of 0.094 %, and Cs/Cf of a
pair, averaged over both sides, about 0.047 %.

3 SNDR
======

The model converts 4096 samples of a sine of 409 cycles, 0.713 V peak
(-1 dBFS of the 0.8 V differential full scale), with the noise seed fixed at
1. Four conversions of 0 V come first, because DVALID stays low for up to
three whole conversions after reset (datasheet, section 7, Mode change); in
slow mode SLOW is high through reset. The clock is 2 MHz in fast mode and
200 kHz in slow mode.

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

With the decks of section 9, a copy of the branch with the patch applied
gives c_ratio_a of 1.167 and sndr_fast_db of 28.19 dB at ss_cold (`signoff
sim signoff/aticyc.toml model --corner ss_cold --samples 0`), and core.sp
runs to its end with the floating plate.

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

7.4 Common mode after the operating point
-----------------------------------------

The switched-capacitor CMFB leaves CMC without a DC path, so the operating
point of the core deck put the output common mode far off. In the threshold
testbench it reads 298 mV, 534 mV, 738 mV and 790 mV at the first four
amplify strobes, and that testbench spends two warm-up strobes of each
comparator on it. With one warm-up strobe the first search strobes of
core.sp fell where that testbench reads 738 mV and 790 mV, and the
thresholds came out
200.5 mV and -200.7 mV at tt against 197.9 mV and -198.2 mV from the
threshold testbench. core.sp now holds CMC at VBCM through 1 kohm for the
operating point and lets go over the first 100 ns, which charges every CMFB
capacitor to its settled value. The common mode at the first search strobe
is then within 1.2 mV of its final value at tt.

7.5 Input levels of the warm-up strobes
---------------------------------------

A version that took the floating-input loss at +-0.6 V outputs in the two
warm-up strobes gave a first amplify output of 467 mV in place of 600 mV at
ff_hot, with a loss of 4.5 mV on the inputs. The fit then gave 2.9 mV/V,
and sndr_slow_db fell to 47.63 dB against the limit of 48 dB. The loss is no
longer read in the first cycles after the operating point.

7.6 Loss read through the joining pair
--------------------------------------

The next version read the loss at the amplify strobes of the search, where
pair A joins the loop from tracking. Its bottom plates then move from its
new input to the output at S4, while the OTA inputs still float. At ff_hot
the transfer at which pair A took +0.7 V lost -0.97 mV, where those with
+-0.1 V lost about +-0.35 mV with the sign of the output, and the fitted
slope was 2.4 mV/V. Reading 0.5 ns before S5 in place of at S5 moved these
losses by 0.025 mV at most. The likely path is the capacitance of the open
TI switches of pair A, and it was not traced. In cycles 1 to 6 of a
conversion the joining pair comes from sampling with its bottom plates
already on the output, so the loss is now read on the transfers of a
conversion. Pair A does join from tracking at the start of cycle 0, so the
hold may carry a share of this coupling, which the model does not contain.

7.7 Search range
----------------

The search first started with a step of 16 mV and halved it only once the
decision had turned, as the threshold testbench does, with five strobes for
each comparator. In mismatch sample 1 at ss_cold the lower threshold lay
between -170 mV and -162 mV, about 34 mV inside -Vref/4, and five strobes
left that bracket of 7.9 mV, so the deck failed. The step now starts at 32 mV and halves at every
strobe, with six strobes, which reaches 62 mV.

7.8 Comparator bench in mismatch samples
----------------------------------------

The delay was first taken from the comparator bench, run as it is inside
the model bench. In mismatch sample 1 at ss_cold one of its strobes at 1 mV
overdrive did not flip its comparator, because the sample's offset exceeds
1 mV, and the bench stopped. The delay is now read in core.sp, on strobes
near the threshold of each comparator as that sample has it.

7.9 Swing sweep
---------------

Every point of the first swing sweep fell back to gmin stepping and took
about 0.45 s, and the loop nodes of the sweep were first named fbp and fbn,
which are the Cf bottom plates of pair B in stage.sp. That short put the
hold at a gain of -7.9 dB with no crossover. The nodes are now loopp and
loopn, and itl2 = 300 lets each point converge directly, so 17 points take
a few seconds.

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


9 Every parameter from its deck
===============================

9.1 Figures at the three corners
--------------------------------

With every parameter but SEED taken from the decks of section 2 (`signoff
sim signoff/aticyc.toml model --corner X --samples 0`, branch modelpar, drawn
OTA, CMFB and array extracted, the other blocks from their schematics), the
model bench gives the figures in the following table. The stage figures are
those of section 8 and are not repeated.

==================  =======  =======  =======
Figure              tt       ss_cold  ff_hot
==================  =======  =======  =======
sndr_fast_db        48.74    48.72    48.54
sndr_slow_db        48.72    48.74    48.56
swing_v             1.513    1.411    1.592
thr_hi_mv           198.72   184.49   196.81
thr_lo_mv           -198.74  -184.52  -196.73
dac_delay_ns        20.63    28.40    17.06
cmp_delay_ns        3.18     5.38     2.54
float_mv            -0.007   -0.007   -0.076
float_mv_per_v      0.473    0.233    0.007
float_digit_mv      -0.147   -0.035   -0.043
float_fit_mv        0.029    0.094    0.241
==================  =======  =======  =======

Both SNDR rows are met at every corner. Against the figures of section 8
the SNDR moves by 0.1 dB at most, because no new term is large: the
thresholds lie within 16 mV of +-Vref/4, the swing lies above the largest
residue of 0.8 V, and the floating-input loss stays below 0.4 mV on the
inputs, which Kpi of 3.4 to 4.4 turns into at most 1.5 mV on the next
residue. The loss does not follow a plane closely at ff_hot, where the worst
residual of the fit (0.24 mV) is as large as the losses themselves, so the
model keeps little more than their mean of about -0.08 mV there.

9.2 Comparison with the block testbenches
-----------------------------------------

The thresholds of core.sp and those of the in-core threshold testbench
after digit 0 (`signoff sim signoff/aticyc.toml cmp_threshold --corner X
--samples 0`, same branch) are compared in the following table, in mV.
The figures in brackets are res_mv, the wider bracket of the two thresholds
of each run.

=========  ===============================  ===============================
Corner     core.sp, upper / lower           cmp_threshold, upper / lower
=========  ===============================  ===============================
tt         198.72 / -198.74 (2.8)           197.87 / -198.16 (2.0)
ss_cold    184.49 / -184.52 (2.3)           182.75 / -184.01 (4.2)
ff_hot     196.81 / -196.73 (3.1)           198.15 / -198.13 (5.0)
=========  ===============================  ===============================

The two differ by 0.5 mV to 1.7 mV, less than half the wider bracket in
every case. The threshold testbench was shown converged against reltol 1e-4
with a 2 ns largest step (comparator notes, section 7), and core.sp runs the
same circuit at its settings with one warm-up strobe and six search strobes
in place of two and six, from an operating point with the CMFB settled. It
therefore resolves the thresholds as far as its brackets, 2.3 mV to 3.1 mV
wide, and gives the same common mode at the strobes (802.8 mV to 803.8 mV
at tt and 821.2 mV to 823.5 mV at ss_cold, against 801.1 mV to 803.3 mV and
820.0 mV to 846.3 mV over all six cases of the threshold testbench).

The step times of core.sp are those of the phase generator with the core as
its load. The phase generator bench (`signoff sim signoff/aticyc.toml
phasegen_steps comparator --corner X --samples 0`) gives them with its own
loads, as in the following table (ns), beside the comparator delay of
core.sp and of the comparator bench at 1 mV overdrive.

=========  ===================  ===================  ===================
Corner     t_s7, core / bench   t_stb, core / bench  delay, core / bench
=========  ===================  ===================  ===================
tt         20.63 / 20.64        1.149 / 1.158        2.03 / 2.36
ss_cold    28.40 / 28.46        1.440 / 1.467        3.94 / 5.01
ff_hot     17.06 / 16.99        0.989 / 0.984        1.55 / 1.79
=========  ===================  ===================  ===================

The comparator delay of core.sp is shorter than that of the comparator bench
because the last search strobes are 1 mV to 4 mV from the threshold, where
that bench holds 1 mV. The model bench takes the step times from core.sp,
which runs anyway, in place of running phasegen_steps, which takes about
53 s of CPU at tt.

9.3 Simulation time
-------------------

One model bench run took 175 s of CPU at tt and 195 s at ss_cold before the
comparator delay moved into core.sp, and 265 s at tt and 253 s at ff_hot
after it, each beside another model run and the runs of other work on the
machine (load average 3 to 5 on 8 cores). The stage deck, which did not
change between those runs, took 24 s and 37 s at tt, so the machine itself
was about half as fast again for the later runs, and none of these are the
times of an idle machine. From the times of the files in the run folders,
core.sp takes about 80 % of a run (143 s of 176 s at tt in the faster
runs), the stage deck with its swing sweeps most of the rest, and the two
model runs about 1 s. The threshold search is 29.5 of the 38 clock cycles
of core.sp, so it takes about 110 s of CPU in the faster runs.

9.4 Mismatch samples
--------------------

With five mismatch samples at ss_cold (`signoff sim signoff/aticyc.toml
model --corner ss_cold --samples 5 -j 2`, branch modelpar) the rows
sndr_fast_mismatch and sndr_slow_mismatch are met in every sample. The
figures of each sample are listed in the following table.

======  =======  =========  =========  =========  =========  ============  ============
Sample  vos_mv   c_ratio_a  c_ratio_b  thr_hi_mv  thr_lo_mv  sndr_fast_db  sndr_slow_db
======  =======  =========  =========  =========  =========  ============  ============
1       -0.651   1.00009    1.00052    184.0      -165.2     48.55         48.57
2       0.578    1.00049    1.00125    210.8      -196.1     48.72         48.77
3       -0.143   0.99987    0.99966    186.3      -161.0     48.56         48.59
4       0.698    0.99997    0.99965    197.7      -199.4     48.72         48.74
5       -0.389   0.99999    0.99987    217.4      -201.6     48.76         48.79
======  =======  =========  =========  =========  =========  ============  ============

The OTA offset, the ratios of both pairs and both thresholds move from
sample to sample. The sigma of the ratios over the five samples is 0.024 %
for pair A and 0.069 % for pair B, about the 0.047 % that the kit's MIM
mismatch gives (section 2.6). The thresholds spread by 14.7 mV and 19.8 mV
(sigma), as the threshold testbench found at tt (comparator notes, section
8), and the lower one of samples 1 and 3 sits 35 mV and 39 mV inside
-Vref/4. The samples lose at most 0.17 dB against the nominal run (48.72 dB
and 48.74 dB). The run of six took 1,310 s of CPU, 218 s a run, on two cores
beside other work.

9.5 Convergence of core.sp
--------------------------

core.sp was run again at tt and ff_hot with reltol 1e-4 and a 2 ns largest
step in place of 3e-4 and 10 ns (the deck of the runs of section 9.1 with
those two parameters changed, run with ngspice in the same run folders).
The figures of the two settings are compared in the following table.

==========================  ===================  ===================
Figure                      tt, 3e-4 / 1e-4      ff_hot, 3e-4 / 1e-4
==========================  ===================  ===================
thr_hi_mv                   198.73 / 198.75      196.81 / 196.91
thr_lo_mv                   -198.74 / -198.77    -196.73 / -196.83
t_s7_ns                     20.63 / 20.65        17.06 / 17.05
t_stb_ns                    1.149 / 1.150        0.989 / 0.990
delay_ns                    2.03 / 2.06          1.55 / 1.57
largest change of a loss    0.004 mV             0.029 mV
==========================  ===================  ===================

The thresholds move by 0.1 mV at most, well inside their brackets, and no
floating-input loss of the seven transfers moves by more than 0.029 mV, a
tenth of the largest loss at ff_hot. The settings of core.sp are thus
converged for every figure that it passes to the model. The reference runs
took 286 s and 300 s of CPU, beside each other.


10 Held residue agreement
=========================

10.1 Method
-----------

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

residue_agree_mv is the largest ``|transistor - model|`` over the 16 levels and
cycles 0 to 3. The bench prints both values and their difference for every
level and cycle, and names the level and cycle of the largest. Where a strobe
gives a different digit, the residues that follow differ by about 800 mV
(one reference step), even when the redundancy gives the same code, so the
row fails on a digit decision as well as on an analog error. An error that
enters in one transfer is doubled by every later one, so cycle 3 carries
four times an error made in cycle 1 and eight times one made in the hold of
cycle 0. The 3 mV of the row is thus about 0.4 mV at the input.

10.2 Results
------------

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

10.3 Causes
-----------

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

10.4 Stage terms tried and not kept
-----------------------------------

Single transfers of the agreement tables at tt showed four errors that the
model lacks: a hold offset of +0.24 mV falling by 0.23 mV per volt of input,
which the reset of cycle 7 before the hold leaves, a hold output 0.5 mV/V
above the charge that pair A then amplifies, a loss of 1.2 to 1.4 mV/V of
the residue that a sampling pair takes, and a reference step about 1 mV
short of Cs/Cf x 0.8 V for either digit. Six parameters for them, measured
by core.sp and fitted in blocks.py, gave residue_agree_mv of 0.96 mV at tt
and 1.39 mV at ss_cold, but 14.4 mV at ff_hot (`signoff sim
signoff/aticyc.toml agree --corner C --samples 0`, branch resterm, commit
29d1192, OTA of 797dd18). At ff_hot the fitted terms were three to four
times those at tt and were not shown converged, and the model's
sndr_slow_db fell to 47.80 dB against the locked 48 dB, so the terms were not
kept. The terms are not traced to single devices.
