=========================================
Capacitor array
=========================================

1 Design
========

The array holds the sampling (Cs) and feedback (Cf) capacitors of both
pairs, eight capacitors of four MIM units each (sky130_fd_pr__cap_mim_m3_1,
4.85 um square, about 50 fF). The 32 active units form a core of 8 columns
by 4 rows on a pitch of 9.25 um by 8.0 um, and a ring of 28 dummy units of
the same size and pitch surrounds the core. Both plates of every dummy are
tied to VSSA, so LVS drops them as shorted devices.

Each column carries one top plate (summing node), in the order TAP TAN TBP
TBN TBN TBP TAN TAP, so every summing node owns two columns placed
symmetrically about the centre. Within the two columns of one summing node,
Cs takes rows 0 and 2 of the left column and rows 1 and 3 of the right one,
and Cf takes the other four places. Cs and Cf of one side thus occupy the
same set of columns and the same set of rows, and any gradient that is a sum
of an x term and a y term cancels in the ratio Cs/Cf, which sets the gain
of the stage. Every capacitor has its centroid at the centre of the core.
The bottom-plate net of each active unit is given in the following table
(row 3 on top, column 0 on the left).

.. list-table::
   :header-rows: 1

   * - Row
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - 3
     - FAP
     - FAN
     - FBP
     - FBN
     - SBN
     - SBP
     - SAN
     - SAP
   * - 2
     - SAP
     - SAN
     - SBP
     - SBN
     - FBN
     - FBP
     - FAN
     - FAP
   * - 1
     - FAP
     - FAN
     - FBP
     - FBN
     - SBN
     - SBP
     - SAN
     - SAP
   * - 0
     - SAP
     - SAN
     - SBP
     - SBN
     - FBN
     - FBP
     - FAN
     - FAP

2 Wiring
========

Every unit is wired alike. Its bottom plate (metal3) reaches a vertical
metal3 line in the channel beside the column through one tab of 1.2 um. The
Cs units of the P side tap to the left and their Cf units to the right, and
the N side is mirrored. Each line serves two units, runs from the top row
to the last bus below the array and crosses the eight metal2 bottom-plate
buses there, so all 16 lines have the same length and the same crossings.
The lines keep 1.4 um from every MIM edge (capm.11 asks 1.34 um from metal3
of another net).

The top plates of a column are joined by a metal4 spine that leaves the
array through the gap next to the dummy row and rises to metal5 there. The
P summing nodes (TAP, TBP) are collected above the array and the N summing
nodes (TAN, TBN) below it, as mirror images, on nested metal5 buses that
cross no other net. The bus of one depth spans the same columns on both
sides, so TBN and TAN carry short bare ends.

Shields to VSSA are placed as follows. A metal4 strip covers each channel,
so the bottom-plate lines do not see the top plates beside them, and
widens beyond the active rows to close the gaps under the metal5 spines.
A metal4 plane covers the field of the bottom-plate buses where the N spines
cross it, and an equal plane lies above the array for the P side. A metal2
guard below the last bus stops the fringe from that bus to the N
top-plate buses. A metal4 ring over a p-tap ring ties the dummies, shields
and substrate to VSSA.

3 Ports
=======

The ports are labelled in the top cell as listed in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - TAP, TBP
     - metal5
     - buses above the array, TAP outermost
   * - TAN, TBN
     - metal5
     - buses below the array, TAN outermost
   * - SAP FAP SAN FAN SBP FBP SBN FBN
     - metal2
     - left ends of the buses below the array, in this order from the top
   * - VSSA
     - metal4
     - left side of the ring

Note that TBP and TBN are enclosed by the metal5 buses of TAP and TAN, and
must be reached from metal4 through a via4.

4 Results
=========

The block measures 94.5 um by 88.9 um (8396 um2) and carries 439 fF of
extracted wiring capacitance. It passes DRC in the KLayout deck and Magic's
full rules, and LVS matches 32 devices and 13 ports. The extracted
capacitance of each summing node is given in the following table.

.. list-table::
   :header-rows: 1

   * - Net
     - To VSSA (fF)
     - To its Cs bottom plate (fF)
     - To its Cf bottom plate (fF)
     - To other nets (fF)
   * - TAP
     - 27.6
     - 9.51
     - 9.51
     - 2.17 (TBP)
   * - TAN
     - 27.6
     - 9.53
     - 9.53
     - 2.23 (TBN)
   * - TBP
     - 26.2
     - 9.51
     - 9.51
     - 2.17 (TAP)
   * - TBN
     - 25.2
     - 9.53
     - 9.53
     - 2.23 (TAN)

The plate-to-plate fringe adds equally to Cs and Cf, so the ratio is kept.
No bottom-plate net couples to a foreign summing node by more than 0.002 fF.
TBN has 1 fF less to VSSA than TBP, because its two spines lie in adjacent
columns and screen each other. Each bottom-plate net carries 50 fF to 52 fF
of wiring in all, of which 19 fF to 26 fF is to VSSA. SAP and FAP have the
most to VSSA, because their outer lines have no neighbour line in the
channels next to the dummy columns.

The settling error of the amplify phase (settle testbench, row settling,
at most 1.5 mV) is given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted (mV)
     - Schematic (mV)
   * - tt
     - 0.0055
     - 0.0092
   * - ss_cold
     - 0.0547
     - 0.0636
   * - ff_hot
     - 0.0011
     - 798.66

The schematic column is the array without wire estimates. Its ff_hot figure
is not a settling error. The input of the testbench lies 1 LSB (6.25 mV)
above the +Vref/4 threshold. On the schematic at ff_hot both conversions
hold the same 206.15 mV, but the comparator takes the first decision
differently in the two, so one residue is 412 mV and the other -387 mV.
At ss_cold neither conversion subtracts Vref (both residues are 412 mV), so
the row there is judged on a step that is not the largest.

5 Design faults met
===================

The first channel placed the lines 0.5 um from the plates, which capm.11
forbids for metal3 of another net. The channel was widened to hold both
lines 1.4 um from the MIM edges, and the column pitch grew to 9.25 um.

The first via2 on the bus crossings filled the whole width of the line and
broke met3.4 and via2.4a. They are now drawn 0.1 um inside the line and the
bus.

With all four summing-node buses nested above the array, TAP and TAN ran
side by side over 46 um and coupled by 4.3 fF, and TAP carried 4 fF more
than TAN. The N buses were moved below the array as the mirror image of the
P buses, which removed the coupling between the two sides of a pair.

The N buses then picked up 0.06 fF to 0.09 fF from the last bottom-plate bus
(FBN) past the edge of the shield plane, so Cf of the N side of pair B was
larger than its Cs. A VSSA guard below the last bus removed it.

The schematic held estimated wire capacitors (ideal elements), which LVS
refuses. They were removed, since the extracted netlist carries the wiring.
