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
    VREFP/VREFN -[dacsel, p2d]-+-> int1: ota1 + Ci1 4.8 pF --x1--+--> C_x 2.4 pF --+--> q1 --> quant1: 8 x cmp --> d1[7:0]
                                                                  |                 |      thresholds 0.75 (2k-9)/8 FS
                                                                  |     d2 --> C_v (8 units, C_x/4)
                                                                  +--> int2: 8 x 188 fF units sample x1, subtract V1
                                                                        ota2 + Ci2 0.5 pF --x2--> quant2: 8 x cmp --> d2[7:0]
    CLK --> clkgen --> p1 p1d p2 p2d l1 l2       bias --> ota1, ota2, vicm       ladder --> taps, vcm 0.6 V

The output code is the ones count of d1 (0 to 8, 4 is zero). The circuit, its timing and its
budgets are described in [doc/datasheet.md](doc/datasheet.md).

## Results

Every figure below is from the transistor schematic (no layout is drawn yet), simulated with
ngspice 45 and the kit's models through `signoff sim`. RESULTS_TABLE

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

`make signoff` runs the whole sign-off; `.ci/run` is what CI runs.
