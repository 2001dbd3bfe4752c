=========================================
Pair switches and step latches
=========================================

1 Design
========

Each capacitor pair has one pairsw cell. Its switches are split into six
groups, and each group has a latch of its own that the sequencer steers with
a role input (W). The latch is set by one phasegen step when W is high and
reset by another step when W is low, so a role presented at the falling edge
of CLK takes effect exactly at its step of the next boundary. The groups are
listed in the following table.

.. list-table::
   :header-rows: 1

   * - Group
     - Switches
     - Set (W high)
     - Reset (W low)
   * - TC
     - top plates to VCM
     - S5
     - S1
   * - TI
     - top plates to the OTA inputs
     - S5
     - S3
   * - FO
     - Cf bottom plates to the OTA outputs
     - S4
     - S4
   * - SO
     - Cs bottom plates to the OTA outputs
     - S5
     - S4
   * - VI
     - both bottom plates to VINP and VINN
     - S5
     - S3
   * - AMP
     - Cs bottom plates to the DAC level chosen by HI and LO
     - S7
     - S4

Each latch is one swlatch cell, the step latch that otareset and digitlatch
use as well (see the step latch notes). The latch nodes keep their names in
pairsw (tc_q, tc_qb and so on), so the testbenches probe them as before. The
latch is two AND-OR-invert gates. The set term (W and its set step)
pulls qb low and the reset term (W low and its reset step) pulls q low. The
set term is gated by W and the reset term by its complement, so a set and a
reset never act together, even where two steps overlap. While a step is high
the forced node has no path to the opposite rail, and the other node follows
through the feedback pMOS. Both nodes therefore reach the rails before the
step ends, and no regeneration is left for the time after it. The two
pull-down keepers have a 1 um channel, which keeps the loop gain of the
cross-coupled pair low over a simulator step of about 1 ns.

The node between the two devices of an idle stack (the set stack while W is
low, the reset stack while W is high) is held at ground by a small nMOS gated
by the W complement or by W. Left floating, it was pulled below ground by the
falling edge of its step, and the W device above it then drew charge from the
latch node.

The phase generator makes the steps from one delay chain of long-channel
inverters. A step starts at a falling tap, as before, and now ends at the
rising tap of a later step, so its width is three or more chain delays
instead of one. S3 to S7 start from slow taps and are squared by two inverters
each. S1 starts from the clock buffer, which is already sharp, and is left
unbuffered to keep the DAC switches opening well before the strobe. Two
inverters after the last tap end S7. The steps are listed in the following
table, with the times of the phasegen testbench at tt.

.. list-table::
   :header-rows: 1

   * - Step
     - Starts at
     - Ends at
     - Start (ns)
     - Width (ns)
   * - S1
     - clk_b
     - s3_end
     - 0.34
     - 3.9
   * - S3
     - s3_start
     - s4_end
     - 2.60
     - 3.7
   * - S4
     - s4_start
     - s5_end
     - 4.84
     - 3.8
   * - S5
     - s5_start
     - s6_delay2
     - 6.93
     - 8.0
   * - S6
     - s6_start
     - s7_end
     - 16.88
     - 7.0
   * - S7
     - s7_start
     - s7_tail2
     - 20.55
     - 6.1

2 Sizing
========

The devices that were changed or added are sized as in the following table.
The switches themselves are as before. The first four rows are the devices of
the swlatch cell.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Reason
   * - set and reset stacks
     - W 1.26, L 0.15
     - pull the forced node to the rail within 0.3 ns at ss_cold
   * - pull-down keepers
     - W 0.42, L 1
     - hold the state, too weak to flip the pair within one time step
   * - feedback pMOS
     - W 0.84, L 0.15
     - raises the follower node, so TC opens within 1 ns at ss_cold
   * - idle stack clamps
     - W 0.42, L 0.15
     - hold the middle node of the idle stack at ground
   * - step squaring inverters
     - W 0.42 and 0.84
     - light load on the NOR output
   * - step drivers
     - W 1 and 2
     - about 30 fF of latch inputs and wire on each step line
   * - S7 tail inverters
     - W 0.42 and 0.84, L 2
     - end S7 about 6 ns after it starts at tt

3 Verification
==============

The phasegen testbench drives phasegen from a 2 MHz clock through 50 ohm and
loads it as the core does: two pairsw cells, the otareset cell, the digit
latch on S7 and both comparators with the ladder on STB, with the core's wire
estimates. The comparators see an input held above +Vref/4, so the digit
latch drives HI and LO of both pairs with d = +1. One pair is taken through
track, sample, hold and amplify, and WR is high for cycle 3 only. The states
of the six latches of that pair, of HI, LO and the reset latch are read
40 ns after each of three rising edges and compared with the roles presented,
and latch_errors counts those that differ (row latch_state, 0). The least
step width has a row of its own (step_width, at least 2 ns), about four
times the time a latch takes to flip after its step crosses half the supply
(0.1 ns to 0.5 ns at ss_cold). The latch margin is the least difference between q and qb of the
six latches of that pair, from 40 ns after each rising edge to the next,
relative to the supply. It includes the dip of qb when W rises at the falling
edge and the clamp releases the middle node of the set stack. The pairsw
testbench measures the switch resistance of each group over 0.4 V to 1.2 V.
The results are given in the following table. The phasegen figures come from
`signoff sim signoff/aticyc.toml phasegen_steps --corner C --samples 0` with
the loads above (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - gap_min_ns
     - 0.87
     - 1.02
     - 0.81
     - at least 0.3
   * - t_s7_ns
     - 20.6
     - 28.5
     - 17.0
     - at most 40
   * - width_min_ns
     - 3.71
     - 5.14
     - 2.94
     - at least 2
   * - latch_errors
     - 0
     - 0
     - 0
     - 0
   * - t_tc_off_ns
     - 0.57
     - 0.83
     - 0.46
     -
   * - bbm_min_ns
     - 2.17
     - 3.05
     - 1.76
     -
   * - latch_sep_min_frac
     - 0.944
     - 0.960
     - 0.909
     - at least 0.8
   * - idd_ua, phasegen
     - 2.18
     - 1.72
     - 4.03
     -
   * - ron_loop_kohm
     - 0.53
     - 1.66
     - 0.29
     - at most 2
   * - ron_vin_kohm
     - 4.36
     - 14.4
     - 1.98
     - at most 20
   * - ron_dac_kohm
     - 1.94
     - 3.07
     - 0.82
     -

The whole converter was also run for three conversions with the sequencer
co-simulated, at tt, ss_cold and ff_hot with the transient truncation
tolerance of the conversion decks (trtol 7), and at tt with trtol 1. In every
run each latch of both pairs was in the state of its W after every step, with
q and qb at least 98 % of the supply apart. The two 20 um start-up pMOS of
the bias cell stop ngspice at ss_cold (Pclm is not positive in their model
bin), so the ss_cold run used 8 um for them. The residues at the ends of cycles
0 to 6 at tt are given in the following table, in volts.

.. list-table::
   :header-rows: 1

   * - Cycle
     - +0.8 V, trtol 7
     - +0.8 V, trtol 1
     - -0.75 V, trtol 7
     - -0.75 V, trtol 1
   * - 0 (hold)
     - +0.7995
     - +0.7995
     - -0.7631
     - -0.7577
   * - 1
     - +0.7993
     - +0.7993
     - -0.7266
     - -0.7159
   * - 2
     - +0.7836
     - +0.7830
     - -0.6389
     - -0.6168
   * - 3
     - +0.7527
     - +0.7511
     - -0.4635
     - -0.4190
   * - 4
     - +0.6909
     - +0.6874
     - -0.1134
     - -0.0241
   * - 5
     - +0.5675
     - +0.5602
     - -0.2137
     - -0.0340
   * - 6
     - +0.2713
     - +0.2694
     - +0.3738
     - -0.0661

The digits of both tolerances agree except d7 of the -0.75 V conversion. The
first transfers agree to 0.1 mV, and the two tolerances then part by about
1 mV per transfer, which doubles in each later cycle. The hold of the -0.75 V
conversion already differs by 5.4 mV. That difference arises when the VIN
switches of pair A open at S3. The top plates are floating by then, yet they
move by 77 mV (trtol 7) and 101 mV (trtol 1) differentially, so part of the
injected charge reaches the top-plate parasitics and changes the sampled
value by 6 mV to 8 mV. The tolerance changes how much of that kick is
resolved.

4 Design failures
=================

At trtol 7, pair B's SO latch at the 3 to 4 boundary was reset by S6 only in
part. S6 was a triangle about 3 ns wide, because it started from the slow
output of a 2.5 um inverter and ended one chain delay later. The simulator
took steps of about 1 ns across it, q and qb were left near mid-supply, and
the latch set again. The Cs bottom plates were then on the OTA output and on
the DAC level at once. The steps now end at a later tap and are squared, so
each is at least 2.9 ns wide at ff_hot.

With wide steps alone, the AMP latch of a pair whose W was low was set at S7
in four cycles of the trtol 7 run at tt. The other pair's AMP latch flipped at
the same instant, and the simulator crossed the S7 edge in one 0.6 ns step.
With 1 um keepers no such flip was seen at tt.

Weakening the feedback pMOS as well (W 0.42, L 0.3) slowed the follower node.
TC then opened 1.28 ns after the clock at ss_cold, later than the 1 ns of
step 1, so the feedback pMOS was set back to W 0.84 with minimum length.

At ss_cold the VI latch of pair B, reset at S3 with W low, was set again when
S5 ended. The middle node of its set stack was floating and went to -0.5 V in
one 2 ns step across the falling edge of S5, so the W device above it, with
its gate at 0 V, pulled qb down. The clamps on the middle nodes of the idle
stacks removed the failure at every corner.

With the larger OTA input pair of the residue amplifier notes (section 11),
the VI latches of both pairs flipped with W low at the end of S5, in one
1.28 ns step of conv_slow at ff_hot, while the clamp held the set-stack node
within 7 mV of ground. Weak pull-ups on the pMOS stack nodes of the step
latch removed that flip but failed a mismatch sample in CI, and were not
kept (step latch notes, section 5, with five other attempts).

Slower gate drivers for the VIN switches (about 1 ns edges) were tried
against the charge kick at S3. The sampled value still moved by 8.1 mV, so
the drivers were not kept.

The TI switches of the pair that leaves the loop opened in about 0.2 ns,
and the channel charge then split by the impedance of each side. The pair
side sees its bottom-plate switches, whose resistance depends on the output
level, so about 2 mV differential was left on the floating OTA inputs at the
top of the range and was amplified by Cpi/Cf when the other pair joined. The
TI gate drivers now pull off weakly (nMOS pull-down W 0.42 L 4, pMOS pull-up
W 0.42 L 1), TI opens over about 1.5 ns, and the joining pair's TI waits for
S5. FO resets at S4, after TI, because FO opening together with TI put about
19 mV on the inputs in cycle 6 (the whole-converter notes, section 7, give
the runs).

5 Size and simulation time
==========================

Each pairsw has 176 MOS devices (164 before the clamps), so the two pairs are
352 of the 586 in the converter. Phasegen grew from 74 to 98 devices. The
three-conversion run at tt and trtol 7 took 100 s of CPU against 87 s for the
former latches and steps on the same machine, and the run at trtol 1 took
218 s.

The latches hold 96 of the 176 devices of each pairsw. Two simpler forms of
the shared latch were tried against conv_fast and both were dropped, one for
an error of 10 LSB at tt and one, the ratioed form with 12 devices per group,
for an error of 19 LSB at ff_hot. The step latch notes give the runs and the
CPU time of each. The DAC decode (32 devices per pair) decodes HI and LO twice
with the same logic, and one shared decode gated by each pair's AMP would save
about 16 devices per pair, but it needs a change of the core netlist.
