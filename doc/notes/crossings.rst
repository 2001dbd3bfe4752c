.. ----------------------------------------------------------------------------
.. crossings.rst : block benches at the crossings of the ranges
.. ----------------------------------------------------------------------------

==========================
Crossings of the ranges
==========================

1 Design
========

The corners tt, ss_cold and ff_hot pair slow devices with cold, low supply and
high resistors and capacitors, and fast devices with the opposite. The
specification allows a supply of 1.62 V to 1.98 V and a temperature of -40 C to
85 C, so the other pairings can also occur in a product. Each block's
shortest testbench is run once at the crossings of these ranges before the
corners are taken as closed. The conversion testbenches (conv_fast and
conv_slow) are left out because of their run time.

The crossings are listed in the following table. A crossing on temperature or
supply keeps the resistors and capacitors on the side of its process, as the
corners ss_cold and ff_hot do, so that one axis is crossed at a time.

================ ======= ====== ====== ============ ======
Crossing         Process VDDA   Temp   R and C      vcm
================ ======= ====== ====== ============ ======
ss_hot           ss      1.62 V 85 C   high         0.80 V
ff_cold          ff      1.98 V -40 C  low          0.80 V
ff_hot_low       ff      1.62 V 85 C   low          0.80 V
ss_cold_rc_low   ss      1.62 V -40 C  low          0.80 V
ff_hot_rc_high   ff      1.98 V 85 C   high         0.80 V
ss_cold_vcm_low  ss      1.62 V -40 C  high         0.75 V
ss_cold_vcm_high ss      1.62 V -40 C  high         0.85 V
================ ======= ====== ====== ============ ======

VREFP and VREFN stay at 1.2 V and 0.4 V everywhere. The parameter vcm drives
the VCM pin of every testbench and the common mode of its input sources, so
the two vcm crossings move the output common mode that the CMFB regulates
together with the input common mode.

The crossings have their own configuration of kind models,
crossings/crossings.toml. It lies outside signoff/, so CI never runs it. It
holds the cells, layout keys, spice settings and testbenches of the sign-off
configuration, the project's own rows on these testbenches, and the
specification's rows on them (gain, phase margin, settling and start-up),
copied without change. It does not include the locked limits file, whose
corners would be added to the crossings. The CMFB is simulated from its
extracted layout and every other block from its schematic, as in the
sign-off configuration.

2 Running
=========

The set is run from the project root by ``make crossings``, which runs
the following command after building the netlists, the layouts and the
sequencer.

.. code-block:: sh

   signoff run crossings/crossings.toml -j 2 -v

At most two ngspice processes run at once, each on one thread. The results
are written to build/signoff/crossings (report.json, spec/table.md,
spec/values.csv and one folder for each testbench and crossing). The target
fails while any row is missed, and the verdict of the run below is
SIGNOFF FAIL.

The whole set of 49 runs used 3469 s of CPU (3450 s user and 19 s system)
and took 29 min 36 s. The following table gives the time of each testbench
summed over the seven crossings. Each run is single-threaded, so these
elapsed times add up to the CPU time of the set.

============== ======== ===================
Testbench      Time (s) Slowest crossing
============== ======== ===================
settle         1922     ff_cold (508 s)
phasegen_steps 599      ss_cold_rc_low (104 s)
ota_loop       386      ss_cold_vcm_high (61 s)
cm_settle      229      ff_cold (51 s)
bias_start     198      ff_hot_rc_high (32 s)
pairsw_ron     111      ss_hot (19 s)
comparator     27       ff_cold (5 s)
============== ======== ===================

3 Results
=========

Every figure is given in the following table against its limit. A figure
marked with an asterisk misses its limit, and "failed" marks a run that
printed no figure.

================= ==== ============ ======= ======= ========== ============== ============== =============== ================
Row               Unit Limit        ss_hot  ff_cold ff_hot_low ss_cold_rc_low ff_hot_rc_high ss_cold_vcm_low ss_cold_vcm_high
================= ==== ============ ======= ======= ========== ============== ============== =============== ================
loop_gain_fast    dB   >= 58        64.67   64.74   63.57      63.92          67.14          65.63           65.47
fcl_fast          MHz  >= 5.3       5.278 * 7.155   5.278 *    8.626          5.264 *        8.418           8.276
gain_swing_fast   dB   >= 59        57.15 * 79.84   58.54 *    75.66          78.05          77.22           69.35
switch_loop       kohm <= 2         0.8871  0.2806  0.5449     1.656          0.2887         1.656           1.656
switch_input      kohm <= 20        7.417   2.126   4.341      14.40          1.976          14.40           14.40
step_order        ns   >= 0.3       1.561   0.6697  1.101      1.222          0.9046         1.222           1.222
step_end          ns   <= 40        30.68   13.31   24.38      28.36          17.04          28.34           28.34
latch_margin           >= 0.8       0.9506  0.9144  0.9530     0.9599         0.9085         0.9599          0.9599
comparator_delay  ns   <= 15        1.975   0.9850  1.390      2.135          1.062          failed          1501 *
comparator_errors      <= 0         0       0       0          0              0              failed          16 *
bias_ramp_fast    us   <= 8         0       0       0          0              0              0               0
bias_ramp_slow    us   <= 80        0       0       0          0              0              0.1806          0.1806
bias_toggle_fast  us   <= 8         0.7180  0.6240  0.7250     0.7200         0.6540         0.7030          0.7030
bias_toggle_slow  us   <= 80        0.0870  0.0463  0.0941     0.0293         0.1150         0.0236          0.0236
bias_level_fast   uA   7.5 to 12.5  8.572   12.07   10.29      13.08 *        7.803          9.625           9.625
bias_level_slow   uA   0.75 to 1.25 0.8519  1.215   1.035      1.299 *        0.7852         0.9548          0.9548
cm_settle_fast    us   <= 8         6.402   4.025   6.509      5.204          6.006          4.459           6.042
cm_settle_slow    us   <= 80        35.74   41.26   36.51      44.88          31.46          41.13           41.27
ota_gain_fast     dB   >= 66        79.41   81.41   79.97      80.64          81.82          80.61           80.54
ota_gain_slow     dB   >= 66        73.23   67.02   70.72      71.89          70.37          71.59           72.13
pm_fast           deg  >= 60        74.75   69.12   73.15      62.55          75.21          66.49           64.14
pm_slow           deg  >= 60        73.12   64.61   72.12      60.01          74.65          64.55           61.89
cm_pm_fast        deg  >= 60        82.81   84.54   84.32      76.92          84.15          80.67           78.45
cm_pm_slow        deg  >= 60        81.63   80.84   81.53      77.97          80.76          79.93           73.02
settling          mV   <= 1.5       0.0145  0.0127  798.2 *    0.0769         0.0002         0.1002          0.0099
startup_fast      us   <= 20        0       0       0          0              0              0               0
startup_slow      us   <= 200       0       0       0          0              0              0.1806          0.1806
================= ==== ============ ======= ======= ========== ============== ============== =============== ================

The rows ota_gain_fast to startup_slow are the specification's and the others
are the project's own. Of the 27 rows, 20 are met at every crossing, 5 are
missed at one or more crossings, and the 2 comparator rows have no figure at
ss_cold_vcm_low. The bias start-up, the switch resistances, the phase
generator steps and the CMFB settling are met everywhere. The bias start-up
testbench and pairsw_ron give the same figures at all three crossings that
differ from ss_cold only in vcm, because neither depends on it.

4 Misses
========

4.1 Closed-loop bandwidth at 85 C
---------------------------------

fcl_fast is 5.278 MHz at ss_hot, 5.278 MHz at ff_hot_low and 5.264 MHz at
ff_hot_rc_high against 5.3 MHz. Every crossing at 85 C misses, and every
crossing at -40 C has at least 7.1 MHz. The testbench feeds the OTA with a
fixed 10 uA, so the bias current does not move with the corner. The likely
cause is the fall of the input pair transconductance with temperature at a
fixed current, which the high capacitors of ss_hot and ff_hot_rc_high and the
low supply of ff_hot_low do not offset. The miss is 0.7 % at most.

4.2 Gain at full output swing, 1.62 V and 85 C
----------------------------------------------

gain_swing_fast is 57.15 dB at ss_hot and 58.54 dB at ff_hot_low against
59 dB. The DC gain at the common mode is 79.4 dB and 80.0 dB at the same
crossings, and the operating point reaches the held 0.7 V differential output.
The gain is therefore lost only at the output extremes (about 0.45 V and
1.15 V on the two sides), where a cascode or load device leaves saturation.
Both misses combine the low supply with the high temperature. The figure also
falls to 69.35 dB at ss_cold_vcm_high, where the upper output sits 50 mV
closer to VDDA.

4.3 Bias level with low resistors at ss and -40 C
-------------------------------------------------

At ss_cold_rc_low the OTA bias current settles at 13.08 uA in fast mode and
1.299 uA in slow mode, 4.7 % and 3.9 % above the +25 % bound. The start-up
and toggle times are met. The output current is VGS / R2 of the bias cell,
whose spread is held small at the corners because a high threshold meets a
high resistance at ss and -40 C. With low resistors at the same crossing the
two errors add. ff_hot_rc_high, the opposite pairing, stays within its bound
by 4 % (7.803 uA and 0.7852 uA).

4.4 Comparator at an input common mode of 0.75 V and 0.85 V
-----------------------------------------------------------

At ss_cold_vcm_low the run stops with "a measurement did not run". The
comparators do not flip on the cases at +1 mV overdrive (the strobes at
5.2 us and 5.7 us), so no output delay is measured. At ss_cold_vcm_high
the run completes with 16 wrong decisions and a delay of 1501 ns. The four
cases at 1 mV below the threshold (strobes 2, 4, 6 and 8) are decided as
above it on both outputs and at both check times, and the delay is that of
an output that flips only at a later strobe. The ladder taps stay at 0.900 V and 0.700 V at both
crossings, so the reference pair of each comparator keeps its 0.8 V common
mode while the signal pair follows vcm. The likely cause is the 50 mV
common-mode difference between the two input pairs, which moves the decision
threshold by more than the 1 mV overdrive of the testbench, upward at 0.75 V
and downward at 0.85 V. A later measurement of the threshold against the
common mode confirmed this (+97 mV at 0.75 V and -78 mV at 0.85 V, comparator
notes, section 5).

The redundancy of the 1.5-bit stage absorbs that shift. conv_fast was run at
both crossings on commit 3565ca7 (``signoff sim signoff/aticyc.toml conv_fast
--corner ss_cold --samples 0 --at vcm=0.75``, and the same with 0.85, drawn
blocks extracted), and both gave the ideal code on all 16 levels
(code_error_lsb 0), with a supply current of 69.9 uA and 70.0 uA.

4.5 Settling at ff, 1.62 V and 85 C
-----------------------------------

settling reads 798.2 mV at ff_hot_low. The residue of the normal conversion
is +411.6 mV and that of the conversion with the long amplify phase is
-386.5 mV. These are the ideal residues of the 206.25 mV input for a first
digit of 0 and of +1, each within 1 mV, so both residues settle and the
two conversions took different first digits. The input of the testbench
lies one LSB above the +Vref/4 threshold, which the comparator threshold and
the OTA offset at this crossing bring within reach, so the first decision
changes from one conversion to the next. The figure therefore does not
measure settling at this crossing.

Note that at ss_cold_rc_low, ff_hot_rc_high and ss_cold_vcm_low both
conversions took a first digit of 0 (+412 mV residue). The testbench is meant
to exercise the largest residue step, which needs a first digit of +1, so at
these crossings the step that it measures is the smaller one.

4.6 Near misses
---------------

pm_slow is 60.01 deg at ss_cold_rc_low against 60 deg, and 61.89 deg at
ss_cold_vcm_high. ota_gain_slow is 67.02 dB at ff_cold against 66 dB.
bias_level_fast at ff_hot_rc_high is 7.803 uA against 7.5 uA.

Runs after the OTA and bias change
==================================

The record above was made with the CMFB drawn and the OTA and capacitor array
as schematics. With all three drawn blocks extracted, fcl_fast fell to
4.44 MHz to 4.50 MHz at the 85 C crossings and to 4.48 MHz at ff_hot. The OTA
then got a third more current in every branch, shorter folding sources and a
higher cascode bias, and the bias cell a temperature term of its own (the OTA
and bias notes give the sizes). ota_loop and bias_start were run again at the
crossings below, with `signoff sim crossings/crossings.toml ota_loop --corner
NAME` and the same for bias_start. The other benches were not run again.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Figure
     - After
     - Before
   * - ss_hot
     - fcl_fast (MHz)
     - 5.83
     - 4.50
   * - ss_hot
     - gain_swing_fast (dB)
     - 60.81
     - 56.92
   * - ff_hot_low
     - fcl_fast (MHz)
     - 5.71
     - 4.44
   * - ff_hot_low
     - gain_swing_fast (dB)
     - 62.83
     - 58.83
   * - ff_hot_rc_high
     - fcl_fast (MHz)
     - 5.81
     - 5.26
   * - ss_cold_rc_low
     - pm_fast, pm_slow (deg)
     - 61.86, 65.70
     - 62.55, 60.01
   * - ss_cold_vcm_high
     - pm_slow (deg)
     - 67.43
     - 61.89
   * - ff_cold
     - ota_gain_slow (dB)
     - 68.10
     - 67.02
   * - ss_cold_rc_low
     - bias_level_fast, bias_level_slow (uA)
     - 11.47, 1.139
     - 13.08, 1.299
   * - ff_hot_rc_high
     - bias_level_fast, bias_level_slow (uA)
     - 8.74, 0.879
     - 7.80, 0.785

5 Whole set on the final circuit
================================

The whole set was run again on commit 99eddd4 (OTA, CMFB and capacitor array
extracted, shared step latch, settle at reltol 1e-4 with its 34 LSB input),
with ``signoff run crossings/crossings.toml -j 2 -v`` on a fresh clone. It
took 61 min 24 s and 105 min of CPU, of which settle took most, and ended in
SIGNOFF FAIL on the misses below. reset_ron is not in the set. Every figure is
given in the following table, read from spec/values.csv, and from the run log
of each run for the comparator and settling rows, whose values signoff leaves
out of that file when one run gives none. A figure marked with an asterisk
misses its limit, and "failed" marks a run that printed no figure.

================= ==== ============ ====== ======= ========== ============== ============== =============== ================
Row               Unit Limit        ss_hot ff_cold ff_hot_low ss_cold_rc_low ff_hot_rc_high ss_cold_vcm_low ss_cold_vcm_high
================= ==== ============ ====== ======= ========== ============== ============== =============== ================
loop_gain_fast    dB   >= 58        63.94  64.83   63.31      62.95          67.06          64.63           64.43
fcl_fast          MHz  >= 5.3       5.833  7.661   5.707      8.942          5.807          8.972           8.865
gain_swing_fast   dB   >= 59        60.81  79.94   62.83      75.82          75.68          76.25           72.22
switch_loop       kohm <= 2         0.8871 0.2806  0.5449     1.656          0.2887         1.656           1.656
switch_input      kohm <= 20        7.417  2.126   4.341      14.4           1.976          14.4            14.4
step_order        ns   >= 0.3       1.561  0.6697  1.101      1.222          0.9046         1.222           1.222
step_end          ns   <= 40        30.71  13.29   24.45      28.32          17.01          28.33           28.33
latch_margin           >= 0.8       0.9506 0.9144  0.9678     0.9599         0.9085         0.9599          0.9599
comparator_delay  ns   <= 15        1.975  0.985   1.39       2.135          1.062          failed          1501 *
comparator_errors      <= 0         0      0       0          0              0              failed          16 *
bias_ramp_fast    us   <= 8         0.1771 0       0          0.1622         0              0.3335          0.3335
bias_ramp_slow    us   <= 80        0.1794 0       0          0.1237         0              0.7452          0.7452
bias_toggle_fast  us   <= 8         0.717  0.623   0.717      0.717          0.647          0.722           0.722
bias_toggle_slow  us   <= 80        0.0874 0.0468  0.0937     0.0277         0.1044         0.0202          0.0202
bias_level_fast   uA   7.5 to 12.5  8.822  11.33   10.93      11.47          8.738          8.492           8.492
bias_level_slow   uA   0.75 to 1.25 0.8768 1.141   1.099      1.138          0.879          0.8422          0.8422
cm_settle_fast    us   <= 8         5.044  5.511   5.096      6.587          5.014          5.553           8.054 *
cm_settle_slow    us   <= 80        41.18  46.08   45.21      46.19          41.09          44.71           45.26
ota_gain_fast     dB   >= 66        78.93  81.66   79.9       79.86          81.96          79.82           79.74
ota_gain_slow     dB   >= 66        73.48  68.1    71.13      72.39          70.9           72.12           72.6
pm_fast           deg  >= 60        72.86  69.07   72.07      61.88          74.07          65.86           64.84
pm_slow           deg  >= 60        74.75  69.65   73.56      65.71          75.74          69.82           67.44
cm_pm_fast        deg  >= 60        83.51  85.84   85.41      76.99          85.38          81.45           78.88
cm_pm_slow        deg  >= 60        82.32  81.63   82.18      78.13          81.58          80.6            72.73
settling          mV   <= 1.5       0.0004 0.0122  0.007      0.0226         0.0001         failed          0.0028
startup_fast      us   <= 20        0.1771 0       0          0.1622         0              0.3335          0.3335
startup_slow      us   <= 200       0.1794 0       0          0.1237         0              0.7452          0.7452
================= ==== ============ ====== ======= ========== ============== ============== =============== ================


The misses of section 4.1 to 4.3 and 4.5 are gone: fcl_fast is at least
5.707 MHz, gain_swing_fast at least 60.81 dB, the bias levels stay inside
their bounds, and settle measures at ff_hot_low. Three cases remain.

- The comparator testbench fails at both input common-mode crossings, as in
  section 4.4, because the threshold moves with the input common mode
  (comparator notes, section 5). conv_fast is exact at both crossings.
- settle printed no figure at ss_cold_vcm_low. Both conversions took first
  digit 0 for the 212.5 mV input (residues of +424.6 mV and +424.7 mV), which
  is the upward threshold shift of the same cause.
- cm_settle_fast is 8.054 us at ss_cold_vcm_high against the project's own
  bound of 8 us, so the output common mode would reach 10 mV of VCM about
  0.05 us after the end of the second fast conversion there.

These cases are listed in signoff/pending.

6 Crossings after the core's load and bias
==========================================

With the ladder tapped from VCM, the narrower comparator inputs, the halved
comparator input capacitors, the OTA benches carrying the comparators, the
ladder and the bias cell, and the 6 x 6 um CMFB sense capacitors, the
crossings that had failed were run again one by one with
`signoff sim crossings/crossings.toml BENCH --corner C --samples 0` (drawn
blocks extracted). The figures are listed in the following table.

===========================  ==================  ============  ==========
Figure                       Crossing            Figure        Limit
===========================  ==================  ============  ==========
settle error_mv              ss_cold_vcm_low     0.0078 mV     1.5 mV
cm_settle_fast_us            ss_cold_vcm_high    7.52 us       8 us
cmp_threshold error_mv       ss_cold_vcm_low     -5.1 mV       50 mV
cmp_threshold error_mv       ss_cold_vcm_high    -7.4 mV       50 mV
fcl_fast_mhz                 ff_hot_rc_high      4.77 MHz      5.3 MHz
===========================  ==================  ============  ==========

settle now takes first digit +1 at ss_cold_vcm_low and meets its row. The
comparator testbench at 1 mV overdrive still fails at both input common-mode
crossings (comparator notes, section 6), and fcl_fast misses at
ff_hot_rc_high, where the bias cell gives 8.74 uA at 85 C with the high
resistors (residue amplifier notes, section 10.4). Both are listed in
signoff/pending. The whole crossing set was not run again.

7 Bandwidth with the larger input pair
======================================

With the OTA input pair of 144/1 and the tail at 10/3 of IBIAS (residue
amplifier notes, section 11) and the step latch with pull-ups on its pMOS
stack nodes (step latch notes, section 5), `signoff sim
crossings/crossings.toml ota_loop --corner ff_hot_rc_high --samples 0`
(drawn blocks extracted) gives fcl_fast of 5.50 MHz against 5.3 MHz. That
design failed a mismatch sample of conv_fast in CI and was not kept (step
latch notes, section 5), so the miss of section 6 stands. The other
crossings were not run again.
