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
transistors. Trapezoidal integration at the default tolerances cut the time points a clock from
about 380 to about 260.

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
node. Smaller CMFB capacitors recovered it only to 43 to 45 deg; the row stays open.
