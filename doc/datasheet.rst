.. ----------------------------------------------------------------------------
.. datasheet.rst : datasheet of the aticyc converter
.. ----------------------------------------------------------------------------

==============================================
aticyc, 8-bit two-speed cyclic ADC (datasheet)
==============================================

1 Description
=============

aticyc is an 8-bit cyclic ADC for housekeeping telemetry on SKY130 1.8 V
devices. It converts a differential input of plus or minus 0.8 V at 250 kS/s
in fast mode and at 25 kS/s in slow mode, where the analog supply current
falls by about eight times. One 1.5-bit stage is reused for every digit. The
stage holds two capacitor pairs in ping-pong around one fully differential
folded-cascode OTA, so one pair samples the OTA output while the other is
amplified. The OTA stays in feedback except at each cycle boundary, where its
inputs float from step 3 to step 5 (section 6). Two StrongARM
comparators at plus and minus Vref/4 give each digit, and the sequencer forms
the code with redundant-digit correction. No trim exists, and the comparator
offsets are absorbed by the redundancy.

The figures in this datasheet come from three kinds of netlist, and each is
named where it is given. "Extracted" means the drawn OTA (fingers folded),
CMFB and capacitor array from their layouts, with every other block from its
schematic. "Schematic" means the xschem netlists with junction areas and
estimated wire loads. "Model" means the real-number model of the converter
with its parameters taken from block simulations at the same corner. Every
figure in sections 5, 8 and 9 comes from the CI run of commit 752e062
(``.ci/run`` on a fresh clone with an empty HOME, which ran ``signoff run``
on every configuration). The converter configuration ended in SIGNOFF OPEN
with the own row ota_offset as its only failure, and the three block
configurations in SIGNOFF PASS.

2 Block diagram
===============

The signal path is shown below.

::

    VINP/VINN --(source)------+
                              |
                 +------------v--------------+      +-----------+
    VREFP ------>|  pair A switches (pairsw) |<---->|           |
    VREFN ------>|  caparray: CsA CfA CsB CfB|      |  ota      |--+--> OUTP/OUTN
    VCM  ------->|  pair B switches (pairsw) |<---->| + cmfb    |  |
                 +------------^--------------+      +-----^-----+  |
                              | roles, DAC select         | IBIAS  |
      CLK --> phasegen -------+                  bias <---+ SLOW_Q |
                              |                                    |
    refladder (VTHP, VTHN) --> comparator x2 (+Vref/4, -Vref/4) <--+
                                      | CMP_HI, CMP_LO
                                      v
    CLK, RST_N, SLOW --> aticyc_seq --> DOUT[7:0], DVALID

The blocks are listed in the following table.

==========  ==================================================================
Block       Content
==========  ==================================================================
ota         folded cascode, NMOS input pair, own cascode bias from IBIAS
cmfb        switched-capacitor common-mode feedback on the OTA sinks
caparray    CsA, CfA, CsB and CfB per side, four 50 fF MIM units each
pairsw      low-threshold CMOS switches and latches of one capacitor pair
otareset    unity-feedback reset switches of cycle 7
digitlatch  digit held for the DAC and the sequencer alike
comparator  StrongARM with a signal and a reference pair, SR latch
refladder   poly ladder giving VTHP = 0.9 V and VTHN = 0.7 V
phasegen    boundary steps, strobe and DAC enable from CLK
bias        beta multiplier with start-up, 10 uA fast and 1 uA slow
aticyc_seq  sequencer and code correction (SystemVerilog)
==========  ==================================================================

3 Pins
======

The pins of the converter are listed in the following table.

============  =========  =====================================================
Pin           Direction  Description
============  =========  =====================================================
VINP, VINN    input      differential input, 0.8 V full scale each way
VREFP         input      upper reference, 1.2 V
VREFN         input      lower reference, 0.4 V
VCM           input      common mode, 0.8 V
CLK           input      2 MHz in fast mode, 200 kHz in slow mode
RST_N         input      asynchronous reset, active low
SLOW          input      high selects the slow mode
DOUT[7:0]     output     conversion result, offset binary, 1 to 255
DVALID        output     one-cycle pulse when DOUT is new
VDDA, VSSA    supply     analog supply and ground
VDDD, VSSD    supply     sequencer supply and ground
============  =========  =====================================================

4 Operating conditions
======================

The converter is specified over the conditions in the following table. The
three sign-off corners sit at its ends: tt (1.80 V, 27 C), ss_cold (ss
devices, 1.62 V, -40 C, high resistors and capacitors) and ff_hot (ff
devices, 1.98 V, 85 C, low resistors and capacitors).

=========================  ===============  ==================================
Condition                  Value            Note
=========================  ===============  ==================================
VDDA                       1.62 to 1.98 V   1.80 V typical
Temperature                -40 to 85 C
VREFP, VREFN               1.2 V, 0.4 V     100 ohm source in the testbenches
VCM                        0.8 V            100 ohm source in the testbenches
Full scale                 +-0.8 V          differential, 1 LSB = 6.25 mV
Input common mode          0.8 V +- 50 mV   see below
Input source resistance    10 kohm          per side, as in the testbenches
CLK, fast mode             2 MHz            250 kS/s, 8 cycles a conversion
CLK, slow mode             200 kHz          25 kS/s, 8 cycles a conversion
CLK edges                  1 ns             50 ohm source in the testbenches
Ladder current from VREFP  2 uA at most     design budget
=========================  ===============  ==================================

The input common mode range of plus or minus 50 mV was run at ss_cold, where
conv_fast gave the ideal code on all 16 levels at 0.75 V and at 0.85 V
(``signoff sim signoff/aticyc.toml conv_fast --corner ss_cold --samples 0
--at vcm=0.75``, and the same with 0.85, on commit 3565ca7, drawn blocks
extracted). Those runs were made before the threshold ladder was tapped from
VCM. The taps now follow VCM, and the thresholds in the core, searched by
cmp_threshold after digit 0, +1 and -1, are off by -8.9 mV at 0.75 V and
14.8 mV at 0.85 V at ss_cold (``signoff sim crossings/crossings.toml
cmp_threshold --corner ss_cold_vcm_low``, and ss_cold_vcm_high, drawn blocks
extracted, before the OTA input pair was enlarged). The comparator testbench
at 1 mV overdrive fails at both levels, and that case stands on the pending
list.

5 Results
=========

The rows of every configuration at every corner are generated from the run
folders by ``python3 doc/datasheet_tables.py`` and included below. The first
lines of the included file name the command and the runs that made it, and
each table gives the limit, the source (extracted layout, schematic or
model) and the verdict of each row. A row that was not run at a corner where
it applies reads "not run", and ".." marks a corner where the row does not
apply. The model rows take their block figures from the same corner of the
same run.

.. include:: datasheet_figures.rst

The code error of conv_fast over its 16 DC levels is plotted below for tt,
ss_cold and ff_hot. The whole converter is simulated on transistors with the
drawn blocks extracted and the sequencer co-simulated. The plot is made by
``make datasheet`` from the same CI run, whose folder is printed under it.

.. figure:: plots/conv_fast_error.png

   Code error of conv_fast against the input level, fast mode.

The output spectrum of the model for a sine at -1 dBFS (4096 conversions,
409 periods) is plotted below for both modes. These are model figures, and
the noise floor comes from the estimate of kT/C and OTA noise that the model
is given, because ngspice devices are silent in transient.

.. figure:: plots/model_spectrum.png

   Model output spectrum, fast and slow mode.

The DNL and INL of the model are measured by the code-density method on a
slow ramp from 1 LSB below code 1 to 1 LSB above code 255, with 32 hits per
code, in each mismatch sample at ss_cold. The model takes the blocks of each
sample and its noise, so the DNL shows the spread of the counts at each
transition as well as the mismatch. Codes 1 and 255 take the over-range and
are left out. INL is measured from the line through the ends of codes 2 and
254, so it holds no gain or offset error. The plot below is made by
``make datasheet`` from the model runs of the same CI run, and the rows
dnl_fast, inl_fast and missing_codes_fast and their slow-mode stretch rows
are listed in the results tables.

.. figure:: plots/model_linearity.png

   Model DNL and INL in five mismatch samples at ss_cold, fast and slow mode.

6 Conversion timing
===================

A conversion takes eight cycles of CLK. The roles of the two capacitor pairs
in each cycle are listed in the following table.

=====  ==================  ==================  ================  ============
Cycle  Pair A              Pair B              OTA output        Digit at end
=====  ==================  ==================  ================  ============
0      hold (flip-around)  idle at VCM         VIN               d1
1      amplify             sample              r1                d2
2      sample              amplify             r2                d3
3      amplify             sample              r3                d4
4      sample              amplify             r4                d5
5      amplify             sample              r5                d6
6      track VIN           amplify             r6                d7
7      track VIN           sample (load only)  reset to about 0  none
=====  ==================  ==================  ================  ============

The input is sampled on pair A at the rising edge that ends cycle 7. The
code is formed at the falling edge in cycle 7 of the following conversion
and appears on DOUT at the next rising edge, together with a DVALID pulse of
one clock cycle, so the latency is eight cycles (4 us fast, 40 us slow). The
code is 128 + P - M from the positive and negative digit registers, so it
runs from 1 to 255 and 0 is never produced. A digit with both comparator
outputs high is taken as 0.

Every cycle boundary follows the steps in the following table, which the
phase generator derives from the rising edge of CLK.

====  ==============================================================  ==========
Step  Event                                                           Plan (ns)
====  ==============================================================  ==========
1     sampling pair opens its top plates, DAC switches of the         0 to 1
      amplifying pair open
2     comparators strobe on the output held in feedback               1 to 2
3     amplifying pair leaves the OTA, VIN switches of pair A open     2 to 4
4     sampling pair enters hold                                       4 to 6
5     released pair starts to sample, track or idle at VCM            6 to 8
6     comparator latch valid at 1 mV overdrive                        15 at most
7     Cs bottom plates of the holding pair move to the DAC level      20
8     sequencer registers the digit and presents the next roles       falling
                                                                      edge
9     residue settled within 0.5 mV (fast mode)                       300
====  ==============================================================  ==========

Between step 3 and step 5 no pair is connected to the OTA inputs, which hold
only their own charge, about 2.6 times Cf. The TI switches of the leaving pair
open over about 1.5 ns from step 3, and those of the joining pair close at
step 5. The length of this float, the time from step 3 to step 5 in the
phasegen_steps testbench (schematic, loaded as in the core), is given in the
following table.

=========  ===========  ===========  ==========
Corner     Step 3 (ns)  Step 5 (ns)  Float (ns)
=========  ===========  ===========  ==========
tt         2.60         7.05         4.4
ss_cold    3.42         9.66         6.2
ff_hot     2.17         5.75         3.6
=========  ===========  ===========  ==========

The least gap between successive steps (step_order, at least 0.3 ns), the
time of step 7 (step_end, at most 40 ns) and the comparator delay
(comparator_delay, at most 15 ns) are rows of the converter configuration,
and their figures are in section 5.

7 Mode change
=============

SLOW is read through two flip-flops on the falling edge of CLK and is taken
into the registered mode (SLOW_Q) only at a conversion boundary, the falling
edge in cycle 7, as it stood at the falling edge in cycle 5. SLOW and CLK
must change together, before the falling edge in cycle 5 of a conversion.
The conversion that ends at the boundary where the mode changes is then
never flagged valid, because its last cycles ran at the new clock with the
old bias. A later change is taken one conversion later, and the conversion
in which it came is then flagged valid although its last cycles (the amplify
of cycle 6, which gives the last digit) ran at the new clock with the old
bias. From slow to fast that code is not guaranteed, because an amplify at
the fast clock on the slow bias does not settle (Real-number model and logic
testbench, sections 1 and 7). After the boundary where the mode changes,
DVALID stays low for the next two conversions as well (8 us fast, 80 us
slow), while the bias and the CMFB settle.

After reset DVALID stays low for the first two whole conversions. Reset
clears SLOW_Q, so with SLOW high the first boundary is a mode change, the
first whole conversion runs on the fast bias, and DVALID stays low for the
first three (120 us at the 200 kHz clock).

The blanking is covered as listed in the following table.

=================  ==============================================  ===========
Row                Check                                           Limit
=================  ==============================================  ===========
logic_failures     self-checking RTL bench, failed checks          0
bias_toggle_fast   bias settled after SLOW falls (schematic)       8 us
bias_toggle_slow   bias settled after SLOW rises (schematic)       80 us
cm_settle_fast     output common mode within 10 mV, fast mode      8 us
cm_settle_slow     output common mode within 10 mV, slow mode      80 us
=================  ==============================================  ===========

A planted fault that blanks one conversion in place of two is caught by
logic_failures.

8 Supply current
================

The analog supply current (VDDA) is measured in the conversion testbenches
over the converted levels, on transistors with the drawn blocks extracted.
The specification gives it at typical, and the figures are listed in the
following table.

=========  ========  ===================  ====================================
Mode       Limit     tt                   Run
=========  ========  ===================  ====================================
fast       170 uA    83.0 uA              CI run of 752e062, conv_fast
slow       20 uA     10.1 uA              CI run of 752e062, conv_slow
=========  ========  ===================  ====================================

The ladder current of at most 2 uA is drawn from VREFP and is not
part of them.

The power of each mode at tt and the figures of merit are given in the last
table of the converter's results in section 5, generated from the same CI run
as the other tables. Analog power is VDDA times the supply current above.
Reference power is the mean power drawn from VREFP, VREFN and VCM over the
converted levels, their 100 ohm source resistors included. The Walden figure
is P / (2^ENOB fs) and the Schreier figure is SNDR + 10 log10(fs / 2P), with
the model's SNDR at tt, because the transistor transient has no noise. The
sequencer's power is not included.

9 Residue amplifier
===================

The OTA is a fully differential folded cascode with an NMOS input pair,
biased from IBIAS (10 uA fast, 1 uA slow), so every current and pole scales
with the mode. Each output swings from 0.40 V to 1.20 V, which carries the
residue of plus or minus Vref. The figures are measured by ota_loop in the
real feedback network of the stage (capacitor array, both pair switches and
the reset switches as loads), with both comparators and the ladder on the
outputs and IBIAS from the bias cell, in both CMFB phases, on the extracted
OTA, CMFB and array. The
worst figure over the three corners and the figure at tt are listed in the
following table.

=====================  =================  =========  =======  =========  =========
Figure                 Limit              Worst      Corner   tt         Source
=====================  =================  =========  =======  =========  =========
DC gain, fast          at least 66 dB     80.0 dB    ss_cold  81.6 dB    extracted
DC gain, slow          at least 66 dB     75.1 dB    ss_cold  75.7 dB    extracted
Phase margin, fast     at least 60 deg    67.5 deg   ss_cold  71.3 deg   extracted
Phase margin, slow     at least 60 deg    68.3 deg   ss_cold  72.2 deg   extracted
CM phase margin, fast  at least 60 deg    73.2 deg   ss_cold  86.5 deg   extracted
CM phase margin, slow  at least 60 deg    78.1 deg   ss_cold  83.6 deg   extracted
Loop gain, fast        at least 58 dB     64.9 dB    ss_cold  65.7 dB    extracted
Loop gain, slow        at least 58 dB     60.3 dB    ff_hot   60.8 dB    extracted
f_cl, fast             at least 5.3 MHz   6.05 MHz   tt       6.05 MHz   extracted
f_cl, slow             at least 0.53 MHz  0.781 MHz  tt       0.781 MHz  extracted
Gain at +-0.7 V        at least 59 dB     68.8 dB    ff_hot   77.1 dB    extracted
Offset, 3 sigma        within +-1.8 mV    2.14 mV    tt       ..         extracted
=====================  =================  =========  =======  =========  =========

The worst figures and the tt figures come from the CI run of commit 752e062,
where ota_loop took under a minute on one thread at each corner. The offset
is 3 sigma about the mean of ten mismatch samples at tt (ota_offset), and it
misses its own row of 1.8 mV, which signoff/pending lists. The phase margin is the worst of the
hold of cycle 0, the amplifies of cycles 1 and 6 and the reset of cycle 7.
The gain at plus or minus 0.7 V is read with the output held at that
differential level in the amplify of cycle 6.

The differential loop gain in the amplify of cycle 1 at tt, fast mode, is
plotted below from the same run. Below about 10 kHz the plotted gain falls
because the open low-threshold switches leak into the summing nodes, so the
loop gain row takes the feedback factor at 100 kHz and applies it to the DC
gain of the OTA.

.. figure:: plots/ota_loop_gain.png

   Loop gain and phase of the differential loop, amplify of cycle 1.

10 Layout
=========

The OTA, the CMFB and the capacitor array are drawn in Magic Tcl, and the
other blocks stay schematic. The drawn blocks are listed in the following
table. DRC, LVS and the areas come from their own configurations in the CI
run of commit 752e062. The wiring capacitance comes from the extraction of
commit 99eddd4, before the OTA cascodes and the CMFB sense capacitors were
changed, and was not read again.

========  ==============  =========  ==========  =======================  ==========
Block     Size (um)       Area       DRC         LVS                      Wiring
========  ==============  =========  ==========  =======================  ==========
ota       271.0 x 83.5    22651 um2  no marker   31 devices, 9 ports      2296 fF
cmfb      60.7 x 19.5     1183 um2   no marker   20 devices, 11 ports     123 fF
caparray  94.5 x 88.9     8396 um2   no marker   32 devices, 13 ports     439 fF
========  ==============  =========  ==========  =======================  ==========

DRC is clean in the KLayout deck of the PDK and in the full rules of Magic.
Density and antenna rules are not run. The extraction is of capacitance
only, and wire resistance is not extracted. The capacitor array is a common
centroid of 32 active MIM units in 8 columns by 4 rows with a ring of 28
dummies, and every summing node owns two columns placed symmetrically about
the centre. The sequencer goes through the OpenROAD flow on its own, and its
slack and violation rows are in section 5.

The layout plots below are drawn from the GDS of ``make layouts`` by
``make plots``.

.. figure:: plots/ota_layout.png

   OTA layout.

.. figure:: plots/cmfb_layout.png

   CMFB layout.

.. figure:: plots/caparray_layout.png

   Capacitor array layout.

11 Behavioural model
====================

A real-number model of the analog core runs the unchanged sequencer in
Icarus and gives the SNDR, spectrum, DNL and INL figures of section 5. It
converts the 8228 levels of the ramp in about 1.1 s of CPU (one fast-mode
run at ss_cold). Its stage equation and
parameters are described in the model notes. Every parameter but the seed of
its noise draws is measured by the model bench on the blocks at the corner
and mismatch sample of the run, with the drawn blocks extracted, and the
values of the CI run are listed in the last table of the converter's results
in section 5. The decks that give them are listed in the following table.

==================================  ==========================================
Parameter                           Testbench inside the model bench
==================================  ==========================================
OTA gain, feedback factors,         stage deck: OTA, CMFB, array, pair and
closed-loop bandwidth, offset       reset switches, comparators, ladder and
                                    bias cell, both CMFB phases
Cs/Cf of each pair                  capacitance deck of the extracted array
upper and lower threshold           core deck: search in the core after
                                    digit 0
DAC step and comparator delay       core deck: S7 and the comparator outputs
                                    after the rising edge
floating-input loss per transfer    core deck: charge on the OTA inputs
                                    between step 3 and step 5
noise of a sampled value            stage deck (.noise) and kT/C of the array
output swing                        stage deck: DC sweep in fast mode
==================================  ==========================================

The model leaves out the following, so its figures do not carry them.

* The residues of the transistors differ from the model's by up to 5.6 mV
  at tt in cycle 3 (residue_agree), which points to an error of about
  1.2 mV per transfer that no parameter holds yet.
* The thresholds are those found after digit 0. After a digit of +1 or -1
  the thresholds in the core move by up to 33 mV at ss_cold (cmp_threshold).
* Settling is a single pole at the closed-loop bandwidth, with no slewing
  and no common-mode loop, so the output common mode does not reach the
  thresholds.
* Noise is an estimate from the OTA's noise in a small-signal analysis and
  kT/C, because ngspice has no periodic noise analysis.
* The swing of slow mode is taken equal to that of fast mode.
* The supplies, the references and their source impedance are ideal, and
  the bias cell is always settled except through the mode of the bias.

12 Open items
=============

The open items are kept in the pending list (signoff/pending), which CI
prints after every run. The items that bear on this datasheet are listed in
the following table.

=========================  ===================================================
Item                       State
=========================  ===================================================
crossing_comparator_cm     the comparator testbench at 1 mV overdrive fails
                           at an input common mode of 0.75 V and 0.85 V,
                           because the threshold taps then sit 12.5 mV from
                           VCM, while the thresholds in the core stay within
                           15 mV of plus or minus Vref/4 there
conv_converged             conv_fast, conv_slow, settle and agree run on the
                           trapezoidal rule, which is not converged on
                           levels off the code centres at every corner
conv_cpu_time              one conv_fast run takes about 6 min of CPU
                           against a budget of 5
threshold_digit_coverage   at ss_cold the thresholds after a large amplify
                           step sit about 33 mV inside plus or minus Vref/4,
                           and mismatch is run at tt only
residue_agree              the held residues of the transistors differ
                           from the model's by more than 3 mV at every
                           corner
bias_start_load            the start-up testbench loads the bias cell with a
                           simplified OTA load
=========================  ===================================================
