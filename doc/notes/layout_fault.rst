.. ----------------------------------------------------------------------------
.. layout_fault.rst : planted layout fault and layout plots
.. ----------------------------------------------------------------------------

=====================================
Planted layout fault and plots
=====================================

1 Planted fault
===============

The fault caparray_tap_bus_short is planted in the capacitor array. The two
outer metal5 top-plate buses are drawn from column 1 instead of column 0.
The TAN bus below the array still reaches both of its spines, but the TAP
bus above it misses the spine of column 0. The top plate of that column is
left open, together with the two Cs units and the two Cf units of pair A
(P side) that it carries. The DRC of the array stays clean, because every
shape is still legal.

The fault is run by the caparray configuration and caught by its LVS, as
given in the following table.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Build
     - make build/layout/caparray.gds
   * - Check
     - lvs
   * - Run time of the check
     - 2 to 4 s
   * - Report
     - 10 cap_mim_m3_1 in the layout and 8 in the schematic, 14 nets in the
       layout and 13 in the schematic, one open top plate with two units

The capacitor array was chosen over the CMFB and the OTA because its LVS
runs in about a second, so the fault check adds almost nothing to a run.

2 Faults that are not planted
=============================

A Cs unit and a Cf unit exchanged on one top plate cannot be detected. Both
capacitors keep four units and the same nets, so LVS matches, and the ratio
Cs/Cf is unchanged, so the settling bench does not move. Only the common
centroid is lost, which no check of the block measures. An open top plate
is used instead.

3 Layout plots
==============

The plots of the OTA, the CMFB and the capacitor array are drawn from the
built GDS by ``make plots``, with KLayout's Python module. Each plot is
800 pixels wide and carries a scale bar below its lower left corner. The
layers shown are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Layer
     - GDS
     - Fill
   * - MIM (capm)
     - 89/44
     - solid brown
   * - N-well
     - 64/20
     - grey outline
   * - Diffusion, tap
     - 65/20, 65/44
     - solid green
   * - Poly
     - 66/20
     - solid red
   * - Local interconnect
     - 67/20
     - dotted violet
   * - Metal1 to metal4
     - 68/20 to 71/20
     - hatched blue, pink, cyan, olive
   * - Metal5
     - 72/20
     - orange outline

4 Failures met
==============

The following table lists the failures met while the fault and the plots
were prepared, with their cause and fix.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The plot script stopped with no attribute close
     - A standalone LayoutView has no close method
     - A new view is made for every cell
   * - No scale was drawn
     - KLayout draws its ruler only with the grid, which is turned off
     - A ruler annotation of a round length is placed below the cell
   * - The MIM did not show in the CMFB plot
     - The metal4 contact plate covers the MIM almost exactly
     - The MIM is drawn solid, with metal4 in a light hatch
