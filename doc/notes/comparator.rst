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
     - 1 um2 each gives about 3.4 mV threshold sigma, so the input-referred
       sigma of four devices is about 7 mV; the low W/L keeps a large
       overdrive, which halves the threshold shift with the common mode
       (section 5)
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
sources, changed at the falling edges, repeat three cycles: the reset of
cycle 7 with pair A tracking, the hold of cycle 0 with pair B sampling the
held input, and the amplify of pair B with pair A tracking, as in cycle 6,
whose strobe gives the last digit, which has no redundancy. The input sits
near half a threshold, so the hold takes digit 0 (the testbench checks this)
and the amplify strobe decides on twice the input.

After each amplify decision, latched in the digit latch at step 7, a
behavioural accumulator moves the input by a step against the decision, and
the input settles through its 10 kohm before pair A samples it. The step
starts at 32 mV and halves at every decision, so nine strobes cover the
threshold 128 mV either side with a last step of 0.5 mV at the OTA output.
The differential OTA output is read at the crossing of STB at each strobe.
The threshold is the mean of the highest output decided low and the lowest
decided high, and the testbench fails if the two are more than 1 mV apart
or the search never crossed. Each figure is started from a sentinel and
checked. The threshold error is the difference from plus or minus Vref/4,
and error_mv is the one of larger magnitude, with its sign. Note that the
amplify always takes digit 0, so a common-mode step that a reference step of
digit +1 or -1 leaves on the OTA outputs is not covered.

The results are given in the following table (`signoff sim
signoff/aticyc.toml cmp_threshold --corner NAME --samples 0`, drawn OTA, CMFB
and array extracted, the rest schematic). The first two columns were run
with the ladder already tapped from VCM.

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

At ss_cold the OTA outputs sit 12 mV to 16 mV above VCM at the amplify
strobe, so both thresholds move inwards. The narrow input pairs halved that
shift. The lighter input capacitors moved no threshold by more than 0.5 mV,
so they were kept.

With five mismatch samples at tt (`signoff sim signoff/aticyc.toml
cmp_threshold --corner tt --samples 5`, 38 minutes of CPU) error_mv ran from
-10.9 mV to 26.8 mV, as given in the following table.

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

The spread of the five samples is 10.1 mV and 17.9 mV (sigma of thr_hi_mv
and thr_lo_mv), about twice the 7 mV that the input devices alone give
(section 2). Offsets of the latch devices, referred to the input through the
lower transconductance of the narrow input pairs, are the likely addition,
which has not been traced device by device. Three sigma of the wider spread and the 11 mV
of ss_cold together come close to the 50 mV row.

The first comparator was not run with mismatch in the core, so the narrow
pairs cannot yet be credited or blamed for the spread.

At the vcm crossings (`signoff sim crossings/crossings.toml cmp_threshold
--corner NAME --samples 0`, drawn blocks extracted) the testbench gave the
following figures. The output common mode of 762 mV to 768 mV and 841 mV to
850 mV at the strobes lies close to the tap common mode of 762.5 mV and
837.5 mV.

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
strobe that did not flip, so that its delay could not be measured), because its inputs sit at VCM while the taps sit 12.5 mV
from it, which moves the threshold by about 10 mV. That testbench holds the
threshold to 1 mV, which only taps exactly at VCM can meet, and the in-core
figures above are the ones that the last digit sees.

One run at tt took 5.7 minutes of CPU (ss_cold 6.9, ff_hot 7.1) while other
runs shared the machine, so the figures are not those of an idle machine.

After the changes of the ladder and the comparator, conv_fast converted its
16 levels with code_error_lsb 0 at tt and at ss_cold (`signoff sim
signoff/aticyc.toml conv_fast --corner NAME --samples 0`, drawn blocks
extracted), with idd_ua 83.0 and 69.9.
