# sagebrush-mash datasheet

sagebrush-mash converts a differential input into a 9-level code at 10 MHz. Two first-order
switched-capacitor stages form a sturdy MASH 1-1. In full-scale units the loop is

    x1[n+1] = x1[n] + u[n] - V1[n]
    q1[n]   = x1[n] + V2[n] / 4
    V1[n]   = Q9(q1[n])
    x2[n+1] = x2[n] + 6 (x1[n] - V1[n])
    V2[n]   = Q9(x2[n])

and the output V1 carries the input delayed by one clock, with stage 1's quantization error
shaped to second order. Stage 2 decides first, in the first few nanoseconds of the clock, so its
feedback charge must settle at q1 before stage 1 latches at the falling clock edge.

This is a first transistor cut: every block is a schematic, no layout is drawn yet, and several
rows are still open (see the README's results and `signoff/pending`).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinn | input | analog input, 0.4 V peak differential full scale, common mode 0.6 V +/- 50 mV, each pin within 0.35 to 0.85 V |
| vrefp, vrefn | input | 0.8 V and 0.4 V references; about 15 uA flows through the ladder between them |
| clk | input | 10 MHz, 50% duty cycle, vdd levels |
| rst | input | active high; holds both integrators with differential shorts and precharges the CMFB |
| d1_7 .. d1_0 | output | stage-1 thermometer code, the converter output (ones count 0 to 8) |
| d2_7 .. d2_0 | output | stage-2 thermometer code, for test |

After power-up, hold rst for at least 8 clocks (the bias starts within about 1 us), then allow
32 clocks for the common-mode loops before using the code.

## Timing

One period is 100 ns and the clock rises at 0. The generator's edges move with the corner; the
figures below are the typical corner's, from the `clkgen_timing` bench.

| Event | Typical time |
|---|---|
| p2 opens | 0.5 ns after the rising edge |
| l2 rises, stage-2 comparators decide on the settled x2, C_v driven | 1.3 ns |
| p1 and p1d close; input sampled, C_x on x1, stage 2 samples x1 | 2.1 ns |
| l1 rises, stage-1 comparators decide | 0.3 ns after the falling edge |
| p1 opens, then p1d | 1.2 ns after the falling edge |
| p2 and p2d close; DAC1, the stage-2 copy and both integrators settle | 3.1 ns after the falling edge |

## Blocks

| Cell | Kind | Contents |
|---|---|---|
| ota1, ota2 | schematic | fully differential folded cascode, PMOS input at 0.3 V, cascoded NMOS sink, switched-capacitor CMFB to vcm |
| bias | schematic | constant-gm core on rppd with start-up; reference currents for both OTAs; vicm = vdd/4 |
| swboot | schematic | bootstrap for one input side, eight sampling NMOS in an isolated p-well |
| swn, swp, swtg | schematic | NMOS, PMOS and transmission-gate unit switches |
| cmp | schematic | StrongARM with two input pairs and a NAND set-reset latch, 20 transistors |
| ladder | schematic | 64 rppd segments from vrefn to vrefp, decoupled taps |
| inv, nor2, clkgen | schematic | gates and the non-overlapping clock generator with delayed phases and strobes |
| dacsel | SPICE | reference select of one DAC bit, driven by the comparator latch |
| int1, int2 | SPICE | unit arrays, switches, OTA, reset shorts |
| quant1, quant2 | SPICE | summing capacitors, C_v units, eight comparators |
| smash_top | SPICE | the whole modulator |

Stage 1 uses eight 20 x 20 um cap_cmim units per side (603 fF) for both the input and DAC1, with
the same eight units as Ci1, so a1 = 1 by ratio. C_x is 32 units of 7 x 7 um (2.4 pF) per side
and C_v eight more, so c = 1/4 by ratio, and the comparator gates and wiring bring q1's
attenuation to 0.75. Stage 2 holds x2 at half scale: its eight units
of 188 fF against Ci2 of 0.5 pF give g/2 = 3. The stage-2 DAC copy and C_v take their reference
from the same data-driven select (`dacsel`) through a transmission gate on the phase. The select
pair only moves while that gate is open in the other phase, so the unit never sees the select
glitch.

## Noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the
thermal noise of this clocked circuit is an estimate from the sampling capacitors (kT/C with
4.8 pF per side, about 4e-10 V^2 in band) and not a simulated figure. No `.noise` run is made yet.
