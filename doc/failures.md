# Design failures

Each entry is a failure met while building the modulator, with its cause and the fix. The entries
under "Second cut" come from closing the corners.

## Whole modulator

**The operating point of the whole modulator did not converge.** Gmin and source stepping both
failed at tt. The switched-capacitor nodes float in DC and the comparator latches have several
solutions. The modulator benches now start from zero with `uic` and ramp the supply, references
and input over 100 ns, which also exercises the bias start-up at every run.

**The first whole-modulator netlist ran at about 30 s a clock at tt.** A quarter of its 1,165
transistors were DAC drivers (a NAND/inverter bank for every unit switch). The DAC units now take
their reference from a select pair driven by the comparator latch (`dacsel`, four transistors a
bit, shared by int1 and int2) through a transmission gate on p2d, which removed about 240
transistors.

**The stage-2 code came out one step short in s2fb (q1 step 0.75 of ideal).** l2 strobed at
2.3 ns, 0.3 ns after p1 closed, when OTA2's p1 CMFB capacitors had just connected to x2 and
pulled it 70 mV towards vcm. The top comparator missed a 1.5 FS input. l2 now rises midway
between p2 opening and p1 closing (1.3 ns at tt), where x2 is still settled, and a
`clkgen_l2_window` row holds that at every corner.

**The time step stalled while the supply came up.** Whole-modulator runs died with "timestep
too small" while a 100 ns supply ramp passed about 0.45 to 0.6 V, where the logic, the latches
and the switches all start to conduct together. ngspice named swboot's isolated-well diode or the
reference node behind the bench's 1 nH, and the failure moved with the DC input, the corner and
the tolerances: trapezoidal integration, Gear at reltol 2e-3 or 1e-4, gmin up to 1e-9 and a
slower ramp all failed some case, and removing the isolated well did not help. Four of the eight
CI runs of mod_dc died there. The bench now switches the supply, references and input on in
0.1 ns, which ran all four failing cases through; Gear with a gmin of 1e-9 S (1 nA at 1 V, under
20 uV on any integrating node in a phase) also cured one stall at 3.2 us in operation. trtol 12
and chgtol 1e-13 keep the run to about 10 s a clock at tt.

**The ff_cold runs still stall at a clock edge in operation.** In the sign-off run both ff_cold
whole-modulator runs died with "timestep too small" in swboot's isolated-well diode, at 3.2 us
and 5.5 us, each on a rising clock edge where the bootstrap closes. The other corners ran through.
This is not mended yet; the ff_cold items of the modulator rows stand open with that reason.

**The power of one tt run read 5e15 mW.** ngspice's average of the supply power over the
window took in one time point whose currents had not converged; the +0.5 FS run at the same
corner reads 1.23 mW. The figure comes straight from the raw time points, so a measure that
rejects such a point (or charge counted over each clock) is still to be written; the power row
stands open.

**The planted reversed-stage-2 fault could not be judged.** Its target row, the q1 step in
s2fb, misses at ff_cold without the fault, so signoff refuses to count a catch. The fault waits in
the pending list for that row.

## Comparator and quantizers

**The comparator repeated its last decision against 1 mV at ss_cold.** A NAND latch driven
directly loaded the two outputs differently with the stored bit. The outl-driven PMOS in the
latch is now minimum width and the outl-driven NMOS sits next to vss, which brings the
hysteresis to 0.03 to 0.17 mV with the NAND latch kept.

**The comparator's tail floated in reset.** Without a reset on the pair drains, subthreshold
current lifted the tail to about 0.59 V, the gate charge kept changing after q1 was released, and
q1's common mode rose 58 mV. A 0.15/4 um bleed NMOS now holds the tail within about 2 ns; the
offset sigma also fell from 5.1 to 4.15 mV on the same seeds. Two other topologies, a clock
switch above source-grounded pairs and a tail pull-up PMOS, left the pair drains floating and
showed 7.7 and 1.6 mV of hysteresis.

**The offset sigma was 6.5 mV.** Input pairs of 8/0.6 um with a single shared tail bring it to
4.15 mV at tt.

**Every quantizer threshold moved 10 to 20% outward.** At the strobe eight comparators pull their
channel charge from x2 (or q1) while each tap carries two gates on a stiff capacitor, so the
signal pair's common mode fell against the reference pair's. The stage-2 tap capacitors are now
the smallest MIM (75 fF), so a tap drops about as much per gate as x2 does, and the quant2 bench
drives x2 through OTA2's real output impedance (1.8 kOhm and 0.65 pF) rather than 200 ohm.

**5 um MIM units were outside the model's valid range (7 to 75 um).** C_x and C_v units are now
7 um, so C_x is 2.4 pF per side, and the gates and wiring alone bring alpha to 0.753, so no trim
capacitor is placed.

**q1's common mode at L1 is 21 mV above vcm.** l1 falls only 0.8 ns before q1 is released, so the
comparators' reset transition continues on the floating q1, and at each park q1's kick charge
goes into vcm, which swings about 30 mV a clock and recovers with a 22 ns time constant. Faster
reset devices and a 6 pF vcm capacitor brought it to 10 to 17 mV but cost the transition-point
row at ss_cold, so they were reverted; the row stays open.

## Benches

**int1_settle stopped with "TSTOP is invalid".** A `{...}` expression in the `.control` block's
`tran` line is not evaluated there. The stop time is now a number, with a comment that ties it to
the reset clock.

## Clock generator and switches

**The clock-generator measures found nothing.** The first deck saved no `v(vdd)`, so the
half-supply threshold could not be formed. It now saves it and gives each measure a `td` window.

**The bootstrapped switch's operating point failed.** Every bottom plate floated at t = 0. The
bench now starts in p2, so the DAC switches hold the plates from the start.

**The bootstrap's bottom plate dipped to -0.17 V at turn-on.** The boost capacitor fed the gate
while its bottom plate was still floating. The bottom-plate pull-down now releases 0.5 ns after
ckb falls through an RC delay, M2 is 8 um so the first gate charge comes from vdd, and M4 is
0.6 um so the gate charges more slowly. The dip is now -5 mV.

**A long-channel delay inverter swung from -0.71 V to 2.05 V.** With almost no load, the ckb
edges coupled through its gate-drain capacitance. It was replaced by a minimum inverter, a
10 kOhm rppd and 54 fF of MIM.

**The bootstrap's M8 sat at a false operating point at ff_cold.** Its own isolated well (at the
middle node) solved to -0.67 V with the well's edge diode in breakdown, so the stress figure read
1.99 V. M8 now shares the sampling switches' well and that isolbox is gone.

**x was kicked above vdd by the rising ck.** The gate overlap of M5 and M7 pushed x to +15 mV, so
g-x reached 1.339 V. A PMOS pull-down on ckb now starts the discharge, its falling edge offsetting
the kick, and a small NMOS finishes it. The stress is 1.328 V at ff_cold, still over the 1.32 V
row, because nodes that rest on a rail are kicked a few millivolts past it at the clock edges
while vdd itself is 1.32 V; the row stays open.

**The bootstrap's turn-on stalled at ss_cold with a PMOS-only pull-down.** x stopped near the
PMOS threshold (about 0.5 V) and g rose at 10 mV/ns. The small NMOS (0.3 um) finishes the
pull-down.

**The delay-chain inverters in swboot went 11 mV past the rails.** They were replaced by a plain
RC (about 5 kOhm and 54 fF) that drives M3 and M9 together, so bot and mid fall together at
turn-off and g is no longer pulled below zero.

**The bootstrap's M8 cascode saw 1.46 V at turn-off.** Its middle node fell faster than the gate.
M8 is now 8 um and M9 2 um, so the middle node follows the gate down.

**The transmission gate is 3.4 kOhm at 0.55 V at ss_cold.** At 1.08 V and -40 C neither device
is well on at mid-supply. No practical width fixes it, so it is budgeted instead: every use at
mid-supply (x1 into the stage-2 units and C_x, parking at vcm) has a phase of about 47 ns, over
20 time constants of its unit.

## Amplifiers and bias

**A single NMOS sink held the OTA gain to about 51 dB.** The kit's NMOS has a gm/gds of only 8
to 25 at a Vds of 0.15 to 0.3 V. The sink is now cascoded (three NMOS stacked to the output), at
the cost of low-side swing.

**The OTA gain was 58 dB at ss_hot.** The PMOS mirrors, sink cascodes and output cascodes went
to L = 2 um, which gives 60.0 dB.

**The OTA bench's initial operating point failed.** Every CMFB plate and load plate floated at
t = 0. The bench now starts with p1 high.

**The OTA bench took 12 minutes.** The 1e9 H servo inductors act as current sources in a
transient and crushed the time step. A 1 ohm switch resistor now shorts each inductor during the
transient and opens for the AC analysis.

**The CM loop gain read -18 dB.** The replica's own CMFB closed on the cut node. The replica now
has a separate sense node.

**Low-frequency loop gains were corrupted.** The 1e9 ohm "open" switch resistors were too low at
low frequency. They are 1e12 ohm for the AC analysis.

**ota2's output common mode was 20 mV low.** The replica finger (3.84 um) did not match the sink
fingers (7.68 um). The sink is now 20 fingers identical to the replica unit, which gives about
-3 mV.

**The bias start-up node stayed at 0.34 V at ss_cold after start.** The pull-up was too strong for
the pull-down. It is now a weak 0.15/20 um pull-up against an 8/0.5 um pull-down.

**ota2's CMFB phase margin fell to 38 deg.** Its sink cascodes at L = 2 um put a pole at the sink
node. Smaller CMFB capacitors recovered it only to 43 to 45 deg. The gain-boosted output cascode
below removed the sink cascode and that pole, and the margin is now above 80 deg.

**The gain stayed at 60 dB at ss_hot.** The kit's NMOS reaches an intrinsic gain of only 20 to 35
even at L = 2 to 4 um, against 100 to 700 for the PMOS. Each NMOS output cascode now has a
one-transistor booster (an NMOS on the fold node with a 12.5 uA PMOS load), which also sets the
fold node at 0.28 to 0.34 V, so the sink cascode went. That gave 63.6 dB.

**Then the PMOS current source limited the gain.** M22 had a gain of only 15 with 0.17 V across
it at ss_hot. Every PMOS mirror device moved to L = 1 um at twice the width, a quarter of the
current density, which gives 69.8 dB at ss_hot.

**One mirror device at another length doubled its current.** Only M22 was first moved to
L = 1 um against a 2 um reference, and the bench current went to 1.94 mA. Every mirror device
now shares one length.

**The output swing was short at ss_hot.** M20 had only 0.13 V across it at an output of 0.75 V.
A smaller cascode bias resistor (50 to 42 um) and a wider booster (12 to 20 um) raised ota2's
gain at +-0.2 V from 59.0 to 63.8 dB.

**ota2's CMFB loop gain read -150 dB at ss_cold in p2.** The operating point of the cut loop
failed gmin and source stepping, and ngspice fell back to the sources' values at time zero,
where the servos do not act. The AC benches now set `rshunt=1e12`, hold the clocks at static
levels and print `op_err_mv`, the servo error at every AC operating point.

**A regulated replica broke the integrator's starting point.** A copy of the booster driving the
CMFB replica made int1_settle's operating point fail. The replica is a plain diode again, because
the sink's drain-source voltage stays within 15 mV of its gate-source voltage at every corner.

**int1_settle's operating point was fragile.** The summing nodes have no DC path, and a change of
the ladder netlist made the operating point fail at ss_cold. int1_settle and s2fb now start from
zero with `uic` and a 100 ns supply ramp, like the whole-modulator benches.

## Second cut: comparators and quantizers

**A sampled front end with series input capacitors was too slow at ss_cold.** The first isolation
stage put a MIM capacitor in series with each gate of one PMOS pair and moved the bottom plates from
q1 to the taps just before the strobe. With both plates floating at the strobe, the gates followed
the rising tail by about 0.2 V and the decision took 3.3 ns even at tt. With the bottom plates on
the taps it took 1.6 ns at tt but 3.0 ns at ss_cold (limit 2 ns), with -9.5 mV of hysteresis and an
offset sigma near 6.8 mV. A transmission gate passing 0.6 V at 1.08 V and -40 C is about 300 kOhm
at 1/2 um, and here the plates had to settle in under a nanosecond. Larger switches (up to 4/8 um)
gave 3.1 ns. The design was dropped for a track-and-hold in front of the unchanged StrongARM, where
the mid-supply switches track for tens of nanoseconds and only open quickly.

**The track-and-hold showed -10.3 mV of hysteresis at ss_cold.** A 0.5/2 um track switch has a time
constant of about 8.5 ns on the 200 fF hold capacitor there, and the bench tracked for only 16 ns,
so part of the previous decision stayed on the gates. The switches are now 1/4 um and the bench
tracks for 44 ns, as the modulator does, which gives 0.07 mV.

**l1 had to become a pulse.** With l1 high for the whole low half of the clock, the comparator reset
would have fallen on q1 after the track switches closed. l1 now ends when p2 closes, and trk1
closes about 2 ns later, so the comparator tails recover first. trk2 closes likewise after l2 falls.

**clkgen_timing ran for over 8 CPU minutes.** `tran 10p` without a maximum step ran at 10 ps steps
through a bench of 16 separate comparators. A 0.2 ns maximum step and load instances multiplied
with `m` bring it to 37 s. An earlier version that loaded the phases with the whole quantizers and
integrators did not finish in 12 CPU minutes.

**quant1_tp's operating point failed once clkgen was in the bench** ("timestep too small" behind the
reference inductor). The bench now starts with `uic`, a 1 ns supply ramp and `.ic` on the ladder,
because without the `.ic` vcm started 20 mV low and took several clocks to recover.

**vcm moved 45 mV within a clock.** About 20 large transmission gates on vcm injected roughly
0.1 pC at each p2 and p2d edge into 3 pF behind the ladder's 11 kOhm. Small gates on the C_v plates,
both ladder midpoints on vcm and 15 pF of decoupling brought tt to 26 mV. The slow corners stay near
45 mV and the row is still open.

**The plate switches of the q1 island lift it and then dump into vcm.** When p1 opens, the swtg
cells on the C_x and C_v plates (NMOS 16 um, PMOS 32 um) inject unequal charge into the floating
island of q1 and the plates, which rises about 180 mV in common mode. When p2 closes that charge goes
into vcm, and the unbalanced p2 switches draw their own channel charge from it. Balanced
transmission gates (equal NMOS and PMOS widths, 8/8 um on the x1 plate, the vcm plate and the q1
park) brought vcm's movement to 2.6 to 4.5 mV and q1's common-mode error under 3.6 mV at every
corner in the quant1 bench. The same change put 1/1 um gates on the C_v references, which at
ss_cold no longer charge the plates within p1 (quant1_v2 -0.56, alpha 0.490). The cause turned out
to be the island gates themselves (below), and 16/16 um island gates with 4/4 um C_v reference
gates are now in the modulator.

**An `.ic` on a MIM node does nothing.** cap_cmim keeps its charge on an inner node behind 55 mOhm,
so `.ic v(vcm)` left vcm starting near 0 V, and the ladder was still charging during the first
trials of the quantizer benches. That gave false q1 and x2 common-mode errors (x2 41 mV under the
taps at tt). The inner node (`xinst.xcap.1`) takes the `.ic`; with it and a search started six
clocks after reset, x2's common-mode error at tt is -0.46 mV.

**alpha came out at 0.491 with 11.5 um hold capacitors** and the transition points moved outward by
up to 0.22 LSB. Hold capacitors of 11.2 um give 0.499, so no trim capacitor is placed.

## Second cut: bias and amplifiers

**int1 settled in 45 ns at ss_cold.** The PTAT bias fell to 63% of typical and the sink carried only
5/6 of the tail, so the fold-node cascode turned off while x1 slewed. The bias now adds a
threshold-referenced share (81% of typical at ss_cold), and the PMOS branches carry 2/3 of the tail,
so the sink carries 7/6 of it.

**The new threshold core started at 180 uA.** Its first kick pulled the mirror diode to ground, the
follower's drain stayed low and the start-up never released. The kick now lifts the core through a
follower from the start-up node, which falls only when both cores run.

**More branch current alone made ss_hot slower (36.6 to 42 ns).** The slow part was a tail with a
time constant of about 4.5 ns on the rising output, not a slew limit. A wider, shorter input pair
(42 to 35.5 ns), halved CMFB capacitors, a fixed part of the sink outside the CMFB's reach and a
smaller cascode-bias resistor (32.7 to 31.1 ns) brought it in.

**A sink that was 6/7 fixed left OTA1's output common mode 13 mV low at ss_cold.** Four CMFB fingers
needed cmctl far from vbn. A split of 20 fixed and 8 CMFB fingers gives -7.9 mV.

**The settling bench's comparator bank swung vcm by 50 mV** while it took vcm as its reference. Its
references now come from the bench.

**The bootstrap still sees 1.328 V at ff_cold.** At each rising ck the falling ckb (through M18) and
the falling ckbd ramp (through M3's gate) pull x to -8 mV and bot to -8 mV while ck sits at 1.32 V.
A charge-cancelling dummy on bot, a narrower M18 and M18 on the delayed ckbd gave 1.327, 1.328 and
1.332 V. The row stays open.

## Second cut: stage-2 and whole-modulator benches

**The stage-2 code was 1.5 times too coarse in the whole loop before the track-and-hold.** At the
l2 strobe the bare comparators pulled x2 towards zero (from -1.02 to -0.78 FS) and its common mode
down 140 mV, so at tt and +0.3 FS 50 of 76 clear clocks broke T2 = Q9(x2).

**s2fb stalled at ss_cold at 104 ns** during its 100 ns supply ramp, in swboot's isolated-well
diode. It now switches the supply on in 0.1 ns, as the modulator bench does.

**The whole-modulator runs stalled in the bootstrap's well diode at a clock edge.** The ff_cold
run stalled at 3.2 us, and with the second cut's circuits the tt run at +0.3 FS stalled at 8.85 us,
each on a rising clock edge and naming the positive-input bootstrap's well diode (the kit's dinner
diode, which has no capacitance and a 500 kOhm series resistor). KLU, a simulation copy of the
isolbox without its series resistors (alone, with itl4 = 100, with rshunt = 1e9), a clock without
breakpoints, a 20 ns maximum step and reltol 1e-4 all stalled between 0.2 and 3.2 us. With swboot's
nodes saved, the switch was settled and off at that instant. An absolute current tolerance of
1e-10 A and a voltage tolerance of 10 uV ran the ff_cold case through 3.6 us, with and without
trtol 12, and the modulator bench now uses them. Their effect on the result is far below what a
128-clock mean resolves. It was not enough: in the CI run of commit d278d47, 10 of the 12
whole-modulator runs stopped (tt at 7.45 and 9.55 us, ss_hot and ss_cold at -0.5 FS, ff_cold at 2.5
and 2.6 us, the +0.3 FS point at 3.75 us, all three mismatch samples), most of them 1.1 to 1.5 ns
after a falling clock edge. In the tt +0.5 FS run the stop falls 0.3 ns after l1 rises (x1 at
0.28 FS, code 7 held), while the stage-1 comparators regenerate on their held inputs and before p1
opens, so the bootstrap that ngspice names is not switching then. Only the +0.5 FS runs
at ss_cold and ss_hot went through. The first cut ran tt, ss_hot and ss_cold through with the same
bootstrap, so the cause is more likely in what changed around it (the track-and-hold comparators,
the clock generator's new phases, the OTAs) than in the well diode that ngspice names. This is not
mended.

The third cut looked for the cause on the tt +0.3 FS run, which stopped at 3.7511 us every time, and
on the ff_cold -0.5 FS run, which stopped at 2.5 us. The diode that ngspice names is a detector and
not the cause: with a gmin of 1e-9 S and an abstol of 1e-10 A, its convergence test fails whenever
a Newton iterate moves the well node by more than 0.1 V. The stopped runs print thousands of
warnings that the ladder's r3_cmc resistors are beyond their vmax, and singular matrices at a
ladder resistor's inner node or a ladder tap, so the iterates run wild around the ladder and the
references first. What was run, each on the cases named:
- the isolbox without its series resistors, and without them and its breakdown: tt +0.3 FS
  stopped earlier, at 1.45 us;
- the default gmin: tt +0.3 FS ran past 3.75 us and stopped at 5.25 us, ff_cold at 2.9 us;
- reltol 2e-3 with trtol 40, which cuts the Newton iterations by 56%: stopped within 0.3 to 2.5 us;
- the rppd with its r3_cmc thermal node grounded (self-heating is off in the kit): the same codes,
  with x1 within 20 uV, but tt +0.3 FS stopped at 5.75 us and ff_cold at 2.5 and 5.5 us;
- 15 pF of decoupling on each reference: ff_cold stopped at 0.6 us, at vrefp;
- the ladder with plain resistors, as a diagnosis only: tt +0.3 FS ran past 3.75 us, and quant2_tp
  at tt, which stops at 2.5 us behind the reference inductor, ran through;
- the ladder with 32 units of 5 um per string instead of 64 of 2.5 um: quant2_tp at tt ran
  through, but the whole modulator still stopped at ss_cold -0.5 FS (2.35 us, singular matrix at a
  ladder tap) and tt +0.5 FS (2.45 us). The ladder keeps the 32 units, which give the same taps.
In the CI run of commit 522f67e the ss_hot +0.5 FS run, which ran through before, stopped at
0.85 us with a singular matrix at the inner contact node of one of the clock generator's rppd
delay resistors, so the kit's r3_cmc resistors are implicated wherever they sit, not only in the
ladder. None of these is a cure. A simulation copy of rppd whose contact resistances are plain
resistors outside the r3_cmc device (with the kit's temperature coefficient) is the first thing to
try next. ngspice's snapshots (snsave and snload) resume a run exactly, history
included, so they would stop at the same place. The next step is a restart from every node
voltage at a quiet instant before the stop (the low half of the clock), with the sources shifted in
time, which starts the integration history afresh.

**Simulation copies of rppd and isolbox moved the stops but did not cure them.** The whole-modulator
bench now simulates every rppd on a copy of the kit's model with its two contact resistances as
plain resistors outside the r3_cmc device, which gives the same resistance to nine digits at -40,
27 and 85 C (tests/test_sim_copies.py). On the ss_hot +0.5 FS case, which stopped at 0.853 us with a
singular matrix at a clock-generator rppd contact node, the copy ran past the stop, and from then on
no run printed an r3_cmc warning or a singular matrix. The stops stayed: with vcm, the taps and the
quantizer capacitors also starting charged, ss_hot +0.5 FS stopped at 0.50 us and tt +0.5 FS at
2.35 us, each in the bootstrap's well diode with nothing else in the log. Adding a copy of the
isolbox without the well diodes' series resistors (50 to 500 kOhm, which carry femtoamps in
operation, so the copy answers alike in DC and AC, also tested) moved them again: in the runs before
the sign-off run tt +0.5 FS stopped at 10.75 us, ss_hot at 5.00 and 9.40 us, ff_cold at 4.85 and
2.90 us, and one mismatch sample at 6.15 us, each 2.6 ns after a rising clock edge (p1 closing, the
bootstrap switches turning on) except ff_cold +0.5 FS, at a rising edge. The bench keeps both copies,
since they remove the r3_cmc failures and the sign-off figures come from runs with them. The well
diode only reports the failure (with a gmin of 1e-9 S its convergence test fails whenever an
iterate moves the bootstrap's bottom plate by more than 0.1 V), so the Newton failure at the
bootstrap's turn-on is still to be found.

**A restart from every node voltage ran through a stop.** As a trial outside the benches, the
ff_cold +0.5 FS run of the CI run of 10a3918, which stops at 2.90 us, was run again to 2.88 us
(`stop when time > 2.88u`), where ngspice's `wrnodev` wrote all 1,066 node voltages as `.ic` lines
(`wric` is not a command of ngspice 45). A second deck with the supply, references and input held
at their values, reset low, the clock shifted so that it rises 19.5 ns after the start, and those
`.ic` lines without `uic` found its initial solution at once and ran ten clocks through the edge
that stopped the first run, at about 1,140 Newton iterations a clock, with a mean code of 6 over the
ten clocks. Built into mod_dc.py, a run that stops would be run again to the last quiet instant
before the stop, restarted from there and the two tables joined, which leaves every run that goes
through unchanged. It was not built this cut, because every stopped run would then need a full
run before the sign-off run to know its rows.

**The power of one run read 5e15 mW.** Power is now the charge of each source counted over each
clock, and a clock with a non-finite charge or an impossible mean fails the run.

**The second integrator falls short on large steps.** Reading the ss_cold +0.5 FS run of the CI
run clock by clock, x1 steps by u - V1 within 0.001 FS and T2 follows Q9(x2), but x2 steps of about
1.5 FS come out at 0.83 of 6 (x1 - V1) (1.27 FS where 1.54 is asked), while steps of 0.05 FS are
exact. The loop then rings with x2 up to 2.76 FS, beyond the 2 FS that the plan budgets, and 73
of the 128 window clocks break the 0.1 FS tolerance of the loop-equation check. s2fb shows the same
at 0.84 of ideal at ss_hot. In the tt +0.3 FS run of the CI run of 10a3918, x2 still moves 0.06 to
0.12 FS in the last 10 ns before it is read on each of those clocks, and an exponential extrapolated
from its last 20 ns reaches 0.95 to 0.99 of the asked step, so int2 is settling-limited in its
phase. OTA2 needs more current or a shorter time constant; the model's step deck (tau2 of 6 ns at
tt) does not show it yet.

**8/8 um island gates left about 6% of the last sample on C_x at ss_cold.** In p2, C_x is cleared
through the park gate and the plate gate in series. At 0.6 V and ss_cold the PMOS does nearly all
the work: an 8/8 um gate is 7.8 kOhm, its NMOS alone 68 kOhm. This pulled the stage-2 step of
quant1 to -0.56 LSB and alpha to 0.490. The 4/4 um C_v reference gates gave the same -0.56, so they
were not the cause. The island gates are now 16/16 um.

**24/24 um island gates kicked vcm by 6.2 mV at ff_cold.** 16/16 um gates and a third 7 pF
capacitor on vcm (about 22 pF in all) give 2.2 to 3.4 mV at every corner.

**quant1's stage-2 trial came right after a full-scale step** and read -0.875 LSB at ss_cold,
because q1 keeps about 3% of the previous sample. The trial now runs beside comparator 3 and reads
-1.00 LSB at every corner.

**cmp_offset stepped at 50 ps.** `tran 50p 66n` without a maximum step lets ngspice take
min(tstep, tstop/50). With a maximum step the run went from 85 to 29 CPU s.

**x2's common mode was 16.7 mV off five clocks after reset at ss_hot** in quant2_tp, and 6.0 mV at
six. The search starts at six clocks. An `.ic` on OTA2's CMFB and bias did not speed up the
recovery, so it was dropped.

**The int1 reset rows were made by the bench's own start.** Starting from zero with uic, vcm
charged through the ladder and was still rising 5.5 mV between clocks 9 and 15, and OTA1's
switched-capacitor CMFB removes only about a third of its error each clock. int1_settle and s2fb now
start every slow capacitor at its working charge (`.ic` on the MIM inner node) and take the bias
values from a 300 ns first run with the clock stopped. The OTAs' inner nodes still start at zero, so
x1 surges at start and vcm recovers from 618 mV, and int1_vcm_reset stays open. Setting only vcm did
not work: the ladder taps and 3 pF of hold capacitors at 0 V pulled it from 600 to 520 mV in 1 ns.
The start state also missed vcm's third 7 pF capacitor, added with the balanced island gates, so
that capacitor started at 0 V and pulled vcm down at every start. int1_settle and s2fb now share one
start state (benches/start_state.inc, start_int1.inc and the two .ctl files) that includes it. x1's
common mode at release then reads 3.1 to 7.9 mV (10 mV) at every corner, and vcm's reset shift
changed sign, to +5.2 to +8.5 mV: x1's common mode still surges to about 840 mV in the first clocks,
because OTA1's inner nodes start at zero, and vcm follows it through the CMFB capacitors.

**ngspice refuses a parameter `.ic` on a missing node.** A constant `.ic` on a node that does not
exist is only a warning, but `{expression}` on one is ".ic syntax error". The extracted int1 names
its capacitors X28, X39 and so on, so the settling bench's inner-node `.ic` lines broke every
extracted run until the drawn int1 got its own start.

## Layout

**Port labels failed with an empty error.** Magic's Tcl renames Tk's `label`, so `::label` inside
a namespace fails without a message. The script calls `magic::label`.

**Devices landed off their place.** `magic::gencell` does not put the cell's corner at the cursor
box, so each device is moved into place after it is generated.

**The generator's guard rings broke pSD.j.** With the bottom gate contacts off, the ring comes
within 0.3 um of the gate ends. The devices have no generator ring and a tap column each instead.

**Gate pads broke M1.b and M2.b.** The generator's gate pads violate M1.b unless `conn_gates 1`
joins them, and at l = 1 um its gate vias sit 0.105 um from the source and drain M2. The script
draws `viagate 0` and one via on an M1 stub above the gates.

**Lone via pads broke the minimum areas** on M2, M3 and M5, so pads are 0.38 um square.

**Long PMOS broke LU.a** (p+ more than 20 um from a well tie). Large PMOS are split into 16- or
24-finger segments with a tap at both ends.

**Narrow fingers broke pSD.k, NW.e and M1.d.** Taps are at least 0.8 um long, the well is drawn over
the tap and the column M1 is lengthened.

**The isolated p-well broke nmosi.b, nmosi.c, NW.f and nmosi.d.** The kit's deep n-well routine
overlaps its ring with the buried layer by only 0.365 um, so the buried layer is grown by 0.3 um,
and the well box starts 1.4 um below the devices.

**An rppd came out with both ends on one net.** Both pins had straight risers at the same x. The
lower end now jogs 1 um on M3.

**The first extraction loaded OTA1's CMFB.** With its capacitors a row away from their switches,
the switched nodes carried 80 to 114 fF of wiring, unequal between the sides. The capacitors now sit
beside their switches, mirrored, which leaves 33 to 58 fF.

## Model and output logic

**Eight of eighty records samples gave no model figure.** The comparator deck stopped with
"timestep too small" in seven, and one mismatch draw tripped 15.9 mV off its tap, at the edge of
a 16 mV search. The trip search now spans 40 mV in eight halvings with a gmin of 1e-9 S, and one
ff_cold sample of the records still stops (doc/model_records.md).

**The model's +0.5 FS limit cycle needed the comparator's tie rule.** From x2 = -1 FS at +0.5 FS,
q1 lands exactly on the 0.875 FS threshold, so the cycle of the plan (T1 alternating 4 and 8)
appears only when a comparator decides 1 at q1 equal to its threshold, which the model does.

**The logic flow's detailed router took 21 iterations.** With pins on every edge, the clock pin
sat beside the power ring's via stacks. With every pin on the top and bottom edges it takes 3.
