"""Settling of the stage-1 integrator after a full-scale DAC step (post script of int1_settle)."""

import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import measure

RESET_CLOCK = 3           # nrst of the schematic deck; the drawn deck passes its own
SETTLING_CLOCKS = 2       # nstep - nrst
FULL_SCALE_V = 0.4
TOLERANCE_V = 1e-3 * FULL_SCALE_V

# each bench comparator drives four select inputs, bits 0 to 3 and bits 4 to 7
CODE_BITS = ["v(d1lo)"] * 4 + ["v(d1hi)"] * 4

SETTLING_FIGURES = ("settle_ns", "step_fs")

# the reference for the settling time is x1 this long before p2 opens, clear of the opening edge;
# at ss_hot x1 still approaches its settled value after that, so the figure is against this reading
OPEN_MARGIN_S = 0.2e-9


def p2_phase(time, p2, vdd, clock):
    """Closing and opening instants of the p2 phase that starts in the second half of a clock."""
    clock_start = clock * measure.PERIOD_NS * 1e-9
    close = measure.first_crossing(time, p2, vdd / 2, clock_start + 30e-9, rising=True)
    opening = measure.first_crossing(time, p2, vdd / 2, close + 10e-9, rising=False)
    return close, opening


def clock_mean(time, values, clock):
    """Mean of a trace over one whole clock period."""
    start = clock * measure.PERIOD_NS * 1e-9
    end = start + measure.PERIOD_NS * 1e-9
    return measure.window_mean(time, values, start, end)


def figures(table, reset_clock=RESET_CLOCK, step_clock=None):
    """Figures of one run, from a table with the columns that the bench writes."""
    if step_clock is None:
        step_clock = reset_clock + SETTLING_CLOCKS
    time = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    x1 = table["v(x1p)"] - table["v(x1n)"]
    x1_cm = 0.5 * (table["v(x1p)"] + table["v(x1n)"])
    p2 = table["v(p2)"]
    vcm = table["v(vcm)"]
    bits = [table[name] for name in CODE_BITS]

    # the step: from p2 closing to just before it opens
    close, opening = p2_phase(time, p2, vdd, step_clock)
    end = opening - OPEN_MARGIN_S
    settle = measure.settle_time(time, x1, close, end, TOLERANCE_V)
    before, after = measure.sample(time, x1, [close, end])

    # the stage-1 code that DAC1 applied, before and in the step clock
    _, previous_open = p2_phase(time, p2, vdd, step_clock - 1)
    counts = measure.thermometer_counts(time, bits, [previous_open - 1e-9, end], vdd)
    if list(counts) != [4, 8]:
        raise ValueError(f"stage-1 code {counts[0]} then {counts[1]}, expected 4 then 8")

    # amplifier input common mode in the first p2 after reset
    first_close, first_open = p2_phase(time, p2, vdd, reset_clock)
    middle = 0.5 * (first_close + first_open)
    input_cm = 0.5 * (measure.sample(time, table["v(xint.inp)"], [middle])[0]
                      + measure.sample(time, table["v(xint.inn)"], [middle])[0])

    # vcm in the last reset clock against the clock before the step, and x1's common mode at the
    # end of the first p2 after reset
    vcm_shift = clock_mean(time, vcm, reset_clock - 1) - clock_mean(time, vcm, step_clock - 1)
    x1_cm_release = measure.sample(time, x1_cm - vcm, [first_open - OPEN_MARGIN_S])[0]

    return {
        "settle_ns": settle * 1e9,
        "step_fs": (after - before) / FULL_SCALE_V,
        "vicm_first_p2_v": input_cm,
        "vcm_reset_shift_mv": vcm_shift * 1e3,
        "x1cm_release_mv": x1_cm_release * 1e3,
    }


def main(directory, arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reset-clocks", type=int, default=RESET_CLOCK,
                        help="nrst of the deck: the clock in which reset is released")
    parser.add_argument("--settling-only", action="store_true",
                        help="print settle_ns and step_fs only, for a deck that starts int1 from zero")
    options = parser.parse_args(arguments)
    if options.reset_clocks < 1:
        parser.error("--reset-clocks must be 1 or more")
    table = measure.read_table(os.path.join(directory, "settle.txt"))
    results = figures(table, reset_clock=options.reset_clocks)

    # From a zero start int1's common mode still drifts by millivolts a clock when reset is
    # released, so the common-mode figures would describe the bench's start, not the design.
    if options.settling_only:
        results = {name: results[name] for name in SETTLING_FIGURES}
    for name, value in results.items():
        print(measure.figure_line(name, float(value)))


if __name__ == "__main__":
    main(os.environ["SIGNOFF_DIR"])
