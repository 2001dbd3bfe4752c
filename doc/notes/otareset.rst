.. ----------------------------------------------------------------------------
.. otareset.rst : design notes of the OTA reset switches
.. ----------------------------------------------------------------------------

=========================================
OTA reset switches
=========================================

1 Design
========

The otareset cell closes the OTA in unity feedback during cycle 7. Two
low-Vt CMOS switches connect OUTP to INN and OUTN to INP, each an
nfet_01v8_lvt (W 8, L 0.15) in parallel with a pfet_01v8_lvt (W 16, L 0.35).
Their gates are driven by an inverter on each node of one swlatch cell, the
step latch that pairsw and digitlatch use as well. The latch is set at S4
while WR is high and reset at S3 while WR is low, and it holds its state while
WR changes between steps. Its nodes keep the names rs_q and rs_qb. The ports
are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDDA, VSSA
     - supply
     - analog supply and ground
   * - WR
     - input
     - role of the next boundary (high closes the switches)
   * - S3
     - input
     - reset step
   * - S4
     - input
     - set step
   * - OUTP, INN
     - inout
     - first switch
   * - OUTN, INP
     - inout
     - second switch

2 Verification
==============

The reset_ron testbench drives the cell alone. WR, S3 and S4 come from
sources with 1 ns edges and 4 ns steps through 50 ohm. S3 first resets the
latch to a known state, WR then rises, S4 sets the latch and WR falls again
before any measurement. Both switches then see one common level on INN and
INP, with OUTP and OUTN 10 mV above it through ammeters. While the switches
are on, S3 is pulsed once more with WR still high, and after they are off S4
is pulsed with WR low, so a latch that follows a step on its idle stack would
open the switches inside the on-resistance window or close them before the
off-conductance levels. The level falls from
1.25 V to 0.35 V over 1.6 us, and the largest resistance of either switch
between 0.4 V and 1.2 V is reported. S3 then resets the latch with WR low.
The off conductance is taken at 1.2 V, 0.8 V and 0.4 V as the change of
current between 0 V and 10 mV across the switch, and the run stops with an
error above 1 uS. The measures of the gate edges stop the run as well if the
latch does not flip.

The results are given in the following table, from
`signoff sim signoff/aticyc.toml reset_ron --corner C --samples 0` with the
idle steps in place (schematic). The delays run from the middle of the step
edge to the nMOS gate crossing half the supply.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - ron_reset_kohm
     - 0.527
     - 1.65
     - 0.288
     - at most 2
   * - goff_reset_nsiemens
     - 0.0021
     - 0.0021
     - 0.0024
     - at most 1000
   * - close_delay_ns
     - 0.24
     - 0.30
     - 0.16
     -
   * - open_delay_ns
     - 0.33
     - 0.54
     - 0.24
     -

At ss_cold the largest resistance is found near 0.86 V, where neither device
is far above its threshold. One run of the testbench takes about 4 s of CPU.

3 Design failures
=================

The first off-state reading gave 0.34 uS at 0.4 V. The current was read at a
single time point 300 ns after a level change, and trapezoidal integration
had left the capacitive current of that change alternating by several nA from
one time step to the next. Each current is now averaged over 100 ns, and the
current at 0 V across the switch is subtracted, which brings the reading to
about 2 pS at every corner.
