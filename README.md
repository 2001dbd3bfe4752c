<!-- ----------------------------------------------------------------------------
README.md : aticyc, two-speed cyclic ADC for telemetry
----------------------------------------------------------------------------- -->

# aticyc

aticyc is an 8-bit cyclic ADC for housekeeping telemetry on a power-management
chip, built at transistor level on SKY130 1.8 V devices. It converts at
250 kS/s in fast mode and at 25 kS/s in a standby mode of a few tens of
microwatts. One 1.5-bit stage is reused for every digit. The stage holds two
capacitor pairs in ping-pong around one fully differential folded-cascode OTA,
so that one pair samples the OTA output while the other is amplified, and the
OTA never leaves feedback. A SystemVerilog sequencer sets the pair roles and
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

The table below gives every row of the sign-off configuration as the last CI
run judged it (`signoff run signoff/aticyc.toml` on a clean clone, at tt,
ss_cold and ff_hot). Every figure comes from the schematics, because no
layout is drawn yet. The worst figure and the corner or sample that gave it
are shown. Rows marked "own" belong to the project's sizing plan; the others
are the specification's. Rows that are not met, and parts that are not built
yet, are listed in signoff/pending, which CI prints.

| Row | Limit | Worst | Where |
|-----|-------|-------|-------|
| conv_typ, code error, 16 levels, fast, 5 mismatch samples (LSB) | at most 1 | 2 (missed) | tt, sample 5 |
| conv_corners, code error, 16 levels, fast (LSB) | at most 2 | 1 | tt |
| conv_slow, code error, 4 levels, slow (LSB) | at most 2 | 0 | all corners |
| idd_fast (uA) | at most 170 | 67.0 | tt |
| idd_slow (uA) | at most 20 | 8.4 | tt |
| ota_gain_fast (dB) | at least 66 | 80.6 | ss_cold |
| ota_gain_slow (dB) | at least 66 | 70.4 | ff_hot |
| pm_fast (deg) | at least 60 | 64.9 | ss_cold |
| pm_slow (deg) | at least 60 | 62.9 | ss_cold |
| cm_pm_fast (deg) | at least 60 | 76.9 | ss_cold |
| cm_pm_slow (deg) | at least 60 | 76.6 | ss_cold |
| settling (mV) | at most 1.5 | 0.051 | ss_cold |
| startup_fast (us) | at most 20 | 0 | all corners |
| startup_slow (us) | at most 200 | 0.18 | ss_cold |
| sndr_fast, sndr_slow, model_agree | | not built | |
| logic and flow rows | | not built | |
| loop_gain_fast (dB), own | at least 58 | 65.5 | ff_hot |
| fcl_fast (MHz), own | at least 5.3 | 5.35 | ff_hot |
| gain_swing_fast (dB), own | at least 59 | 75.7 | ss_cold |
| ota_offset, 3 sigma of 10 samples (mV), own | within 1.8 | 1.35 | tt |
| switch_loop (kohm), own | at most 2 | 1.66 | ss_cold |
| switch_input (kohm), own | at most 20 | 14.4 | ss_cold |
| step_order (ns), own | at least 0.3 | 0.90 | ff_hot |
| step_end (ns), own | at most 40 | 28.4 | ss_cold |
| latch_margin (share of supply), own | at least 0.8 | 0.91 | ff_hot |
| comparator_delay (ns), own | at most 15 | 2.06 | ss_cold |
| comparator_errors, own | 0 | 0 | all corners |
| bias_ramp_fast, bias_ramp_slow (us), own | at most 8, 80 | 0, 0.18 | ss_cold |
| bias_toggle_fast, bias_toggle_slow (us), own | at most 8, 80 | 0.70, 0.10 | ss_cold, ff_hot |
| bias_level_fast (uA), own | 7.5 to 12.5 | 9.62 to 10.62 | ss_cold, ff_hot |
| bias_level_slow (uA), own | 0.75 to 1.25 | 0.95 to 1.07 | ss_cold, ff_hot |
| cm_settle_fast, cm_settle_slow (us), own | at most 8, 80 | 6.35, 41.3 | ff_hot, ss_cold |

The planted switch fault (a standard-threshold TI switch) is caught by the
switch_loop row.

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
signoff/pending. Two longer runs are make targets outside CI, and their
results are recorded in doc/notes: `make crossings` (the shortest benches at
the crossings of the supply, temperature and passive ranges) and
`make accuracy` (conv_fast and settle with gear integration and a 1 ns
largest step).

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
| tests/     | measurement tests, test cases, logic benches and planted faults |
| doc/       | design review table, design notes and plots |

## 5 CPU time of the benches

The time of one run of each bench on one thread at tt is listed below, read
from runs on this machine while other runs shared it, so the figures are
approximate.

| Bench | CPU time (one thread, tt) |
|-------|---------------------------|
| conv_fast | 10 to 12 min |
| conv_slow | 10 to 12 min |
| settle | about 2 min |
| phasegen_steps | 73 s |
| ota_loop | 36 s |
| cm_settle | 34 s |
| bias_start | 21 s |
| pairsw_ron | 15 s |
| comparator | 5 s |

conv_fast is over its budget of 5 minutes, which is listed in signoff/pending.
