.. ----------------------------------------------------------------------------
.. ota_layout.rst : layout of the residue amplifier
.. ----------------------------------------------------------------------------

===================================
Residue amplifier layout
===================================

1 Floor plan
============

The OTA is drawn as horizontal rows of devices, with the pMOS rows in one
n-well at the top and the nMOS rows below it. Every device keeps the W, L and
finger count of the schematic. Each row is a strip of diffusion with shared
source and drain contacts, so the fingers of one device, or of a matched
pair, sit in one diffusion. The block measures 271.0 um by 83.5 um, and the
signal devices are placed mirror-symmetric about the vertical centre line.

The rows are listed from top to bottom in the following table.

===  ==================================  ==============  ======================
Row  Devices                             Gates           Arrangement
===  ==================================  ==============  ======================
1    n-well taps                         ..              VDDA
2    MP1, MP2 (12 + 12 fingers)          VBP             MP1 left, MP2 right
3    MP1, MP2 (12 + 12 fingers)          VBP             MP2 left, MP1 right
4    n-well taps                         ..              VDDA
5    MP1, MP2 (12 + 12 fingers)          VBP             MP2 left, MP1 right
6    MP1, MP2 (12 + 12 fingers)          VBP             MP1 left, MP2 right
7    MB5, MR1, MB7                       VBP             L = 6 bias devices 
8    MPC1, MPC2, MB6, MR4, MB13, MB12    VBPC            MPC1 and MPC2 mirrored
9    n-well taps                         ..              VDDA
10   substrate taps                      ..              VSSA
11   MNC1, MNC2, MB2, MR3, MB8, MB9,     VBNC, VDDA      MNC1 and MNC2 mirrored
     MR5, MB4
12   M1, M2                              INP, INN        ABBA ABBA
13   substrate taps                      ..              VSSA
14   MN1, MN2 | MN3, MN4 | MN1, MN2      VBCM, CMC       ABBA, ABBAAB, ABBA
15   MR2 | MT, MB1, MB3, MB10 | MR6      IBIAS, VBCM     tail row, common source
16   MR2 | MT, MB1, MB3, MB10            IBIAS           tail row, common source
17   substrate taps                      ..              VSSA
===  ==================================  ==============  ======================

The folding sources are split into four rows of 24 fingers, with one
device on each half of a row. MP1 takes the left half of the two outer rows
and the right half of the two inner rows, so MP1 and MP2 have the same
centroid in both directions. Interleaving them finger by
finger would double the length of the FP and FN tracks (see section 5).
The input pair is one row of eight two-finger units. The sinks MN1 and MN2
are two ABBA groups on either side of the CMFB control sinks MN3 and MN4,
which sit on the centre line. MN3 and MN4 have three fingers each and share
one diffusion with their drains at the ends. The tail MT shares two rows with
the IBIAS mirror devices MB1, MB3 and MB10, interleaved in two-finger units
about the row centre. Each tail row ends in three dummy fingers on either
side, two of which hold the place of the MB1 units that were given up when
every branch was raised to 4/3 of IBIAS.

2 Dummies
=========

Each matched row ends in one dummy finger on either side. A dummy has its
gate, source and drain on one net, so LVS drops it. The nets are given in the
following table.

=======================  ===============================
Row                      Dummy net
=======================  ===============================
MP1, MP2                 VDDA
M1, M2                   TAIL
MN1, MN2                 VSSA
MN3, MN4                 SP (left), SN (right)
MT and the IBIAS mirror  VSSA, three fingers at each end
=======================  ===============================

The MN3 and MN4 dummies sit on the sink nodes, because the drains of that
group are at its ends. The two dummies load SP and SN equally.

3 Wiring
========

Each gate row is contacted on one side of the diffusion by a poly contact
per finger, strapped in local interconnect and metal 1. The input pair has
INP above the row and INN below it. Source and drain contacts are strapped
in local interconnect, and metal 1 is placed only where the via to the
net's metal 2 track lands, which keeps it off the gate edges. The metal 2
tracks run along the row over the diffusion or just below it, one per net
and row. Nets that join rows run in vertical metal 3 trunks. The trunks of
the P side lie to the left of the centre line and those of the N side mirror
them to the right. In the cascode rows the P and N halves share one track
height, and in the folding-source rows the FP and FN tracks swap places from
row to row, so OUTP and OUTN, FP and FN, and SP and SN have nearly the same
wiring.

The ports are labelled on their metal 3 trunks. VDDA and VSSA have trunks
at both edges of the block, which join the tap rows and the supply tracks.

The extracted wiring capacitance of the signal nodes is listed in the
following table.

========  ============  ========  ============
Node      Total (fF)    Node      Total (fF)
========  ============  ========  ============
OUTP      6.8           OUTN      6.8
FP        88            FN        88
SP        42            SN        36
INP       20            INN       18
TAIL      103           VBP       548
========  ============  ========  ============

The folding nodes carry most of the new capacitance, from the metal 2
tracks over the source rows. It is about half the drain capacitance of MP1
(0.18 pF in fast mode at ss_cold) and lowers the folding-node pole, which
sets the phase margin of the hold in cycle 0 (section 4.3).

4 Verification
==============

4.1 Sign-off
-------------

The layout is written by ``make build/layout/ota.gds`` and checked by
``signoff run signoff/ota.toml``. It has no DRC error in the KLayout deck
or in Magic's full rules, and LVS matches the schematic. The area is
22651 um2 and the total wiring capacitance 2296 fF.

4.2 DC gain
-----------

The testbench ota_alone holds the OTA with its CMFB, the capacitor array and
both pair switches in the amplify of cycle 1, as ota_loop does. Inductors of
1 TH close the loop at DC, and the gain is read at 10 Hz between the OTA's
own inputs and outputs, with the output common mode within 20 mV of VCM.
The DC gain of the extracted netlist is listed in the following table.

=========  ==========  ==========  ========
Corner     Fast        Slow        Limit
=========  ==========  ==========  ========
tt         80.97       71.74       >= 66
ss_cold    79.79       71.97       >= 66
ff_hot     82.03       71.33       >= 66
=========  ==========  ==========  ========

Before the OTA was resized (residue amplifier notes, section 9) the figures
were 81.27, 80.55 and 81.92 dB in fast mode and 71.11, 71.42 and 70.83 dB in
slow mode. The extracted netlist differs from the schematic by up to 0.5 dB
in slow mode, because its junction areas are those drawn rather than those
of the schematic's formula.

4.3 Loop figures with the drawn OTA
-----------------------------------

ota_loop was also run with the extracted OTA in place of its schematic, the
other blocks still schematics. The figures that move are listed in the
following table.

==============  =========  ===========  ===========  ========
Figure          Corner     Schematic    Extracted    Limit
==============  =========  ===========  ===========  ========
pm_fast_deg     ss_cold    64.6         62.3         >= 60
pm_slow_deg     ss_cold    62.8         60.8         >= 60
fcl_fast_mhz    ff_hot     5.43         5.27         >= 5.3
==============  =========  ===========  ===========  ========

The closed-loop bandwidth at ff_hot falls below its limit. The wiring adds
6.8 fF to each output and 20 fF to each input, against a margin of 2.4 %
on the schematic, so the bandwidth row needs margin in the design itself.

With the capacitor array and the CMFB also taken from their layouts, the
bandwidth at ff_hot was 4.48 MHz. The OTA was then resized (residue
amplifier notes, section 9), and the figures of ota_loop with all three
drawn blocks extracted are listed in the following table.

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

5 Design failures
=================

The failures met on the way are listed in the following table.

===  ===========================================  ===========================================
No.  Failure and cause                            Fix
===  ===========================================  ===========================================
1    FP carried 215 fF against 153 fF on FN.      FP and FN tracks swap places from row to
     The FP track was next to the VBP gate        row, and the tracks are centred over the
     track in every source row.                   diffusion away from the gate track.
2    Block 329 um wide. The replica sink MR6      MR6 moved to the end of a tail row.
     made the sink row the widest.
3    pm_slow_deg 59.3 at ss_cold with the         MP1 and MP2 on cross-coupled half rows,
     extracted OTA. MP1 and MP2 interleaved       metal 1 only at the vias. FP fell from
     in ABBA units ran FP and FN over every       157 fF to 88 fF and the margin rose to
     source row at full length.                   60.8 degrees.
4    LVS matched but the converter configuration  The spare fingers are true dummies at the
     refused the extracted OTA. The four spare    ends of the tail rows, with every terminal
     MB1 units had their gates on IBIAS, which    on VSSA, so that both drop them.
     netgen keeps and the folded netlist drops.
5    Metal 1 spacing of 0.015 um between the      Neighbouring dummies share one strap.
     gate straps of neighbouring dummies.
===  ===========================================  ===========================================

6 Cascodes at L = 1 um
======================

The NMOS cascodes MNC1 and MNC2 are drawn as 16 fingers of 2/1 each, and
the replica cascodes MR3 and MR5 as 4 fingers of 2/1 each, all in row 11
(residue amplifier notes, section 10). The row stays shorter than the
folding-source rows, so the block keeps its outline and its area of
22651 um2. `signoff run signoff/ota.toml` gives zero DRC errors, an LVS
match, and the DC gains of the extracted netlist in the following table,
with the comparators, the ladder and the bias cell on the OTA as in the
core. They replace those of section 4.2.

=========  ==========  ==========  ========
Corner     Fast        Slow        Limit
=========  ==========  ==========  ========
tt         81.56       75.62       >= 66
ss_cold    79.98       74.84       >= 66
ff_hot     83.32       76.01       >= 66
=========  ==========  ==========  ========

7 Larger input pair and tail
============================

The OTA was resized for its offset and for the bandwidth at 85 C (residue
amplifier notes, section 11). The rows keep their order and the methods of
sections 1 to 3. The changes are listed in the following table.

=====  ====================================================================
Row    Change
=====  ====================================================================
2-6    each half row holds 14 fingers of 4/5 (MP1, MP2 224/5)
7      MB5, MR1 (15 fingers) and MB7 at L = 5
8      MPC1, MPC2 16 fingers of 2/0.5 each, MR4 4 fingers, MB12 2/6
12     M1, M2 as twelve two-finger units of 12/1 in the order ABBAABBAABBA
15-16  each tail row holds 20 units of MT, MR2 fingers 2.6 um wide
=====  ====================================================================

The tail rows are now the widest, and the block measures 277.2 um by
82.9 um. `signoff run signoff/ota.toml` (branch ota) ends SIGNOFF PASS, with
no DRC error, an LVS match, an area of 23167 um2 and 2450 fF of wiring
capacitance in total.

The extracted wiring capacitance of the signal nodes is listed in the
following table.

========  ============  ========  ============
Node      Total (fF)    Node      Total (fF)
========  ============  ========  ============
OUTP      13.9          OUTN      13.2
FP        77            FN        77
SP        46            SN        40
INP       26            INN       25
TAIL      118           VBP       363
========  ============  ========  ============

The DC gains of ota_alone in the same run, with the comparators, the ladder
and the bias cell on the OTA, are listed in the following table. They
replace those of section 6.

=========  ==========  ==========  ========
Corner     Fast        Slow        Limit
=========  ==========  ==========  ========
tt         83.09       77.07       >= 66
ss_cold    81.96       76.88       >= 66
ff_hot     84.72       77.03       >= 66
=========  ==========  ==========  ========
