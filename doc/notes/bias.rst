.. ----------------------------------------------------------------------------
.. bias.rst : design notes of the bias generator
.. ----------------------------------------------------------------------------

==================
Bias generator
==================

1 Design
========

The cell bias is a beta multiplier whose current biases a threshold-referenced
stage, and the output mirror of that stage feeds the OTA. The beta multiplier
(MN1, MN2 with K = 8, PMOS mirror MP3 and MP4, R1 of about 360 kohm in
res_high_po_0p35) runs at about 0.22 uA in weak inversion. MP8 copies half of
that current into MN5, whose gate-source voltage is forced across R2 (about
1 Mohm) by the low-Vt follower MN6. The current VGS5 / R2 of about 0.7 uA
flows in the diode MPS, which is one output unit. MN7, a copy of the core
diode MN1 at 1.25 times its width, draws a further 0.28 uA of the core's PTAT
current from MPS, so the unit is 1 uA at tt.

The output is one unit of MPS in both modes plus nine units that are switched
in fast mode, so IOTA is 10 uA with SLOW low and 1 uA with SLOW high. Each
output leg has a series PMOS (MC1 tied on, MC2 switched), so both legs see the
same drain voltage. SLOW is restored to the VDDA level by two inverters before
it drives MC2, because a 1.8 V level on the gate of a PMOS whose source sits at
1.98 V leaves it partly on.

The core does not set the output directly. Its PTAT current, paired with the
corners of the kit (high resistance at -40 C, low resistance at 85 C), spreads
from 0.68 to 1.39 times its typical value, which is outside the +-25 % window.
VGS / R2 tracks the same pairing the other way, since the threshold voltage is
highest where the resistance is highest. It stays within 3 % over the three
corners, and the output, with the mirror error added, within -4 % and +7 %.
The constant-gm core is kept as the biasing and start-up reference of the
VGS stage, and it supplies a PTAT share of the output (section 5).

The pins are listed in the following table.

============ ========= ==============================================
Pin          Direction Description
============ ========= ==============================================
VDDA, VSSA   supply    1.62 V to 1.98 V
SLOW         input     1.8 V logic, high selects 1 uA
IOTA         output    current into the IBIAS diode of the OTA
============ ========= ==============================================

2 Start-up
==========

The start-up is a latch of MSU1 to MSU4, MSQ, MSP and MSR. At power-up ST
rises with VDDA through the weak pull-up (two 0.42/20 devices in series) and
through CST, so MSU3 injects current from VGP into VG. Once the core carries
enough current for MSU2 to sink more than the pull-up, MSU2 pulls ST low, MSQ releases Q and MSP (in series
with MSR, which conducts only while ST is low) sets Q to VDDA. Q then turns the
pull-up off, so the start-up draws no static current and MSU3 is held off with
a negative gate-source voltage. CQ keeps Q low and CGP keeps the PMOS gates at
VDDA during a fast ramp, so the latch cannot be set before the core conducts.

3 Results
=========

The supply current of the cell, without IOTA, is about 1.5 uA in both modes.
The bias_start testbench gives the figures in the following table at tt,
ss_cold and ff_hot with an OTA whose VBP sink cascode MB4 has its gate on VDDA
(see section 4). With the OTA as drawn the testbench fails, because the load
never starts.

================== ======= ======= ======= =========
Figure             tt      ss_cold ff_hot  Limit
================== ======= ======= ======= =========
iota_fast_ua       9.996   9.625   10.625  7.5..12.5
iota_slow_ua       1.000   0.955   1.069   0.75..1.25
fast_us            0       0       0       8
slow_us            0       0.22    0       80
fast_toggle_us     0.67    0.72    0.62    8
slow_toggle_us     0.06    0.02    0.10    80
================== ======= ======= ======= =========

The current reaches its band before the end of both ramps at every corner, so
a time of zero is printed. The testbench also prints the last exit from the
band measured from the start of each ramp (fast_exit_10u_us and so on).

4 Design failures
=================

Pure beta multiplier out of tolerance
  The first core mirrored its PTAT current to the output and gave 9.0 uA at
  ss_cold and 11.9 uA at ff_hot with a PTAT share of only 23 %. The PTAT
  share was removed and the output is taken from VGS / R2 alone.

VGS stage without headroom at ss_cold
  With standard PMOS of 2 um width the diode VSG reached 1.2 V at ss_cold,
  so MN5 and MN6 left saturation and the branch collapsed. The current mirrors
  use pfet_01v8_lvt of 5 um fingers, and MN6 is nfet_01v8_lvt.

Start-up never released
  The first pull-up (0.42/8) supplied 1.3 uA, more than MSU2 could sink, and a
  standard PMOS for MSP stayed off against an LVT diode. The pull-up was made
  0.42/40 in two devices and MSP an LVT device like MP3.

Latch set during a 10 us ramp
  VGP lagged VDDA on the fast ramp, MSP set Q before the core conducted, and
  the core sat near its zero state for 200 us. CGP, CST and CQ were added, and
  MSR lets Q be set only once ST is low.

Ringing of the ammeter current
  With trapezoidal integration and a 1 us largest step the current in slow
  mode alternated by 7 % between steps for 800 us. The testbench uses gear
  integration.

OTA load without start-up
  From a supply ramp the OTA stays in a zero state with IBIAS at VDDA, so no
  current flows. VBNC is made by MB7 from VBP, VBP is pulled down only through
  MB4, and MB4 is cascoded by VBNC. With the gate of MB4 on VDDA the loop
  starts from IBIAS and the figures of section 3 are met. The OTA schematic
  now carries that change.

Pull-up length outside the ss model
  In the whole converter at ss_cold, ngspice stopped with "Fatal: Pclm is not
  positive" on the two pull-ups MSU1 and MSU4 (pfet, W 0.42 um, L 20 um). Each
  was replaced by two L 10 um devices in series (MSU1 with MSU5, MSU4 with
  MSU6), which keeps the total length of 40 um. bias_start then met every row
  at tt, ss_cold and ff_hot.

5 Temperature share of the output
=================================

5.1 Cause
---------

At the crossings of the ranges the output left its window. It was 13.08 uA
and 1.299 uA at ss_cold_rc_low (ss, -40 C, low resistors) and 7.80 uA at
ff_hot_rc_high. VGS5 / R2 holds the three corners because a high threshold
meets a high resistance. The resistor spread of res_high_po_0p35 is about
+-15 % and VGS5 moves by about +-6 % over temperature, so with the
resistors on the other side of the process the two errors add.

5.2 Design
----------

The PTAT current of the core falls at -40 C where VGS5 rises, and both
scale with the inverse of the resistance. MN7 adds a share of about 28 % of
PTAT current to the unit, which cancels most of the temperature term, and R2
is lengthened from 8 x 74 um to 8 x 112 um to keep 1 uA at tt. What remains
is the resistor spread and a supply term of about 5 % between 1.62 V and
1.98 V. The unit now rises with temperature, which also helps the bandwidth
of the OTA at 85 C. The same share had set the output out of tolerance
at the corners in the first core, but there the PTAT current was the only
term that followed the resistance without compensation.

The share was chosen from DC runs of the cell at every corner and crossing,
listed in the following table as the output against its value at tt.

=================  =======  =======  =======
MN7 W, R2 segment  8, 98    10, 106  10, 112
=================  =======  =======  =======
ss_cold            0.883    0.864    0.860
ff_hot             1.150    1.170    1.175
ss_hot             0.883    0.890    0.892
ff_cold            1.164    1.152    1.150
ff_hot_low         1.084    1.097    1.100
ss_cold_rc_low     1.197    1.170    1.164
ff_hot_rc_high     0.858    0.876    0.880
=================  =======  =======  =======

The last column was adopted, and the lower tt current (9.9 uA) centres the
spread in the window of 7.5 uA to 12.5 uA.


5.3 Results
-----------

The bias_start testbench, with the resized OTA as its load, gives the
figures in the following table at the corners and at the two crossings
with the resistors opposite the transistors.

================== ======= ======= ======= ============== ============== ==========
Figure             tt      ss_cold ff_hot  ss_cold_rc_low ff_hot_rc_high Limit
================== ======= ======= ======= ============== ============== ==========
iota_fast_ua       9.873   8.492   11.653  11.473         8.738          7.5..12.5
iota_slow_ua       0.987   0.842   1.172   1.139          0.879          0.75..1.25
fast_us            0       0.33    0       0.16           0              8
slow_us            0       0.75    0       0.12           0              80
fast_toggle_us     0.67    0.72    0.63    0.72           0.65           8
slow_toggle_us     0.07    0.02    0.10    0.03           0.10           80
================== ======= ======= ======= ============== ============== ==========

Before the change the two crossings gave 13.08 uA and 1.299 uA, and
7.80 uA and 0.785 uA. At ss_hot, ff_cold and ff_hot_low the output is
8.82 uA, 11.33 uA and 10.93 uA in fast mode and 0.877 uA, 1.141 uA and
1.099 uA in slow mode. The largest output is now 7 % below the upper bound
and the smallest 12 % above the lower bound. The cell draws about 0.3 uA
more from VDDA, the current of MN7.

5.4 Design failures
-------------------

Output at the crossings outside +-25 %
  At ss_cold_rc_low and ff_hot_rc_high the spread of R2 and the temperature
  term of VGS5 added. MN7 gives the unit a PTAT share of about 28 % and R2
  was lengthened to 8 x 112 um.

Output 12.04 uA at ff_hot with R2 of 8 x 106 um
  The share that balanced ff_hot against ss_cold_rc_low left tt at 10.24 uA
  and only 4 % below the upper bound. R2 was lengthened to 8 x 112 um, which
  centres the spread.

6 Start-up from a supply step
============================

A ramp of 10 us lets the start-up latch act while the supply is still low, so
the current is often in its band before the ramp ends and a time measured from
the end of the ramp reads zero or less. The bias_start testbench therefore
also steps the supply from 0 V to the corner's VDD in 100 ns, in both modes
(copies e and f), and times the last exit from the 5 % band from the instant
at which the step crosses 1.62 V. The start-up rows (startup_fast,
startup_slow, bias_ramp_fast and bias_ramp_slow) take the largest of the
step and the two ramps, where each ramp is timed from its end as before. A
slow ramp is not timed from its 1.62 V crossing, because at ff_hot the output
still follows the supply by more than 5 % between 1.62 V and 1.98 V, so the
time would show the supply term of section 5.2 and not the start-up.

The figures in the following table come from
`signoff sim signoff/aticyc.toml bias_start --corner C --samples 0` on the
schematic of the cell, with the OTA as load, at each corner. Negative ramp
times mean that the current was in its band before the ramp ended.

================== ======= ======= ======= =========
Figure (us)        tt      ss_cold ff_hot  Limit
================== ======= ======= ======= =========
fast_step_us       1.12    1.98    0.86
slow_step_us       2.71    3.46    2.22
fast_ramp_10u_us   -0.78   0.33    -1.34
slow_ramp_10u_us   -0.81   0.74    -1.35
fast_us            1.12    1.98    0.86    8
slow_us            2.71    3.46    2.22    80
================== ======= ======= ======= =========

The testbench runs with a 1 us largest step. The same deck at ss_cold with a
50 ns largest step gave 1.86 us and 3.38 us for the steps and 0.21 us and
0.67 us for the 10 us ramps, so the 1 us step reads about 0.1 us long.

The step is the harder case for the latch, because VGP and ST rise with the
supply through CGP and CST within 100 ns. The latch still sets, and the
current settles within about half a fast conversion.

7 Bias of the block benches
===========================

The block benches of the OTA (ota_loop, ota_alone, ota_offset, cm_loop,
cm_settle and the stage deck of the model) now take IBIAS from this cell,
with SLOWQ driven through 1 kohm, in place of an ideal or behavioural
source. Each bench reads the cell's output through a 0 V source and prints
no figure when it is more than 50 % away from 10 uA or 1 uA, because an
operating point can land on the zero-current state of the core. In the
operating points of ota_alone (`signoff run signoff/ota.toml`, schematic of
the cell, drawn OTA as its load) the output is as listed in the following
table. It equals the settled output of bias_start within 0.01 uA.

=========  =========  =========
Corner     Fast (uA)  Slow (uA)
=========  =========  =========
tt         9.873      0.987
ss_cold    8.492      0.842
ff_hot     11.653     1.172
=========  =========  =========

In cm_settle the cell starts from the 1 us supply ramp with the OTA, the
CMFB, the phase generator and the comparators, and its output is 8.23 uA
2 us after the ramp and 8.49 uA after 3 us at ss_cold_vcm_high. The cell
was not changed, so bias_start was not run again.

8 Start-up testbench with the core's load
=========================================

A version of bias_start with the CMFB, the phase generator, both
comparators and the ladder on the OTA was tried and not kept. With the clock
held, the CMFB stays in one phase and the output common mode settles at
1.52 V to 1.84 V in place of 0.80 V, so the load is not that of the core.
After a mode toggle the bias current then alternated between two values at
successive time points at ss_cold and ff_hot (1.186 and 0.499 uA around
0.842 uA), with any largest step from 5 ns to 1 us, so the toggle times had
no figure. With the clock running one copy takes about 0.6 s of CPU for each
2 MHz cycle. The kept testbench and its figures are those of sections 6
and 7, and the case is listed in signoff/pending as bias_start_load.
