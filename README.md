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

Every figure below comes from one sign-off run, `signoff run signoff/sagebrush.toml` of commit
51e7c0c in a clean clone on 2026-12-20 (8 cores), on the transistor schematics (no layout is drawn
yet). "Worst" is the worst value over the corners tt, ss_hot, ss_cold and ff_cold unless a corner
is named. Rows not met stand in `signoff/pending` with their reasons.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| DC mean error at -0.5 and +0.5 FS, typical (dc_typical) | 1 %FS | 0.195 %FS | tt | met, schematic |
| DC mean error, every corner (dc_corners) | 1 %FS | 0.195 %FS at tt and ss_cold, 0 at ss_hot | ff_cold has no figure | open: both ff_cold runs stall |
| Power from the supply and both references | 2.6 mW | 1.23 mW at +0.5 FS | tt | open: the -0.5 FS run reads 5e15 mW from one bad time point |
| int1 settling to 0.1% of a full-scale step | 40 ns | 45.2 ns | ss_cold (27.1 at tt) | open |
| OTA1 DC gain | 60 dB | 69.8 dB | ss_hot | met, schematic |
| OTA1 loop phase margin (worse of p1 and p2) | 55 deg | 75.6 deg | ss_cold | met, schematic |
| OTA1 CMFB phase margin | 45 deg | 89.5 deg | tt | met, schematic |
| OTA2 DC gain | 60 dB | 69.6 dB | ss_hot | met, schematic |
| OTA2 loop phase margin | 55 deg | 75.8 deg | ff_cold | met, schematic |
| OTA2 CMFB phase margin | 45 deg | 81.1 deg | tt | met, schematic |
| Bias start-up after a 1 us supply ramp | 5 us | 1.05 us | ss_hot | met, schematic |
| Stage-2 feedback margin before L1 | 5 ns | 42.7 ns | ss_cold | met, schematic |
| Off-level DC point, +0.3 FS (own row) | 1 %FS | 0.078 %FS, 108 stage-2 code changes | tt | met, schematic |
| q1 step for a stage-2 code of all ones (own row) | 0.8 to 1.2 | 0.746 | ff_cold (1.006 at tt) | open |
| x2 step for a known x1 - V1 (own row) | 0.8 to 1.2 | 0.977 | ss_cold | met, schematic |
| Quantizer transition points, stage 1 and 2 (own rows) | 0.25 LSB | 0.176 and 0.105 LSB | ss_cold | met, schematic |
| q1 common mode at L1 (own row) | 10 mV | 20.9 mV | ss_cold | open |
| Comparator offset sigma, 20 mismatch samples (own row) | 5 mV | 4.15 mV | tt | met, schematic |
| Bootstrap device stress (own row) | 1.32 V | 1.328 V | ff_cold | open |
| Untrimmed offset with mismatch, 3 samples (stretch) | printed | 0 %FS in 1 sample | tt | 2 of 3 samples stalled |
| OTA gain, stretch | 70 dB | 69.8 and 69.6 dB | ss_hot | stretch, missed |
| Model rows, logic rows | | | | not built yet |

The whole CI run took 72.8 minutes of wall time (387 CPU minutes) on this machine's 8 cores. One
whole-modulator run of 168 clocks took 33 minutes at ss_cold with eight runs in parallel, against
the 12 CPU minutes that the plan budgets; this is listed as a miss of the plan, not a row.

The plot shows the whole modulator at tt with a DC input of +0.5 FS, from the same run, made by
`doc/plot_mod.py`. After reset x1 holds 0.5 FS and stage 1 repeats code 6; the offsets walk x2
until stage 2 starts to move, after which stage 1 dithers between 4 and 8 around the same mean,
as the loop equations do for an input a little off a DAC level.

![whole modulator at tt, +0.5 FS](doc/mod_dc_tt.png)

## Tools

The project needs ngspice 45, xschem, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy
and pytest, and `signoff`, the sign-off command that judges the benches against the
specification's limits. Only a `signoff run` whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means every failing item is listed in `signoff/pending`.

## Commands

Run the whole modulator at typical with a DC input of +0.5 FS and print the 128-clock mean code
(`mean_code`, 6 is ideal) with the other figures of the run:

    make mod-dc DCIN=0.5

Run the project's tests:

    make test

`make signoff` runs the sign-off of the modulator (`signoff/sagebrush.toml`); the first
integrator has a configuration of its own (`signoff/int1.toml`), which holds the settling row that
is to be judged on the extracted layout. `.ci/run` is what CI runs: it builds the netlists, runs the
tests and then both configurations side by side.

Run each block's shortest bench at the crossings of the specification's ranges (fast and hot at
1.08 V, slow transistors with fast passives, fast transistors with slow passives), outside CI, and
write the table in doc/crossings.md:

    make -j 4 crossings
