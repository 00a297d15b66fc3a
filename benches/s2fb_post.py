"""Stage-2 feedback figures (post script of s2fb)."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import measure

STEP_CLOCK = 13           # nstep of benches/s2fb.sp
X1_STEP_V = 0.1           # +0.25 FS at x1, differential
G_HALF = 3.0              # x2 held at half scale: g / 2
ALPHA = 0.75
C_FEEDBACK = 0.25
FULL_SCALE_V = 0.4
QUARTER_LSB_V = 0.25 * ALPHA * 0.25 * FULL_SCALE_V

table = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], "s2fb.txt"))
time = table["time"]
vdd = float(np.median(table["v(vdd)"]))
q1 = table["v(q1p)"] - table["v(q1n)"]
x2 = table["v(x2p)"] - table["v(x2n)"]
period = measure.PERIOD_NS * 1e-9


def l1_edge(clock):
    return measure.first_crossing(time, table["v(l1)"], vdd / 2, clock * period + 40e-9, rising=True)


def p2_end(clock):
    closed = measure.first_crossing(time, table["v(p2)"], vdd / 2, clock * period + 50e-9, rising=True)
    return measure.first_crossing(time, table["v(p2)"], vdd / 2, closed + 10e-9, rising=False) - 0.2e-9


# x2 step in the p2 after x1 moved
x2_before = measure.sample(time, x2, [p2_end(STEP_CLOCK - 1)])[0]
x2_after = measure.sample(time, x2, [p2_end(STEP_CLOCK)])[0]
x2_ratio = (x2_after - x2_before) / (G_HALF * X1_STEP_V)

# q1 step when the stage-2 code goes from mid scale to all ones, and its settling before L1
strobe_before = l1_edge(STEP_CLOCK)
strobe = l1_edge(STEP_CLOCK + 1)
q1_before = measure.sample(time, q1, [strobe_before - 0.05e-9])[0]
q1_after = measure.sample(time, q1, [strobe - 0.05e-9])[0]
q1_ratio = (q1_after - q1_before) / (ALPHA * C_FEEDBACK * FULL_SCALE_V)
clock_start = (STEP_CLOCK + 1) * period
entered = clock_start + measure.settle_time(time, q1, clock_start, strobe - 0.05e-9, QUARTER_LSB_V)

print(measure.figure_line("margin_ns", (strobe - entered) * 1e9))
print(measure.figure_line("q1_step_ratio", q1_ratio))
print(measure.figure_line("x2_step_ratio", x2_ratio))
print(measure.figure_line("x2_before_fs", 2 * x2_before / FULL_SCALE_V))
