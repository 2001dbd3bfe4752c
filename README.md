<!-- ----------------------------------------------------------------------------
README.md : aticyc, two-speed cyclic ADC for telemetry
----------------------------------------------------------------------------- -->

# aticyc

aticyc is an 8-bit cyclic ADC for housekeeping telemetry on a power-management
chip, built at transistor level on SKY130 1.8 V devices. It converts at
250 kS/s in fast mode and at 25 kS/s in a standby mode of a few tens of
microwatts. One 1.5-bit stage is reused for every digit. The stage holds two
capacitor pairs in ping-pong around one fully differential folded-cascode OTA,
so that one pair samples the OTA output while the other is amplified. The
OTA stays in feedback except for a few nanoseconds at each cycle boundary,
when the inputs float between the leaving pair's TI switches opening at step 3
and the joining pair's closing at step 5 (4.4 ns at tt, 6.2 ns at ss_cold).
A SystemVerilog sequencer sets the pair roles and
forms the code with redundant-digit correction.

## 1 Block diagram

```
 VINP/VINN --(10k source)--+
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
 CLK, RST_N, SLOW --> aticyc_seq (SystemVerilog) --> DOUT[7:0], DVALID
```

## 2 Results

The table below gives every row of the converter configuration as the last
CI run judged it (`.ci/run` on a fresh clone of commit cd33130 with an empty
HOME and nothing else running on the machine, `signoff run
signoff/aticyc.toml`, at tt, ss_cold and ff_hot). Every figure in it comes
from that run. The OTA, the CMFB and the capacitor array are simulated from
their extracted layouts (the OTA with its fingers folded), and every other
block from its schematic. Every block testbench of the OTA carries the
comparators, the ladder and the bias cell as the core does. SNDR, DNL and INL
come from the real-number model with every block figure simulated at the
same corner and mismatch sample, and the flow rows from the routed
sequencer. The worst figure and the corner or
sample that gave it are shown. Rows marked "own" belong to the project's
sizing plan; the others are the specification's. Rows that are not met, and
parts that are not built yet, are listed in signoff/pending, which CI prints.

| Row | Limit | Worst | Where | From |
|-----|-------|-------|-------|------|
| conv_typ, code error, 16 levels, fast, 5 mismatch samples (LSB) | at most 1 | 0 | tt, every sample | extracted drawn blocks, schematic rest |
| conv_corners, code error, 16 levels, fast (LSB) | at most 2 | 1 | ff_hot | extracted drawn blocks, schematic rest |
| conv_slow, code error, 4 levels, slow (LSB) | at most 2 | 0 | all corners | extracted drawn blocks, schematic rest |
| idd_fast (uA) | at most 170 | 83.0 | tt | extracted drawn blocks, schematic rest |
| idd_slow (uA) | at most 20 | 10.1 | tt | extracted drawn blocks, schematic rest |
| ota_gain_fast (dB) | at least 66 | 80.0 | ss_cold | extracted drawn blocks, schematic rest |
| ota_gain_slow (dB) | at least 66 | 75.1 | ss_cold | extracted drawn blocks, schematic rest |
| pm_fast (deg) | at least 60 | 67.5 | ss_cold | extracted drawn blocks, schematic rest |
| pm_slow (deg) | at least 60 | 68.3 | ss_cold | extracted drawn blocks, schematic rest |
| cm_pm_fast (deg) | at least 60 | 73.2 | ss_cold | extracted drawn blocks, schematic rest |
| cm_pm_slow (deg) | at least 60 | 78.1 | ss_cold | extracted drawn blocks, schematic rest |
| settling (mV) | at most 1.5 | 0.017 | tt | extracted drawn blocks, schematic rest |
| startup_fast, from a 100 ns supply step (us) | at most 20 | 1.99 | ss_cold | bias schematic, OTA load extracted |
| startup_slow, from a 100 ns supply step (us) | at most 200 | 3.49 | ss_cold | bias schematic, OTA load extracted |
| sndr_fast, model (dB) | at least 46 | 48.7 | ss_cold | model |
| sndr_slow, model, stretch (dB) | at least 48 | 48.56 | ff_hot | model |
| model_agree (LSB) | at most 1 | 1 | ff_hot | model and extracted/schematic core |
| sndr_fast_mismatch, model, 5 samples (dB), own | at least 46 | 48.5 | ss_cold sample 1 | model |
| sndr_slow_mismatch, model, 5 samples, stretch (dB), own | at least 48 | 48.6 | ss_cold sample 1 | model |
| dnl_fast, model, code density, 5 samples (LSB), own | within 0.5 | 0.25 | ss_cold sample 1 | model |
| inl_fast, model, end point, 5 samples (LSB), own | within 1 | 0.19 | ss_cold sample 1 | model |
| missing_codes_fast, model, 5 samples, own | 0 | 0 | every sample | model |
| dnl_slow, inl_slow, missing_codes_slow, model, 5 samples, stretch, own | within 0.5, 1, 0 | -0.28, 0.28, 0 | ss_cold sample 1 | model |
| residue_agree, held output of cycles 0 to 3 (mV), own | at most 3 | 26.2, not met | ff_hot (5.61 tt, 3.80 ss_cold) | model and extracted/schematic core |
| logic_failures, logic_checks, logic_reset | 0, at least 16, 0 | 0, 75, 0 | no corner | RTL |
| flow setup and hold slack, slow and fast (ns) | at least 0 | 0.135 (hold, fast) | routed | routed layout |
| flow_violations | 0 | 0 | routed | routed layout |
| conv_edges, code error, 20 levels 0.3 to 0.45 LSB off centre in two parts, fast (LSB), own | at most 1 | 1 | all corners | extracted drawn blocks, schematic rest |
| loop_gain_fast (dB), own | at least 58 | 64.9 | ss_cold | extracted drawn blocks, schematic rest |
| loop_gain_slow (dB), own | at least 58 | 60.3 | ff_hot | extracted drawn blocks, schematic rest |
| fcl_fast (MHz), own | at least 5.3 | 6.05 | tt | extracted drawn blocks, schematic rest |
| fcl_slow (MHz), own | at least 0.53 | 0.781 | tt | extracted drawn blocks, schematic rest |
| gain_swing_fast (dB), own | at least 59 | 68.8 | ff_hot | extracted drawn blocks, schematic rest |
| ota_offset, 3 sigma of 10 samples (mV), own | within 1.8 | -2.14, not met | tt | extracted OTA, mismatch |
| switch_loop (kohm), own | at most 2 | 1.66 | ss_cold | schematic |
| switch_reset (kohm), own | at most 2 | 1.65 | ss_cold | schematic |
| switch_input (kohm), own | at most 20 | 14.4 | ss_cold | schematic |
| step_order (ns), own | at least 0.3 | 0.81 | ff_hot | schematic |
| step_end (ns), own | at most 40 | 28.5 | ss_cold | schematic |
| step_width (ns), own | at least 2 | 2.96 | ff_hot | schematic |
| latch_margin (share of supply), own | at least 0.8 | 0.91 | ff_hot | schematic |
| latch_state, latches in a wrong state, own | 0 | 0 | all corners | schematic |
| comparator_delay (ns), own | at most 15 | 5.01 | ss_cold | schematic |
| comparator_errors, own | 0 | 0 | all corners | schematic |
| threshold_error, in the core, after digit 0, +1 and -1 (mV), own | within 50 | 32.7 | ss_cold | extracted drawn blocks, schematic rest |
| threshold_mismatch, in the core, after digit 0, +1 and -1, 5 samples (mV), own | within 50 | 27.9 | tt sample 1 | extracted drawn blocks, schematic rest |
| bias_ramp_fast, bias_ramp_slow (us), own | at most 8, 80 | 1.99, 3.49 | ss_cold | bias schematic, OTA load extracted |
| bias_toggle_fast, bias_toggle_slow (us), own | at most 8, 80 | 0.72, 0.10 | ss_cold, ff_hot | bias schematic, OTA load extracted |
| bias_level_fast (uA), own | 7.5 to 12.5 | 8.49 to 11.65 | ss_cold, ff_hot | bias schematic, OTA load extracted |
| bias_level_slow (uA), own | 0.75 to 1.25 | 0.84 to 1.17 | ss_cold, ff_hot | bias schematic, OTA load extracted |
| cm_settle_fast, cm_settle_slow (us), own | at most 8, 80 | 6.56, 41.1 | ss_cold, tt | extracted drawn blocks, schematic rest |

conv_fast, conv_slow, settle and agree run on the trapezoidal rule at their
own reltol with a 10 ns largest step. On levels off the code centres these
settings are not converged at every corner (whole-converter notes, section
13), and the case is listed in signoff/pending as conv_converged. conv_edges
runs on gear at reltol 1e-4, in two parts of ten levels, each after its own
warm-up.

The drawn blocks have configurations of their own, judged on the extracted
netlists in the same CI run, as listed below (figures extracted).

| Configuration | Row | Limit | Worst | Layout |
|---------------|-----|-------|-------|--------|
| ota | ota_gain, both modes (dB) | at least 66 | 74.8 (ss_cold, slow) | DRC clean, LVS match, 22,651 um2 |
| cmfb | cm_pm, both modes (deg) | at least 60 | 74.3 (ss_cold, fast) | DRC clean, LVS match, 1,183 um2 |
| caparray | settling (mV) | at most 1.5 | 0.023 (ss_cold) | DRC clean, LVS match, 8,396 um2 |

signoff/aticyc.toml ended in SIGNOFF OPEN, with ota_offset and
residue_agree as its only failures, which signoff/pending lists. The three block configurations ended in
SIGNOFF PASS. Four planted faults are caught: a standard-threshold TI switch
(switch_loop), a DVALID blanked for one conversion in place of two
(logic_failures), a Cf unit left unconnected in the array (sndr_fast, through
the model), and a top-plate bus that misses one column of the array (LVS of
the array).

The figure of every row at every corner, the timing, the pins and the
operating conditions are given in the datasheet, doc/datasheet.rst.

## 3 Use

The project needs the tools of the chip machine image on PATH: xschem,
ngspice 45 with d_cosim, Icarus Verilog, Yosys, Magic, netgen, KLayout with
its Python module, the OpenROAD flow scripts under `FLOW_HOME` (default
/opt/orfs/flow), Python 3 with pytest, the SKY130 kit under `PDK_ROOT`
(default /opt/pdk), and `signoff`, the sign-off command that judges every row.
Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every failure is on the pending list.

Run one conversion bench at typical (16 DC levels in fast mode, whole circuit
on transistors with the sequencer co-simulated) and print its codes:

    make conversion

Build everything and run the tests, as CI does before its sign-off runs:

    make test

`.ci/run` installs what a fresh machine lacks, builds from source, runs
`make test`, then `signoff run` on each configuration in signoff/, and prints
signoff/pending. The converter's configuration runs eight jobs at once, and
those of the drawn blocks run one after another on a ninth beside it. Three longer runs are make targets outside CI, and their
results are recorded in doc/notes: `make crossings` (the shortest benches at
the crossings of the supply, temperature and passive ranges),
`make converge` (conv_edges at every corner on the converged reference
settings, gear with reltol 1e-4 and a 1 ns largest step, compared code by
code and residue by residue with the CI settings by benches/residues.py) and
`make accuracy` (conv_fast and settle on the same reference settings at
tt). `make datasheet` writes the generated tables of
doc/datasheet.rst and its plots from the whole sign-off runs left in
build/signoff by `.ci/run`.

## 4 Files

The repository is arranged by kind of source, as listed below.

| Folder     | Content |
|------------|---------|
| xschem/    | leaf schematics, one block a file |
| layout/    | Magic scripts of the drawn OTA, CMFB and capacitor array, and the finger folding of extracted netlists |
| spice/     | the analog core above the leaves |
| rtl/       | sequencer and its single-vector wrapper for d_cosim |
| model/     | real-number model of the stage and the converter |
| benches/   | ngspice decks, command benches and their scripts |
| flow/      | the sequencer through the OpenROAD flow |
| signoff/   | sign-off configurations, locked limits and the pending list |
| crossings/ | configuration of the crossing runs |
| accuracy/  | configuration of the tight-tolerance run |
| converge/  | configuration of the converged reference runs, and a six-level conversion deck for step-control studies |
| tests/     | measurement tests, test cases, logic benches and planted faults |
| doc/       | datasheet, design review table, design notes, and the scripts of the datasheet tables and plots |

## 5 CPU time of the benches

The latest CI run, of commit cd33130, took 54 min of wall time and 386
CPU-minutes on 8 cores (user and system time of `.ci/run`, measured with
`/usr/bin/time`), on a fresh clone with nothing else running on the machine.
It ended SIGNOFF OPEN on the converter (ota_offset and residue_agree, as
listed in signoff/pending) and SIGNOFF PASS on the three drawn blocks. Each
ngspice run uses one thread. The converter's configuration ran eight jobs at
once, beside the drawn blocks on a ninth, and its planted faults took 4.3 min
after its benches. The time of one run of each bench in that CI run is listed
in the following table, read from the times of its files while nine jobs
shared eight cores, so the figures are approximate.

| Bench | Runs | Time of one run |
|-------|------|-----------------|
| conv_edges | 6 | 18.7 to 22.0 min |
| agree | 3 | 11.5 to 12.4 min (a conv_fast run and the model bench's decks) |
| conv_slow | 3 | 8.9 to 9.8 min |
| cmp_threshold | 8 | 6.6 to 8.6 min |
| conv_fast | 8 | 6.9 to 7.8 min |
| settle | 3 | about 6.2 min |
| model | 8 | about 5.2 min (its core deck takes most) |
| flow | 1 | about 2.3 min |
| phasegen_steps, ota_loop | 3 each | about 1 min |
| bias_start, cm_settle, comparator, logic, ota_offset, pairsw_ron, reset_ron | | under 1 min each |

The run is over the 45 minutes aimed at, and conv_fast over its budget of
5 minutes. Both are listed in signoff/pending with the attempts made.
