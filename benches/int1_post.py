"""Settling of the stage-1 integrator after a full-scale DAC step (post script of int1_settle)."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import measure

RESET_CLOCK = 10          # nrst of benches/int1_settle.sp
STEP_CLOCK = RESET_CLOCK + 6
FULL_SCALE_V = 0.4

table = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], "settle.txt"))
time = table["time"]
vdd = float(np.median(table["v(vdd)"]))
x1 = table["v(x1p)"] - table["v(x1n)"]
p2 = table["v(p2)"]

# p2 of the step clock, closing and opening edges
step_start = STEP_CLOCK * measure.PERIOD_NS * 1e-9
p2_close = measure.first_crossing(time, p2, vdd / 2, step_start + 50e-9, rising=True)
p2_open = measure.first_crossing(time, p2, vdd / 2, p2_close + 10e-9, rising=False)
settle = measure.settle_time(time, x1, p2_close, p2_open - 0.2e-9, 1e-3 * FULL_SCALE_V)
step = float(measure.sample(time, x1, [p2_open - 0.2e-9])[0] - measure.sample(time, x1, [p2_close])[0])

# amplifier input common mode in the first p2 after reset
first_close = measure.first_crossing(time, p2, vdd / 2, RESET_CLOCK * measure.PERIOD_NS * 1e-9 + 30e-9, rising=True)
first_open = measure.first_crossing(time, p2, vdd / 2, first_close + 10e-9, rising=False)
middle = [0.5 * (first_close + first_open)]
input_cm = 0.5 * (measure.sample(time, table["v(xint.inp)"], middle) + measure.sample(time, table["v(xint.inn)"], middle))

print(measure.figure_line("settle_ns", settle * 1e9))
print(measure.figure_line("step_fs", step / FULL_SCALE_V))
print(measure.figure_line("vicm_first_p2_v", float(input_cm[0])))
