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

This is the third transistor cut. The first integrator is drawn and signed off from its extracted
layout, every other block is a schematic, and the rows still open are listed with their figures in
the README's results and in `signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinn | input | analog input, 0.4 V peak differential full scale, common mode 0.6 V +/- 50 mV, each pin within 0.35 to 0.85 V |
| vrefp, vrefn | input | 0.8 V and 0.4 V references; about 15 uA flows through the ladder between them |
| clk | input | 10 MHz, 50% duty cycle, vdd levels |
| rst | input | active high; holds both integrators with differential shorts, while the clocked CMFB settles the common mode |
| d1_7 .. d1_0 | output | stage-1 thermometer code, the converter output (ones count 0 to 8) |
| d2_7 .. d2_0 | output | stage-2 thermometer code, for test |

After power-up, hold rst for at least 8 clocks (the bias starts within about 1 us), then allow
16 clocks for the common-mode loops before using the code.

## Operating range

| Item | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Input common mode | 0.6 V +/- 50 mV |
| Each input pin, absolute | 0.35 to 0.85 V |
| References | 0.8 V and 0.4 V, each through at most 10 ohm |

The input common mode matters more than usual here. The input capacitors sample the input and then
land on DAC levels that average 0.6 V, so OTA1's input common mode settles at 0.90 V - Vicm. At
Vicm = 0.55 V the PMOS input pair sits at 0.35 V, which the tail still holds at 1.08 V. A source
centred at half the supply (0.54 V at 1.08 V) is just outside the range, and one centred at 0.4 V
would leave the tail in triode. The bootstrapped input switch keeps every device within 1.32 V over
the whole pin range at 1.32 V except for the few millivolts noted in the results.

## Timing

One period is 100 ns and the clock rises at 0. The generator's edges move with the corner. The
absolute times below are approximate readings of the `clkgen_timing` waveforms at tt on the
schematic. The margins that its rows hold come from the CI run of commit 522f67e at tt: 0.86 ns of
non-overlap between the p1 and p2 groups, l1 0.54 ns ahead of p1 opening, l2 0.75 ns inside its
window, p2 closing 3.11 ns after the falling edge, trk1 opening 0.35 ns before l1 rises, l1 falling
1.83 ns before trk1 closes, and trk2 opening 0.80 ns before l2 rises.

| Event | Typical time |
|---|---|
| trk2 opens, stage-2 comparators hold x2 | at the rising edge |
| p2 opens | 0.5 ns after the rising edge |
| l2 rises, stage-2 comparators decide on the held x2, C_v driven | 1.3 ns |
| p1 and p1d close; input sampled, C_x on x1, stage 2 samples x1 | 2.1 ns |
| trk1 opens, stage-1 comparators hold q1; trk2 closes, stage-2 comparators track x2 again | at the falling edge |
| l1 rises, stage-1 comparators decide | about 0.35 ns after trk1 opens |
| p1 opens, then p1d | about 1.3 ns after the falling edge |
| p2 and p2d close, l1 falls; DAC1, the stage-2 copy and both integrators settle | 3.1 ns after the falling edge |
| trk1 closes while q1 is parked at vcm | 1.8 ns after l1 falls |

The comparators never load q1 or x2 while they decide. Each of their four gates has a hold
capacitor behind a transmission gate, which tracks for tens of nanoseconds and opens just before the
strobe. The stage-1 gates reconnect only while q1 is parked, so a kick left on them goes into vcm
and not into x1 through C_x.

## Blocks

| Cell | Kind | Contents |
|---|---|---|
| ota1, ota2 | schematic | fully differential folded cascode, PMOS input at 0.3 V, cascoded NMOS sink, switched-capacitor CMFB to vcm |
| bias | schematic | PTAT beta multiplier plus a threshold-referenced core (Vgs across rppd), summed at each output, so the current holds up at ss_cold; start-up released only when both cores run; vicm = vdd/4 |
| swboot | schematic | bootstrap for one input side, eight sampling NMOS in an isolated p-well |
| swn, swp, swtg | schematic | NMOS, PMOS and transmission-gate unit switches |
| cmp | schematic | StrongARM with two input pairs, a track-and-hold on each of its four gates, a NAND set-reset latch and a two-inverter buffer for the DAC select |
| ladder | schematic | two strings of 32 rppd segments from vrefn to vrefp (about 18 uA), decoupled taps, both midpoints on vcm with about 22 pF |
| inv, nor2, clkgen | schematic | gates and the non-overlapping clock generator with delayed phases, strobes and the comparators' track phases |
| dacsel | SPICE | reference select of one DAC bit, driven by the comparator latch |
| int1, int2 | SPICE | unit arrays, switches, OTA, reset shorts |
| quant1, quant2 | SPICE | summing capacitors, C_v units, transmission-gate park switches, eight comparators |
| stage2 | SPICE | int2 and quant2 wired as in the modulator, used by the top level and the stage-2 benches alike |
| smash_top | SPICE | the whole modulator |

Stage 1 uses eight 20 x 20 um cap_cmim units per side (603 fF) for both the input and DAC1, with
the same eight units as Ci1, so a1 = 1 by ratio. C_x is 32 units of 7 x 7 um (2.4 pF) per side
and C_v eight more, so c = 1/4 by ratio. The comparators' hold capacitors (eight of 11.2 um per
side) and the wiring bring q1's attenuation to 0.5, and the stage-1 taps sit at 0.5 (2k-9)/8 FS,
the same levels as the stage-2 taps, so each quantizer has a string of its own. Stage 2 holds x2 at half scale: its eight units
of 188 fF against Ci2 of 0.5 pF give g/2 = 3. The stage-2 DAC copy and C_v take their reference
from the same data-driven select (`dacsel`) through a transmission gate on the phase. The select
pair only moves while that gate is open in the other phase, so the unit never sees the select
glitch.

## Layout of the first integrator

![int1 layout](int1_layout.png)

int1 is drawn in Magic by `layout/int1.tcl` (`make layout`) from the kit's device generators, with
straight metal from the script and no router. It measures 437 x 448 um (0.196 mm2). OTA1 takes five
rows at the top, each differential pair split into segments placed A B B A. Below it are the unit
switches in one row and the two bootstrapped switches, each in its own isolated p-well (deep n-well
ring over the buried layer). The 32 capacitor units of 20 x 20 um (eight input and DAC units and
eight Ci1 units per side) form a 4 x 8 common-centroid array inside a ring of dummies, so that
a1 = Cs/Ci1 and the two sides track to first order across gradients. Every int1 port is labelled
on metal in the top cell.

The layout passes the kit's KLayout DRC deck with no marker and matches its schematic in Magic and
Netgen. Neither tool knows the kit's isolbox, so the schematic that the layout is compared with
leaves it out, and `layout/check_wells.py` checks instead that each bootstrapped switch has one
isolated well holding exactly its twelve NMOS devices. The extracted netlist therefore carries no
well diodes on the bootstrapped sources. `signoff/int1.toml` simulates int1_settle on the
extracted netlist (capacitance only) at every corner. The whole-modulator runs still use the
schematic int1, because the extraction keeps every gate finger as its own device (1111 MOS
instances against about 150), which more than doubles the cost of a run.

## Noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the
thermal noise of this clocked circuit is an estimate from the sampling capacitors (kT/C with
4.8 pF per side, about 4e-10 V^2 in band) and not a simulated figure. No `.noise` run is made yet.
