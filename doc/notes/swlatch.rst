.. ----------------------------------------------------------------------------
.. swlatch.rst : design notes of the step latch
.. ----------------------------------------------------------------------------

=========================================
Step latch
=========================================

1 Design
========

swlatch is the latch that holds the state of one switch group. pairsw has six
of them, otareset one and digitlatch two. Q is set by the step SET while W is
high and cleared by the step RESET while W is low, and the latch holds its
state while W changes between steps. SET and RESET may be the same step, as
in the FO group and in digitlatch, where the latch copies W while the step is
high. The ports are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDDA, VSSA
     - supply
     - analog supply and ground
   * - W
     - input
     - role of the group at the next step
   * - SET
     - input
     - step that sets Q while W is high
   * - RESET
     - input
     - step that clears Q while W is low
   * - Q, QB
     - output
     - latch nodes, full swing, each drives switch gates or a buffer

The latch is two AND-OR-invert gates. The set term (W and SET) pulls QB low
and the reset term (W low and RESET) pulls Q low. The set term is gated by W
and the reset term by its complement, so a set and a reset never act
together, even where two steps overlap. While a step is high the forced node
has no path to the opposite rail, because the two parallel pMOS of its gate
are both off, and the other node follows through the feedback pMOS. Both
nodes therefore reach the rails before the step ends, and no regeneration is
left for the time after it. The two pull-down keepers have a 1 um channel,
which keeps the loop gain of the cross-coupled pair low over a simulator step
of about 1 ns.

The W device of each stack is at the latch node and the step device at
ground. The middle node of an idle stack (the set stack while W is low, the
reset stack while W is high) is held at ground by a small nMOS gated by the W
complement or by W. Left floating, it was pulled below ground by the falling
edge of its step, and the W device above it then drew charge from the latch
node.

The cell is netlisted on its own. Its symbol is of type primitive and writes
the instance line with the subcircuit name, so xschem does not descend into
it, and the netlists of pairsw, otareset and digitlatch hold no copy of it.
The schematics refer to the symbol as xschem/swlatch.sym, relative to the
project root, where the netlists are made. The cell must be listed among the
library cells of every configuration that simulates one of its parents.

2 Sizing
========

The devices are sized as in the following table.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Reason
   * - set and reset stacks
     - W 1.26, L 0.15
     - pull the forced node to the rail within 0.3 ns at ss_cold
   * - parallel pMOS (W and step)
     - W 1.26, L 0.15
     - cut the forced node from the supply while the step is high
   * - feedback pMOS
     - W 0.84, L 0.15
     - raises the follower node, so TC opens within 1 ns at ss_cold
   * - keepers
     - W 0.42, L 1
     - hold the state, too weak to flip the pair within one time step
   * - idle stack clamps
     - W 0.42, L 0.15
     - hold the middle node of the idle stack at ground
   * - W inverter
     - W 0.42 and 0.84
     - drives three gates of the cell only

3 Verification
==============

Each figure below was made with the command
``signoff sim signoff/aticyc.toml BENCH --corner CORNER --samples 0``, with
swlatch added to the library cells. The phasegen testbench drives two pairsw
cells from the phase generator, and its latch margin is the least difference
between Q and QB of the six latches of the exercised pair, from 40 ns after
each rising clock edge to the next, relative to the supply. The switch
resistance rows come from the pairsw and otareset testbenches, the loop rows
from ota_loop (run at tt only), and the conversion rows from conv_fast with
the sequencer co-simulated. The results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Testbench
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - gap_min_ns
     - phasegen_steps
     - 1.00
     - 1.22
     - 0.90
     - at least 0.3
   * - t_s7_ns
     - phasegen_steps
     - 20.6
     - 28.3
     - 17.0
     - at most 40
   * - latch_sep_min_frac
     - phasegen_steps
     - 0.944
     - 0.960
     - 0.909
     - at least 0.8
   * - t_tc_off_ns
     - phasegen_steps
     - 0.57
     - 0.83
     - 0.46
     -
   * - bbm_min_ns
     - phasegen_steps
     - 2.17
     - 3.02
     - 1.74
     -
   * - ron_loop_kohm
     - pairsw_ron
     - 0.53
     - 1.66
     - 0.29
     - at most 2
   * - ron_vin_kohm
     - pairsw_ron
     - 4.36
     - 14.4
     - 1.98
     - at most 20
   * - ron_reset_kohm
     - reset_ron
     - 0.53
     - 1.65
     - 0.29
     - at most 2
   * - close_delay_ns
     - reset_ron
     - 0.24
     - 0.30
     - 0.16
     -
   * - open_delay_ns
     - reset_ron
     - 0.37
     - 0.55
     - 0.24
     -
   * - pm_fast_deg
     - ota_loop
     - 71.5
     - not run
     - not run
     - at least 60
   * - loop_gain_fast_db
     - ota_loop
     - 65.1
     - not run
     - not run
     - at least 58
   * - code_error_lsb
     - conv_fast
     - 0
     - 0
     - 1
     - at most 1 (tt), 2
   * - hold_err_mv
     - conv_fast
     - 0.73
     - 0.38
     - 0.91
     -
   * - idd_ua
     - conv_fast
     - 83.1
     - 70.0
     - 102.6
     - at most 170 (tt)

4 Size and simulation time
==========================

Each latch has 16 MOS devices, so the latches hold 96 of the 176 devices of
each pairsw and 192 of the 352 in the two pairs. The converter core has 655
MOS devices, the same as with the copies drawn in each cell. The CPU time of
one conv_fast run at tt is given in the following table for the shared cell
and for the two simpler forms of section 5. Each figure is the user time of
the whole ``signoff sim`` command, taken with ``/usr/bin/time -v`` while six
to eight other simulations shared the eight cores, so differences below
about 5 % are not significant. The budget is 5 minutes.

.. list-table::
   :header-rows: 1

   * - Latch
     - Devices per latch
     - MOS devices in the core
     - CPU time at tt (s)
     - code_error_lsb, tt / ss_cold / ff_hot
   * - drawn in each cell (before)
     - 16
     - 655
     - 936
     - 0 / - / -
   * - swlatch
     - 16
     - 655
     - 893
     - 0 / 0 / 1
   * - ratioed, step devices at the latch nodes
     - 10
     - 565
     - 831
     - 10 / - / -
   * - ratioed
     - 12
     - 595
     - 763
     - 0 / 1 / 19

The shared cell alone does not change the time. The ratioed latch saved
18 % of the CPU time, about twice its share of the devices (9 %), but it
failed at ff_hot. Even that form left conv_fast at about 2.5 times its budget,
so no latch of this kind can close the budget alone.

5 Design failures
=================

A first simpler form was ratioed and put the step device of each stack at
the latch node and the W device at ground, without clamps (10 devices). A
stack in that order cannot draw charge from its latch node when the middle
node goes below ground. It met every row of the phasegen, pairsw and otareset
testbenches at the three corners, with a latch margin of at least 0.999, but
conv_fast at tt converted -18 LSB to 100, an error of 10 LSB. A trace of that
run showed the SO latch of pair A set at S5 in cycle 2 and cleared again at
the falling edge of S5, which ngspice crossed in one step of 1.4 ns. The Cs
bottom plates of the sampling pair were then left floating, and r3 came out at
-0.611 V in place of -0.099 V. With the step device at the latch node, every
edge of a step line reaches the latch nodes of all the latches on it through
the gate-drain capacitance, and the trapezoidal rule rang on those nodes
(about 50 mV from one step to the next on the step lines themselves).

The second form kept the stack order and the clamps and dropped only the two
parallel pMOS of each gate, with the 0.84 um feedback pMOS straight from
VDDA (12 devices). The stacks then overcome that pMOS, with about twice its
current, until the follower node has risen. It met every row of the phasegen,
pairsw, otareset and ota_loop testbenches at the three corners (latch margin
0.959, 0.981 and 0.934, TC off 0.59 ns, 0.79 ns and 0.43 ns after the clock,
reset switches open 0.36 ns, 0.60 ns and 0.24 ns after S3). conv_fast gave
0 LSB at tt and 1 LSB at ss_cold, and 19 LSB at ff_hot, where -35 LSB
converted to 74. The former latch gives 1 LSB at ff_hot. That run was not
traced. The cell therefore keeps the former latch, whose forced node never
fights the supply while its step is high.

With the larger OTA input pair of the residue amplifier notes (section 11),
conv_slow at ff_hot converted -93 LSB to 32 in place of 35. The trace of the
residue amplifier notes (section 12) found that Q and QB of the VI latches of
both pairs crossed over in one simulator step of 1.28 ns at the end of S5,
while W and S3 were low. A scratch copy of that conv_slow deck (OTA, CMFB
and array extracted, CI integration settings, first level only) was stopped
at 138 us, just after the cycle 1 to 2 boundary of that level. It repeats the
flip in about 150 s of CPU time. A script counts every crossing of half the
supply by Q of the twelve pair latches that no acting step explains, that is
no set step above a quarter of the supply from 3 ns before to 1 ns after the
crossing with W high, or reset step with W low.

In that run Q of each VI latch rose from 0 to 1.58 V and QB fell to 0.57 V
within the 1.28 ns step, and in the next step Q reached 2.05 V and reset_n
3.52 V. Once Q is high with W and RESET low, reset_n has no path to either
rail, and it was still at 3.45 V at the end of the run. No stack node moved before the
flip (set_n within 7 mV of ground, set_p within 15 mV of the supply). The TI
latch of pair A had the same W, the same steps and the same state and did
not move. It drives an inverter pair, while the VI latch drives the gates of
the VIN switches directly.

The same deck at reltol 2e-3 and 4e-3 takes longer steps and shows a second
failure of the former cell. A latch on which a step has just acted loses
its state in the simulator step in which that step ends (TI and SO at
the end of S5, AMP at the end of S7), in steps of 1.5 to 4 ns.

The attempts are listed in the following table. Each change was made in all
fifteen latches of the scratch deck. The columns give the count of the
script at the CI settings, with 1 fF more on each summing node (5 fF), with
1 fF more on each output (13 fF), and at reltol 2e-3 and 4e-3. CPU is the
user time of the run at the CI settings, taken beside one other simulation.

.. list-table::
   :header-rows: 1

   * - No.
     - Change
     - CI
     - 5 fF
     - 13 fF
     - 2e-3
     - 4e-3
     - CPU (s)
   * - 0
     - none
     - 2
     - 0
     - 0
     - 2
     - 5
     - 151
   * - 1
     - keepers L 4
     - 0
     - 0
     - 0
     - 1
     - 46
     - 146
   * - 2
     - keepers L 0.15
     - 5
     - -
     - -
     - -
     - -
     - 141
   * - 3
     - MOS capacitors on Q and QB, nMOS to VSSA and pMOS to VDDA, each
       W 1, L 1
     - 0
     - -
     - -
     - 0
     - 7
     - 169
   * - 4
     - no. 1 and no. 3
     - 0
     - -
     - -
     - -
     - 35
     - 144
   * - 5
     - pull-ups W 0.42, L 4 on set_p and reset_p
     - 0
     - 0
     - 0
     - 0
     - 17
     - 146
   * - 6
     - no. 5, keepers L 4
     - -
     - -
     - -
     - 1
     - -
     - -

The keepers set the balance between the two failures. At minimum length
they let the pair regenerate within one step, and five latches flipped at
the CI settings, among them AMP latches with W low at S7. At L = 4 they no
longer hold a forced node through the end of its step. The AMP latch then
lost its state at the end of S7 at reltol 2e-3, with or without the
pull-ups, and at 4e-3 most of the 46 crossings came at the ends of S3 and
S7. The capacitors of no. 3 met the CI settings and reltol 2e-3, gave 7
crossings against 5 at 4e-3 and cost 12 % of CPU time. The pull-ups of
no. 5 with the 1 um keepers were tried with the larger OTA.
At reltol 4e-3 every form fails,
no. 5 included (one AMP latch toggled at nine successive 10 ns steps), so
that setting serves only to compare forms.

With that cell, conv_slow at ff_hot converts every level of the bench
with no code error (-93 LSB to 35, r2 82.15 mV against 77.97 mV on the gear rule
at reltol 1e-4, `signoff sim signoff/aticyc.toml conv_slow --corner ff_hot
--samples 0`, branch latch, OTA, CMFB and array extracted, 361 s of CPU).
The VI flip of no. 0 is not seen in the scratch deck or in that run, but
each change of the cell also changes the step sequence, so these runs show
no more than that the flip was not met again.

That cell and the larger OTA then failed the CI run of commit 1204e4c. In
mismatch sample 2 at tt, conv_fast converted -69 LSB to 139 in place of 59,
with the held input at +67.7 mV in place of about -431 mV, so the input was
not sampled in that conversion (locked row conv_typ, at most 1 LSB). That
run was not traced. The nominal-corner runs above had not met it, because
they have no mismatch. The cell therefore keeps the former latch without
pull-ups, and the OTA its signed-off sizes.
