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
a decision is about 0.2 fC.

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
ladder fed from VREFP and VREFN through 100 ohm and STB through 50 ohm with
1 ns edges at 2 MHz. Each OTA output is represented by 5 kohm and its lightest
load, 120 fF in the hold of cycle 0, with 12 fF of wire. Q carries 20 fF.
Twelve strobes cover 1 mV overdrive on both sides of both thresholds, full
scale of both signs, and a 1 mV input of opposite sign after full scale. A
decision is counted wrong if Q or QB is wrong 20 ns after the strobe or just
before the next one. The results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - delay_ns
     - 1.38
     - 2.06
     - 1.07
     - 15
   * - errors
     - 0
     - 0
     - 0
     - 0
   * - kick_mv, differential at the OTA outputs
     - 0.25
     - 0.38
     - 0.37
     -
   * - kick_fc, net differential charge per strobe
     - 0.22
     - 0.21
     - 0.23
     -
   * - ladder_ua
     - 1.65
     - 1.54
     - 1.81
     - 2
   * - idd_ua, both comparators
     - 0.45
     - 0.39
     - 0.77
     - 1

The offset under mismatch has not been simulated yet.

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

5 Threshold against the input common mode
=========================================

The signal pair and the reference pair share one tail, so the decision
compares sums of two device currents whose curvature is strong where the
inputs sit. Before the strobe the tail node floats up to about 0.5 V, and the
input devices start the integration near weak inversion. The threshold then
moves when the common mode of INP and INN departs from that of the taps
(0.8 V). It was measured with a scratch deck that ramps INP - INN through
the threshold by 2 mV for each strobe at 5 MHz (reltol 1e-5, signoff sim at
ss_cold with vcm set by --at), as given in the following table.

.. list-table::
   :header-rows: 1

   * - Input common mode
     - Threshold shift, tail switch W 1 L 0.5
     - Threshold shift, tail switch W 4 L 0.15
   * - 0.75 V
     - +97 mV
     - +83 mV
   * - 0.80 V
     - -1.4 mV
     - -1.4 mV
   * - 0.85 V
     - -78 mV
     - -56 mV

The shift is about 2 mV for each millivolt of common-mode difference. Inside
the converter the OTA outputs sit within 3 mV of VCM at the strobe of
cycle 0 and within about 25 mV of it in later holds, so the threshold moves
by up to about 6 mV and 50 mV, inside the redundancy of the 1.5-bit stage
(plus or minus Vref/4). A stronger tail switch gave only a quarter less shift,
and it was not kept. A threshold that follows the output common mode needs a
different input stage (for example switched-capacitor thresholds, or taps
tied to VCM), and is not built. The comparator testbench at 1 mV overdrive
therefore fails at the input common-mode crossings, which are listed in
signoff/pending.
