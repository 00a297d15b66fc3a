# sagebrush-mash datasheet

sagebrush-mash converts a differential input into a 9-level code at 10 MHz, for a 312.5 kHz band
at an oversampling ratio of 16. Two first-order switched-capacitor stages form a sturdy MASH 1-1.
In full-scale units the loop is

    x1[n+1] = x1[n] + u[n] - V1[n]
    q1[n]   = x1[n] + V2[n] / 4
    V1[n]   = Q9(q1[n])
    x2[n+1] = x2[n] + 6 (x1[n] - V1[n])
    V2[n]   = Q9(x2[n])

and the output V1 carries the input delayed by one clock, with stage 1's quantization error
shaped to second order. No digital cancellation filter follows, so the code can be decimated as it
is. Stage 2 decides first, in the first few nanoseconds of the clock, and its feedback charge
settles at q1 before stage 1 latches at the falling clock edge. Only the first DAC has to match.

Full scale (FS) is 0.4 V peak differential, equal to vrefp - vrefn. The output code is the ones
count of d1, from 0 to 8, and 4 is zero. For example, a DC input of +0.25 FS gives a mean ones
count of 5 over a long window.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinn | input | analog input, 0.4 V peak differential full scale |
| vrefp, vrefn | input | 0.8 V and 0.4 V references, with about 18 uA through the ladder between them |
| clk | input | 10 MHz, 50% duty cycle, vdd levels |
| rst | input | active high, holds both integrators with differential shorts while the clocked CMFB settles the common mode |
| d1_7 .. d1_0 | output | stage-1 thermometer code, the converter output |
| d2_7 .. d2_0 | output | stage-2 thermometer code, for test |

After power-up, hold rst for at least 8 clocks (the bias starts within about 1 us), then allow
16 clocks for the common-mode loops before using the code.

## Timing

One period is 100 ns and the clock rises at 0. The edges move with the corner. The times below are
readings of the `clkgen_timing` waveforms at tt on the schematic.

| Event | Typical time |
|---|---|
| trk2 opens and the stage-2 comparators hold x2 | at the rising edge |
| p2 opens | 0.5 ns after the rising edge |
| l2 rises, the stage-2 comparators decide on the held x2 and drive C_v | 1.3 ns |
| p1 and p1d close, the input is sampled, C_x joins x1 and stage 2 samples x1 | 2.1 ns |
| trk1 opens and the stage-1 comparators hold q1, trk2 closes | at the falling edge |
| l1 rises and the stage-1 comparators decide | about 0.35 ns after trk1 opens |
| p1 opens, then p1d | about 1.3 ns after the falling edge |
| p2 and p2d close and l1 falls, then DAC1, the stage-2 copy and both integrators settle | 3.1 ns after the falling edge |
| trk1 closes while q1 is parked at vcm | 1.8 ns after l1 falls |

The margins that the clock generator's rows hold at tt on the schematic (CI run of 10a3918) are 0.86 ns of non-overlap between the p1
and p2 groups, l1 0.54 ns ahead of p1 opening, l2 0.75 ns inside its window, p2 closing 3.11 ns
after the falling edge, trk1 opening 0.35 ns before l1 rises, l1 falling 1.83 ns before trk1
closes, and trk2 opening 0.80 ns before l2 rises.

The comparators never load q1 or x2 while they decide. Each of their four gates has a hold
capacitor behind a transmission gate, which tracks for tens of nanoseconds and opens just before the
strobe. The stage-1 gates reconnect only while q1 is parked, so a kick left on them goes into vcm
and not into x1 through C_x.

## Operating range

| Item | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Input common mode | 0.6 V +/- 50 mV |
| Each input pin, absolute | 0.35 to 0.85 V |
| Input source | at most 100 ohm per side; the input is switched-capacitor, 4.8 pF per side charged in every p1 |
| References | 0.8 V and 0.4 V, each through at most 10 ohm |

The input common mode matters more than usual here. The input capacitors sample the input and then
land on DAC levels that average 0.6 V, so OTA1's input common mode settles at 0.90 V - Vicm. At
Vicm = 0.55 V the PMOS input pair sits at 0.35 V, which the tail still holds at 1.08 V. A source
centred at half the supply (0.54 V at 1.08 V) is just outside the range, and one centred at 0.4 V
would leave the tail in triode. The bootstrapped input switch keeps every device within 1.32 V over
the whole pin range except for the few millivolts noted in the results.

## Results

Each figure is marked by where it comes from: the Python model on block simulations of the
schematics, the transistor schematic, the extracted layout, or the output logic. It is the worst
over the corners tt, ss_hot, ss_cold and ff_cold in the CI run of commit 10a3918 (`.ci/run` in a
clean clone), unless a corner is named. The rows still open are listed with their reasons in
`signoff/pending`.

| Row | Limit | Worst | Corner | From | Run | Status |
|---|---|---|---|---|---|---|
| int1 settling to 0.1% of a full-scale DAC step, against x1 0.2 ns before p2 opens | 40 ns | 33.1 ns | ss_hot | extracted | CI 10a3918 | met with int1 extracted, open until its neighbours are drawn |
| int1 settling, same reference | 40 ns | 31.4 ns | ss_hot | schematic | CI 10a3918 | met |
| int1 settling, same reference, at an input common mode of 0.55 and 0.65 V | 40 ns | 31.8 ns | ss_hot | schematic | CI 10a3918 | met |
| int1 layout: DRC, LVS, planted layout fault | 0, match, caught | 0, match, caught |  | extracted | CI 10a3918 | met |
| OTA1 DC gain, loop phase margin, CMFB phase margin | 60 dB, 55 deg, 45 deg | 67.8 dB, 66.8 deg, 101.6 deg | ss_hot, ss_cold, ff_cold | schematic | CI 10a3918 | met |
| OTA2 DC gain, loop phase margin, CMFB phase margin | 60 dB, 55 deg, 45 deg | 65.6 dB, 79.4 deg, 83.0 deg | ss_hot, ff_cold, ss_hot | schematic | CI 10a3918 | met |
| OTA gain, stretch | 70 dB | 67.8 and 65.6 dB | ss_hot | schematic | CI 10a3918 | stretch, missed |
| Bias start-up after a 1 us supply ramp | 5 us | 1.01 us | ss_cold | schematic | CI 10a3918 | met |
| Stage-2 feedback margin before the stage-1 hold | 5 ns | 33.7 ns | ss_cold | schematic | CI 10a3918 | met |
| Comparator offset sigma, 20 mismatch samples | 5 mV | 4.10 mV | tt | schematic | CI 10a3918 | met |
| Comparator decision at 1 mV | 2 ns | 1.70 ns | ss_cold | schematic | CI 10a3918 | met |
| Stage-1 and stage-2 transition points | 0.25 LSB | 0.0625 and 0.168 LSB | every corner, ss_cold | schematic | CI 10a3918 | met |
| Bootstrap device stress, inputs 0.35 to 0.85 V | 1.32 V | 1.328 V | ff_cold | schematic | CI 10a3918 | open |
| SNDR, -6 dBFS sine, nominal devices | 60 dB | 63.2 dB | ss_cold | model | CI 10a3918 | met; the model leaves out OTA1's noise and stage 2's settling shortfall (both pending) |
| SNDR, -6 dBFS sine, 20 mismatch seeds | 60 dB | 62.2 dB | ss_hot | model | CI 10a3918 | met; the model leaves out OTA1's noise and stage 2's settling shortfall (both pending) |
| SNDR at typical, stretch | 66 dB | 63.8 dB | tt | model | CI 10a3918 | stretch, missed; the model leaves out OTA1's noise and stage 2's settling shortfall (both pending) |
| SNDR shift for a 1% error in one stage-2 DAC unit | 1 dB | 0.52 dB | ss_hot | model | CI 10a3918 | met; the model leaves out OTA1's noise and stage 2's settling shortfall (both pending) |
| DC mean error at -0.5 and +0.5 FS, typical and every corner | 1 %FS | 0 %FS where the run goes through | tt -0.5, ss_cold -0.5 and +0.5 FS | schematic | CI 10a3918 | open, 5 of the 8 runs stop with "timestep too small" |
| 128-clock means, model against transistors | 0.5 %FS | 0.20 %FS | tt and ss_cold, -0.5 FS | model and schematic | CI 10a3918 | open, no figure where the transistor run stops |
| DC mean error at +0.3 FS | 1 %FS | 0.12 %FS | tt | schematic | CI 10a3918 | met |
| Power from the supply and both references | 2.6 mW | 1.81 mW at -0.5 FS | tt | schematic | CI 10a3918 | open, the tt +0.5 FS run stops early |
| Untrimmed offset with mismatch, 3 samples | printed | +0.59 and +0.78 %FS | tt | schematic | CI 10a3918 | printed, the third sample stops |
| Output logic: testbench failures, unknowns after reset | 0, 0 | 0, 0 |  | logic | CI 10a3918 | met |
| Output logic: setup and hold slack, routing violations | 0 ns, 0 ns, 0 | 29.0 ns, 0.23 ns, 0 | slow and fast Liberty corners, 5% derate | logic | CI 10a3918 | met |

The README lists the remaining block rows (common modes, the stage-2 steps, the clock generator's
margins and the loop-equation check) with the same run.

## Power

The power is budgeted at 2.2 mW of the 2.6 mW limit at typical. The whole modulator drew 1.81 mW
from the supply and both references at -0.5 FS and tt (schematic, CI 10a3918). The block benches
measure most parts on their own, at tt and 1.2 V, as listed below. Those figures come from
`signoff sim signoff/sagebrush.toml BENCH --corner tt` on the schematics of this cut.

| Block | Budget | Measured | Source |
|---|---|---|---|
| OTA1 | 1.1 mW | 1.10 mW in the fold sinks (0.920 mA), boosters and bias legs not included | ota1_ac, tt, schematic |
| OTA2 | 0.4 mW | 0.29 mW in the fold sinks (0.238 mA) | ota2_ac, tt, schematic |
| Bias | 0.1 mW | not measured alone, its outputs deliver 33.5 uA (ib1) and 8.7 uA (ib2) | bias_startup, tt, schematic |
| Comparators with their track-and-hold, all 16 | 0.4 mW | 0.082 mW | cmp_offset, tt, schematic |
| Clocks | 0.1 mW | about 0.15 mW (0.23 mW for the generator, both bootstraps and 16 comparators, less the comparators) | clkgen_timing, tt, schematic |
| Ladder, vcm and DAC | 0.1 mW | about 7 uW in the ladder (18 uA from 0.4 V), computed from the typical resistance of the rppd segments (about 1.36 kohm each), not simulated | estimate |
| Whole modulator | 2.2 mW | 1.81 mW | mod_dc at -0.5 FS, tt, schematic, CI 10a3918 |

The bias generator with both OTAs held in reset draws 1.32 mA (1.58 mW) in bias_startup, against
1.6 mW budgeted for the three. The OTA benches each carry a replica OTA and a second bias
generator, so their supply current is not a figure of one block.

## Output logic

`rtl/smash_dout.sv` turns the two thermometer codes into the converter's output. It is
synthesisable SystemVerilog, closed through the kit's stock OpenROAD flow at 10 MHz.

| Port | Direction | Description |
|---|---|---|
| clk | input | the modulator's CLK |
| rst | input | synchronous, active high |
| d1[7:0], d2[7:0] | input | the stage-1 and stage-2 thermometer codes (bit 0 is the lowest threshold) |
| code[3:0] | output | ones count of d1, registered; 4 is a zero input, and reset gives 4 |
| overload | output | asserted after eight stage-2 codes in a row at either rail, cleared by the first code off the rails |

d1 is taken on the rising edge, about 50 ns after the stage-1 latch settled on the falling edge,
and d2 on the falling edge, because stage 2 latches only about 2.5 ns after the rising edge. After
each rising edge both outputs belong to the clock period that just ended. A bubble in d1 costs one
level at most, since the ones count never needs a bubble correction. Stage 2 sits at a rail in
about 7.5% of clocks in normal operation, so the flag waits for eight in a row. The flow script
assumes these input and output delays (rtl/flow/smash_dout.sdc):

| Signal | Referenced to | Latest | Earliest |
|---|---|---|---|
| d1 | falling edge | 5 ns | 0.5 ns |
| d2 | rising edge | 8 ns | 1 ns |
| rst | rising edge | 20 ns | 0 ns |
| code, overload | rising edge | 20 ns | 0 ns |

## Schematics

The leaf cells are xschem schematics in `xschem/`, netlisted by `make netlist`. The two below are
exported by `make schematic-png`.

![OTA1 schematic](ota1_schematic.png)

OTA1 is a fully differential folded cascode with a PMOS input pair. The bias legs are on the left,
the core in the middle with each side's cascode column (load, PMOS cascode, boosted NMOS cascode,
fold sink), and the switched-capacitor CMFB below. The booster on each fold node holds the fold
node near 0.28 V. The sink carries 7/6 of the tail, and most of it sits on vbn, out of the CMFB's
reach, so a common-mode kick cannot starve a cascode while the output slews. ota2 has the same
topology with smaller devices.

![Comparator schematic](cmp_schematic.png)

The comparator has a track-and-hold on each of its four gates (signal pair and reference pair), a
StrongARM core with a clocked tail and a bleed that settles the tail in reset, a NAND set-reset
latch, and a two-inverter buffer on each output for the DAC select. The latch reads the core through
a minimum PMOS and the bottom NMOS of each NAND, so its load on the core hardly depends on the
stored bit.

## Settling of the drawn first integrator

![int1 settling, extracted, ss_hot](int1_settle.png)

The plot shows x1 over the full-scale DAC step in the slowest corner (ss_hot) on the extracted
int1, with the 40 ns limit and the 0.1% band around x1's value 0.2 ns before p2 opens (the lower
panel's "final value"), which x1 still approaches after the phase: the error is still falling at
the end of the plot. Against that reference x1 settles at 33.1 ns, so against its settled value the
margin to the limit is less than the 6.9 ns shown. The bench drives and loads int1 with its real
neighbours, which are still schematics. The plot is drawn by
`doc/plot_settle.py` from the ss_hot run of signoff/int1.toml in the CI run of 10a3918, with
`python3 doc/plot_settle.py build/signoff/int1/spec/int1_settle/ss_hot doc/int1_settle.png TITLE`.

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

## Model

The behavioural model (`model/loop.py`) runs the loop equations above clock by clock, with each
term taken from the circuit: every DAC1, stage-2 and C_v unit and the coefficients a1, g, c and
alpha from the capacitor values, the sixteen thresholds with the ladder's taps and each
comparator's trip point, the reference levels as the chip sees them, finite OTA gain as a leak and
a step-gain error, settling with the OTAs' time constant and slew rate in the phase time, the
outputs' swing limits, and seeded input-referred noise. `benches/model_sndr.py` takes these from
block simulations of the transistor schematics at the same corner and, for a mismatch sample, with
that sample's kit mismatch (the capacitor units, the ladder and a trip search on all sixteen
comparators, q1's attenuation from an AC run of quant1, and a step of each integrator with its
real bias, ladder and select, but without quant2's hold capacitors, so stage 2 settles faster in the
model than in the modulator). With ideal blocks the model gives 64.4 dB at -6 dBFS (9 levels,
g = 6, 16,384 samples), within 0.1 dB of the equivalent single loop run in pydsm.

In the CI run of 10a3918 the model gives at least 63.2 dB at -6 dBFS with nominal devices
(ss_cold), 62.2 dB over 20 mismatch seeds at ss_hot, 63.8 dB at typical against the 66 dB
stretch, and an SNDR shift of 0.52 dB for a 1% error in one stage-2 DAC unit. These figures leave
out two effects, both listed in `signoff/pending`: OTA1's own noise (`model_noise_ota`), and stage
2's settling shortfall (`model_x2_step`): the model's step deck gives a full x2 step, while `s2fb`
reads large x2 steps at 0.836 of ideal at ss_hot in the same run. The margin over 60 dB is
therefore smaller than these figures show.

The records too long for CI (every corner with 20 mismatch samples, SNDR against input level and
recovery from overload) are in doc/model_records.md, made by `make model-records`. The loop
stays stable up to about -3 dBFS (66.6 dB at tt), and after a +1 dBFS burst it recovers within
five clocks at every corner.

![Model spectrum at -6 dBFS, ss_cold](model_spectrum.png)

![Model SNDR against input level](model_sndr_level.png)

## Blocks

| Cell | Kind | Contents |
|---|---|---|
| ota1, ota2 | schematic | fully differential folded cascode, PMOS input at 0.3 V, cascoded NMOS sink, switched-capacitor CMFB to vcm |
| bias | schematic | PTAT beta multiplier plus a threshold-referenced core (Vgs across rppd), summed at each output so that the current holds up at ss_cold, a start-up that lets go only when both cores run, and vicm at vdd/4 |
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
the same levels as the stage-2 taps, so each quantizer has a string of its own. Stage 2 holds x2 at
half scale: its eight units of 188 fF against Ci2 of 0.5 pF give g/2 = 3. The stage-2 DAC copy and
C_v take their reference from the same data-driven select (`dacsel`) through a transmission gate on
the phase. The select pair only moves while that gate is open in the other phase, so the unit never
sees the select glitch.

## Noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise of
this clocked circuit is an estimate from `.noise`, not a simulated figure. The model's block
simulation runs `.noise` on the stage-1 sampling network in p1 (the bootstrapped switches and the
input units, checked against kT/C on one rppd unit so that a silent resistor model is caught) and
takes p2 as equal. OTA1's own noise, the DAC switches and stage 2 are not in the estimate yet
(signoff/pending). The plan's budget for all thermal noise in band is about 4e-10 V^2, -76 dBc at
-6 dBFS and 85 C.
