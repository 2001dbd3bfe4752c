.. ----------------------------------------------------------------------------
.. comparator.rst : design notes of the comparator and its thresholds
.. ----------------------------------------------------------------------------

=========================================
Comparator and threshold ladder
=========================================

1 Design
========

Each comparator is a StrongARM latch with two input pairs that share one tail.
The signal pair (INP, INN) and the reference pair (REFP, REFN) are summed on
the drain nodes, so the decision is the sign of (INP - INN) - (REFP - REFN).
At the threshold both drain nodes carry one device at 0.9 V and one at 0.7 V,
so the balance point is exact whatever the square-law curvature. The latch
outputs drive low-threshold inverters and a NOR SR latch, which holds Q and QB
while CLK is low and the StrongARM is reset. The strobe is the rising edge of
CLK (STB in the core).

Every gate of the four input devices is fed through its own poly resistor of
about 22 kohm and loaded by a MIM capacitor of about 54 fF. The channel
charge that the input devices draw at the strobe comes from these local
capacitors, so the signal and the reference inputs see the same kick whatever
the source impedance outside. Four dummy devices, one on each gate node, have
their source and drain on a local copy of the clock (KC). Their channels
vanish as the input channels form, so the net charge left on the inputs after
a decision is about 0.3 fC.

The taps come from two ladders of four equal units, from VREFP to VCM and
from VCM to VREFN, with VTHP one unit above VCM and VTHN one unit below it
(threshold ladder notes). Their difference is Vref/4 and their common mode
follows VCM, as the OTA outputs do. Each tap has a MIM capacitor to VSSA and
a third one joins the taps, which halves the differential kick for the same
area.

Each OTA output drives two comparator inputs, so it is loaded by two 22 kohm
resistors, each into about 54 fF of MIM and the gates of one input device and
one dummy (1 um2 each), where the first design had about 102 fF of MIM behind
each resistor.

The ports are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Description
   * - comparator
     - VDDA, VSSA
     - supply
   * - comparator
     - INP, INN
     - OTA outputs, 0.40 V to 1.20 V
   * - comparator
     - REFP, REFN
     - threshold taps, 0.9 V and 0.7 V
   * - comparator
     - CLK
     - strobe, evaluates while high
   * - comparator
     - Q, QB
     - latched decision, Q high for (INP - INN) > (REFP - REFN)
   * - refladder
     - VSSA
     - substrate of the resistors and capacitors
   * - refladder
     - VREFP, VREFN
     - 1.2 V and 0.4 V references
   * - refladder
     - VCM
     - 0.8 V common mode
   * - refladder
     - VTHP, VTHN
     - 0.9 V and 0.7 V

2 Sizing
========

The main devices are sized as in the following table.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Reason
   * - input and reference pairs
     - LVT, W 0.5, L 2
     - 1 um2 each gives about 5.5 mV threshold sigma (low-threshold
       device), so the input-referred sigma of four devices is about 11 mV
       (section 8); the low W/L keeps a large overdrive, which halves the
       threshold shift with the common mode (section 5)
   * - tail switch
     - W 2, L 0.15
     - pulls the tail low early in the decision, resolves 1 mV in 5 ns at
       ss_cold
   * - gate resistors
     - high-resistance poly 0.35, L 24
     - 1.2 ns with the local capacitor, settled long before the next strobe
   * - gate capacitors
     - MIM 5 x 5
     - about 54 fF, keeps the kick local during the decision
   * - dummies
     - LVT, W 0.5, L 2
     - same channel charge as the input devices

3 Verification
==============

The testbench holds both comparators, connected as in the core, with the
ladder fed from VREFP, VREFN and VCM through 100 ohm and STB through 50 ohm
with 1 ns edges at 2 MHz. Each OTA output is represented by 5 kohm and its
lightest load, 120 fF in the hold of cycle 0, with 12 fF of wire. Q carries
20 fF. Twelve strobes cover 1 mV overdrive on both sides of both thresholds,
full scale of both signs, and a 1 mV input of opposite sign after full scale.
A decision is counted wrong if Q or QB is wrong 20 ns after the strobe or just
before the next one. The results of the present schematic are given in the
following table (`signoff sim signoff/aticyc.toml comparator --corner NAME
--samples 0`, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - delay_ns
     - 2.36
     - 5.01
     - 1.79
     - 15
   * - errors
     - 0
     - 0
     - 0
     - 0
   * - kick_mv, differential at the OTA outputs
     - 1.37
     - 0.97
     - 2.28
     -
   * - kick_fc, net differential charge per strobe
     - 0.34
     - 0.33
     - 0.34
     -
   * - ladder_ua
     - 1.65
     - 1.54
     - 1.81
     - 2
   * - idd_ua, both comparators
     - 0.36
     - 0.30
     - 0.71
     - 1

The kick is larger than with the first input pair (0.25 mV to 0.38 mV). It
comes after the sampling instant of step 1, so it does not alter a sampled
charge. The effective threshold inside the core, with the
kick and the strobe timing of the core, is given in section 6.

4 Design failures
=================

The first comparator decided wrongly at 1 mV overdrive. The input channel
charge depends on the gate voltage, so at the +0.2 V threshold the 0.9 V input
was kicked about 12 mV further than the 0.7 V input, while the taps, held by
1 pF, hardly moved. Local gate resistors and capacitors on all four inputs
were added, so the signal and the reference pairs see the same kick.

Dummy devices clocked directly from CLK, and then through a plain buffer,
turned off earlier or later than the input channels formed. The mismatch left
a doublet of 3 mV to 10 mV on the 5 kohm inputs during the decision. The local
capacitors absorb the doublet, so the dummy timing is no longer critical.

Without dummies the net kick of 2 fC on each tap recovered through about
100 kohm, and the tap common mode was still 0.7 mV to 1.5 mV high at the next
strobe. Because the 0.9 V and 0.7 V devices have different transconductance,
that common-mode step acted as a 1 mV offset. The dummies cut the net charge
tenfold. With 0.3 pF tap capacitors the tap common mode is 0.05 mV high at the
strobe.

At the default reltol the step control tolerates about 1.8 mV on a 1.8 V node,
which is more than the overdrive under test. The testbench sets reltol to
1e-5. Its CPU time at tt is about 5 s.

The first in-core threshold testbench alternated the reset of cycle 7 with
the hold of cycle 0 and searched on the hold strobes. At tt it gave 200.3 mV
and -196.8 mV with the outputs within 1.4 mV of VCM. The last digit, which
has no redundancy, is decided on an amplify strobe, where the output common
mode can differ, so the testbench now searches on the amplify of pair B with
pair A tracking, as in cycle 6.

At the default reltol (1e-3) the in-core testbench put the upper threshold at
188.4 mV at tt, where reltol 1e-4 gives 200.4 mV, because the step control
decides the StrongARM latch, as in the settling testbench (whole-converter
notes, section 12). The testbench runs at reltol 1e-4.

5 Threshold against the input common mode
=========================================

The signal pair and the reference pair share one tail, so the decision
compares sums of two device currents, each pair carrying 200 mV of
differential input at the threshold. When the common mode of INP and INN
departs from that of the taps, the pair with the higher common mode takes
more of the tail current and with it more transconductance, and the threshold
moves. The shift falls with the overdrive of the input devices during the
integration. It was measured with a scratch deck that holds the taps at
0.8 V plus or minus 0.1 V and ramps INP - INN through the upper threshold by
1 mV for each strobe at 5 MHz (reltol 1e-5, signoff sim at ss_cold with the
input common mode set by --at, schematic), as given in the following table.

.. list-table::
   :header-rows: 1

   * - Input common mode
     - First pair (W 2 L 0.5, tail W 1 L 0.5, 102 fF)
     - W 0.5 L 2 pairs, separate tails W 2 L 0.15, 102 fF
     - Present (W 0.5 L 2, tail W 2 L 0.15, 54 fF)
   * - 0.75 V
     - +99.5 mV
     - +44.5 mV
     - +48.5 mV
   * - 0.85 V
     - -78 mV
     - -28.5 mV
     - -31.5 mV

The first pair shifted about 1.8 mV for each millivolt of common-mode
difference, the present one about 0.8 mV. Separate tails for the signal and
the reference pair gave little more and were not kept. A tail switch of W 4
L 0.15 with the first pair cut the shift by only a quarter, because the
first pairs (W/L 4) ran at a small overdrive whatever the tail.

Two common-mode differences reach the comparators in the core. The tap common
mode is now VCM plus a quarter of the offset of the references from VCM
(threshold ladder notes), 12.5 mV at the vcm crossings, where the single
ladder from VREFP to VREFN left 50 mV. The OTA outputs sit 12 mV to 16 mV
above VCM at the amplify strobe at ss_cold (section 6), which the taps do
not follow. A threshold that follows the output common mode itself would need
switched-capacitor thresholds, and is not built.

6 Threshold inside the core
===========================

The testbench cmp_threshold finds the effective threshold of each comparator
on the stage as the core has it: OTA, CMFB, capacitor array, pair switches,
reset switches, bias cell, ladder, both comparators, digit latch and phase
generator, with the inputs through 10 kohm, the references and VCM through
100 ohm and the clock through 50 ohm with 1 ns edges at 2 MHz. Fixed role
sources, changed at the falling edges, repeat two cycles after one reset
cycle: the hold of pair A with pair B sampling the held input, as in cycle 0,
and the amplify of pair B with pair A tracking, as in cycle 6, whose strobe
gives the last digit, which has no redundancy. The amplify output is
2 Vin - d Vref, where d is the digit that the hold strobe gave. The input is
set for each strobe so that the amplify output lands near the threshold
under search, with Vin near plus or minus Vref/8 for d = 0, 3 Vref/8 or
5 Vref/8 for d = +1 and their negatives for d = -1. The testbench checks the
digit of every hold. Each comparator is thus searched in three cases, after
digit 0, +1 and -1, and the reference step of the last two moves the OTA
outputs by 0.3 V or 0.5 V differential in the amplify.

6.1 Search
----------

Pair A samples the input at the same rising edge as the amplify strobe, so
the level of a strobe must be set before the decision of the strobe ahead of
it. The amplify strobes therefore alternate between the upper and the lower
threshold, and each level is set from the decision of the same comparator two
strobes earlier, while pair A holds. A behavioural state machine on
capacitors keeps one search for each comparator. A case starts where the
case before it ended (the first at the nominal threshold), steps by 16 mV at
the OTA output against the decision until the decision turns, and then halves
the step at every strobe. The case after digit 0 takes six strobes of each
comparator and the cases after +1 and -1 five each, after two warm-up strobes
of each comparator in which the output common mode settles from the
operating point. Six strobes resolve a threshold within 16 mV of the start
to 1 mV and one within 32 mV to 2 mV, and five strobes resolve 2 mV and 4 mV
over the same ranges. The run has 36 amplify strobes in 37 us.

The differential OTA output is read at the crossing of STB at each strobe.
The threshold of a case is the mean of the highest output decided low and
the lowest decided high, and the testbench fails if a case never turned, if
its two outputs cross by more than 1 mV or lie more than 6 mV apart (res_mv,
the widest of the six), or if any hold took the wrong digit. The bracket is
taken from the outputs as held, not from the levels aimed at. At ff_hot the
held output after digit +1 or -1 moved by up to 2.5 mV more or less than the
step aimed at, so a case of five strobes closes to 5 mV there. Each figure is
started from a sentinel and checked. The threshold error is the difference
from plus or minus Vref/4, and error_mv is the one of largest magnitude of
the six cases, with its sign.

6.2 Results
-----------

The results are given in the following table (`signoff sim
signoff/aticyc.toml cmp_threshold --corner NAME --samples 0` on branch thr,
commit 96e2b13 at tt and ss_cold and 5ec3c06 at ff_hot, which differ only in
the bracket check, drawn OTA, CMFB and array extracted, the rest schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - thr_hi_mv, after digit 0 / +1 / -1
     - 197.9 / 198.2 / 197.9
     - 182.7 / 183.1 / 169.7
     - 198.2 / 198.4 / 196.3
   * - thr_lo_mv, after digit 0 / +1 / -1
     - -198.2 / -198.7 / -197.6
     - -184.0 / -167.3 / -183.6
     - -198.1 / -197.5 / -197.8
   * - error_mv (limit 50 in magnitude)
     - 2.4
     - 32.7
     - -3.7
   * - res_mv
     - 2.0
     - 4.2
     - 5.0
   * - output common mode at the strobes (mV)
     - 801 to 803
     - 820 to 846
     - 801 to 806

At tt the three cases agree within 1.1 mV and the output common mode does
not depend on the digit. At ss_cold the output common mode at the amplify
strobe rises with the differential step of the amplify: about 822 mV after
digit 0 (0.1 V step), 825.5 mV after a step of 0.3 V (upper threshold after
+1, lower after -1) and 845 mV after a step of 0.5 V (upper after -1, lower
after +1). The CMFB does not restore the common mode within the cycle after
the large steps. Both thresholds move inwards with it, about 0.6 mV for each
millivolt (section 5), so the upper threshold after -1 and the lower after
+1 are 13 mV and 17 mV further in than after digit 0. These two cases set
error_mv at ss_cold, 32.7 mV against 16.0 mV for the case after digit 0,
which the earlier testbench covered alone.

The case after digit 0 gives 197.9 mV and -198.2 mV at tt, where the earlier
testbench of section 6.4, with the reset cycle in every period, gave
198.0 mV and -197.8 mV on the same commit. At ss_cold it gives 182.7 mV and
-184.0 mV with the outputs at about 822 mV, 6 mV above the common mode of
that testbench, and the thresholds lie about 5 mV further in. The common
mode at the strobe thus depends on the cycles before it, and the last digit
of a conversion follows five amplify cycles, which neither sequence repeats
exactly.

At ff_hot the amplify output after +1 lands about 10 mV below, and after -1
about 15 mV above, the level 2 Vin - d Vref aimed at, against 0.5 mV after
digit 0, and its steps from strobe to strobe differ from those of the input
by up to 2.5 mV. The threshold is read from the held output, so this enters
no figure. In this testbench the input moves to the level of the other
comparator while pair A holds, 0.2 V away, which a converter input does not
do, and leakage of the open input switches at 85 C is a likely cause. It
has not been traced.

6.3 Mismatch
------------

With five mismatch samples at tt (`signoff sim signoff/aticyc.toml
cmp_threshold --corner tt --samples 5`, branch thr) the testbench gave the
figures in the following table.

.. list-table::
   :header-rows: 1

   * - Sample
     - thr_hi_mv, after 0 / +1 / -1
     - thr_lo_mv, after 0 / +1 / -1
     - error_mv
   * - 1
     - 199.2 / 198.4 / 198.8
     - -173.4 / -172.3 / -172.1
     - 27.9
   * - 2
     - 218.9 / 220.6 / 220.6
     - -199.3 / -199.1 / -200.1
     - 20.6
   * - 3
     - 196.3 / 196.3 / 196.0
     - -176.7 / -177.1 / -176.0
     - 24.0
   * - 4
     - 206.0 / 206.1 / 206.0
     - -212.0 / -212.3 / -211.3
     - -12.3
   * - 5
     - 216.0 / 216.2 / 216.2
     - -210.9 / -211.1 / -211.5
     - 16.2

The row threshold_mismatch is met, with error_mv from -12.3 mV to 27.9 mV.
The samples draw the same offsets as those of the earlier testbench
(section 6.4) to within 3 mV, and at tt the three cases of each sample
agree within 1.8 mV, so the spread is that of the comparator offsets and not
of the digit (section 8). The sigma of thr_hi_mv and thr_lo_mv after digit 0
is 10.0 mV and 18.4 mV.

6.4 Earlier three-cycle testbench
---------------------------------

The first version of the testbench repeated three cycles, the reset of cycle
7, the hold of cycle 0 and the amplify of pair B, and searched on the
amplify with digit 0 only. Its step started at 32 mV at the output and halved
at every decision, so nine strobes for each comparator resolved 0.5 mV. It
gave the figures in the following table (`signoff sim signoff/aticyc.toml
cmp_threshold --corner NAME --samples 0`, drawn OTA, CMFB and array
extracted, the rest schematic). The first two columns were run with the
ladder already tapped from VCM.

.. list-table::
   :header-rows: 1

   * - Figure
     - First pair, 102 fF, tt / ss_cold / ff_hot
     - First pair, 54 fF, tt / ss_cold / ff_hot
     - Present, tt / ss_cold / ff_hot
   * - thr_hi_mv
     - 200.4 / 172.7 / 199.8
     - 200.4 / 173.2 / 199.7
     - 200.3 / 188.6 / 199.7
   * - thr_lo_mv
     - -196.4 / -172.7 / -193.5
     - -196.3 / -173.1 / -193.4
     - -198.7 / -188.6 / -197.7
   * - error_mv (limit 50 in magnitude)
     - 3.6 / 27.3 / 6.5
     - 3.7 / 26.9 / 6.6
     - 1.3 / 11.4 / 2.3
   * - output common mode at the strobes (mV)
     - 796 to 802 / 812 to 816 / 791 to 804
     - 796 to 802 / 812 to 815 / 791 to 804
     - 796 to 802 / 812 to 816 / 791 to 804

At ss_cold the OTA outputs sat 12 mV to 16 mV above VCM at the amplify
strobe, so both thresholds moved inwards. The narrow input pairs halved that
shift. The lighter input capacitors moved no threshold by more than 0.5 mV,
so they were kept. Run again at tt on commit 797dd18 (7.8 minutes of CPU
beside other runs), that testbench gave 198.0 mV and -197.8 mV.

With five mismatch samples at tt (`signoff sim signoff/aticyc.toml
cmp_threshold --corner tt --samples 5`, 38 minutes of CPU) its error_mv ran
from -10.9 mV to 26.8 mV, as given in the following table.

.. list-table::
   :header-rows: 1

   * - Sample
     - thr_hi_mv
     - thr_lo_mv
     - error_mv
   * - 1
     - 201.6
     - -173.2
     - 26.8
   * - 2
     - 221.9
     - -202.1
     - 21.9
   * - 3
     - 194.9
     - -174.8
     - 25.2
   * - 4
     - 205.5
     - -210.9
     - -10.9
   * - 5
     - 210.3
     - -205.3
     - 10.3

At the vcm crossings (`signoff sim crossings/crossings.toml cmp_threshold
--corner NAME --samples 0`, drawn blocks extracted) it gave the following
figures. The output common mode of 762 mV to 768 mV and 841 mV to 850 mV at
the strobes lies close to the tap common mode of 762.5 mV and 837.5 mV.

.. list-table::
   :header-rows: 1

   * - Crossing
     - thr_hi_mv
     - thr_lo_mv
     - error_mv
   * - ss_cold_vcm_low (0.75 V)
     - 194.9
     - -195.3
     - -5.1
   * - ss_cold_vcm_high (0.85 V)
     - 192.6
     - -192.8
     - -7.4

The comparator testbench at 1 mV overdrive still fails at both vcm crossings
(16 wrong decisions at ss_cold_vcm_high, and at ss_cold_vcm_low a 1 mV
strobe that did not flip, so that its delay could not be measured), because
its inputs sit at VCM while the taps sit 12.5 mV from it, which moves the
threshold by about 10 mV. That testbench holds the threshold to 1 mV, which
only taps exactly at VCM can meet, and the in-core figures are the ones that
the last digit sees.

After the changes of the ladder and the comparator, conv_fast converted its
16 levels with code_error_lsb 0 at tt and at ss_cold (`signoff sim
signoff/aticyc.toml conv_fast --corner NAME --samples 0`, drawn blocks
extracted), with idd_ua 83.0 and 69.9.

6.5 Crossings
-------------

At the vcm crossings (`signoff sim crossings/crossings.toml cmp_threshold
--corner NAME`, branch thr, commit 5ec3c06, drawn blocks extracted) the
testbench gave the figures in the following table, with the tap common mode
at 762.5 mV and 837.5 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_vcm_low (0.75 V)
     - ss_cold_vcm_high (0.85 V)
   * - thr_hi_mv, after digit 0 / +1 / -1
     - 191.1 / 201.7 / 191.8
     - 191.1 / 189.8 / 186.2
   * - thr_lo_mv, after digit 0 / +1 / -1
     - -191.2 / -192.7 / -202.6
     - -191.1 / -185.2 / -190.6
   * - error_mv
     - -8.9
     - 14.8
   * - res_mv
     - 2.1
     - 2.4
   * - output common mode at the strobes (mV)
     - 756 to 781
     - 848 to 859

Both lie well inside the 50 mV row. At ss_cold_vcm_low the cases after a
0.3 V step (upper after +1, lower after -1) move the thresholds about 11 mV
outwards and those after a 0.5 V step by 1.5 mV at most. At ss_cold_vcm_high
the cases after a 0.5 V step move them 5 mV to 6 mV inwards. The earlier
testbench gave -5.1 mV and -7.4 mV there (section 6.4).

7 Simulation time and convergence
=================================

One run of the three-cycle testbench simulated 33 us (66.5 clock cycles) at
reltol 1e-4 and took 7.8 minutes of CPU at tt on commit 797dd18 beside other
runs, and 9 to 12 minutes in CI. The time is set by the clock edges, not by
the quiet stretches. On 6.25 us of that testbench at tt, 60 % of the accepted
time points fell within 50 ns after the rising edges (strobe, latch, phase
generator, DAC step) and 31 % within 50 ns after the falling edges (roles and
CMFB phases), and a largest step of 50 ns in place of 10 ns saved 3 % of the
time. The cost is thus close to a fixed amount for each clock cycle, about
2,900 Newton iterations at reltol 1e-4.

The present testbench takes 36 amplify strobes in 74 clock cycles for six
searches, where the earlier one took 21 strobes in 66.5 cycles for two. The
two-cycle period, the alternation of the comparators and the coarse-to-fine
search give that. The state machine adds about 6 % of iterations for each
cycle. A reltol of 3e-4 cuts the iterations for each cycle by a third
against 1e-4. Beside other runs on a fully loaded machine one run took
5.6 minutes of CPU at tt, 5.6 at ss_cold and 7.7 at ff_hot,
so these are not the times of an idle machine. The run at ff_hot is over the
5 minutes aimed at, and takes about as long as the earlier testbench did
there (7.1 minutes beside other runs), while tt and ss_cold
take less than it did.

The settings were checked against a run with reltol 1e-4 and a largest step
of 2 ns (`signoff sim signoff/aticyc.toml cmp_threshold --corner NAME
--samples 0 --at reltol=1e-4 --at tmax=2n`, branch thr) at the three
corners, as given in the following table. Each reference run took 9.5 to
11.3 minutes of CPU.

.. list-table::
   :header-rows: 1

   * - Threshold (mV)
     - tt, 3e-4 10 ns / 1e-4 2 ns
     - ss_cold, 3e-4 10 ns / 1e-4 2 ns
     - ff_hot, 3e-4 10 ns / 1e-4 2 ns
   * - upper, after digit 0
     - 197.9 / 198.0
     - 182.7 / 182.8
     - 198.2 / 198.1
   * - upper, after +1
     - 198.2 / 198.3
     - 183.1 / 183.3
     - 198.4 / 196.4
   * - upper, after -1
     - 197.9 / 198.0
     - 169.7 / 169.6
     - 196.3 / 198.0
   * - lower, after digit 0
     - -198.2 / -198.2
     - -184.0 / -184.1
     - -198.1 / -198.2
   * - lower, after +1
     - -198.7 / -197.0
     - -167.3 / -170.4
     - -197.5 / -196.7
   * - lower, after -1
     - -197.6 / -197.3
     - -183.6 / -181.7
     - -197.8 / -195.6
   * - error_mv
     - 2.4 / 3.0
     - 32.7 / -30.4
     - -3.7 / 4.4
   * - res_mv
     - 2.0 / 2.1
     - 4.2 / 2.2
     - 5.0 / 3.0

Each threshold is the middle of its bracket, so two runs whose decisions
agree can still differ by up to half of the wider bracket. The brackets of
the two settings overlap in every case at the three corners, except for the
lower threshold after +1 at tt and ss_cold, where at tt the run at 3e-4 decided high
at -198.05 mV and the reference low at -198.10 mV, and at ss_cold low at
-169.44 mV and high at -169.48 mV. Both settings thus put those thresholds
within 0.05 mV of the same output, and the difference of the middles (1.7 mV
and 3.0 mV) comes from the widths of the brackets alone. An earlier pair of
runs at ss_cold with the start step of 8 mV after +1 and -1 and one warm-up
strobe (reltol 3e-4 with 10 ns against reltol 1e-4 with 5 ns) gave the six
thresholds within 0.1 mV of each other, and 1.05 mV for the lower threshold
after +1. The search resolution and the settings of the testbench are thus
converged to within the bracket that res_mv reports.

The reference runs show the same held outputs after +1 and -1 at ff_hot as
the runs at 3e-4 (section 6.1), so the irregular steps there are not made by
the step control.

8 Threshold spread with mismatch
================================

The five samples of the three-cycle testbench (section 6.4) spread by
10.1 mV and 17.9 mV (sigma of thr_hi_mv and thr_lo_mv), where section 2 once
gave 7 mV for the input devices. That estimate took the threshold-voltage
mismatch coefficient of the regular NMOS. The input and reference pairs are
low-threshold devices, whose coefficient in the kit's models is 5.456 mV um,
against 3.356 mV um for the regular NMOS and 5.856 mV um for the PMOS. Each of
the four 1 um2 devices thus has a sigma of 5.5 mV, and the four together
give about 10.9 mV at the input, as the following table gives with the latch
devices.

.. list-table::
   :header-rows: 1

   * - Devices
     - Size (um)
     - Vt sigma each (mV)
     - Share at the input
   * - input and reference pairs, four
     - LVT NMOS, W 0.5, L 2
     - 5.5
     - 10.9 mV together
   * - latch NMOS, two
     - W 1, L 0.3
     - 6.1
     - divided by the gain of the integration phase
   * - latch PMOS, two
     - W 1, L 0.3
     - 10.7
     - divided by the gain of the integration phase

Five samples give each sigma to about 35 % (one standard error), and the two
comparators pooled give 14.5 mV, so the spread agrees with the input devices
plus a latch share of up to about 10 mV (the root of 14.5 squared less 10.9
squared). The spread is thus not twice the share of the input devices. The
gain of the integration phase, and with it the latch share, was not
measured. A run with a source in series with each latch gate, in a copy of
the comparator, would give it.

Three sigma of 11 mV to 15 mV is 33 mV to 44 mV at tt. At ss_cold the cases
after +1 and -1 already sit 30 mV to 33 mV inside their nominal thresholds
without mismatch (section 6.2). The row with mismatch runs at tt only, and a
sample at ss_cold would exceed 50 mV unless its offset opposes the shift.
