.. ----------------------------------------------------------------------------
.. flow.rst : sequencer through the OpenROAD flow
.. ----------------------------------------------------------------------------

=====================================
Sequencer place and route
=====================================

1 Design
========

The sequencer (aticyc_seq) is taken from its SystemVerilog through the stock
OpenROAD flow scripts on sky130hd: synthesis, floorplan, placement, clock
tree, global and detailed routing, and the final report. Yosys reads the
source with its plain Verilog front end. The block holds 38 registers and
about 140 logic cells (1717 um2 after synthesis), placed in a core of
69 um by 68 um on a die of 80 um by 80 um.

The flow settings are given in the following table.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Slow Liberty corner
     - ss, -40 C, 1.60 V
   * - Fast Liberty corner
     - ff, 100 C, 1.95 V
   * - Clock period
     - 500 ns (2 MHz)
   * - Derate, cells and nets
     - 0.95 early, 1.05 late
   * - Clock uncertainty
     - 0.2 ns setup, 0.05 ns hold
   * - Hold repair margin
     - 0.1 ns
   * - Threads
     - 2
   * - Router seed
     - 1

The two Liberty corners are the library views nearest the converter's
ss_cold and ff_hot corners. Both are loaded in every OpenROAD step, so that
setup and hold are repaired at both.

2 Port timing
=============

Every input is driven by a buf_2 and every output carries 10 fF. Port delays
count from the mean clock arrival at the registers. Before the clock tree is
built this is the clock port itself. After it, the constraints are read again
and each delay refers to the clock pin of the register nearest the mean, at
both corners. The budgets are listed in the following table, against the
rising edge of CLK.

.. list-table::
   :header-rows: 1

   * - Ports
     - Max (ns)
     - Min (ns)
     - Reason
   * - cmp_hi, cmp_lo
     - 50
     - 0
     - digit latches settle 40 ns after the edge and are read at the falling edge
   * - slow, rst_n
     - 100
     - 0
     - slow is synchronised, and rst_n is released in step with the rising edge
   * - all outputs
     - 20
     - 0
     - the step latches take a role at the first boundary step after the edge

3 Results
=========

The flow's final step writes the worst slack of the routed layout at each
corner, with the extracted parasitics and the derate applied. The routing
figure is the sum of detailed-route violations and nets that break the
antenna rule. The results of one run are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Worst path
   * - Setup slack, slow
     - 147.43 ns
     - rst_n to a falling-edge register (recovery)
   * - Hold slack, slow
     - 0.41 ns
     - rst_n to an output register (removal)
   * - Setup slack, fast
     - 149.06 ns
     - rst_n to a falling-edge register (recovery)
   * - Hold slack, fast
     - 0.14 ns
     - between the two synchroniser stages of slow
   * - Routing and antenna violations
     - 0
     -

One run takes about 3 minutes of wall time and 4 minutes of CPU time on two
threads. The run is repeatable: two runs gave the same figures.

4 Failures met
==============

4.1 Removal check on the output registers
-----------------------------------------

Before repair, the removal check of the rst_n release at dout[4] missed by
0.54 ns at the fast corner. The input path has a minimum delay of 0 ns, and
the clock reaches the register through the tree. The repair after the clock
tree adds one delay cell on rst_n, which leaves 0.23 ns at the fast corner.

4.2 Per-corner slack
--------------------

The stock final report gives one worst slack over both corners. A hook at the
end of the final report therefore writes the setup and hold slack of each
corner to a report of its own, and the bench reads that report.

4.3 Empty route reports
-----------------------

The detailed router's violation report and the antenna report are empty
files when the layout is clean, so an empty file cannot be told from a
truncated one. The bench reads both counts from the metrics of the routing
step instead, and stops without figures when a count is missing.
