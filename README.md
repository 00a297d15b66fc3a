# sagebrush-mash

sagebrush-mash is a hard macro for a microcontroller's fast analog input: a switched-capacitor
sturdy-MASH 1-1 delta-sigma modulator with a 9-level flash quantizer in each stage, in IHP
SG13G2. It samples at 10 MHz with an oversampling ratio of 16 (312.5 kHz band), aims at 60 dB
SNDR, and runs from 1.08 to 1.32 V over -40 to 85 C. Full scale is 0.4 V peak differential,
equal to VREFP - VREFN (0.8 V and 0.4 V from the board).

Stage 2 integrates six times stage 1's quantization error (x1 - V1), and its 3-bit code returns
through a quarter-weight capacitor C_v to stage 1's quantizer input. Stage 1's code is then the
whole output, its error shaped to second order, so no digital cancellation filter follows and only
the first DAC must match.

    VINP/VINN -[swboot]-+ 8 x 600 fF units per side (input and DAC1)
    VREFP/VREFN -[dacsel, p2d]-+-> int1: ota1 + Ci1 4.8 pF --x1--+--> C_x 2.4 pF --+--> q1 --> quant1: 8 x cmp (track-and-hold) --> d1[7:0]
                                                                  |                 |      thresholds 0.5 (2k-9)/8 FS
                                                                  |     d2 --> C_v (8 units, C_x/4)
                                                                  +--> int2: 8 x 188 fF units sample x1, subtract V1
                                                                        ota2 + Ci2 0.5 pF --x2--> quant2: 8 x cmp --> d2[7:0]
    CLK --> clkgen --> p1 p1d p2 p2d l1 l2 trk1 trk2    bias --> ota1, ota2, vicm    ladder --> taps, vcm 0.6 V

The output code is the ones count of d1 (0 to 8, 4 is zero). The circuit, its timing and its
budgets are described in [doc/datasheet.md](doc/datasheet.md).

## Results

Every figure below comes from one CI run, `.ci/run` of commit 10a3918 in a clean clone on
2026-12-21 (8 cores). The first integrator's settling is also simulated from its extracted layout
(signoff/int1.toml), the SNDR rows come from the loop model on each corner's block simulations,
and every other figure is on the transistor schematics. "Worst" is the worst value over the
corners tt, ss_hot, ss_cold and ff_cold unless a corner is named. Rows not met stand in
`signoff/pending` with their reasons, and doc/failures.md says what was tried.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| int1 settling to 0.1% of a full-scale DAC step, against x1 0.2 ns before p2 opens, int1 extracted | 40 ns | 33.1 ns | ss_hot | met with int1 extracted; open in signoff until the neighbours in its bench are drawn |
| int1 settling, same reference, schematic, and the slow-corner target (own row) | 40 and 32 ns | 31.4 ns | ss_hot (22.5 at tt) | met, schematic |
| int1 settling, same reference, at an input common mode of 0.55 and 0.65 V (own row) | 40 ns | 31.8 ns | ss_hot, 0.55 V | met, schematic |
| int1 layout: DRC, LVS, planted layout fault | 0 markers, match, caught | 0, match (171 devices), caught | 437 x 448 um | met |
| OTA1 DC gain, loop phase margin, CMFB phase margin | 60 dB, 55 deg, 45 deg | 67.8 dB, 66.8 deg, 101.6 deg | ss_hot, ss_cold, ff_cold | met, schematic, also at 0.55 and 0.65 V |
| OTA2 DC gain, loop phase margin, CMFB phase margin | 60 dB, 55 deg, 45 deg | 65.6 dB, 79.4 deg, 83.0 deg | ss_hot, ff_cold, ss_hot | met, schematic |
| OTA gain, stretch | 70 dB | 67.8 and 65.6 dB | ss_hot | stretch, missed |
| Bias start-up after a 1 us supply ramp | 5 us | 1.01 us | ss_cold | met, schematic |
| Stage-2 feedback margin before the stage-1 hold | 5 ns | 33.7 ns | ss_cold | met, schematic |
| q1 step for a stage-2 code of all ones, x2 step for a known x1 - V1 (own rows) | 0.8 to 1.2 | 0.98 to 1.13, 0.836 | ss_cold and tt, ss_hot | met, schematic |
| Comparator offset sigma, 20 mismatch samples (own row) | 5 mV | 4.10 mV | tt | met, schematic |
| Comparator decision at 1 mV, hysteresis, strobe kick, power of all 16 (own rows) | 2 ns, 0.5 mV, 5 mV, 0.4 mW | 1.70 ns, 0.07 mV, 0.37 mV, 0.08 mW | ss_cold, tt, ff_cold, tt | met, schematic |
| Stage-1 and stage-2 transition points (own rows) | 0.25 LSB | 0.0625 and 0.168 LSB | every corner, ss_cold | met, schematic |
| q1 and x2 common mode at their strobes, vcm in the quantizer bench (own rows) | 10, 10 and 5 mV | 1.7, 5.4 and 3.4 mV | ss_cold, ss_hot, ff_cold | met, schematic |
| Clock generator: non-overlap, strobe and track-phase order (own rows) | 0.2 to 1 ns margins | all met | ff_cold | met, schematic |
| Bootstrap device stress, inputs 0.35 to 0.85 V (own row) | 1.32 V | 1.328 V | ff_cold | open |
| x1's common mode at release, vcm through reset (own rows) | 10 and 5 mV | 7.9 and 8.5 mV | ff_cold | met, and open: the bench's start-up surge, not reset (signoff/pending) |
| SNDR at -6 dBFS, nominal devices | 60 dB | 63.2 dB | ss_cold | met, model; the model leaves out OTA1's noise and stage 2's settling shortfall (both pending) |
| SNDR at -6 dBFS, 20 mismatch seeds | 60 dB | 62.2 dB | ss_hot, seed 10 | met, model; the model leaves out OTA1's noise and stage 2's settling shortfall (both pending) |
| SNDR at typical, stretch | 66 dB | 63.8 dB | tt | stretch, missed, model; the model leaves out OTA1's noise and stage 2's settling shortfall (both pending) |
| SNDR shift for a 1% error in one stage-2 DAC unit | 1 dB | 0.52 dB | ss_hot | met, model; the model leaves out OTA1's noise and stage 2's settling shortfall (both pending) |
| DC mean error at -0.5 and +0.5 FS, typical and every corner | 1 %FS | 0 %FS at tt -0.5, ss_cold -0.5 and +0.5 FS | | open: 5 of the 8 runs stop with "timestep too small" |
| 128-clock means, model against transistors | 0.5 %FS | 0.20 %FS | tt and ss_cold, -0.5 FS | open: no figure where the transistor run stops |
| DC mean error at +0.3 FS, stage-2 activity (own rows) | 1 %FS, 16 clocks | 0.12 %FS, 110 clocks | tt | met, schematic |
| Loop equations held on every clock at +0.3 FS (own row) | 0 clocks | 27 clocks | tt | open: large x2 steps come out at 0.87 to 0.92 of ideal |
| Power from the supply and both references | 2.6 mW | 1.81 mW at -0.5 FS (1.81 at +0.3 FS) | tt | open: the tt +0.5 FS run stops early |
| vcm movement in a clock, whole modulator (own row) | 5 mV | 21.0 mV | tt, first reset clock | open |
| Untrimmed offset with mismatch, 3 samples (stretch) | printed | +0.59 and +0.78 %FS | tt | stretch; the third sample stops |
| Output logic: testbench failures, unknowns after reset, setup and hold slack, routing violations | 0, 0, 0 ns, 0 ns, 0 | 0, 0, 29.0 ns, 0.23 ns, 0 | slow and fast Liberty corners | met, logic |

The planted faults are all caught: `reversed_stage2` (stage-2 quantizer inputs swapped) and
`swapped_x2` (x2p and x2n crossed inside `stage2`) by the q1-step row of `s2fb` at every corner
(q1 step -0.96 to -1.03), `dac1_unit_short` (one DAC1 unit drawn 20 x 18 um) by the model's SNDR
row (51.4 to 53.0 dB at every corner), `late_overload` (the overload flag decoded one clock late) by
the logic testbench (29 failures), and `ci_unit_on_dac_line` (one Ci1 unit's plate dropped on a DAC
line in the layout script) by the LVS.

The whole-modulator runs are still the open problem. Five of the eight runs at -0.5 and +0.5 FS
stop with "timestep too small" (tt +0.5 FS at 10.75 us, ss_hot at 5.00 and 9.40 us, ff_cold at
4.85 and 2.90 us), each 2.6 ns after a rising clock edge as the bootstraps turn on, and so does one
of the three mismatch samples (6.15 us). The runs that go through read a mean code of exactly 2 at
tt -0.5 FS and at ss_cold -0.5 FS and 6 at ss_cold +0.5 FS, and the model run from the same reset
on the same corner's block figures agrees within 0.20 %FS. A run that goes through takes about
1,100 Newton iterations a clock and 16 to 26 CPU minutes, depending on the machine's load.

The CI run took 61 minutes of wall time and 337 CPU minutes on this machine's 8 cores, with the two
configurations side by side and the model records running beside it (91 and 495 in the cut before).
`.ci/run` of commit 4a0f3ad, which changed only documents and pending texts since, gave the same
verdicts on an otherwise idle machine in 45 minutes and 258 CPU minutes. Both are over the plan's 40
minutes and 240 CPU minutes, and the CI depends on this machine's 8 cores. `.ci/run` of commit
834d531, whose circuits are those of 10a3918 (since then documents, comments and a restructuring of
mod_dc's start state and the model's clock plan that left the decks as they were), gave the same
verdicts and open items, and the same figures where compared (int1 settling, bootstrap stress, vcm
through reset, loop-equation clocks and the stretch rows), in a clean clone on a slower 8-core
machine (Xeon at 2.0 GHz, nothing else running) in 99 minutes and 564 CPU minutes; each
whole-modulator run that goes through took 34 to 43 minutes there. This is listed in
`signoff/pending` as a miss of the plan.

## Tools

The project needs ngspice 45, xschem, Magic and Netgen, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts (`$FLOW_HOME`), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy,
pytest, pydsm (a reference loop in the model's tests, built against Debian's libopenblas-dev) and
KLayout's Python module (`$PYTHON_EXE`), and `signoff`, the sign-off command that judges the
benches against the specification's limits. Only a `signoff run` whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means every failing item is listed in `signoff/pending`.

## Commands

Run the whole modulator at typical with a DC input of +0.5 FS and print the 128-clock mean code
(`mean_code`, 6 is ideal) with the other figures of the run:

    make mod-dc DCIN=0.5

Run the project's tests:

    make test

Draw the first integrator in Magic from `layout/int1.tcl` and write build/layout/int1.gds, with
the schematic it is compared with (`make netlist` does this too):

    make layout

`make signoff` runs the sign-off of the modulator (`signoff/sagebrush.toml`). The first
integrator has a configuration of its own (`signoff/int1.toml`), which checks its layout (DRC,
LVS, a planted layout fault) and simulates its settling on the extracted netlist. `.ci/run` is
what CI runs: it builds the netlists, runs the tests and then both configurations side by side.

The output logic (`rtl/smash_dout.sv`) has its testbench in Icarus and a flow script through the
kit's stock OpenROAD flow (ORFS in `$FLOW_HOME`); `make logic` runs both, and `make logic-vectors`
writes the testbench's vectors again from the loop model.

The loop model (`model/`) takes its parameters from block simulations at each corner
(`benches/model_sndr.py`). The records too long for CI (20 mismatch seeds at every corner, SNDR
against input level, recovery from overload, and the plots in doc/) are written by

    make model-records

and collected in doc/model_records.md. The datasheet's schematic images come from
`make schematic-png`, which needs xvfb.

Run each block's shortest bench at the crossings of the specification's ranges (fast and hot at
1.08 V, slow transistors with fast passives, fast transistors with slow passives), outside CI, and
write the table in doc/crossings.md:

    make -j 4 crossings
