.. ----------------------------------------------------------------------------
.. model.rst : real-number model and logic testbench
.. ----------------------------------------------------------------------------

=====================================
Real-number model and logic testbench
=====================================

1 Design
========

The model replaces the analog core (OTA, CMFB, capacitor pairs, pair
switches, reset switches and comparators) by one SystemVerilog module,
aticyc_stage_model, which reads the same role vectors WA, WB and WR that the
sequencer gives the transistor core and returns CMP_HI and CMP_LO. The
unchanged sequencer aticyc_seq runs around it, and aticyc_model joins the two
into a converter that takes a real differential input and CLK and gives DOUT
and DVALID. Both files are in model/ and compile with ``iverilog -g2012``.
Real values pass through real ports, which Icarus supports.

All work happens at the rising edge of CLK, in the order of the boundary
steps. The output of the ending cycle is settled first, the pairs that were
tracking or sampling take their charge, the comparators strobe, and the roles
that the sequencer presented at the falling edge start the new cycle. The
output of the cycle that starts is computed from the charge of the pair that
closes the loop, as follows (Vref = 0.8 V differential, d in {-1, 0, +1}).

::

    hold (cycle 0)      r0 = Gh * Vin + Vos
    amplify (k = 1..6)  rk = G * ((1 + c) * r(k-1) + Kpi * e(k-1) - c * dk * Vref) + 2 * Vos
    reset (cycle 7)     r  = Vos

    G   = 1 / (1 + 1 / (A * beta))
    Gh  = 1 / (1 + 1 / (A * beta_hold))
    c   = Cs / Cf = 1 + capacitor ratio error of the pair
    Kpi = Cpi / Cf = 1 / beta - 2
    ek  = beta * (lost swing of rk) + Ef0 + Ef1 * rk + Efd * d(k+1)

In cycle 1 pair A amplifies its own charge, so r(k-1) is Vin there, e0
holds only a clip of the hold, and the hold output r0 only feeds the
comparators. Every later r(k-1) is the residue that the other pair sampled.
The input-referred offset is therefore about 2 Vos, and a ramp run with
``+vos_mv=1`` moves the 127 to 128 transition by 0.30 LSB (1.9 mV).

The term ek is the differential voltage that the summing nodes keep when
the pair that amplified rk leaves the loop, and Cpi carries it into the next
pair. Its first part is the input error of a clipped output. The rest is
the floating-input loss. The TI switches of the leaving pair open at S3 and
those of the joining pair close at S5, so the OTA inputs float for about
4 ns at each boundary, and the charge that the opening switches and the
comparator kickback leave there stays on Cpi. The loss is taken as a plane
in the output rk at S3 and the digit d(k+1) that the comparators decide at
the same edge. It is added at every boundary where an amplifying pair hands
over (cycles 1 to 6). The reset of cycle 7 clears e.

The output settles to the fraction 1 - exp(-2 pi f t) of its step from the
value held at the end of the previous cycle. The time t runs from the DAC
step (20 ns after the rising edge) to the next rising edge, and is taken
from the clock itself, so the slow clock gets the longer window. The
closed-loop bandwidth f is f_cl in amplify, f_cl * beta_hold / beta in hold
and f_cl / beta in the reset, since the OTA keeps one gain-bandwidth
product. The bias follows SLOW_Q, so a conversion that runs at the fast
clock with the slow bias settles only to about 90 %.

The comparators decide on the settled output against +Vref/4 and -Vref/4,
each with its own offset, and their outputs change 10 ns after the strobe.
A Gaussian draw of NOISE_RMS_MV is added to every sampled value (the input
at the end of tracking and each residue taken by a sampling pair). Referred
to the converter input, the total is about 1.15 times that figure. The draw
comes from ``$dist_normal`` with a fixed seed, so every run repeats.

The output is clipped at +-SWING_V. When it clips, the summing node keeps
the error beta times the lost swing, and the charge that Cpi holds is passed
to the next pair that closes the loop, spread over its Cs and Cf. The
cycle-7 reset clears it. Without the reset, an over-range conversion moves
the next code by about 10 LSB in the model. The clip keeps the whole loop
gain inside the swing and none outside it, so SWING_V is measured as the
output at which the incremental loop gain of the stage has fallen to 1,
where the incremental closed-loop gain is half its small-signal value.

2 Parameters
============

Every parameter is a module parameter of aticyc_stage_model and of
aticyc_model, with the nominal value below, and can be overridden at run time
by a plusarg of the same name in lower case (``+gain_fast_db=68``). The seed
plusarg is ``+model_seed``. The nominal values are listed in the following
table.

=================== ======== ====== =================================================
Parameter           Nominal  Unit   Meaning
=================== ======== ====== =================================================
GAIN_FAST_DB        74       dB     OTA DC gain A, fast mode
GAIN_SLOW_DB        74       dB     OTA DC gain A, slow mode
BETA                0.31            feedback factor in amplify
BETA_HOLD           0.62            feedback factor in hold
FCL_FAST_MHZ        7.5      MHz    closed-loop bandwidth in amplify, fast mode
FCL_SLOW_MHZ        0.75     MHz    closed-loop bandwidth in amplify, slow mode
DAC_DELAY_NS        20       ns     start of settling after the rising edge
VOS_MV              0        mV     OTA input offset, differential
CAP_ERROR_A         0               Cs/Cf - 1 of pair A
CAP_ERROR_B         0               Cs/Cf - 1 of pair B
CMP_HI_OFFSET_MV    0        mV     offset of the +Vref/4 comparator
CMP_LO_OFFSET_MV    0        mV     offset of the -Vref/4 comparator
CMP_DELAY_NS        10       ns     comparator output after the rising edge
FLOAT_MV            0        mV     floating-input loss Ef0, at zero output
FLOAT_MV_PER_V      0        mV/V   floating-input loss Ef1, per volt of output
FLOAT_DIGIT_MV      0        mV     floating-input loss Efd, per unit of the digit
NOISE_RMS_MV        0.2      mV     noise of each sampled value, rms
SWING_V             1.0      V      output clip level, differential
SEED                1               seed of the noise draws
=================== ======== ====== =================================================

The nominal gain, feedback factors and bandwidth are the design values of the
sizing plan (gm1 of 100 uS into about 660 fF). The slow bandwidth assumes a
tenth of the bias current. The noise figure is kT/Co of 0.14 mV with about
as much again from the OTA. A bench that takes these figures from block
simulations states the noise as an estimate from ``.noise``, because ngspice
has no periodic noise analysis.

The model bench takes every parameter but SEED from a deck that it runs at
the same corner and mismatch sample, as listed in the following table. The
decks and their settings are described in the model bench notes. SEED stays
at 1, so that every run draws the same noise and two corners or samples
differ only by their blocks.

================= ======================== ===================================================
Parameter         Term                     Deck and figure
================= ======================== ===================================================
GAIN_FAST_DB      A in G and Gh, fast      stage.sp, OTA gain at 10 Hz in amplify
GAIN_SLOW_DB      A in G and Gh, slow      stage.sp, the same in slow mode
BETA              beta in G, Kpi           stage.sp, loop gain over OTA gain at 100 kHz
BETA_HOLD         beta_hold in Gh          stage.sp, the same in hold
FCL_FAST_MHZ      f in the settling, fast  stage.sp, unity-gain frequency of the loop gain
FCL_SLOW_MHZ      f in the settling, slow  stage.sp, the same in slow mode
DAC_DELAY_NS      start of t               core.sp, S7 after the rising edge (t_s7_ns)
VOS_MV            Vos                      stage.sp, output at the operating point
CAP_ERROR_A, _B   c - 1 of each pair       caps.sp, Cs/Cf of both sides averaged
CMP_HI_OFFSET_MV  upper threshold - Vref/4 core.sp, thr_hi_mv - 200 mV
CMP_LO_OFFSET_MV  lower threshold + Vref/4 core.sp, thr_lo_mv + 200 mV
CMP_DELAY_NS      CMP_HI, CMP_LO delay     core.sp, t_stb_ns + delay_ns
FLOAT_MV          Ef0 in ek                core.sp, plane through the boundary losses
FLOAT_MV_PER_V    Ef1 in ek                core.sp, the same plane
FLOAT_DIGIT_MV    Efd in ek                core.sp, the same plane
NOISE_RMS_MV      noise draw               stage.sp ``.noise`` and kT/C of caps.sp
SWING_V           clip of rk               stage.sp, swing sweep in fast mode
================= ======================== ===================================================

3 Ports
=======

The ports of aticyc_model are listed in the following table.

======== ========= ====== ================================================
Port     Direction Width  Description
======== ========= ====== ================================================
clk      input     1      conversion clock, 2 MHz fast, 200 kHz slow
rst_n    input     1      asynchronous reset, active low
slow     input     1      1 selects the slow mode
vin      input     real   differential input in volts
dout     output    8      conversion result
dvalid   output    1      one-cycle pulse when DOUT is new
wa, wb   output    6      roles of pairs A and B, TC TI FO SO VI AMP
wr       output    1      OTA reset role
slow_q   output    1      registered mode
held     output    real   OTA output at the last strobe
======== ========= ====== ================================================

4 Logic testbench
=================

tests/logic/logic_tb.sv runs four converters on the same input and clock:
the nominal model, two with both comparator thresholds moved by +60 mV and
by -60 mV, and one with the thresholds crossed by 250 mV each, so that both
comparators are high between -50 mV and +50 mV and the digit must read as 0.
The levels sit at code centres except +-0.4 LSB, and the ideal code is 128 + round(v / LSB)
with LSB = 1.6 V / 256, limited to 1 to 255. The testbench changes SLOW and
the clock period together, 1 ns after the rising edge that starts a
conversion. The checks are listed in the following table.

===================================== ======= ===================================================
Check                                 Count   Pass condition
===================================== ======= ===================================================
DVALID at the reset cycle 7           1       low
DVALID after reset                    3       low for conversions 0 and 1, high for 2 (code 128)
full scale +0.8 V and -0.8 V          2       codes 255 and 1, exact
levels (17k - 120) LSB, +-127, +-1,   21      nominal code within 1 LSB of the ideal
+-0.4 LSB
same levels, offset converters        21      every offset converter within 1 LSB
over range +-144 LSB, then +-3 LSB    4       255 and 1, then 131 and 125 exact
fast to slow and slow to fast         8       conversion that ends at the change and the next
                                              two with DVALID low, the third valid and exact
SLOW_Q after each change              2       new value at the end of that conversion
slow-mode and fast-mode levels        8       nominal and offset converters within 1 LSB
pair roles                            1       role table of every cycle
cycle-7 reset role                    1       WR high in cycle 7 only, with A in TRACK and B in SAMP
DVALID width                          1       high only in the first cycle of a conversion
stage loop configuration              1       one pair or the reset closes the loop in every cycle
both comparators high                 1       seen at least once
===================================== ======= ===================================================

5 Reset test
============

tests/logic/reset_tb.sv drives RST_N low at time zero, as a power-on reset
does, and then looks at all 23 output bits of the sequencer (WA, WB, WR,
SLOW_Q, DOUT, DVALID) 1 ns after every clock edge. The run releases the
reset, converts, changes the mode both ways and asserts the reset again in
the middle of a cycle. The figure unknown_outputs is the sum over all edges
of the bits that are x or z.

6 Logic fault
=============

tests/faults/dvalid_blank_one.patch makes the sequencer blank DVALID for one
conversion after a change of SLOW instead of two. The logic testbench then
fails the two checks of the second blanked conversion, one in each direction
of the mode change.

7 Results
=========

The runs below were made from the project root with Icarus Verilog 13.0.
The testbench and the reset test take about 0.2 s of CPU together. The
figures are listed in the following table.

============================================== ======== ======= =================
Run                                            failures checks  unknown_outputs
============================================== ======== ======= =================
``sh tests/logic/run_logic.sh``                0        75      0
same, with tests/faults/dvalid_blank_one.patch 2        75      0
============================================== ======== ======= =================

Every code of the nominal converter equals the ideal code. The offset
converters differ from it only at +-0.4 LSB, by one code, as expected from
a threshold error in the last comparison. The conversion that ends at the
slow-to-fast change gives r1 of -0.236 V against -0.250 V, which shows the
settling of a fast clock with the slow bias. Its code is not flagged valid.

8 Notes
=======

8.1 Sequencer never reset in the first runs
-------------------------------------------

Every code of the first run was unknown. RST_N was given its low value in
its declaration, which makes no event, and it rose again before the first
falling edge of CLK. The registers of the sequencer that are clocked on the
falling edge therefore saw neither a reset edge nor a clock edge in reset.
The testbench now asserts RST_N at 5 ns and releases it at 200 ns, and the
reset test asserts it with an event at time zero.

With RST_N low from its declaration and no edge, WR and SLOW_Q are still
unknown at the first rising edge of CLK (2 bits) and are known from the first
falling edge on. A gate-level reset is a level, so this is an effect of the
edge-triggered reset in simulation.

8.2 Digit rule not covered by nominal thresholds
------------------------------------------------

A sequencer that read a digit with both comparators high as +1 passed the
first version of the testbench, because comparators with nominal or shifted
thresholds never give that case. The converter with crossed thresholds was
added for it, and the same slip now fails 12 checks.

8.3 Icarus and $isunknown
-------------------------

Icarus 13.0 returns 1 for ``$isunknown`` of a concatenation even when every
bit is known, which stopped the stage model in every cycle. The model tests
the roles with a reduction XOR against x instead.
