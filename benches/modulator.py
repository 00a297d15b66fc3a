"""Figures of one whole-modulator run, read from the table that benches/mod_bench.inc writes.

Each clock n is read on the circuit's own edges. x1[n] and x2[n] are the settled values
at the end of the previous p2, read just before p2 opens in clock n. T2[n] is latched on
l2 early in clock n and T1[n] on l1 in its second half, and both are read 20 ns after
their strobe. The loop equations are then checked on these values, clock by clock.
"""

import os

import numpy as np

import measure

# clock plan of benches/mod_bench.inc: the clock first rises at 200 ns, reset ends in clock 8
FIRST_CLOCK = 2
RESET_CLOCKS = 8
SETTLE_CLOCKS = 16
WINDOW_CLOCKS = 128
STOP_NS = 15210.0

FULL_SCALE_V = 0.4
X2_SCALE = 2.0            # x2 is held at half scale in the circuit
GAIN2 = 6.0
LEVELS = 9
STEP_TOLERANCE_FS = 0.1
QUARTER_LSB_FS = 0.25 * 2.0 / (LEVELS - 1)
THRESHOLDS_FS = (2.0 * np.arange(1, LEVELS) - LEVELS) / (LEVELS - 1)     # (2k - 9) / 8 FS

# sample instants against the circuit's edges
EDGE_WINDOW_NS = 10.0
P2_OPEN_NS = 0.5
L1_NS = 50.5
L2_NS = 1.5
X_BEFORE_EDGE_NS = 0.2
CODE_AFTER_STROBE_NS = 20.0

# A clock drawing a mean of 20 mA from any pin, nine times the power budget's current,
# is a solver artefact, so the run fails on it.
MAX_CLOCK_CURRENT_A = 20e-3


def window_clocks():
    first = RESET_CLOCKS + SETTLE_CLOCKS
    return np.arange(first, first + WINDOW_CLOCKS)


def q9_count(x2_fs):
    """Ones count of the ideal nine-level flash."""
    return np.sum(np.asarray(x2_fs, dtype=float)[:, None] > THRESHOLDS_FS[None, :], axis=1)


def threshold_distance(x2_fs):
    return np.min(np.abs(np.asarray(x2_fs, dtype=float)[:, None] - THRESHOLDS_FS[None, :]), axis=1)


def loop_breaks(u, x1, x2, t1, t2, tolerance=STEP_TOLERANCE_FS):
    """Clocks that break the loop equations, as a boolean per clock.

    x1 and x2 hold one value more than the codes (the state after the last clock), all in
    full-scale units of the loop, x2 before the circuit's half scale.
    """
    x1 = np.asarray(x1, dtype=float)
    x2 = np.asarray(x2, dtype=float)
    t1 = np.asarray(t1)
    t2 = np.asarray(t2)
    if not (x1.size == x2.size == t1.size + 1 == t2.size + 1) or t1.size == 0:
        raise ValueError("loop check needs N codes and N + 1 states")
    v1 = measure.code_to_fs(t1, LEVELS)
    x1_miss = np.abs(np.diff(x1) - (u - v1)) > tolerance
    x2_miss = np.abs(np.diff(x2) - GAIN2 * (x1[:-1] - v1)) > tolerance
    clear = threshold_distance(x2[:-1]) > QUARTER_LSB_FS
    t2_miss = clear & (t2 != q9_count(x2[:-1]))
    return x1_miss | x2_miss | t2_miss


def clock_edges(time, trace, vdd, clocks, offset_ns, rising):
    edges = measure.crossings(time, trace, vdd / 2, rising=rising)
    nominal = (clocks * measure.PERIOD_NS + offset_ns) * 1e-9
    return measure.edges_near(edges, nominal, EDGE_WINDOW_NS * 1e-9)


def read_clocks(table, clocks):
    """x1 and x2 (FS, loop units) for clocks and one more, T1 and T2 for clocks."""
    time = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    states = np.append(clocks, clocks[-1] + 1)
    x_at = clock_edges(time, table["v(xdut.p2)"], vdd, states, P2_OPEN_NS, False) - X_BEFORE_EDGE_NS * 1e-9
    t1_at = clock_edges(time, table["v(xdut.l1)"], vdd, clocks, L1_NS, True) + CODE_AFTER_STROBE_NS * 1e-9
    t2_at = clock_edges(time, table["v(xdut.l2)"], vdd, clocks, L2_NS, True) + CODE_AFTER_STROBE_NS * 1e-9

    x1 = measure.sample(time, table["v(xdut.x1p)"] - table["v(xdut.x1n)"], x_at) / FULL_SCALE_V
    x2 = X2_SCALE * measure.sample(time, table["v(xdut.x2p)"] - table["v(xdut.x2n)"], x_at) / FULL_SCALE_V
    t1 = measure.thermometer_counts(time, [table[f"v(d1_{k})"] for k in range(8)], t1_at, vdd)
    t2 = measure.thermometer_counts(time, [table[f"v(d2_{k})"] for k in range(8)], t2_at, vdd)
    return {"x_at": x_at, "x1": x1, "x2": x2, "t1": t1, "t2": t2}


def vcm_movement(time, vcm, clocks):
    """Largest peak-to-peak of vcm within any one of the given clocks."""
    worst = 0.0
    for clock in clocks:
        start, end = clock * measure.PERIOD_NS * 1e-9, (clock + 1) * measure.PERIOD_NS * 1e-9
        inside = (time > start) & (time < end)
        values = np.concatenate((measure.sample(time, vcm, [start, end]), vcm[inside]))
        worst = max(worst, float(np.ptp(values)))
    return worst


def power(table, clocks):
    """Power from the supply and both references in each clock."""
    time = table["time"]
    bounds = np.append(clocks, clocks[-1] + 1) * measure.PERIOD_NS * 1e-9
    sources = [(table["v(vdd)"], table["i(vsup)"]),
               (table["v(vrp_src)"], table["i(vrp)"]),
               (table["v(vrn_src)"], table["i(vrn)"])]
    return measure.clock_power(time, sources, bounds, MAX_CLOCK_CURRENT_A)


def figures(run_dir, dcin):
    """Figures of one run at a DC input of dcin full-scale units."""
    return table_figures(measure.read_table(os.path.join(run_dir, "mod.txt")), dcin)


def table_figures(table, dcin):
    time = table["time"]
    if time[-1] < STOP_NS * 1e-9 * (1 - 1e-6):
        raise ValueError(f"the run ends at {time[-1] * 1e9:.1f} ns, before {STOP_NS} ns")
    clocks = window_clocks()
    read = read_clocks(table, clocks)
    x_start = read["x_at"][:1]

    # common mode at the window start, against the on-chip vcm at the same instant
    def common_mode(name):
        return 0.5 * (measure.sample(time, table[f"v(xdut.{name}p)"], x_start)[0]
                      + measure.sample(time, table[f"v(xdut.{name}n)"], x_start)[0])
    vcm_start = measure.sample(time, table["v(xdut.vcm)"], x_start)[0]

    inside = (time >= read["x_at"][0]) & (time <= read["x_at"][-1])
    vref = float(np.mean(table["v(vrefp)"][inside] - table["v(vrefn)"][inside]))
    breaks = loop_breaks(dcin, read["x1"], read["x2"], read["t1"], read["t2"])
    running = np.arange(FIRST_CLOCK, clocks[-1] + 1)

    return {
        "err_pct": measure.dc_error_pct(read["t1"], dcin),
        "mean_code": float(np.mean(read["t1"])),
        "offset_pct": 100.0 * (float(np.mean(measure.code_to_fs(read["t1"]))) - dcin),
        "x1cm_err_mv": 1e3 * (common_mode("x1") - vcm_start),
        "x2cm_err_mv": 1e3 * (common_mode("x2") - vcm_start),
        "vcm_move_mv": 1e3 * vcm_movement(time, table["v(xdut.vcm)"], running),
        "vref_mv": 1e3 * vref,
        "power_mw": 1e3 * float(np.mean(power(table, clocks))),
        "loop_breaks": float(np.count_nonzero(breaks)),
        "d2_changes": float(measure.code_changes(read["t2"])),
        "x1_peak_fs": float(np.max(np.abs(read["x1"]))),
        "x2_peak_fs": float(np.max(np.abs(read["x2"]))),
    }
