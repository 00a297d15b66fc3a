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

Every figure below comes from one CI run, `.ci/run` of commit d278d47 in a clean clone on
2026-12-21 (8 cores), on the transistor schematics (no layout is drawn yet). "Worst" is the worst
value over the corners tt, ss_hot, ss_cold and ff_cold unless a corner is named. Rows not met stand
in `signoff/pending` with their reasons, and doc/failures.md says what was tried.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| int1 settling to 0.1% of a full-scale step | 40 ns | 31.6 ns | ss_hot (22.0 at tt) | met, schematic; extracted row open (not drawn) |
| int1 settling, schematic target at the slow corners (own row) | 32 ns | 31.6 ns | ss_hot | met, schematic |
| int1 settling at an input common mode of 0.55 and 0.65 V (own row) | 40 ns | 32.1 ns | ss_hot, 0.55 V | met, schematic |
| OTA1 DC gain, loop phase margin, CMFB phase margin | 60 dB, 55 deg, 45 deg | 67.8 dB, 66.8 deg, 101.6 deg | ss_hot, ss_cold, ff_cold | met, schematic, also at 0.55 and 0.65 V |
| OTA2 DC gain, loop phase margin, CMFB phase margin | 60 dB, 55 deg, 45 deg | 65.6 dB, 79.4 deg, 83.0 deg | ss_hot, ff_cold, ss_hot | met, schematic |
| OTA gain, stretch | 70 dB | 67.8 and 65.6 dB | ss_hot | stretch, missed |
| Bias start-up after a 1 us supply ramp | 5 us | 1.01 us | ss_cold | met, schematic |
| Bias currents, OTA1 and OTA2 (own rows) | 20 to 46 and 4.5 to 11.5 uA | 27.1 to 36.8 and 6.0 to 9.2 uA | ss_cold, ff_cold | met, schematic |
| Stage-2 feedback margin before the stage-1 hold | 5 ns | 32.0 ns | ss_cold | met, schematic |
| q1 step for a stage-2 code from all zeros to all ones (own row) | 0.8 to 1.2 | 0.951 | ss_hot | met, schematic |
| x2 step for a known x1 - V1 (own row) | 0.8 to 1.2 | 0.840 | ss_hot | met, schematic |
| Comparator offset sigma, 20 mismatch samples (own row) | 5 mV | 4.11 mV | tt | met, schematic |
| Comparator decision at 1 mV, hysteresis, strobe kick (own rows) | 2 ns, 0.5 mV, 5 mV | 1.73 ns, 0.07 mV, 0.37 mV | ss_cold, tt, ff_cold | met, schematic |
| Stage-1 transition points, stage-2 step, alpha (own rows) | 0.25 LSB, -1.25 to -0.75, 0.49 to 0.51 | 0.156 LSB, -0.94, 0.502 | ss_hot, ss_hot, ss_cold | met, schematic |
| q1 common mode at the stage-1 hold (own row) | 10 mV | 23.6 mV | ss_hot (13.6 at tt) | open |
| vcm movement within a clock, quantizer bench (own row) | 5 mV | 45.0 mV | ss_hot | open |
| Stage-2 transition points with x2 from the real int2 (own row) | 0.25 LSB | 0.83 LSB | ss_hot (0.27 at tt) | open |
| x2 common mode at the stage-2 hold (own row) | 10 mV | 94.9 mV | ss_hot (7.0 at tt) | open |
| Clock generator: non-overlap, strobe and track-phase order (own rows) | 0.2 to 1 ns margins | all met | ff_cold | met, schematic |
| Bootstrap device stress, inputs 0.35 to 0.85 V (own row) | 1.32 V | 1.328 V | ff_cold | open |
| Reset leaves vcm and x1's common mode alone (own rows) | 5 and 10 mV | -5.5 and -10.7 mV | ss_cold | open |
| DC mean error at -0.5 and +0.5 FS, typical (dc_typical) | 1 %FS | no figure | tt | open: both runs stop with "timestep too small" |
| DC mean error, every corner (dc_corners) | 1 %FS | 0 %FS in the 2 runs that finished | ss_hot, ss_cold at +0.5 FS | open: 6 of 8 runs stop early |
| Power from the supply and both references | 2.6 mW | no figure at tt | 1.27 and 1.47 mW at ss_cold and ss_hot | open: both tt runs stop early |
| +0.3 FS point: mean, stage-2 activity, loop equations (own rows) | 1 %FS, 16, 0 clocks | no figure | tt | open: the run stops at 3.75 us |
| Untrimmed offset with mismatch, 3 samples (stretch) | printed | no figure | tt | all 3 samples stop early |
| Model rows, logic rows | | | | not built yet |

The planted faults `reversed_stage2` (stage-2 quantizer inputs swapped) and `swapped_x2` (x2p and
x2n crossed inside `stage2`) are both caught by the q1-step row of `s2fb` at every corner.

The whole-modulator runs are the open problem of this cut. With the track-and-hold comparators, the
new bias and the new OTAs, 10 of the 12 runs stop with "timestep too small", mostly 1 to 1.5 ns after
a falling clock edge, and at ff_cold on a rising edge. In the tt +0.5 FS run the stop falls 0.3 ns
after l1 rises, while the stage-1 comparators regenerate on their held inputs. The two that ran
through (+0.5 FS at ss_cold and ss_hot) read a mean code of exactly 6, 1.27 and 1.47 mW, and about
1,100 Newton iterations a clock.

The CI run took 93 minutes of wall time and 659 CPU minutes on this machine's 8 cores, with the two
configurations one after the other. Both figures are over
the plan's 40 minutes and 240 CPU minutes. One whole-modulator run of 152 clocks took 39 CPU minutes
at ss_cold with eight runs in parallel, against the 15 CPU minutes that the plan budgets, and the
quantizer benches take 10 to 15 CPU minutes a corner. These are listed as misses of the plan.

## Tools

The project needs ngspice 45, xschem, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with NumPy, pytest and KLayout's Python module (`$PYTHON_EXE`), and `signoff`, the sign-off command that judges the benches against the
specification's limits. Only a `signoff run` whose last line is SIGNOFF PASS is signed off.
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
LVS, a planted layout fault) and simulates its settling on the extracted netlist. `.ci/run` is what CI runs: it builds the netlists, runs the
tests and then both configurations.

Run each block's shortest bench at the crossings of the specification's ranges (fast and hot at
1.08 V, slow transistors with fast passives, fast transistors with slow passives), outside CI, and
write the table in doc/crossings.md:

    make -j 4 crossings
