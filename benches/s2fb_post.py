"""Stage-2 feedback figures (post script of s2fb)."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import measure
import modulator

STEP_CLOCK = 6            # na of benches/s2fb.sp: stage-2 code all zeros here, all ones next
ALPHA = 0.5             # q1 attenuation C_x / C_total with the comparators' hold capacitors
C_FEEDBACK = 0.25
FULL_SCALE_V = modulator.FULL_SCALE_V
QUARTER_LSB_V = 0.25 * ALPHA * 0.25 * FULL_SCALE_V
STROBE_LEAD_NS = 0.05


def figures(table, step_clock=STEP_CLOCK):
    time = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    clocks = np.array([step_clock, step_clock + 1])
    states = np.array([step_clock, step_clock + 1])

    # x1 and x2 settled at the end of p2, codes after their strobes
    x_at = modulator.clock_edges(time, table["v(p2)"], vdd, states, modulator.P2_OPEN_NS, False) \
        - modulator.X_BEFORE_EDGE_NS * 1e-9
    t1_at = modulator.clock_edges(time, table["v(l1)"], vdd, clocks[:1], modulator.L1_NS, True) \
        + modulator.CODE_AFTER_STROBE_NS * 1e-9
    t2_at = modulator.clock_edges(time, table["v(l2)"], vdd, clocks, modulator.L2_NS, True) \
        + modulator.CODE_AFTER_STROBE_NS * 1e-9
    x1 = measure.sample(time, table["v(x1p)"] - table["v(x1n)"], x_at)
    x2 = measure.sample(time, table["v(x2p)"] - table["v(x2n)"], x_at)
    vref = measure.sample(time, table["v(vrefp)"] - table["v(vrefn)"], x_at)
    t1 = measure.thermometer_counts(time, [table[f"v(d1_{k})"] for k in range(8)], t1_at, vdd)
    t2 = measure.thermometer_counts(time, [table[f"v(d2_{k})"] for k in range(8)], t2_at, vdd)

    # the stage-2 code that x2 calls for, which x2 must leave no doubt about
    x2_loop = modulator.X2_SCALE * x2 / FULL_SCALE_V
    if np.any(modulator.threshold_distance(x2_loop) <= modulator.QUARTER_LSB_FS):
        raise ValueError(f"x2 of {x2_loop} FS lies within a quarter LSB of a stage-2 threshold")
    ideal_t2 = modulator.q9_count(x2_loop)

    # x2 step in the step clock against g/2 (x1 - V1), at the references of that instant
    v1 = measure.code_to_fs(t1[0]) * vref[0]
    x2_ratio = (x2[1] - x2[0]) / (0.5 * modulator.GAIN2 * (x1[0] - v1))

    # q1 as the comparators hold it, when trk1 opens ahead of each stage-1 strobe; the step
    # of the opening switches lands on q1 after that and is not seen by the decision. The x1
    # part of the q1 step is taken out at alpha, so the ratio holds the feedback through C_v.
    strobes = modulator.clock_edges(time, table["v(l1)"], vdd, clocks, modulator.L1_NS, True)
    holds = modulator.clock_edges(time, table["v(trk1)"], vdd, clocks, modulator.L1_NS, False)
    if np.any(holds > strobes):
        raise ValueError("trk1 opens after l1 rises")
    q1 = measure.sample(time, table["v(q1p)"] - table["v(q1n)"], holds - STROBE_LEAD_NS * 1e-9)
    v2_step = measure.code_to_fs(ideal_t2[1]) - measure.code_to_fs(ideal_t2[0])
    q1_ratio = (q1[1] - q1[0] - ALPHA * (x1[1] - x1[0])) / (ALPHA * C_FEEDBACK * v2_step * vref[1])

    # settling of q1 from the start of the clock whose stage-2 code is all ones
    clock_start = x_at[1]
    last = holds[1] - STROBE_LEAD_NS * 1e-9
    entered = clock_start + measure.settle_time(time, table["v(q1p)"] - table["v(q1n)"], clock_start, last,
                                                QUARTER_LSB_V)
    return {
        "margin_ns": (holds[1] - entered) * 1e9,
        "q1_step_ratio": q1_ratio,
        "x2_step_ratio": x2_ratio,
        "t2_step": float(t2[1] - t2[0]),
        "t2_before": float(t2[0]),
        "x2_before_fs": float(x2_loop[0]),
        "x2_after_fs": float(x2_loop[1]),
    }


def main():
    table = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], "s2fb.txt"))
    for name, value in figures(table).items():
        print(measure.figure_line(name, value))


if __name__ == "__main__":
    main()
