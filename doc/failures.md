# Design failures

Each entry is a failure met while building the first transistor cut, with its cause and the fix.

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
