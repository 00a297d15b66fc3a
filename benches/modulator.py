"""Figures of one whole-modulator run, read from the files that benches/mod_bench.inc writes."""

import os
import pathlib

import numpy as np

import measure

# clock plan of benches/mod_bench.inc
RESET_CLOCKS = 8
SETTLE_CLOCKS = 32
WINDOW_CLOCKS = 128
SAMPLE_NS = 80.0          # stage-1 code is latched at 50 ns, sampled in p2
FULL_SCALE_V = 0.4


def window_clocks():
    first = RESET_CLOCKS + SETTLE_CLOCKS
    return np.arange(first, first + WINDOW_CLOCKS)


def read_power(path):
    words = pathlib.Path(path).read_text().split()
    if len(words) != 2 or words[0] != "power_w":
        raise ValueError(f"{path}: expected 'power_w VALUE', read {words!r}")
    return float(words[1])


def figures(run_dir, dcin):
    """Figures of one run at a DC input of dcin full-scale units."""
    table = measure.read_table(os.path.join(run_dir, "mod.txt"))
    time = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    clocks = window_clocks()
    instants = (clocks * measure.PERIOD_NS + SAMPLE_NS) * 1e-9

    stage1 = [table[f"v(d1_{k})"] for k in range(8)]
    stage2 = [table[f"v(d2_{k})"] for k in range(8)]
    codes1 = measure.thermometer_counts(time, stage1, instants, vdd)
    codes2 = measure.thermometer_counts(time, stage2, instants, vdd)

    # common mode at the window start, end of p2, against the on-chip midpoint
    start = np.array([clocks[0] * measure.PERIOD_NS - 1.0]) * 1e-9
    vcm = 0.5 * (measure.sample(time, table["v(vrefp)"], start) + measure.sample(time, table["v(vrefn)"], start))
    x1cm = 0.5 * (measure.sample(time, table["v(xdut.x1p)"], start) + measure.sample(time, table["v(xdut.x1n)"], start))
    x2cm = 0.5 * (measure.sample(time, table["v(xdut.x2p)"], start) + measure.sample(time, table["v(xdut.x2n)"], start))

    inside = (time >= instants[0]) & (time <= instants[-1])
    vref = float(np.mean(table["v(vrefp)"][inside] - table["v(vrefn)"][inside]))
    x2_fs = 2.0 * (table["v(xdut.x2p)"][inside] - table["v(xdut.x2n)"][inside]) / FULL_SCALE_V

    return {
        "err_pct": measure.dc_error_pct(codes1, dcin),
        "mean_code": float(np.mean(codes1)),
        "offset_pct": 100.0 * (float(np.mean(measure.code_to_fs(codes1))) - dcin),
        "x1cm_err_mv": 1e3 * float(x1cm[0] - vcm[0]),
        "x2cm_err_mv": 1e3 * float(x2cm[0] - vcm[0]),
        "vref_mv": 1e3 * vref,
        "d2_changes": float(measure.code_changes(codes2)),
        "x2_peak_fs": float(np.max(np.abs(x2_fs))),
    }
